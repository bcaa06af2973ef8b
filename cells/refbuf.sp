* reference receiver with two matched outputs
.subckt refbuf in out_a out_b vdd vss

* shared input stage
Nin1 in1 in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: receiver, light load on the 50 ohm line
Npin1 in1 in vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: receiver, light load on the 50 ohm line
Nin2 in2 in1 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: drives both branches
Npin2 in2 in1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives both branches

* branch A
Na1 a1 in2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: branch input, equal in A and B
Npa1 a1 in2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: branch input, equal in A and B
Na2 out_a a1 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: drives a PFD and a counter input
Npa2 out_a a1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives a PFD and a counter input

* branch B
Nb1 b1 in2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: branch input, equal in A and B
Npb1 b1 in2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: branch input, equal in A and B
Nb2 out_b b1 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: drives a PFD and a counter input
Npb2 out_b b1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives a PFD and a counter input

Cw_in1 in1 vss {cwire*wire_scale}
Cw_in2 in2 vss {cwire*wire_scale}
Cw_a1 a1 vss {cwire*wire_scale}
Cw_b1 b1 vss {cwire*wire_scale}
Cw_out_a out_a vss {cwire*wire_scale}
Cw_out_b out_b vss {cwire*wire_scale}
.ends
