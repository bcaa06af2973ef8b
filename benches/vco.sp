* vco: ring, bias, bank, strike sensors and d2s over band code and vctrl, and the 4 GHz point over temperature
.param b0v=1 b1v=1 b2v=1 b3v=1 level=0.25

* supply, corner and temperature markers for the post script
Vdd vdd 0 {vdd}
Vmark_cscale cscale_mark 0 {cscale}
Bmark_temp temp_mark 0 v=temper

* vctrl held through the filter's shunt capacitor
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
* for the whole line.
Xline r3p r3n line1p line1n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xline2 line1p line1n line2p line2n vbn vbp band0 band1 band2 band3 vdd 0 delaycell

* clk into the divider and the clock detector's input gates, clkb into the clock mux's input stage
Rrst rsts 0 1k
Vrst rst rsts 0
Xtspc clk rst half halfb vdd 0 tspc
Ndetp det clk vdd vdd pmos_lvt l=20n nfin=4
Ndetn det clk 0 0 nmos_lvt l=20n nfin=4
Nmuxp muxa clk vdd vdd pmos_lvt l=20n nfin=1
Nmuxn muxa clk 0 0 nmos_lvt l=20n nfin=1
Nmuxbp muxb clkb vdd vdd pmos_lvt l=20n nfin=1
Nmuxbn muxb clkb 0 0 nmos_lvt l=20n nfin=1

* bank unit probe, one LSB gate of the delaycell on and one off, swept over the ring's swing
Vprobe probe 0 pwl(0 {vdd-0.3} 0.1n {vdd-0.3} 0.4n {vdd})
Vunit_on unit_on 0 0
Vunit_off unit_off 0 {vdd}
Nunit_on unit_on probe unit_on 0 nmos_slvt l=420n nfin=1
Nunit_off unit_off probe unit_off 0 nmos_slvt l=420n nfin=1

* One ring node is held at vdd for the operating point, so the ring starts at once. KLU and a 1 Gohm
* shunt on every node are needed with the gate bank: with the default solver and a weaker shunt
* about one band and vctrl pair in ten ended singular in the bank devices' internal nodes at slow.
.ic v(r0p)={vdd}
.options method=trap klu rshunt=1e9

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set columns = "v(clk) v(clkb) v(r3p) v(r3n) v(r0p) v(r0n) v(trip) v(vctrl) v(vbp) v(xbias.rep) v(cscale_mark) v(temp_mark) v(vdd) i(vunit_on) i(vunit_off) v(probe)"
set lock_columns = "v(clk) v(clkb) v(r0p) v(r0n) v(vctrl) v(band0) v(band1) v(band2) v(band3) v(vdd) v(temp_mark)"
let fs = vector(16) * 0
let fl = vector(16) * 0
let fh = vector(16) * 0
let pl = vector(16) * 0
let ph = vector(16) * 0
let c = 15
while c >= 0
  let b0 = c % 2
  let b1 = floor(c / 2) % 2
  let b2 = floor(c / 4) % 2
  let b3 = floor(c / 8) % 2

  * run lengths from the ring's own speed
  * The figures take two periods from the second rising edge, because the first cycle after the
  * held start runs up to 2 % short when hot. The first edge comes 0.69 to 0.96 periods after the
  * start, so a run of 4.2 predicted periods holds the fourth edge as long as the prediction is no
  * more than 6 % short. Band 15 at 0.25 V is predicted at 3 GHz, below its slowest figure
  * (3.48 GHz at slow and -40 C), and band 14 from band 15 with 10 % added. Lower bands carry on
  * the ratio of the two bands above, which errs long because the step between bands shrinks
  * towards band 0 (7.4 % down to 3.3 %). The 0.5 V point takes its own band's 0.25 V period,
  * scaled as in the band above.
  if c = 15
    let estlow = 1 / 3e9
  else
    if c = 14
      let estlow = 1.1 * pl[15]
    else
      let estlow = pl[c + 1] * pl[c + 1] / pl[c + 2]
    end
  end
  let stoplow = 4.2 * estlow

  * The step is held at 1 ps in every band, because at fast (-40 C) 2 ps stalled trap at a ring
  * edge with the gate bank. Each end of the vctrl range gets its own run, because the replica loop
  * needs several ns to follow a step.
  alterparam b0v = $&b0
  alterparam b1v = $&b1
  alterparam b2v = $&b2
  alterparam b3v = $&b3
  set number = "$&c"
  alterparam level = 0.25
  reset
  tran 1p $&stoplow 0 1p
  wrdata vco_band{$number}_0.25.dat $columns
  let vhalf = v(vdd)[length(time) - 1] / 2
  meas tran first when v(clk)=$&vhalf rise=2 > vco_meas.log
  meas tran last when v(clk)=$&vhalf rise=4 > vco_meas.log
  let pl[c] = (last - first) / 2
  let fl[c] = 1 / pl[c]

  if c = 15
    let esthigh = pl[c]
  else
    let esthigh = pl[c] * ph[c + 1] / pl[c + 1]
  end
  let stophigh = 4.2 * esthigh
  alterparam level = 0.5
  reset
  tran 1p $&stophigh 0 1p
  wrdata vco_band{$number}_0.5.dat $columns
  let vhalf = v(vdd)[length(time) - 1] / 2
  meas tran first when v(clk)=$&vhalf rise=2 > vco_meas.log
  meas tran last when v(clk)=$&vhalf rise=4 > vco_meas.log
  let ph[c] = (last - first) / 2
  let fh[c] = 1 / ph[c]
  let c = c - 1
end

* band the search ends on for 4.0 GHz, from a search point a quarter of the way up the range
* The post script repeats this choice from the waveforms and fails if the two disagree.
let fs = fl + 0.25 * (fh - fl)
let pick = 0
let c = 0
while c < 16
  if fs[c] <= 4e9
    let pick = c
  end
  let c = c + 1
end
let flock = fl[pick]
let fhigh = fh[pick]
let vlock = 0.25 + 0.25 * (4e9 - flock) / (fhigh - flock)
if vlock > 0.5
  let vlock = 0.5
end
let b0 = pick % 2
let b1 = floor(pick / 2) % 2
let b2 = floor(pick / 4) % 2
let b3 = floor(pick / 8) % 2
alterparam b0v = $&b0
alterparam b1v = $&b1
alterparam b2v = $&b2
alterparam b3v = $&b3
alterparam level = $&vlock
reset

* that band's 4 GHz point at the deck's own temperature, then at each end of the range it is not at
* The lock point ran at 3.955 to 3.974 GHz at -40 C, so 1.6 ns hold its sixth rising edge and four
* settled periods. The ends only need a frequency, and 4.2 periods of 325 ps cover a lock point 27 %
* below 4 GHz.
tran 1p 1.6n 0 1p
wrdata vco_lock.dat $lock_columns
* The temperature is kept as a variable, because a vector belongs to the plot of the run before it.
let own = v(temp_mark)[0]
set own = "$&own"
let stopend = 4.2 * 325e-12
set stopend = "$&stopend"
if $own > -39.5
  option temp=-40
  tran 1p $stopend 0 1p
  wrdata vco_cold.dat $lock_columns
end
if $own < 124.5
  option temp=125
  tran 1p $stopend 0 1p
  wrdata vco_hot.dat $lock_columns
end
.endc
.end
