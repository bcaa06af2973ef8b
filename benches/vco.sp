* vco: ring, bias, bank, strike sensors, d2s and delay line over band code and vctrl
.param code=15 b0v=1 b1v=1 b2v=1 b3v=1
.param hold=1n settle=0.3n
.param t1={settle+0.4n+hold} t2={2*settle+0.4n+2*hold} t3={3*settle+0.4n+3*hold}

* supply and corner markers for the post script
Vdd vdd 0 {vdd}
Vmark_cscale cscale_mark 0 {cscale}

* vctrl steps 0.25, 0.375, 0.5 V through the filter's shunt capacitor
Vctrl vsrc 0 PWL(0 0.25 {t1} 0.25 {t1+20p} 0.375 {t2} 0.375 {t2+20p} 0.5)
Rctrl vsrc vctrl 1k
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
Xline r3p r3n dlp dln vbn vbp band0 band1 band2 band3 vdd 0 delayline

* delay line output into a delaycell, as the clock detector's width filter sees it
Xdlload dlp dln dlqp dlqn vbn vbp band0 band1 band2 band3 vdd 0 delaycell

* clk into the divider, clkb into a kit inverter standing in for the clock mux
Rrst rsts 0 1k
Vrst rst rsts 0
Xtspc clk rst half halfb vdd 0 tspc
Xmux 0 vdd clkb muxin INVx2_ASAP7_75t_R

.ic v(r0p)={vdd} v(r0n)={vdd-0.3} v(r2p)={vdd} v(r2n)={vdd-0.3}
.options method=trap

.control
set wr_vecnames
set wr_singlescale
let c = 0
while c < 16
  let b0 = c % 2
  let b1 = floor(c / 2) % 2
  let b2 = floor(c / 4) % 2
  let b3 = floor(c / 8) % 2
  * Periods and steps scale with the band's node capacitance. The hold covers four slow-corner
  * periods and the step is a fiftieth of a fast-corner period.
  let scale = 1 + (15 - c) * 0.146
  let hold = 4 * 300e-12 * scale
  let step = 140e-12 * scale / 50
  let stop = 3 * 0.3e-9 + 0.4e-9 + 3 * hold
  alterparam code = $&c
  alterparam b0v = $&b0
  alterparam b1v = $&b1
  alterparam b2v = $&b2
  alterparam b3v = $&b3
  alterparam hold = $&hold
  reset
  tran $&step $&stop 0 $&step
  set number = "$&c"
  set name = vco_band{$number}.dat
  wrdata $name v(clk) v(clkb) v(r3p) v(r3n) v(r0p) v(r0n) v(dlp) v(dln) v(trip) v(vctrl) v(vbp) v(xbias.rep) v(cscale_mark) v(vdd)
    let c = c + 1
end
.endc
.end
