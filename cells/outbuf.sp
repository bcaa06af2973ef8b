* outbuf: two-stage clock buffer into the tile clock load
.subckt outbuf in out vdd vss

Nn1 mid in vss vss nmos_slvt l=20n nfin=8 ; 8 fins: fanout under 4 into the output stage
Np1 mid in vdd vdd pmos_slvt l=20n nfin=10 ; 10 fins: 1.25 x the nmos, equal edges for the duty
Nn2 out mid vss vss nmos_slvt l=20n nfin=28 ; 28 fins: 50 fF in 30 ps at tt, above 20 ps at fast
Np2 out mid vdd vdd pmos_slvt l=20n nfin=36 ; 36 fins: as Nn2

Cw_mid mid vss {cwire*wire_scale}
Cw_out out vss {cwire*wire_scale}
.ends
