* mux: selector, clkmux, divmux and outbuf through repeated handovers A to B to A over the phase of loop B
.param tclk=250p tslip=1p tdiv=4n tskew=40p
.param ttrip=1525p tfirst=1.5n trips=41 twidth=400p mutes=1 prep=0 tprep=1n
.param tsecond={tfirst+trips*ttrip+1n} tdisarm={tsecond+3n} tthaw={tsecond+4.5n} trelease={tsecond+6n}
.param tstop={tsecond+7n}

* loop clocks
* The bench script places both loops here, each a ring recorded at the corner and replayed into the
* loop's own d2s with the d2s's other loads. B is late on A by an offset that the script sets over
* time, tslip a period in this sweep, so its phase against A sweeps a whole period over the handovers.

* divided clocks, B a little behind A as between two locked loops
Vdas das 0 PULSE({vdd} 0 {0.3n} 20p 20p {tdiv/2-20p} {tdiv})
Vdbs dbs 0 PULSE({vdd} 0 {0.3n+tskew} 20p 20p {tdiv/2-20p} {tdiv})
Xida 0 vdd das div_a INVx2_ASAP7_75t_R
Xidb 0 vdd dbs div_b INVx2_ASAP7_75t_R

* fault flags: A and then B for every round trip, then the second-fault case
* Every round trip raises the pump flags. With mutes=1 every fourth one raises the clock flags with them, which
* mutes the old loop, so the sweep covers handovers from a live clock and from a held output. A
* clock flag stays up until just before the other loop's fault, because the mute must last until
* the handover, as the sticky flag of the loop does. The flags reach the selector through 1 kohm.
* The second fault (B after A) comes from a step on the clock flags. With prep=1 one more round trip
* at tprep comes ahead of the others.
Vua1 uas ua0 PULSE(0 {vdd} {tfirst} 20p 20p {twidth} {ttrip} {trips})
Vub1 ubs ub0 PULSE(0 {vdd} {tfirst+ttrip/2} 20p 20p {twidth} {ttrip} {trips})
Vua0 ua0 0 PULSE(0 {vdd*prep} {tprep} 20p 20p {twidth} {ttrip} 1)
Vub0 ub0 0 PULSE(0 {vdd*prep} {tprep+ttrip/2} 20p 20p {twidth} {ttrip} 1)
Vfa1 fa1 0 PULSE(0 {vdd*mutes} {tfirst+3*ttrip} 20p 20p {ttrip/2-100p} {4*ttrip} {floor(trips/4)})
Vfa2 fas fa1 PWL(0 0 {tsecond} 0 {tsecond+20p} {vdd} {tdisarm-0.5n} {vdd} {tdisarm-0.5n+20p} 0)
Vfb1 fb1 0 PULSE(0 {vdd*mutes} {tfirst+3*ttrip+ttrip/2} 20p 20p {ttrip/2-100p} {4*ttrip} {floor(trips/4)})
Vfb2 fbs fb1 PWL(0 0 {tsecond+1n} 0 {tsecond+1n+20p} {vdd})
Rckfa fas ckf_a 1k
Rckfb fbs ckf_b 1k
Rupwa uas upw_a 1k
Rdnwa dnw_a 0 1k
Rupwb ubs upw_b 1k
Rdnwb dnw_b 0 1k

* controls from the logic
* Both releases and thaw are high in reset, which clears the holds and the freeze. A is armed
* before B so that the request starts on A. B is disarmed under the freeze, which must not move
* the selection, and the thaw then hands the output to A, the only armed loop.
Varma armas 0 PWL(0 0 0.1n 0 0.12n {vdd})
Varmb armbs 0 PWL(0 0 0.5n 0 0.52n {vdd} {tdisarm} {vdd} {tdisarm+20p} 0)
Vrel rels 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0)
Vrela relas rels PWL(0 0 {trelease} 0 {trelease+20p} {vdd})
Vthaw thaws 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0 {tthaw} 0 {tthaw+20p} {vdd} {tthaw+0.3n} {vdd} {tthaw+0.32n} 0)
Rarma armas arm_a 1k
Rarmb armbs arm_b 1k
Rrela relas release_a 1k
Rrelb rels release_b 1k
Rthaw thaws thaw 1k
Vdd vdd 0 PWL(0 0 20p {vdd})

* blocks as wired in isetwin
Xsel ckf_a upw_a dnw_a arm_a ckf_b upw_b dnw_b arm_b clk_a clk_b release_a release_b thaw sel pol hold_a hold_b
+ freeze mute_a mute_b vdd 0 selector
Xmux clk_a clkb_a clk_b clkb_b sel pol mute_a mute_b tile vdd 0 clkmux
Xdivmux div_a div_b sel clk_ctrl vdd 0 divmux

* tile buffer into 50 fF, and the logic's clock and status pins
Xout tile clk_out vdd 0 outbuf
Cload clk_out 0 50f
Xctrl 0 vdd clk_ctrl ctrl_n INVx2_ASAP7_75t_R
Xlsel 0 vdd sel sel_pin INVx2_ASAP7_75t_R

* The operating point does not converge with these kit inverters, so the run starts powered up
* from zero, with divmux on A as in lock. The supply ramps in 20 ps, because a step at fast
* stopped the run at 43 ps with a time step too small in a kit inverter once the selector had
* its mute gates. A 200 ps ramp stopped it at 180 ps.
.ic v(xdivmux.xfa.s)={vdd} v(xdivmux.xfb.s)={vdd}
.options method=trap
.tran 2p {tstop} uic

