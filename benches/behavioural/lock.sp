* lock_behavioural: transistor PFD, pump and filter around the behavioural oscillator and divider
.include $ROOT/benches/behavioural/vcodiv.sp

.param tref=4n tedge=20p tshift=-200p
* fitted to the transistor loop at tt: 4.0 GHz at Vctrl 0.355 V in band 13, 3.9 GHz/V (vco and lock benches)
.param kvco_fit=3.9e9 f0_fit=4e9 v0_fit=0.355

Vdd vdd 0 {vdd}

* reference through 50 ohm, 20 ps edges, 0.2 ns ahead of the divided clock
Vref rs 0 pulse(0 {vdd} {tref+tshift} {tedge} {tedge} {tref/2-tedge} {tref})
Rsrc rs refin 50
Cpad refin 0 200f
Xref refin ref refspare vdd 0 refbuf
Xspare refspare 0 0 sup supb sdn sdnb vdd 0 pfd

* codes: N = 16, pump code 3 (20 uA)
Ri0 vdd icp0 1k
Ri1 vdd icp1 1k
Ri2 0 icp2 1k
Ri3 0 icp3 1k
Roff 0 off 1k
Rpre 0 preset 1k
* PFD held in reset until the first reference edge is near
Vrst rstsrc 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
Rrst rstsrc rst 1k

Xpfd ref div rst up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb off preset icp0 icp1 icp2 icp3 vctrl vdd 0 pump
Xfilter vctrl 0 filter
Xvco vctrl clk div vdd 0 vcodiv f0={f0_fit} kvco={kvco_fit} v0={v0_fit} n=16

.ic v(vctrl)=0.355 v(xfilter.zero)=0.355
.options method=trap reltol=1e-3 vntol=1e-5 rshunt=1e9 klu itl4=40
.tran 2p 300n

.control
set num_threads=1
save v(ref) v(div) v(vctrl)
run
set wr_vecnames
set wr_singlescale
wrdata lock.dat v(ref) v(div) v(vctrl)
.endc
.end
