* delayline: eight ring stages on the ring bias, one period of delay
.subckt delayline inp inn outp outn vbn vbp band0 band1 band2 band3 vdd vss

* Eight inversions make an even count, so the output is taken straight, not crossed.
Xs1 inp inn d1p d1n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs2 d1p d1n d2p d2n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs3 d2p d2n d3p d3n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs4 d3p d3n d4p d4n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs5 d4p d4n d5p d5n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs6 d5p d5n d6p d6n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs7 d6p d6n d7p d7n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs8 d7p d7n outp outn vbn vbp band0 band1 band2 band3 vdd vss delaycell

* the d1p..d7n wire loads sit in the driving delaycells
.ends delayline
