* lock: one whole loop on transistors from its corner's codes and a 0.2 ns phase error, N = 16
* isetwin.lockrun fills in the values marked with at signs and puts the corner's header and cells first.
.include $ROOT/cells/loop.sp

.param tref=4n tedge=20p tstart=1n
.param band0=@band0@ band1=@band1@ band2=@band2@ band3=@band3@ n0=@n0@ n1=@n1@
.param icp0=@icp0@ icp1=@icp1@ icp2=@icp2@ icp3=@icp3@
.param vlock=@vlock@ vzero=@vzero@ tshift=@tshift@ tarm=@tarm@ hold=@hold@ tstop=@tstop@ tmax=@tmax@

Vdd vdd 0 {vdd}

* reference through 50 ohm, 20 ps edges
* The first edge releases the dividers. Every later edge comes tshift early or late, which
* sets the phase error at the first comparison.
Vfirst rs1 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+tref/2} {vdd} {tstart+tref/2+tedge} 0)
Vtrain rs rs1 pulse(0 {vdd} {tstart+tref+tshift} {tedge} {tedge} {tref/2-tedge} {tref})
Rsrc rs refin 50
Cpad refin 0 200f
Xref refin ref refspare vdd 0 refbuf

* the spare output sees the other loop's PFD and counter inputs (0.34 fF at tt) and its wire
Cspare refspare 0 {0.34f + cwire*wire_scale}

* codes from the logic, each bit through 1 kohm
Vb0 b0 0 {band0*vdd}
Vb1 b1 0 {band1*vdd}
Vb2 b2 0 {band2*vdd}
Vb3 b3 0 {band3*vdd}
Vn0 m0 0 {n0*vdd}
Vn1 m1 0 {n1*vdd}
Vi0 i0 0 {icp0*vdd}
Vi1 i1 0 {icp1*vdd}
Vi2 i2 0 {icp2*vdd}
Vi3 i3 0 {icp3*vdd}
Rb0 b0 band0 1k
Rb1 b1 band1 1k
Rb2 b2 band2 1k
Rb3 b3 band3 1k
Rn0 m0 nsel0 1k
Rn1 m1 nsel1 1k
Ri0 i0 icp0 1k
Ri1 i1 icp1 1k
Ri2 i2 icp2 1k
Ri3 i3 icp3 1k

* controls from the logic
* The flags are cleared 0.4 ns before arm rises, as the logic does once its lock count is full.
* hold = 1 gates the pump for the ring sweep.
Vclr clrs 0 pwl(0 0 {tarm-0.4n} 0 {tarm-0.4n+tedge} {vdd} {tarm-0.2n} {vdd} {tarm-0.2n+tedge} 0)
Varm arms 0 pwl(0 0 {tarm} 0 {tarm+tedge} {vdd})
Vhold holds 0 {hold*vdd}
Rclr clrs clr 1k
Rarm arms arm 1k
Rhold holds hold 1k
Rpre 0 preset 1k
Rrest 0 restart 1k

Xl ref band0 band1 band2 band3 nsel0 nsel1 icp0 icp1 icp2 icp3 preset restart arm hold clr
+ clk clkb div upw dnw ckf vdd 0 loop

* clock multiplexer inputs and the logic's flag inputs
Cclk clk 0 1f
Cclkb clkb 0 1f
Cupw upw 0 0.5f
Cdnw dnw 0 0.5f
Cckf ckf 0 0.5f

* strikes
* Piecewise-linear sources with a vertex every picosecond, so each carries its charge exactly at
* any step (isetwin.stimulus). The ring strike pulls r1p down, the filter strike charges Vctrl.
Iring xl.r1p 0 @ring_source@
Ifilter 0 xl.vctrl @filter_source@

* Dividers and PFD held until the first reference edge, Vctrl and C1 at their preset. Two ring stages are
* held apart because the operating point does not converge from the ring's balance point. The
* pulse detector's copies are held at their rest levels as well, because without them gmin and
* source stepping both failed at tt.
.ic v(xl.rstdiv)={vdd} v(xl.vctrl)={vlock} v(xl.xfilter.zero)={vzero}
+ v(xl.r0p)={vdd} v(xl.r0n)={vdd-0.3} v(xl.r2p)={vdd} v(xl.r2n)={vdd-0.3}
+ v(xl.xpulse.ua5)={vdd} v(xl.xpulse.ua7)={vdd} v(xl.xpulse.upd)=0
+ v(xl.xpulse.da5)={vdd} v(xl.xpulse.da7)={vdd} v(xl.xpulse.dnd)=0
.options method=trap reltol=1e-3 vntol=1e-5 rshunt=1e9 itl4=40 klu
* A 3 ps step runs the ring about 0.06 % slow against 1 ps (trapezoidal period error), so
* isetwin.lockrun raises vlock by the Vctrl that gives the 1 ps start frequency. The first 25 ns then
* match a 1 ps run within 1 ps on every clock and divided edge at each corner.
.tran {tmax} {tstop}

.control
set num_threads=1
save v(ref) v(div) v(clk) v(xl.vctrl) v(xl.up) v(xl.dn) v(xl.xpulse.upd) v(xl.xpulse.dnd) v(upw) v(dnw) v(ckf) v(arm) v(xl.r1p) v(xl.xfilter.zero)
run
set wr_vecnames
set wr_singlescale
wrdata lock.dat v(ref) v(div) v(clk) v(xl.vctrl) v(xl.up) v(xl.dn) v(xl.xpulse.upd) v(xl.xpulse.dnd) v(upw) v(dnw) v(ckf) v(arm) v(xl.r1p) v(xl.xfilter.zero)
rusage time
echo "lock_done = 1"
.endc
.end
