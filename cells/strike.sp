* strike: ring-node upset sensor
.subckt strike n0 n1 n2 n3 n4 n5 n6 n7 trip vdd vss

* one ratioed gate per delaycell output pair (n0/n1, n2/n3, n4/n5, n6/n7)
* Pull-up pmos on each node against an rvt pull-down on each node. In clean operation one node of
* the pair is always near vdd, so the pull-down wins. A strike on the high node leaves both nodes
* low, and a strike on the low node drives it far below its swing; either way the pull-up wins.
Npa0 d0 n0 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins: both pull-ups at the low level outrun both pull-downs about 4 to 1
Npb0 d0 n1 vdd vdd pmos_slvt l=20n nfin=2 ; as Npa0
Nna0 d0 n0 vss vss nmos_rvt l=20n nfin=1 ; 1 rvt fin: a node near vdd holds d low against one pull-up at the low level
Nnb0 d0 n1 vss vss nmos_rvt l=20n nfin=1 ; as Nna0
Npa1 d1 n2 vdd vdd pmos_slvt l=20n nfin=2 ; as Npa0
Npb1 d1 n3 vdd vdd pmos_slvt l=20n nfin=2 ; as Npb0
Nna1 d1 n2 vss vss nmos_rvt l=20n nfin=1 ; as Nna0
Nnb1 d1 n3 vss vss nmos_rvt l=20n nfin=1 ; as Nnb0
Npa2 d2 n4 vdd vdd pmos_slvt l=20n nfin=2 ; as Npa0
Npb2 d2 n5 vdd vdd pmos_slvt l=20n nfin=2 ; as Npb0
Nna2 d2 n4 vss vss nmos_rvt l=20n nfin=1 ; as Nna0
Nnb2 d2 n5 vss vss nmos_rvt l=20n nfin=1 ; as Nnb0
Npa3 d3 n6 vdd vdd pmos_slvt l=20n nfin=2 ; as Npa0
Npb3 d3 n7 vdd vdd pmos_slvt l=20n nfin=2 ; as Npb0
Nna3 d3 n6 vss vss nmos_rvt l=20n nfin=1 ; as Nna0
Nnb3 d3 n7 vss vss nmos_rvt l=20n nfin=1 ; as Nnb0

* invert, then nand4 as the or
Nip0 e0 d0 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: light load on the ratioed node
Nin0 e0 d0 vss vss nmos_rvt l=20n nfin=1 ; 1 fin: as Nip0
Nip1 e1 d1 vdd vdd pmos_rvt l=20n nfin=1 ; as Nip0
Nin1 e1 d1 vss vss nmos_rvt l=20n nfin=1 ; as Nin0
Nip2 e2 d2 vdd vdd pmos_rvt l=20n nfin=1 ; as Nip0
Nin2 e2 d2 vss vss nmos_rvt l=20n nfin=1 ; as Nin0
Nip3 e3 d3 vdd vdd pmos_rvt l=20n nfin=1 ; as Nip0
Nin3 e3 d3 vss vss nmos_rvt l=20n nfin=1 ; as Nin0
Ngp0 trip e0 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: any one of four pulls trip high
Ngp1 trip e1 vdd vdd pmos_lvt l=20n nfin=1 ; as Ngp0
Ngp2 trip e2 vdd vdd pmos_lvt l=20n nfin=1 ; as Ngp0
Ngp3 trip e3 vdd vdd pmos_lvt l=20n nfin=1 ; as Ngp0
Ngn0 trip e0 s0 vss nmos_lvt l=20n nfin=2 ; 2 fins: four in series must still pull trip low
Ngn1 s0 e1 s1 vss nmos_lvt l=20n nfin=2 ; as Ngn0
Ngn2 s1 e2 s2 vss nmos_lvt l=20n nfin=2 ; as Ngn0
Ngn3 s2 e3 vss vss nmos_lvt l=20n nfin=2 ; as Ngn0

* wire load
Cw_d0 d0 vss {cwire*wire_scale}
Cw_d1 d1 vss {cwire*wire_scale}
Cw_d2 d2 vss {cwire*wire_scale}
Cw_d3 d3 vss {cwire*wire_scale}
Cw_e0 e0 vss {cwire*wire_scale}
Cw_e1 e1 vss {cwire*wire_scale}
Cw_e2 e2 vss {cwire*wire_scale}
Cw_e3 e3 vss {cwire*wire_scale}
Cw_s0 s0 vss {cwire*wire_scale}
Cw_s1 s1 vss {cwire*wire_scale}
Cw_s2 s2 vss {cwire*wire_scale}
Cw_trip trip vss {cwire*wire_scale}
.ends strike
