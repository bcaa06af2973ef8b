* delaycell: differential stage, symmetric loads, 4-bit load bank
.subckt delaycell inp inn outp outn vbn vbp band0 band1 band2 band3 vdd vss

* tail and pair
* l=40n tail for output resistance and flicker, 16 fins keep vbn near 0.4 V so the bias OTA has headroom
Ntail tail vbn vss vss nmos_lvt l=40n nfin=16
Nin1 outn inp tail vss nmos_slvt l=20n nfin=8
Nin2 outp inn tail vss nmos_slvt l=20n nfin=8

* symmetric loads
Nld1 outn outn vdd vdd pmos_slvt l=20n nfin=5
Nlb1 outn vbp vdd vdd pmos_slvt l=20n nfin=5
Nld2 outp outp vdd vdd pmos_slvt l=20n nfin=5
Nlb2 outp vbp vdd vdd pmos_slvt l=20n nfin=5

* fixed node load
* The device capacitance is only about 1.5 fF a node, so most of Cnode is drawn here.
Cfp outp vss {7.0f*cscale}
Cfn outn vss {7.0f*cscale}

* band bank, switches to vdd
* A low band bit turns its pmos on and puts the capacitor on the node, so band 15 is fastest.
Cbp0 outp bp0 {1.31f*cscale}
Cbp1 outp bp1 {2.62f*cscale}
Cbp2 outp bp2 {5.24f*cscale}
Cbp3 outp bp3 {10.48f*cscale}
Cbn0 outn bn0 {1.31f*cscale}
Cbn1 outn bn1 {2.62f*cscale}
Cbn2 outn bn2 {5.24f*cscale}
Cbn3 outn bn3 {10.48f*cscale}
Nsp0 bp0 band0 vdd vdd pmos_lvt l=20n nfin=2
Nsp1 bp1 band1 vdd vdd pmos_lvt l=20n nfin=4
Nsp2 bp2 band2 vdd vdd pmos_lvt l=20n nfin=8
Nsp3 bp3 band3 vdd vdd pmos_lvt l=20n nfin=16
Nsn0 bn0 band0 vdd vdd pmos_lvt l=20n nfin=2
Nsn1 bn1 band1 vdd vdd pmos_lvt l=20n nfin=4
Nsn2 bn2 band2 vdd vdd pmos_lvt l=20n nfin=8
Nsn3 bn3 band3 vdd vdd pmos_lvt l=20n nfin=16

* wire load
Cw_outp outp vss {cwire*wire_scale}
Cw_outn outn vss {cwire*wire_scale}
Cw_tail tail vss {cwire*wire_scale}
Cw_bp0 bp0 vss {cwire*wire_scale}
Cw_bp1 bp1 vss {cwire*wire_scale}
Cw_bp2 bp2 vss {cwire*wire_scale}
Cw_bp3 bp3 vss {cwire*wire_scale}
Cw_bn0 bn0 vss {cwire*wire_scale}
Cw_bn1 bn1 vss {cwire*wire_scale}
Cw_bn2 bn2 vss {cwire*wire_scale}
Cw_bn3 bn3 vss {cwire*wire_scale}
.ends delaycell
