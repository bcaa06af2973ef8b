* tri-state phase-frequency detector
.subckt pfd ref fb rst up upb dn dnb vdd vss

* UP flop
Nup_set1 qupn ref upset vss nmos_lvt l=20n nfin=2 ; 2 fins: set stack overpowers the 1-fin latch
Nup_set2 upset uparm vss vss nmos_lvt l=20n nfin=2
Nup_rst qup rsti vss vss nmos_lvt l=20n nfin=3 ; 3 fins: clears qup fast against the latch
Nup_l1 qupn qup vss vss nmos_lvt l=20n nfin=1 ; minimum: latch, only holds
Npup_l1 qupn qup vdd vdd pmos_lvt l=20n nfin=1
Nup_l2 qup qupn vss vss nmos_lvt l=20n nfin=1
Npup_l2 qup qupn vdd vdd pmos_lvt l=20n nfin=1 ; minimum: latch, loses to Nup_rst
Npup_a1 upa1 ref vdd vdd pmos_lvt l=20n nfin=1 ; minimum: arms the flop while ref is low
Npup_a2 upa2 qup upa1 vdd pmos_lvt l=20n nfin=1
Npup_a3 uparm rsti upa2 vdd pmos_lvt l=20n nfin=1
Nup_a1 uparm qup vss vss nmos_lvt l=20n nfin=1 ; minimum: disarms once qup is set
Nup_a2 uparm rsti vss vss nmos_lvt l=20n nfin=1 ; minimum: disarms during reset
Nup_o1 up qupn vss vss nmos_lvt l=20n nfin=2 ; 2 fins: up drives the pump and the pulse detector
Npup_o1 up qupn vdd vdd pmos_lvt l=20n nfin=2
Nup_o2 upb qup vss vss nmos_lvt l=20n nfin=2 ; 2 fins: upb drives the pump dump stage
Npup_o2 upb qup vdd vdd pmos_lvt l=20n nfin=2

* DN flop
Ndn_set1 qdnn fb dnset vss nmos_lvt l=20n nfin=2
Ndn_set2 dnset dnarm vss vss nmos_lvt l=20n nfin=2
Ndn_rst qdn rsti vss vss nmos_lvt l=20n nfin=3
Ndn_l1 qdnn qdn vss vss nmos_lvt l=20n nfin=1
Npdn_l1 qdnn qdn vdd vdd pmos_lvt l=20n nfin=1
Ndn_l2 qdn qdnn vss vss nmos_lvt l=20n nfin=1
Npdn_l2 qdn qdnn vdd vdd pmos_lvt l=20n nfin=1
Npdn_a1 dna1 fb vdd vdd pmos_lvt l=20n nfin=1
Npdn_a2 dna2 qdn dna1 vdd pmos_lvt l=20n nfin=1
Npdn_a3 dnarm rsti dna2 vdd pmos_lvt l=20n nfin=1
Ndn_a1 dnarm qdn vss vss nmos_lvt l=20n nfin=1
Ndn_a2 dnarm rsti vss vss nmos_lvt l=20n nfin=1
Ndn_o1 dn qdnn vss vss nmos_lvt l=20n nfin=2
Npdn_o1 dn qdnn vdd vdd pmos_lvt l=20n nfin=2
Ndn_o2 dnb qdn vss vss nmos_lvt l=20n nfin=2
Npdn_o2 dnb qdn vdd vdd pmos_lvt l=20n nfin=2

* reset path
Nand_a both up andm vss nmos_lvt l=20n nfin=2 ; 2 fins: stack of two
Nand_b andm dn vss vss nmos_lvt l=20n nfin=2
Npand_a both up vdd vdd pmos_lvt l=20n nfin=1 ; minimum: its edge only ends the reset
Npand_b both dn vdd vdd pmos_lvt l=20n nfin=1
Nd1 bothd1 both vss vss nmos_lvt l=20n nfin=2 ; 2 fins: sets the reset pulse with Nd2
Npd1 bothd1 both vdd vdd pmos_lvt l=20n nfin=2
Nd2 bothd2 bothd1 vss vss nmos_lvt l=20n nfin=2
Npd2 bothd2 bothd1 vdd vdd pmos_lvt l=20n nfin=2
Nrb rstb rst vss vss nmos_lvt l=20n nfin=1 ; minimum: rst is a slow control
Nprb rstb rst vdd vdd pmos_lvt l=20n nfin=1
Nrs_a rsti bothd2 rsm vss nmos_lvt l=20n nfin=2 ; 2 fins: rsti drives both reset devices and the arm gates
Nrs_b rsm rstb vss vss nmos_lvt l=20n nfin=2
Nprs_a rsti bothd2 vdd vdd pmos_lvt l=20n nfin=2
Nprs_b rsti rstb vdd vdd pmos_lvt l=20n nfin=2

* wire loads
Cw_qup qup vss {cwire*wire_scale}
Cw_qupn qupn vss {cwire*wire_scale}
Cw_upset upset vss {cwire*wire_scale}
Cw_uparm uparm vss {cwire*wire_scale}
Cw_upa1 upa1 vss {cwire*wire_scale}
Cw_upa2 upa2 vss {cwire*wire_scale}
Cw_up up vss {cwire*wire_scale}
Cw_upb upb vss {cwire*wire_scale}
Cw_qdn qdn vss {cwire*wire_scale}
Cw_qdnn qdnn vss {cwire*wire_scale}
Cw_dnset dnset vss {cwire*wire_scale}
Cw_dnarm dnarm vss {cwire*wire_scale}
Cw_dna1 dna1 vss {cwire*wire_scale}
Cw_dna2 dna2 vss {cwire*wire_scale}
Cw_dn dn vss {cwire*wire_scale}
Cw_dnb dnb vss {cwire*wire_scale}
Cw_both both vss {cwire*wire_scale}
Cw_andm andm vss {cwire*wire_scale}
Cw_bothd1 bothd1 vss {cwire*wire_scale}
Cw_bothd2 bothd2 vss {cwire*wire_scale}
Cw_rstb rstb vss {cwire*wire_scale}
Cw_rsm rsm vss {cwire*wire_scale}
Cw_rsti rsti vss {cwire*wire_scale}
.ends
