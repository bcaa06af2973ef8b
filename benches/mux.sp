* mux: selector, clkmux and divmux through a switchover over the phase of loop B
.param tclk=250p tdiv=4n phase=0 tfault=1.2n tsecond=100n

* loop clocks, true and complement, through kit inverters (so each source is inverted here)
Vas as 0 PULSE({vdd} 0 0 20p 20p {tclk/2-20p} {tclk})
Vans ans 0 PULSE(0 {vdd} 0 20p 20p {tclk/2-20p} {tclk})
Vbs bs 0 PULSE({vdd} 0 {phase} 20p 20p {tclk/2-20p} {tclk})
Vbns bns 0 PULSE(0 {vdd} {phase} 20p 20p {tclk/2-20p} {tclk})
Xia 0 vdd as clk_a INVx2_ASAP7_75t_R
Xian 0 vdd ans clkb_a INVx2_ASAP7_75t_R
Xib 0 vdd bs clk_b INVx2_ASAP7_75t_R
Xibn 0 vdd bns clkb_b INVx2_ASAP7_75t_R

* divided clocks, falling once before the fault so that divmux starts on A
Vdas das 0 PULSE(0 {vdd} {0.3n} 20p 20p {tdiv/2-20p} {tdiv})
Vdbs dbs 0 PULSE(0 {vdd} {0.3n+phase} 20p 20p {tdiv/2-20p} {tdiv})
Xida 0 vdd das div_a INVx1_ASAP7_75t_R
Xidb 0 vdd dbs div_b INVx1_ASAP7_75t_R

* flags and controls through 1 kohm: A is armed first so the request starts on A, then B
Varma armas 0 PWL(0 0 0.1n 0 0.12n {vdd})
Varmb armbs 0 PWL(0 0 0.5n 0 0.52n {vdd})
Vckfa ckfas 0 PWL(0 0 {tfault} 0 {tfault+20p} {vdd})
Vckfb ckfbs 0 PWL(0 0 {tsecond} 0 {tsecond+20p} {vdd})
Rarma armas arm_a 1k
Rarmb armbs arm_b 1k
Rckfa ckfas ckf_a 1k
Rckfb ckfbs ckf_b 1k
Rupwa upw_a 0 1k
Rdnwa dnw_a 0 1k
Rupwb upw_b 0 1k
Rdnwb dnw_b 0 1k
* the logic holds both releases high in reset, which clears hold
Vrel rels 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0)
Rrela rels release_a 1k
Rrelb rels release_b 1k
Rthaw 0 thaw 1k
Vdd vdd 0 {vdd}

* blocks as wired in isetwin
Xsel ckf_a upw_a dnw_a arm_a ckf_b upw_b dnw_b arm_b clk_a clk_b release_a release_b thaw sel pol hold_a hold_b
+ freeze vdd 0 selector
Xmux clk_a clkb_a clk_b clkb_b sel pol tile vdd 0 clkmux
Xdivmux div_a div_b sel clk_ctrl vdd 0 divmux

* tile buffer into 50 fF, and the logic's clock pin
Xout tile clk_out vdd 0 outbuf
Cload clk_out 0 50f
Xctrl 0 vdd clk_ctrl ctrl_n INVx2_ASAP7_75t_R

* The operating point does not converge with these kit inverters, so every run starts powered
* up from zero, with divmux already on A as in lock.
.ic v(xdivmux.xfa.s)=0 v(xdivmux.en_a)={vdd} v(xdivmux.xfb.s)={vdd} v(xdivmux.en_b)=0
.options method=trap
.tran 2p 5n uic

* Phase of B over one period, in eighths and near the two offsets where an edge of A meets the
* sample, with a fault on A after lock. Then B faults 1 ns after A, in a run long enough for
* divmux to hand clk_ctrl over to B.
.control
set wr_vecnames
set wr_singlescale
compose phases values 0 31.25p 62.5p 93.75p 101p 125p 156.25p 187.5p 218.75p 226p
let count = length(phases)
let index = 0
while index < count
  let value = phases[index]
  alterparam phase = $&value
  reset
  run
  wrdata mux_{$&index}.txt v(clk_out) v(clk_a) v(clkb_a) v(clk_b) v(clkb_b) v(sel) v(pol) v(clk_ctrl) v(hold_a) v(hold_b)
  destroy all
  let index = index + 1
end
alterparam phase = 62.5p
alterparam tsecond = 2.2n
reset
tran 2p 12n uic
wrdata mux_second.txt v(clk_out) v(clk_a) v(clkb_a) v(clk_b) v(clkb_b) v(sel) v(pol) v(clk_ctrl) v(hold_a) v(hold_b)
.endc
.end
