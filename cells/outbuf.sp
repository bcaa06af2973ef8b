* outbuf: two-stage clock buffer into the tile clock load
.subckt outbuf in out vdd vss

* The output gate is driven through a resistor, so its edge is partly an RC ramp. The drive of a
* bare slvt stage changes 2.1 times between the slow and fast corners, more than the 20 to 40 ps
* window allows, and the resistor's own 20 % spread narrows that to about 1.8.
Nn1 mid in vss vss nmos_slvt l=20n nfin=12 ; 12 fins: the gate resistor into 140 fins of gate
Np1 mid in vdd vdd pmos_slvt l=20n nfin=15 ; 15 fins: 1.25 x the nmos, equal edges for the duty
Rg mid gate {2.7k*rscale}
Nn2 out gate vss vss nmos_slvt l=20n nfin=60 ; 60 fins: 50 fF in 27 ps at tt, 37 ps at slow, 21 ps at fast
Np2 out gate vdd vdd pmos_slvt l=20n nfin=80 ; 80 fins: 1.33 x the nmos, equal edges for the duty

Cw_mid mid vss {cwire*wire_scale}
Cw_gate gate vss {cwire*wire_scale}
Cw_out out vss {cwire*wire_scale}
.ends
