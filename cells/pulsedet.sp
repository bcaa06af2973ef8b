* wide-pulse detector with sticky flags and pump gate
.subckt pulsedet up dn arm hold clr upw dnw off vdd vss

* UP delay, two copies of the PFD reset path
Nua1 ua1 up uas1 vss nmos_lvt l=20n nfin=2 ; 2 fins: copy of Nand_a in the pfd reset path
Nua1s uas1 vdd vss vss nmos_lvt l=20n nfin=2 ; copy of Nand_b, gate tied high
Npua1 ua1 up vdd vdd pmos_lvt l=20n nfin=1 ; copy of Npand_a
Nua2 ua2 ua1 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: copy of Nd1
Npua2 ua2 ua1 vdd vdd pmos_lvt l=20n nfin=2 ; copy of Npd1
Nua3 ua3 ua2 vss vss nmos_lvt l=20n nfin=2 ; copy of Nd2
Npua3 ua3 ua2 vdd vdd pmos_lvt l=20n nfin=2 ; copy of Npd2
Nua4 ua4 ua3 uas4 vss nmos_lvt l=20n nfin=2 ; 2 fins: copy of Nrs_a
Nua4s uas4 vdd vss vss nmos_lvt l=20n nfin=2 ; copy of Nrs_b, gate tied high
Npua4 ua4 ua3 vdd vdd pmos_lvt l=20n nfin=2 ; copy of Nprs_a
Nua5 ua5 ua4 vss vss nmos_lvt l=20n nfin=3 ; 3 fins: copy of Nup_rst
Npua5 ua5 ua4 vdd vdd pmos_lvt l=20n nfin=1 ; minimum: copy of Npup_l2, the pull-up Nup_rst fights
Nua6 ua6 ua5 vss vss nmos_lvt l=20n nfin=1 ; minimum: copy of Nup_l1
Npua6 ua6 ua5 vdd vdd pmos_lvt l=20n nfin=1 ; copy of Npup_l1
Nua7 ua7 ua6 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: copy of Nup_o1
Npua7 ua7 ua6 vdd vdd pmos_lvt l=20n nfin=2 ; copy of Npup_o1
Nub1 ub1 ua7 ubs1 vss nmos_lvt l=20n nfin=2 ; as Nua1, second copy
Nub1s ubs1 vdd vss vss nmos_lvt l=20n nfin=2 ; as Nua1s
Npub1 ub1 ua7 vdd vdd pmos_lvt l=20n nfin=1 ; as Npua1
Nub2 ub2 ub1 vss vss nmos_lvt l=20n nfin=2 ; as Nua2
Npub2 ub2 ub1 vdd vdd pmos_lvt l=20n nfin=2 ; as Npua2
Nub3 ub3 ub2 vss vss nmos_lvt l=20n nfin=2 ; as Nua3
Npub3 ub3 ub2 vdd vdd pmos_lvt l=20n nfin=2 ; as Npua3
Nub4 ub4 ub3 ubs4 vss nmos_lvt l=20n nfin=2 ; as Nua4
Nub4s ubs4 vdd vss vss nmos_lvt l=20n nfin=2 ; as Nua4s
Npub4 ub4 ub3 vdd vdd pmos_lvt l=20n nfin=2 ; as Npua4
Nub5 ub5 ub4 vss vss nmos_lvt l=20n nfin=3 ; as Nua5
Npub5 ub5 ub4 vdd vdd pmos_lvt l=20n nfin=1 ; as Npua5
Nub6 ub6 ub5 vss vss nmos_lvt l=20n nfin=1 ; as Nua6
Npub6 ub6 ub5 vdd vdd pmos_lvt l=20n nfin=1 ; as Npua6
Nub7 upd ub6 vss vss nmos_lvt l=20n nfin=2 ; as Nua7, up to upd 63.2 ps at tt (pfd bench, schematic)
Npub7 upd ub6 vdd vdd pmos_lvt l=20n nfin=2 ; as Npua7

* DN delay, the same
Nda1 da1 dn das1 vss nmos_lvt l=20n nfin=2 ; as Nua1
Nda1s das1 vdd vss vss nmos_lvt l=20n nfin=2 ; as Nua1s
Npda1 da1 dn vdd vdd pmos_lvt l=20n nfin=1 ; as Npua1
Nda2 da2 da1 vss vss nmos_lvt l=20n nfin=2 ; as Nua2
Npda2 da2 da1 vdd vdd pmos_lvt l=20n nfin=2 ; as Npua2
Nda3 da3 da2 vss vss nmos_lvt l=20n nfin=2 ; as Nua3
Npda3 da3 da2 vdd vdd pmos_lvt l=20n nfin=2 ; as Npua3
Nda4 da4 da3 das4 vss nmos_lvt l=20n nfin=2 ; as Nua4
Nda4s das4 vdd vss vss nmos_lvt l=20n nfin=2 ; as Nua4s
Npda4 da4 da3 vdd vdd pmos_lvt l=20n nfin=2 ; as Npua4
Nda5 da5 da4 vss vss nmos_lvt l=20n nfin=3 ; as Nua5
Npda5 da5 da4 vdd vdd pmos_lvt l=20n nfin=1 ; as Npua5
Nda6 da6 da5 vss vss nmos_lvt l=20n nfin=1 ; as Nua6
Npda6 da6 da5 vdd vdd pmos_lvt l=20n nfin=1 ; as Npua6
Nda7 da7 da6 vss vss nmos_lvt l=20n nfin=2 ; as Nua7
Npda7 da7 da6 vdd vdd pmos_lvt l=20n nfin=2 ; as Npua7
Ndb1 db1 da7 dbs1 vss nmos_lvt l=20n nfin=2 ; as Nua1
Ndb1s dbs1 vdd vss vss nmos_lvt l=20n nfin=2 ; as Nua1s
Npdb1 db1 da7 vdd vdd pmos_lvt l=20n nfin=1 ; as Npua1
Ndb2 db2 db1 vss vss nmos_lvt l=20n nfin=2 ; as Nua2
Npdb2 db2 db1 vdd vdd pmos_lvt l=20n nfin=2 ; as Npua2
Ndb3 db3 db2 vss vss nmos_lvt l=20n nfin=2 ; as Nua3
Npdb3 db3 db2 vdd vdd pmos_lvt l=20n nfin=2 ; as Npua3
Ndb4 db4 db3 dbs4 vss nmos_lvt l=20n nfin=2 ; as Nua4
Ndb4s dbs4 vdd vss vss nmos_lvt l=20n nfin=2 ; as Nua4s
Npdb4 db4 db3 vdd vdd pmos_lvt l=20n nfin=2 ; as Npua4
Ndb5 db5 db4 vss vss nmos_lvt l=20n nfin=3 ; as Nua5
Npdb5 db5 db4 vdd vdd pmos_lvt l=20n nfin=1 ; as Npua5
Ndb6 db6 db5 vss vss nmos_lvt l=20n nfin=1 ; as Nua6
Npdb6 db6 db5 vdd vdd pmos_lvt l=20n nfin=1 ; as Npua6
Ndb7 dnd db6 vss vss nmos_lvt l=20n nfin=2 ; as Nua7
Npdb7 dnd db6 vdd vdd pmos_lvt l=20n nfin=2 ; as Npua7

* sticky UP flag
Nus1 uflagn up uset vss nmos_lvt l=20n nfin=2 ; 2 fins: set stack overpowers the 1-fin latch
Nus2 uset upd vss vss nmos_lvt l=20n nfin=2 ; as Nus1
Nuclr uflag clr vss vss nmos_lvt l=20n nfin=2 ; 2 fins: clear overpowers the latch
Nul1 uflagn uflag vss vss nmos_lvt l=20n nfin=1 ; minimum: latch, only holds
Npul1 uflagn uflag vdd vdd pmos_lvt l=20n nfin=1 ; as Nul1
Nul2 uflag uflagn vss vss nmos_lvt l=20n nfin=1 ; as Nul1
Npul2 uflag uflagn vdd vdd pmos_lvt l=20n nfin=1 ; as Nul1
Nuo upw uflagn vss vss nmos_lvt l=20n nfin=2 ; 2 fins: upw goes to the selector, the off gate and a pin
Npuo upw uflagn vdd vdd pmos_lvt l=20n nfin=2 ; as Nuo

* sticky DN flag
Nds1 dflagn dn dset vss nmos_lvt l=20n nfin=2 ; as Nus1
Nds2 dset dnd vss vss nmos_lvt l=20n nfin=2 ; as Nus1
Ndclr dflag clr vss vss nmos_lvt l=20n nfin=2 ; as Nuclr
Ndl1 dflagn dflag vss vss nmos_lvt l=20n nfin=1 ; as Nul1
Npdl1 dflagn dflag vdd vdd pmos_lvt l=20n nfin=1 ; as Nul1
Ndl2 dflag dflagn vss vss nmos_lvt l=20n nfin=1 ; as Nul1
Npdl2 dflag dflagn vdd vdd pmos_lvt l=20n nfin=1 ; as Nul1
Ndo dnw dflagn vss vss nmos_lvt l=20n nfin=2 ; as Nuo
Npdo dnw dflagn vdd vdd pmos_lvt l=20n nfin=2 ; as Nuo

* off = hold | arm & (upw | dnw)
Nof1 offb hold vss vss nmos_lvt l=20n nfin=1 ; minimum: off is a slow control
Nof2 offb arm ofm vss nmos_lvt l=20n nfin=1 ; as Nof1
Nof3 ofm upw vss vss nmos_lvt l=20n nfin=1 ; as Nof1
Nof4 ofm dnw vss vss nmos_lvt l=20n nfin=1 ; as Nof1
Npof1 ofp1 hold vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: pull-up stack
Npof2 offb arm ofp1 vdd pmos_lvt l=20n nfin=2 ; as Npof1
Npof3 ofp2 upw ofp1 vdd pmos_lvt l=20n nfin=2 ; as Npof1
Npof4 offb dnw ofp2 vdd pmos_lvt l=20n nfin=2 ; as Npof1
Nofo off offb vss vss nmos_lvt l=20n nfin=2 ; 2 fins: drives the pump enable gate and wire
Npofo off offb vdd vdd pmos_lvt l=20n nfin=2 ; as Nofo
* wire loads
Cw_da1 da1 vss {cwire*wire_scale}
Cw_da2 da2 vss {cwire*wire_scale}
Cw_da3 da3 vss {cwire*wire_scale}
Cw_da4 da4 vss {cwire*wire_scale}
Cw_da5 da5 vss {cwire*wire_scale}
Cw_da6 da6 vss {cwire*wire_scale}
Cw_da7 da7 vss {cwire*wire_scale}
Cw_das1 das1 vss {cwire*wire_scale}
Cw_das4 das4 vss {cwire*wire_scale}
Cw_db1 db1 vss {cwire*wire_scale}
Cw_db2 db2 vss {cwire*wire_scale}
Cw_db3 db3 vss {cwire*wire_scale}
Cw_db4 db4 vss {cwire*wire_scale}
Cw_db5 db5 vss {cwire*wire_scale}
Cw_db6 db6 vss {cwire*wire_scale}
Cw_dbs1 dbs1 vss {cwire*wire_scale}
Cw_dbs4 dbs4 vss {cwire*wire_scale}
Cw_dflag dflag vss {cwire*wire_scale}
Cw_dflagn dflagn vss {cwire*wire_scale}
Cw_dnd dnd vss {cwire*wire_scale}
Cw_dnw dnw vss {cwire*wire_scale}
Cw_dset dset vss {cwire*wire_scale}
Cw_off off vss {cwire*wire_scale}
Cw_offb offb vss {cwire*wire_scale}
Cw_ofm ofm vss {cwire*wire_scale}
Cw_ofp1 ofp1 vss {cwire*wire_scale}
Cw_ofp2 ofp2 vss {cwire*wire_scale}
Cw_ua1 ua1 vss {cwire*wire_scale}
Cw_ua2 ua2 vss {cwire*wire_scale}
Cw_ua3 ua3 vss {cwire*wire_scale}
Cw_ua4 ua4 vss {cwire*wire_scale}
Cw_ua5 ua5 vss {cwire*wire_scale}
Cw_ua6 ua6 vss {cwire*wire_scale}
Cw_ua7 ua7 vss {cwire*wire_scale}
Cw_uas1 uas1 vss {cwire*wire_scale}
Cw_uas4 uas4 vss {cwire*wire_scale}
Cw_ub1 ub1 vss {cwire*wire_scale}
Cw_ub2 ub2 vss {cwire*wire_scale}
Cw_ub3 ub3 vss {cwire*wire_scale}
Cw_ub4 ub4 vss {cwire*wire_scale}
Cw_ub5 ub5 vss {cwire*wire_scale}
Cw_ub6 ub6 vss {cwire*wire_scale}
Cw_ubs1 ubs1 vss {cwire*wire_scale}
Cw_ubs4 ubs4 vss {cwire*wire_scale}
Cw_uflag uflag vss {cwire*wire_scale}
Cw_uflagn uflagn vss {cwire*wire_scale}
Cw_upd upd vss {cwire*wire_scale}
Cw_upw upw vss {cwire*wire_scale}
Cw_uset uset vss {cwire*wire_scale}
.ends
