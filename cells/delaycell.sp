* delaycell: differential stage, symmetric loads, 4-bit load bank
.subckt delaycell inp inn outp outn vbn vbp band0 band1 band2 band3 vdd vss

* tail and pair
Ntail tail vbn vss vss nmos_lvt l=40n nfin=16 ; 16 fins at 40 nm: 90-125 uA at tt with vbn near 0.4 V, leaving the bias OTA headroom
Nin1 outn inp tail vss nmos_slvt l=20n nfin=8 ; 8 fins: steers the whole tail with the input 0.3 V above its partner
Nin2 outp inn tail vss nmos_slvt l=20n nfin=8 ; 8 fins: as Nin1

* symmetric loads
Nld1 outn outn vdd vdd pmos_slvt l=20n nfin=5 ; 5 fins: diode and bias device together sink the tail at a 0.35-0.40 V swing
Nlb1 outn vbp vdd vdd pmos_slvt l=20n nfin=5 ; 5 fins: equal to the diode for a symmetric load curve
Nld2 outp outp vdd vdd pmos_slvt l=20n nfin=5 ; 5 fins: as Nld1
Nlb2 outp vbp vdd vdd pmos_slvt l=20n nfin=5 ; 5 fins: as Nlb1

* fixed node load
* The devices bring only about 1.5 fF a node, so most of Cnode is drawn here.
Cfp outp vss {7.0f*cscale} ; 7 fF: band 15 near 5 GHz at tt
Cfn outn vss {7.0f*cscale} ; 7 fF: as Cfp

* band bank, switched to vdd
* A low band bit turns its pmos on and puts the capacitor on the node, so band 15 is fastest.
Cbp0 outp bp0 {1.31f*cscale} ; 1.31 fF unit: adjacent bands about 4-15 % apart over a 3.3:1 range
Cbp1 outp bp1 {2.62f*cscale} ; 2 units
Cbp2 outp bp2 {5.24f*cscale} ; 4 units
Cbp3 outp bp3 {10.48f*cscale} ; 8 units
Cbn0 outn bn0 {1.31f*cscale} ; as Cbp0
Cbn1 outn bn1 {2.62f*cscale} ; as Cbp1
Cbn2 outn bn2 {5.24f*cscale} ; as Cbp2
Cbn3 outn bn3 {10.48f*cscale} ; as Cbp3
Nsp0 bp0 band0 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins a unit: switch RC below 3 ps
Nsp1 bp1 band1 vdd vdd pmos_lvt l=20n nfin=4 ; scaled with its capacitor
Nsp2 bp2 band2 vdd vdd pmos_lvt l=20n nfin=8 ; scaled with its capacitor
Nsp3 bp3 band3 vdd vdd pmos_lvt l=20n nfin=16 ; scaled with its capacitor
Nsn0 bn0 band0 vdd vdd pmos_lvt l=20n nfin=2 ; as Nsp0
Nsn1 bn1 band1 vdd vdd pmos_lvt l=20n nfin=4 ; as Nsp1
Nsn2 bn2 band2 vdd vdd pmos_lvt l=20n nfin=8 ; as Nsp2
Nsn3 bn3 band3 vdd vdd pmos_lvt l=20n nfin=16 ; as Nsp3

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
