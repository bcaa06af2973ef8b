* cycles: whole IP started in lock at 4.0 GHz, ten reference cycles from a small phase offset
.include $ROOT/cells/loop.sp
.include $ROOT/cells/isetwin.sp

.param tref=4n tedge=20p tstart=1n
* The first reference edge releases the dividers. The later edges come shifted by tshift, which
* leaves the divided clock about 20 ps late at the first comparison.
.param tshift=-27p
* Vctrl of 4.0 GHz in band 13 at tt. The loop's own ring is about 2 % slower than a bare ring
* (4.039 GHz at 364.7 mV in an earlier cycles run), so the value comes from the loop.
.param vlock=0.3555
.param tstop={tstart+11*tref+0.6n}

Vdd vdd 0 {vdd}
Vlogic logic 0 {vdd}

* reference through 50 ohm, 20 ps edges, into the pad and wire of refin
Vfirst rs1 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+tref/2} {vdd} {tstart+tref/2+tedge} 0)
Vtrain rs rs1 pulse(0 {vdd} {tstart+tref+tshift} {tedge} {tedge} {tref/2-tedge} {tref})
Rsrc rs refin 50
Cpad refin 0 200f

* codes of both loops: band 13, N = 16 (n1 n0 = 11), pump code 15
Rba0 logic band_a0 1k
Rba1 0 band_a1 1k
Rba2 logic band_a2 1k
Rba3 logic band_a3 1k
Rna0 logic n_a0 1k
Rna1 logic n_a1 1k
Ria0 logic icp_a0 1k
Ria1 logic icp_a1 1k
Ria2 logic icp_a2 1k
Ria3 logic icp_a3 1k
Rbb0 logic band_b0 1k
Rbb1 0 band_b1 1k
Rbb2 logic band_b2 1k
Rbb3 logic band_b3 1k
Rnb0 logic n_b0 1k
Rnb1 logic n_b1 1k
Rib0 logic icp_b0 1k
Rib1 logic icp_b1 1k
Rib2 logic icp_b2 1k
Rib3 logic icp_b3 1k

* controls from the logic
* clr is held until the rings and delay lines have started and both loops are armed after that,
* so the start-up cannot leave a sticky flag behind.
Vclr clrs 0 pwl(0 {vdd} 1.6n {vdd} {1.6n+tedge} 0)
Varm arms 0 pwl(0 0 1.7n 0 {1.7n+tedge} {vdd})
Rclra clrs clr_a 1k
Rclrb clrs clr_b 1k
Rarma arms arm_a 1k
Rarmb arms arm_b 1k
Rprea 0 preset_a 1k
Rpreb 0 preset_b 1k
Rrela 0 release_a 1k
Rrelb 0 release_b 1k
Rresta 0 restart_a 1k
Rrestb 0 restart_b 1k
Rthaw 0 thaw 1k

Xip refin
+ band_a0 band_a1 band_a2 band_a3 n_a0 n_a1 icp_a0 icp_a1 icp_a2 icp_a3 preset_a restart_a arm_a clr_a release_a
+ band_b0 band_b1 band_b2 band_b3 n_b0 n_b1 icp_b0 icp_b1 icp_b2 icp_b3 preset_b restart_b arm_b clr_b release_b
+ thaw clk_out clk_ctrl sel pol hold_a hold_b freeze upw_a dnw_a ckf_a upw_b dnw_b ckf_b vdd 0 isetwin

* tile clock load and the logic's clock pin
Cload clk_out 0 50f
Xctrl 0 logic clk_ctrl ctrl_n INVx2_ASAP7_75t_R

* flag inputs of the logic, two synchroniser flops' worth of gate each
Cupwa upw_a 0 0.5f
Cdnwa dnw_a 0 0.5f
Cckfa ckf_a 0 0.5f
Cupwb upw_b 0 0.5f
Cdnwb dnw_b 0 0.5f
Cckfb ckf_b 0 0.5f

* KVCO probe
* A copy of the ring on its own supply steps from 20 mV below to 20 mV above vlock halfway
* through the run, so KVCO comes from the same corner and band as the loops.
Vddp vddp 0 {vdd}
Vprobe ps 0 pwl(0 {vlock-0.02} {tstop/2} {vlock-0.02} {tstop/2+tedge} {vlock+0.02})
Rprobe ps pctrl 1k
Cprobe pctrl 0 {0.3p*cscale}
Xpbias pctrl pvbn pvbp vddp 0 vcobias
Xp0 p3n p3p p0p p0n pvbn pvbp band_a0 band_a1 band_a2 band_a3 vddp 0 delaycell
Xp1 p0p p0n p1p p1n pvbn pvbp band_a0 band_a1 band_a2 band_a3 vddp 0 delaycell
Xp2 p1p p1n p2p p2n pvbn pvbp band_a0 band_a1 band_a2 band_a3 vddp 0 delaycell
Xp3 p2p p2n p3p p3n pvbn pvbp band_a0 band_a1 band_a2 band_a3 vddp 0 delaycell
Xpd2s p3p p3n pclk pclkb vddp 0 d2s
Xpload pclk 0 phalf phalfb vddp 0 tspc

* in lock: dividers held until the first reference edge, Vctrl at its lock value, selector
* latches on loop A with hold clear
* Two stages of each ring are held apart as well, because the operating point does not
* converge from the ring's balance point.
.ic v(xip.xa.rstdiv)={vdd} v(xip.xa.vctrl)={vlock} v(xip.xa.xfilter.zero)={vlock}
+ v(xip.xb.rstdiv)={vdd} v(xip.xb.vctrl)={vlock} v(xip.xb.xfilter.zero)={vlock}
+ v(xip.xa.r0p)={vdd} v(xip.xa.r0n)={vdd-0.3} v(xip.xa.r2p)={vdd} v(xip.xa.r2n)={vdd-0.3}
+ v(xip.xb.r0p)={vdd} v(xip.xb.r0n)={vdd-0.3} v(xip.xb.r2p)={vdd} v(xip.xb.r2n)={vdd-0.3}
+ v(p0p)={vdd} v(p0n)={vdd-0.3} v(p2p)={vdd} v(p2n)={vdd-0.3}
+ v(xip.xsel.req)=0 v(xip.xsel.req_n)={vdd} v(xip.xsel.hold)=0 v(xip.xsel.hold_q_n)={vdd}
* No node shunt here. With a 1 Gohm shunt the run started 40 ps off instead of 22 ps, enough for the
* pulse detectors to gate the pumps; the shunt also loads the band bank's floating switch nodes.
.options method=trap reltol=1e-3 itl4=40 klu
.tran 2p {tstop}

.control
set num_threads=1
save v(xip.ref_a) v(xip.div_a) v(xip.clk_a) v(xip.ref_b) v(xip.div_b) v(xip.clk_b)
+ v(xip.xa.vctrl) v(xip.xa.xfilter.zero) v(xip.xb.vctrl) v(xip.xb.xfilter.zero)
+ v(sel) v(pol) v(clk_out) v(hold_a) v(hold_b) v(pclk) v(pctrl) i(vdd)
run
rusage time
set wr_vecnames
set wr_singlescale
wrdata cycles.dat v(xip.ref_a) v(xip.div_a) v(xip.clk_a) v(xip.ref_b) v(xip.div_b) v(xip.clk_b)
+ v(xip.xa.vctrl) v(xip.xa.xfilter.zero) v(xip.xb.vctrl) v(xip.xb.xfilter.zero)
+ v(sel) v(pol) v(clk_out) v(hold_a) v(hold_b) v(pclk) v(pctrl) i(vdd)
echo "cycles_done = 1"
.endc
.end
