* lock: one loop on transistors from preset codes and a 0.2 ns phase error, N = 16
.include $ROOT/cells/loop.sp

.param tref=4n tedge=20p
.param tstart=1n
* first reference edge restarts the dividers, the later ones come shifted by tshift to set the phase error
.param tshift=-267p
.param vlock=0.355

Vdd vdd 0 {vdd}

* reference through 50 ohm, 20 ps edges
Vfirst rs1 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+tref/2} {vdd} {tstart+tref/2+tedge} 0)
Vtrain rs rs1 pulse(0 {vdd} {tstart+tref+tshift} {tedge} {tedge} {tref/2-tedge} {tref})
Rsrc rs refin 50
Cpad refin 0 200f
Xref refin ref refdummy vdd 0 refbuf

* the spare refbuf output sees the other loop's inputs
Xdummy refdummy 0 0 dummy_up dummy_upb dummy_dn dummy_dnb vdd 0 pfd

* codes: band 13, N = 16 (n1 n0 = 11), pump code 3 (20 uA)
Rb0 vdd band0 1k
Rb1 0 band1 1k
Rb2 vdd band2 1k
Rb3 vdd band3 1k
Rn0 vdd n0 1k
Rn1 vdd n1 1k
Ri0 vdd icp0 1k
Ri1 vdd icp1 1k
Ri2 0 icp2 1k
Ri3 0 icp3 1k
Rpre 0 preset 1k

* whole loop, detectors disarmed
Rrest 0 restart 1k
Rarm 0 arm 1k
Rhold 0 hold 1k
Rclr 0 clr 1k
Xl ref band0 band1 band2 band3 n0 n1 icp0 icp1 icp2 icp3 preset restart arm hold clr clk clkb div upw dnw ckf vdd 0
+ loop
Cclk clk 0 1f
Cclkb clkb 0 1f

* preset state: dividers and PFD held until the first reference edge, Vctrl at its lock value,
* one ring node pushed off the balance point so the ring starts at once
.ic v(xl.rstdiv)={vdd} v(xl.vctrl)={vlock} v(xl.xfilter.zero)={vlock} v(xl.r0p)={vdd}
.options method=trap reltol=1e-3 vntol=1e-5 rshunt=1e9 klu itl4=40
.tran 2p 120n

.control
set num_threads=1
save v(ref) v(div) v(xl.vctrl) v(clk)
run
set wr_vecnames
set wr_singlescale
wrdata lock.dat v(ref) v(div) v(xl.vctrl)
echo "lock_done = 1"
.endc
.end
