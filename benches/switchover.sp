* switchover: whole IP in lock at 4.0 GHz on loop A, ring strikes and a flipped PFD flop in loop A
.include $ROOT/cells/loop.sp
.include $ROOT/cells/isetwin.sp

.param tref=4n tedge=20p tstart=1n
* Vctrl of 4.0 GHz in band 13 at tt, taken from the loop in a cycles run
.param vlock=0.3555
.param tau=15p
.param tflip=2.6n tafter=2.5n
.param qstrike=0 tstrike=10n qflip=0
.param tstop={tflip+tafter}

Vdd vdd 0 {vdd}
Vlogic logic 0 {vdd}

* reference through 50 ohm, 20 ps edges, into the pad and wire of refin
Vref rs 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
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

* controls from the logic, flags cleared after the rings have started, then both loops armed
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

* tile clock load, the logic's clock pin and flag inputs
Cload clk_out 0 50f
Xctrl 0 logic clk_ctrl ctrl_n INVx2_ASAP7_75t_R
Cupwa upw_a 0 0.5f
Cdnwa dnw_a 0 0.5f
Cckfa ckf_a 0 0.5f
Cupwb upw_b 0 0.5f
Cdnwb dnw_b 0 0.5f
Cckfb ckf_b 0 0.5f

* faults
* Each source rises in 0.1 ps, holds for 0.5 ps and then decays with tau. The peak is scaled so
* that the whole pulse carries exactly q. The strike pulls ring node r1p down and the flip
* pushes the UP flop's state node up.
Istrike xip.xa.r1p 0 exp(0 {qstrike/(tau+0.4p)} {tstrike} 0.1p {tstrike+0.5p} {tau})
Iflip 0 xip.xa.xpfd.qup exp(0 {qflip/(tau+0.4p)} {tflip} 0.1p {tflip+0.5p} {tau})

* in lock: dividers held until the first reference edge, Vctrl at its lock value, two stages
* of each ring held apart so the operating point converges, selector latches on loop A
* Loop B starts one ring stage (an eighth of a period) ahead of loop A, so the output visibly
* moves to B at the handover. Only patterns that hold both stages at the same level converge.
.ic v(xip.xa.rstdiv)={vdd} v(xip.xa.vctrl)={vlock} v(xip.xa.xfilter.zero)={vlock}
+ v(xip.xb.rstdiv)={vdd} v(xip.xb.vctrl)={vlock} v(xip.xb.xfilter.zero)={vlock}
+ v(xip.xa.r0p)={vdd} v(xip.xa.r0n)={vdd-0.3} v(xip.xa.r2p)={vdd} v(xip.xa.r2n)={vdd-0.3}
+ v(xip.xb.r1p)={vdd} v(xip.xb.r1n)={vdd-0.3} v(xip.xb.r3p)={vdd} v(xip.xb.r3n)={vdd-0.3}
+ v(xip.xsel.req)=0 v(xip.xsel.req_n)={vdd} v(xip.xsel.hold)=0 v(xip.xsel.hold_q_n)={vdd}
* The whole IP's operating point converges at tt only without a node shunt and at slow and fast only
* with one (1 Gohm, for the counters' floating flop stacks), so every corner but the typical one gets
* the shunt. The typical corner is picked out by its unscaled resistors.
.param shunt={abs(rscale - 1) < 0.01 ? 1e15 : 1e9}
.options method=trap reltol=1e-3 rshunt={shunt} itl4=40 klu
.tran 2p {tstop}

* The flip run goes first. Up to the flip it is the clean run, so the strike times are read from
* its ring node r1p: the peak of the impulse sensitivity at a rising crossing of r1p and r1n, and
* the null halfway to the next falling one, where r1p sits at its plateau.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(clk_out) v(xip.clk_a) v(xip.clkb_a) v(xip.clk_b) v(xip.clkb_b) v(sel) v(pol)
+ v(hold_a) v(hold_b) v(ckf_a) v(upw_a) v(dnw_a) v(xip.xa.r1p) v(xip.xa.r1n) v(xip.xa.xpfd.qup)

alterparam qflip = 5f
reset
run
echo "run flip"
rusage time
wrdata switchover_flip.dat v(clk_out) v(xip.clk_a) v(xip.clkb_a) v(xip.clk_b) v(xip.clkb_b) v(sel) v(pol)
+ v(hold_a) v(hold_b) v(ckf_a) v(upw_a) v(dnw_a) v(xip.xa.r1p) v(xip.xa.r1n) v(xip.xa.xpfd.qup)
meas tran tpeak when v(xip.xa.r1p)=v(xip.xa.r1n) rise=1 td=2.1n
meas tran tdown when v(xip.xa.r1p)=v(xip.xa.r1n) fall=1 td=2.1n
if tdown < tpeak
  meas tran tdown when v(xip.xa.r1p)=v(xip.xa.r1n) fall=2 td=2.1n
end
let tnull = (tpeak + tdown) / 2
set peak = "$&tpeak"
set null = "$&tnull"
echo "strike times $peak $null"
destroy all

alterparam qflip = 0
alterparam qstrike = 5f
alterparam tstrike = $peak
reset
run
echo "run strike_peak"
rusage time
wrdata switchover_peak.dat v(clk_out) v(xip.clk_a) v(xip.clkb_a) v(xip.clk_b) v(xip.clkb_b) v(sel) v(pol)
+ v(hold_a) v(hold_b) v(ckf_a) v(upw_a) v(dnw_a) v(xip.xa.r1p) v(xip.xa.r1n) v(xip.xa.xpfd.qup)
destroy all

alterparam tstrike = $null
reset
run
echo "run strike_null"
rusage time
wrdata switchover_null.dat v(clk_out) v(xip.clk_a) v(xip.clkb_a) v(xip.clk_b) v(xip.clkb_b) v(sel) v(pol)
+ v(hold_a) v(hold_b) v(ckf_a) v(upw_a) v(dnw_a) v(xip.xa.r1p) v(xip.xa.r1n) v(xip.xa.xpfd.qup)
echo "switchover_done = 1"
.endc
.end
