* loop: one charge-pump PLL with its detectors
.subckt loop ref band0 band1 band2 band3 n0 n1 icp0 icp1 icp2 icp3 preset restart arm hold clr
+ clk clkb div upw dnw ckf vdd vss

* bias and ring
Xbias vctrl vbn vbp vdd vss vcobias
Xr0 r3n r3p r0p r0n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xr1 r0p r0n r1p r1n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xr2 r1p r1n r2p r2n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xr3 r2p r2n r3p r3n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xstrike r0p r0n r1p r1n r2p r2n r3p r3n trip vdd vss strike
Xd2s r3p r3n clk clkb vdd vss d2s

* clock detector
Xline r3p r3n dlp dln vbn vbp band0 band1 band2 band3 vdd vss delayline
Xclkdet clk dlp dln vbn vbp band0 band1 band2 band3 trip clr ckf vdd vss clkdet

* dividers
Xtspc clk rstdiv half halfb vdd vss tspc
Xcount half ref restart n0 n1 div rstdiv vdd vss counter

* phase detector, pulse detector, pump and filter
Xpfd ref div rstdiv up upb dn dnb vdd vss pfd
Xpulse up dn arm hold clr upw dnw off vdd vss pulsedet
Xpump up upb dn dnb off preset icp0 icp1 icp2 icp3 vctrl vdd vss pump
Xfilter vctrl vss filter

* wire loads of the nets above sit in the driving cells, one {cwire*wire_scale} a net
.ends loop
