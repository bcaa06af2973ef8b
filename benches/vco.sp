* vco: ring, bias, bank, strike sensors and d2s over band code and vctrl
.param b0v=1 b1v=1 b2v=1 b3v=1 level=0.25

* supply and corner markers for the post script
Vdd vdd 0 {vdd}
Vmark_cscale cscale_mark 0 {cscale}

* vctrl held at one end of the pump's range, through the filter's shunt capacitor
Vctrl vsrc 0 {level}
Rctrl vsrc vctrl 100
Cctrl vctrl 0 {0.3p*cscale}

* band code through 1 kohm
Vb0 b0s 0 {b0v*vdd}
Vb1 b1s 0 {b1v*vdd}
Vb2 b2s 0 {b2v*vdd}
Vb3 b3s 0 {b3v*vdd}
Rb0 b0s band0 1k
Rb1 b1s band1 1k
Rb2 b2s band2 1k
Rb3 b3s band3 1k

* ring and its loads as in the loop
Xbias vctrl vbn vbp vdd 0 vcobias
Xr0 r3n r3p r0p r0n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xr1 r0p r0n r1p r1n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xr2 r1p r1n r2p r2n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xr3 r2p r2n r3p r3n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xstrike r0p r0n r1p r1n r2p r2n r3p r3n trip vdd 0 strike
Xd2s r3p r3n clk clkb vdd 0 d2s

* Only the delay line's first stage loads the ring, so that stage and the one it drives stand in
* for the whole line. Leaving out the other six stages keeps the sweep near 4 min.
Xline r3p r3n line1p line1n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xline2 line1p line1n line2p line2n vbn vbp band0 band1 band2 band3 vdd 0 delaycell

* clk into the divider, clkb into a kit inverter standing in for the clock mux
Rrst rsts 0 1k
Vrst rst rsts 0
Xtspc clk rst half halfb vdd 0 tspc
Xmux 0 vdd clkb muxin INVx2_ASAP7_75t_R

.ic v(r0p)={vdd} v(r0n)={vdd-0.3} v(r2p)={vdd} v(r2n)={vdd-0.3}
.options method=trap
* A weak shunt on every node gives the devices' floating internal nodes a DC path. Without it
* the operating point of some band and vctrl pairs ends in nan.
.options rshunt=1e14

.control
set wr_vecnames
set wr_singlescale
let c = 0
while c < 16
  let b0 = c % 2
  let b1 = floor(c / 2) % 2
  let b2 = floor(c / 4) % 2
  let b3 = floor(c / 8) % 2
  * Each run holds 3.2 slow-corner periods of the band after a 0.5 ns start. Each end of the
  * vctrl range gets its own run, because the replica loop needs several ns to follow a step.
  * The step stays at 2 ps in every band because the d2s edges are as fast in band 0 as in
  * band 15, and longer steps stall trap there.
  let scale = 1 + (15 - c) * 0.146
  let stop = 0.5e-9 + 3.2 * 300e-12 * scale
  alterparam b0v = $&b0
  alterparam b1v = $&b1
  alterparam b2v = $&b2
  alterparam b3v = $&b3
  set number = "$&c"
  foreach level 0.25 0.5
    alterparam level = $level
    reset
    tran 2p $&stop 0 2p
    set name = vco_band{$number}_{$level}.dat
    wrdata $name v(clk) v(clkb) v(r3p) v(r3n) v(r0p) v(r0n) v(trip) v(vctrl) v(vbp) v(xbias.rep) v(cscale_mark) v(vdd)
  end
  let c = c + 1
end
.endc
.end
