* delaycell: differential stage, symmetric loads, 4-bit load bank
.subckt delaycell inp inn outp outn vbn vbp band0 band1 band2 band3 vdd vss

* The tail, pair and loads are sized for 9 % more current than 4.0 GHz in the top band would need
* at slow, at the same swing and node capacitance. The ring is faster by that much, 4.0 GHz locks
* two bands lower, and the cells' own phase noise falls with the current. A smaller node would
* have bought the same speed with more jitter.

* tail and pair
Ntail tail vbn vss vss nmos_lvt l=40n nfin=35 ; 35 fins at 40 nm: 220-290 uA at tt with vbn near 0.4 V, leaving the bias OTA headroom
Nin1 outn inp tail vss nmos_slvt l=20n nfin=18 ; 18 fins: steers the whole tail with the input 0.3 V above its partner
Nin2 outp inn tail vss nmos_slvt l=20n nfin=18

* symmetric loads
Nld1 outn outn vdd vdd pmos_slvt l=20n nfin=11 ; 11 fins: diode and bias device together carry the tail at a 0.28-0.36 V swing
Nlb1 outn vbp vdd vdd pmos_slvt l=20n nfin=11 ; equal to the diode for a symmetric load curve
Nld2 outp outp vdd vdd pmos_slvt l=20n nfin=11
Nlb2 outp vbp vdd vdd pmos_slvt l=20n nfin=11

* fixed node load
* Most of Cnode is gate capacitance, because the kit's gate oxide is thinnest where the devices
* are fastest (ff) and thickest where they are slowest (ss). An all-ideal load spread the ring
* 2.1 to 1 from fast to slow; with the gates it is 0.83 in band 0 and 1.05 in band 15.
Nfp vss outp vss vss nmos_slvt l=220n nfin=32 ; 32 fins at 220 nm: band 15 reaches 4.35 GHz at slow at the search point, 4.87 GHz at 0.5 V
Nfn vss outn vss vss nmos_slvt l=220n nfin=32
Cfp outp vss {3.6f*cscale} ; 3.6 fF: the ideal share that balances the top band between slow and fast
Cfn outn vss {3.6f*cscale}

* band bank
* Gate capacitors with source and drain on the band line. A low bit inverts the channel under
* the ring's 0.35 to 0.7 V swing and adds the capacitor; a high bit depletes it to about 5 %.
* The pairs on outp and outn draw opposite currents, so a band line behind 1 kohm ripples by
* less than 3 mV.
Nbp0 band0 outp band0 vss nmos_slvt l=420n nfin=2 ; two 420 nm fins a unit: band 0 starts at 1.89 GHz at fast and 2.22 GHz at slow
Nbp1 band1 outp band1 vss nmos_slvt l=420n nfin=4
Nbp2 band2 outp band2 vss nmos_slvt l=420n nfin=8
Nbp3 band3 outp band3 vss nmos_slvt l=420n nfin=16
Nbn0 band0 outn band0 vss nmos_slvt l=420n nfin=2
Nbn1 band1 outn band1 vss nmos_slvt l=420n nfin=4
Nbn2 band2 outn band2 vss nmos_slvt l=420n nfin=8
Nbn3 band3 outn band3 vss nmos_slvt l=420n nfin=16

* wire load
Cw_outp outp vss {cwire*wire_scale}
Cw_outn outn vss {cwire*wire_scale}
Cw_tail tail vss {cwire*wire_scale}
.ends delaycell
