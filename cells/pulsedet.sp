* unmatched-pulse detector with sticky flags and pump gate
.subckt pulsedet up dn arm hold clr upw dnw off vdd vss

* inputs, inverted
Nupi upn up vss vss nmos_lvt l=20n nfin=1 ; minimum: one NAND gate and the DN set stack
Npupi upn up vdd vdd pmos_lvt l=20n nfin=1
Ndni dnn dn vss vss nmos_lvt l=20n nfin=1
Npdni dnn dn vdd vdd pmos_lvt l=20n nfin=1

* UP and not DN, delayed by a copy of the PFD reset path
* Only the unmatched part of a pulse is timed. In lock that part is the static phase error and
* the skew of the PFD's flops, while a flipped flop or a stopped reference leaves a lone pulse.
* The copy runs from the AND gate to the flop's reset, so the threshold follows the reset pulse
* over the corners.
Nua1 ua1 up uas1 vss nmos_lvt l=20n nfin=2 ; 2 fins: copy of Nand_a
Nua1s uas1 dnn vss vss nmos_lvt l=20n nfin=2 ; copy of Nand_b
Npua1 ua1 up vdd vdd pmos_lvt l=20n nfin=1 ; copy of Npand_a
Npua1s ua1 dnn vdd vdd pmos_lvt l=20n nfin=1 ; copy of Npand_b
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
Nud upd ua7 vss vss nmos_lvt l=20n nfin=1 ; minimum: one gate of the set stack
Npud upd ua7 vdd vdd pmos_lvt l=20n nfin=1

* DN and not UP, the same
Nda1 da1 dn das1 vss nmos_lvt l=20n nfin=2
Nda1s das1 upn vss vss nmos_lvt l=20n nfin=2
Npda1 da1 dn vdd vdd pmos_lvt l=20n nfin=1
Npda1s da1 upn vdd vdd pmos_lvt l=20n nfin=1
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
Ndd dnd da7 vss vss nmos_lvt l=20n nfin=1
Npdd dnd da7 vdd vdd pmos_lvt l=20n nfin=1

* sticky UP flag, set while UP and not DN has outlasted the copy
Nus1 uflagn up uset1 vss nmos_lvt l=20n nfin=3 ; 3 fins: set stack of three overpowers the 1-fin latch
Nus2 uset1 dnn uset2 vss nmos_lvt l=20n nfin=3
Nus3 uset2 upd vss vss nmos_lvt l=20n nfin=3
Nuclr uflag clr vss vss nmos_lvt l=20n nfin=2 ; 2 fins: clear overpowers the latch
Nul1 uflagn uflag vss vss nmos_lvt l=20n nfin=1 ; minimum: latch, only holds
Npul1 uflagn uflag vdd vdd pmos_lvt l=20n nfin=1
Nul2 uflag uflagn vss vss nmos_lvt l=20n nfin=1
Npul2 uflag uflagn vdd vdd pmos_lvt l=20n nfin=1
Nuo upw uflagn vss vss nmos_lvt l=20n nfin=2 ; 2 fins: upw goes to the selector, the off gate and a pin
Npuo upw uflagn vdd vdd pmos_lvt l=20n nfin=2

* sticky DN flag
Nds1 dflagn dn dset1 vss nmos_lvt l=20n nfin=3
Nds2 dset1 upn dset2 vss nmos_lvt l=20n nfin=3
Nds3 dset2 dnd vss vss nmos_lvt l=20n nfin=3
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
Cw_upn upn vss {cwire*wire_scale}
Cw_dnn dnn vss {cwire*wire_scale}
Cw_ua1 ua1 vss {cwire*wire_scale}
Cw_ua2 ua2 vss {cwire*wire_scale}
Cw_ua3 ua3 vss {cwire*wire_scale}
Cw_ua4 ua4 vss {cwire*wire_scale}
Cw_ua5 ua5 vss {cwire*wire_scale}
Cw_ua6 ua6 vss {cwire*wire_scale}
Cw_ua7 ua7 vss {cwire*wire_scale}
Cw_uas1 uas1 vss {cwire*wire_scale}
Cw_uas4 uas4 vss {cwire*wire_scale}
Cw_upd upd vss {cwire*wire_scale}
Cw_da1 da1 vss {cwire*wire_scale}
Cw_da2 da2 vss {cwire*wire_scale}
Cw_da3 da3 vss {cwire*wire_scale}
Cw_da4 da4 vss {cwire*wire_scale}
Cw_da5 da5 vss {cwire*wire_scale}
Cw_da6 da6 vss {cwire*wire_scale}
Cw_da7 da7 vss {cwire*wire_scale}
Cw_das1 das1 vss {cwire*wire_scale}
Cw_das4 das4 vss {cwire*wire_scale}
Cw_dnd dnd vss {cwire*wire_scale}
Cw_uset1 uset1 vss {cwire*wire_scale}
Cw_uset2 uset2 vss {cwire*wire_scale}
Cw_uflag uflag vss {cwire*wire_scale}
Cw_uflagn uflagn vss {cwire*wire_scale}
Cw_dset1 dset1 vss {cwire*wire_scale}
Cw_dset2 dset2 vss {cwire*wire_scale}
Cw_dflag dflag vss {cwire*wire_scale}
Cw_dflagn dflagn vss {cwire*wire_scale}
Cw_offb offb vss {cwire*wire_scale}
Cw_ofm ofm vss {cwire*wire_scale}
Cw_ofp1 ofp1 vss {cwire*wire_scale}
Cw_ofp2 ofp2 vss {cwire*wire_scale}
.ends
