* wide-pulse detector with sticky flags and pump gate
.subckt pulsedet up dn arm hold clr upw dnw off vdd vss

* UP delay, four copies of the PFD reset path
* Four copies put the threshold near three locked pulses, so it stays above twice the widest
* locked pulse with the residual phase error of a fresh lock on top.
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
Nub1 ub1 ua7 ubs1 vss nmos_lvt l=20n nfin=2
Nub1s ubs1 vdd vss vss nmos_lvt l=20n nfin=2
Npub1 ub1 ua7 vdd vdd pmos_lvt l=20n nfin=1
Nub2 ub2 ub1 vss vss nmos_lvt l=20n nfin=2
Npub2 ub2 ub1 vdd vdd pmos_lvt l=20n nfin=2
Nub3 ub3 ub2 vss vss nmos_lvt l=20n nfin=2
Npub3 ub3 ub2 vdd vdd pmos_lvt l=20n nfin=2
Nub4 ub4 ub3 ubs4 vss nmos_lvt l=20n nfin=2
Nub4s ubs4 vdd vss vss nmos_lvt l=20n nfin=2
Npub4 ub4 ub3 vdd vdd pmos_lvt l=20n nfin=2
Nub5 ub5 ub4 vss vss nmos_lvt l=20n nfin=3
Npub5 ub5 ub4 vdd vdd pmos_lvt l=20n nfin=1
Nub6 ub6 ub5 vss vss nmos_lvt l=20n nfin=1
Npub6 ub6 ub5 vdd vdd pmos_lvt l=20n nfin=1
Nub7 ub7 ub6 vss vss nmos_lvt l=20n nfin=2
Npub7 ub7 ub6 vdd vdd pmos_lvt l=20n nfin=2
Nuc1 uc1 ub7 ucs1 vss nmos_lvt l=20n nfin=2
Nuc1s ucs1 vdd vss vss nmos_lvt l=20n nfin=2
Npuc1 uc1 ub7 vdd vdd pmos_lvt l=20n nfin=1
Nuc2 uc2 uc1 vss vss nmos_lvt l=20n nfin=2
Npuc2 uc2 uc1 vdd vdd pmos_lvt l=20n nfin=2
Nuc3 uc3 uc2 vss vss nmos_lvt l=20n nfin=2
Npuc3 uc3 uc2 vdd vdd pmos_lvt l=20n nfin=2
Nuc4 uc4 uc3 ucs4 vss nmos_lvt l=20n nfin=2
Nuc4s ucs4 vdd vss vss nmos_lvt l=20n nfin=2
Npuc4 uc4 uc3 vdd vdd pmos_lvt l=20n nfin=2
Nuc5 uc5 uc4 vss vss nmos_lvt l=20n nfin=3
Npuc5 uc5 uc4 vdd vdd pmos_lvt l=20n nfin=1
Nuc6 uc6 uc5 vss vss nmos_lvt l=20n nfin=1
Npuc6 uc6 uc5 vdd vdd pmos_lvt l=20n nfin=1
Nuc7 uc7 uc6 vss vss nmos_lvt l=20n nfin=2
Npuc7 uc7 uc6 vdd vdd pmos_lvt l=20n nfin=2
Nud1 ud1 uc7 uds1 vss nmos_lvt l=20n nfin=2
Nud1s uds1 vdd vss vss nmos_lvt l=20n nfin=2
Npud1 ud1 uc7 vdd vdd pmos_lvt l=20n nfin=1
Nud2 ud2 ud1 vss vss nmos_lvt l=20n nfin=2
Npud2 ud2 ud1 vdd vdd pmos_lvt l=20n nfin=2
Nud3 ud3 ud2 vss vss nmos_lvt l=20n nfin=2
Npud3 ud3 ud2 vdd vdd pmos_lvt l=20n nfin=2
Nud4 ud4 ud3 uds4 vss nmos_lvt l=20n nfin=2
Nud4s uds4 vdd vss vss nmos_lvt l=20n nfin=2
Npud4 ud4 ud3 vdd vdd pmos_lvt l=20n nfin=2
Nud5 ud5 ud4 vss vss nmos_lvt l=20n nfin=3
Npud5 ud5 ud4 vdd vdd pmos_lvt l=20n nfin=1
Nud6 ud6 ud5 vss vss nmos_lvt l=20n nfin=1
Npud6 ud6 ud5 vdd vdd pmos_lvt l=20n nfin=1
Nud7 upd ud6 vss vss nmos_lvt l=20n nfin=2
Npud7 upd ud6 vdd vdd pmos_lvt l=20n nfin=2

* DN delay, the same
Nda1 da1 dn das1 vss nmos_lvt l=20n nfin=2
Nda1s das1 vdd vss vss nmos_lvt l=20n nfin=2
Npda1 da1 dn vdd vdd pmos_lvt l=20n nfin=1
Nda2 da2 da1 vss vss nmos_lvt l=20n nfin=2
Npda2 da2 da1 vdd vdd pmos_lvt l=20n nfin=2
Nda3 da3 da2 vss vss nmos_lvt l=20n nfin=2
Npda3 da3 da2 vdd vdd pmos_lvt l=20n nfin=2
Nda4 da4 da3 das4 vss nmos_lvt l=20n nfin=2
Nda4s das4 vdd vss vss nmos_lvt l=20n nfin=2
Npda4 da4 da3 vdd vdd pmos_lvt l=20n nfin=2
Nda5 da5 da4 vss vss nmos_lvt l=20n nfin=3
Npda5 da5 da4 vdd vdd pmos_lvt l=20n nfin=1
Nda6 da6 da5 vss vss nmos_lvt l=20n nfin=1
Npda6 da6 da5 vdd vdd pmos_lvt l=20n nfin=1
Nda7 da7 da6 vss vss nmos_lvt l=20n nfin=2
Npda7 da7 da6 vdd vdd pmos_lvt l=20n nfin=2
Ndb1 db1 da7 dbs1 vss nmos_lvt l=20n nfin=2
Ndb1s dbs1 vdd vss vss nmos_lvt l=20n nfin=2
Npdb1 db1 da7 vdd vdd pmos_lvt l=20n nfin=1
Ndb2 db2 db1 vss vss nmos_lvt l=20n nfin=2
Npdb2 db2 db1 vdd vdd pmos_lvt l=20n nfin=2
Ndb3 db3 db2 vss vss nmos_lvt l=20n nfin=2
Npdb3 db3 db2 vdd vdd pmos_lvt l=20n nfin=2
Ndb4 db4 db3 dbs4 vss nmos_lvt l=20n nfin=2
Ndb4s dbs4 vdd vss vss nmos_lvt l=20n nfin=2
Npdb4 db4 db3 vdd vdd pmos_lvt l=20n nfin=2
Ndb5 db5 db4 vss vss nmos_lvt l=20n nfin=3
Npdb5 db5 db4 vdd vdd pmos_lvt l=20n nfin=1
Ndb6 db6 db5 vss vss nmos_lvt l=20n nfin=1
Npdb6 db6 db5 vdd vdd pmos_lvt l=20n nfin=1
Ndb7 db7 db6 vss vss nmos_lvt l=20n nfin=2
Npdb7 db7 db6 vdd vdd pmos_lvt l=20n nfin=2
Ndc1 dc1 db7 dcs1 vss nmos_lvt l=20n nfin=2
Ndc1s dcs1 vdd vss vss nmos_lvt l=20n nfin=2
Npdc1 dc1 db7 vdd vdd pmos_lvt l=20n nfin=1
Ndc2 dc2 dc1 vss vss nmos_lvt l=20n nfin=2
Npdc2 dc2 dc1 vdd vdd pmos_lvt l=20n nfin=2
Ndc3 dc3 dc2 vss vss nmos_lvt l=20n nfin=2
Npdc3 dc3 dc2 vdd vdd pmos_lvt l=20n nfin=2
Ndc4 dc4 dc3 dcs4 vss nmos_lvt l=20n nfin=2
Ndc4s dcs4 vdd vss vss nmos_lvt l=20n nfin=2
Npdc4 dc4 dc3 vdd vdd pmos_lvt l=20n nfin=2
Ndc5 dc5 dc4 vss vss nmos_lvt l=20n nfin=3
Npdc5 dc5 dc4 vdd vdd pmos_lvt l=20n nfin=1
Ndc6 dc6 dc5 vss vss nmos_lvt l=20n nfin=1
Npdc6 dc6 dc5 vdd vdd pmos_lvt l=20n nfin=1
Ndc7 dc7 dc6 vss vss nmos_lvt l=20n nfin=2
Npdc7 dc7 dc6 vdd vdd pmos_lvt l=20n nfin=2
Ndd1 dd1 dc7 dds1 vss nmos_lvt l=20n nfin=2
Ndd1s dds1 vdd vss vss nmos_lvt l=20n nfin=2
Npdd1 dd1 dc7 vdd vdd pmos_lvt l=20n nfin=1
Ndd2 dd2 dd1 vss vss nmos_lvt l=20n nfin=2
Npdd2 dd2 dd1 vdd vdd pmos_lvt l=20n nfin=2
Ndd3 dd3 dd2 vss vss nmos_lvt l=20n nfin=2
Npdd3 dd3 dd2 vdd vdd pmos_lvt l=20n nfin=2
Ndd4 dd4 dd3 dds4 vss nmos_lvt l=20n nfin=2
Ndd4s dds4 vdd vss vss nmos_lvt l=20n nfin=2
Npdd4 dd4 dd3 vdd vdd pmos_lvt l=20n nfin=2
Ndd5 dd5 dd4 vss vss nmos_lvt l=20n nfin=3
Npdd5 dd5 dd4 vdd vdd pmos_lvt l=20n nfin=1
Ndd6 dd6 dd5 vss vss nmos_lvt l=20n nfin=1
Npdd6 dd6 dd5 vdd vdd pmos_lvt l=20n nfin=1
Ndd7 dnd dd6 vss vss nmos_lvt l=20n nfin=2
Npdd7 dnd dd6 vdd vdd pmos_lvt l=20n nfin=2

* sticky UP flag
Nus1 uflagn up uset vss nmos_lvt l=20n nfin=2 ; 2 fins: set stack overpowers the 1-fin latch
Nus2 uset upd vss vss nmos_lvt l=20n nfin=2
Nuclr uflag clr vss vss nmos_lvt l=20n nfin=2 ; 2 fins: clear overpowers the latch
Nul1 uflagn uflag vss vss nmos_lvt l=20n nfin=1 ; minimum: latch, only holds
Npul1 uflagn uflag vdd vdd pmos_lvt l=20n nfin=1
Nul2 uflag uflagn vss vss nmos_lvt l=20n nfin=1
Npul2 uflag uflagn vdd vdd pmos_lvt l=20n nfin=1
Nuo upw uflagn vss vss nmos_lvt l=20n nfin=2 ; 2 fins: upw goes to the selector, the off gate and a pin
Npuo upw uflagn vdd vdd pmos_lvt l=20n nfin=2

* sticky DN flag
Nds1 dflagn dn dset vss nmos_lvt l=20n nfin=2
Nds2 dset dnd vss vss nmos_lvt l=20n nfin=2
Ndclr dflag clr vss vss nmos_lvt l=20n nfin=2
Ndl1 dflagn dflag vss vss nmos_lvt l=20n nfin=1
Npdl1 dflagn dflag vdd vdd pmos_lvt l=20n nfin=1
Ndl2 dflag dflagn vss vss nmos_lvt l=20n nfin=1
Npdl2 dflag dflagn vdd vdd pmos_lvt l=20n nfin=1
Ndo dnw dflagn vss vss nmos_lvt l=20n nfin=2
Npdo dnw dflagn vdd vdd pmos_lvt l=20n nfin=2

* off = hold | arm & (upw | dnw)
Nof1 offb hold vss vss nmos_lvt l=20n nfin=1 ; minimum: off is a slow control
Nof2 offb arm ofm vss nmos_lvt l=20n nfin=1
Nof3 ofm upw vss vss nmos_lvt l=20n nfin=1
Nof4 ofm dnw vss vss nmos_lvt l=20n nfin=1
Npof1 ofp1 hold vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: pull-up stack
Npof2 offb arm ofp1 vdd pmos_lvt l=20n nfin=2
Npof3 ofp2 upw ofp1 vdd pmos_lvt l=20n nfin=2
Npof4 offb dnw ofp2 vdd pmos_lvt l=20n nfin=2
Nofo off offb vss vss nmos_lvt l=20n nfin=2 ; 2 fins: drives the pump enable gate and wire
Npofo off offb vdd vdd pmos_lvt l=20n nfin=2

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
Cw_db7 db7 vss {cwire*wire_scale}
Cw_dbs1 dbs1 vss {cwire*wire_scale}
Cw_dbs4 dbs4 vss {cwire*wire_scale}
Cw_dc1 dc1 vss {cwire*wire_scale}
Cw_dc2 dc2 vss {cwire*wire_scale}
Cw_dc3 dc3 vss {cwire*wire_scale}
Cw_dc4 dc4 vss {cwire*wire_scale}
Cw_dc5 dc5 vss {cwire*wire_scale}
Cw_dc6 dc6 vss {cwire*wire_scale}
Cw_dc7 dc7 vss {cwire*wire_scale}
Cw_dcs1 dcs1 vss {cwire*wire_scale}
Cw_dcs4 dcs4 vss {cwire*wire_scale}
Cw_dd1 dd1 vss {cwire*wire_scale}
Cw_dd2 dd2 vss {cwire*wire_scale}
Cw_dd3 dd3 vss {cwire*wire_scale}
Cw_dd4 dd4 vss {cwire*wire_scale}
Cw_dd5 dd5 vss {cwire*wire_scale}
Cw_dd6 dd6 vss {cwire*wire_scale}
Cw_dds1 dds1 vss {cwire*wire_scale}
Cw_dds4 dds4 vss {cwire*wire_scale}
Cw_dflag dflag vss {cwire*wire_scale}
Cw_dflagn dflagn vss {cwire*wire_scale}
Cw_dnd dnd vss {cwire*wire_scale}
Cw_dset dset vss {cwire*wire_scale}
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
Cw_ub7 ub7 vss {cwire*wire_scale}
Cw_ubs1 ubs1 vss {cwire*wire_scale}
Cw_ubs4 ubs4 vss {cwire*wire_scale}
Cw_uc1 uc1 vss {cwire*wire_scale}
Cw_uc2 uc2 vss {cwire*wire_scale}
Cw_uc3 uc3 vss {cwire*wire_scale}
Cw_uc4 uc4 vss {cwire*wire_scale}
Cw_uc5 uc5 vss {cwire*wire_scale}
Cw_uc6 uc6 vss {cwire*wire_scale}
Cw_uc7 uc7 vss {cwire*wire_scale}
Cw_ucs1 ucs1 vss {cwire*wire_scale}
Cw_ucs4 ucs4 vss {cwire*wire_scale}
Cw_ud1 ud1 vss {cwire*wire_scale}
Cw_ud2 ud2 vss {cwire*wire_scale}
Cw_ud3 ud3 vss {cwire*wire_scale}
Cw_ud4 ud4 vss {cwire*wire_scale}
Cw_ud5 ud5 vss {cwire*wire_scale}
Cw_ud6 ud6 vss {cwire*wire_scale}
Cw_uds1 uds1 vss {cwire*wire_scale}
Cw_uds4 uds4 vss {cwire*wire_scale}
Cw_uflag uflag vss {cwire*wire_scale}
Cw_uflagn uflagn vss {cwire*wire_scale}
Cw_upd upd vss {cwire*wire_scale}
Cw_uset uset vss {cwire*wire_scale}
.ends
