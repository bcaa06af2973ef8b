* reference receiver with two matched outputs
.subckt refbuf in out_a out_b vdd vss

* shared input stage
Nin1 in1 in vss vss nmos_lvt l=20n nfin=2 ; 2 fins: light load on the 50 ohm input
Npin1 in1 in vdd vdd pmos_lvt l=20n nfin=2
Nin2 in2 in1 vss vss nmos_lvt l=20n nfin=4 ; 4 fins: drives both branches
Npin2 in2 in1 vdd vdd pmos_lvt l=20n nfin=4

* branch A
Na1 a1 in2 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: same in both branches for equal delay
Npa1 a1 in2 vdd vdd pmos_lvt l=20n nfin=2
Na2 out_a a1 vss vss nmos_lvt l=20n nfin=4 ; 4 fins: out_a drives a pfd and a counter
Npa2 out_a a1 vdd vdd pmos_lvt l=20n nfin=4

* branch B
Nb1 b1 in2 vss vss nmos_lvt l=20n nfin=2
Npb1 b1 in2 vdd vdd pmos_lvt l=20n nfin=2
Nb2 out_b b1 vss vss nmos_lvt l=20n nfin=4
Npb2 out_b b1 vdd vdd pmos_lvt l=20n nfin=4

Cw_in1 in1 vss {cwire*wire_scale}
Cw_in2 in2 vss {cwire*wire_scale}
Cw_a1 a1 vss {cwire*wire_scale}
Cw_b1 b1 vss {cwire*wire_scale}
Cw_out_a out_a vss {cwire*wire_scale}
Cw_out_b out_b vss {cwire*wire_scale}
.ends
