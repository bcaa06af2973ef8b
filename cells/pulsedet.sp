* wide-pulse detector with sticky flags and pump gate
.subckt pulsedet up dn arm hold clr upw dnw off vdd vss

* UP delay, two copies of the PFD reset path
Nua1 ua1 up uas1 vss nmos_lvt l=20n nfin=2 $ as the PFD NAND
Nua1s uas1 vdd vss vss nmos_lvt l=20n nfin=2 $ as the PFD NAND
Npua1 ua1 up vdd vdd pmos_lvt l=20n nfin=1 $ as the PFD NAND
Nua2 ua2 ua1 vss vss nmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Npua2 ua2 ua1 vdd vdd pmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Nua3 ua3 ua2 vss vss nmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Npua3 ua3 ua2 vdd vdd pmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Nua4 ua4 ua3 uas4 vss nmos_lvt l=20n nfin=2 $ as the PFD reset NAND
Nua4s uas4 vdd vss vss nmos_lvt l=20n nfin=2 $ as the PFD reset NAND
Npua4 ua4 ua3 vdd vdd pmos_lvt l=20n nfin=2 $ as the PFD reset NAND
Nua5 ua5 ua4 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as the PFD reset device
Npua5 ua5 ua4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum: as the latch keeper
Nua6 ua6 ua5 vss vss nmos_lvt l=20n nfin=1 $ minimum: as the PFD latch
Npua6 ua6 ua5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum: as the PFD latch
Nua7 ua7 ua6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the PFD output
Npua7 ua7 ua6 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the PFD output
Nub1 ub1 ua7 ubs1 vss nmos_lvt l=20n nfin=2 $ as the PFD NAND
Nub1s ubs1 vdd vss vss nmos_lvt l=20n nfin=2 $ as the PFD NAND
Npub1 ub1 ua7 vdd vdd pmos_lvt l=20n nfin=1 $ as the PFD NAND
Nub2 ub2 ub1 vss vss nmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Npub2 ub2 ub1 vdd vdd pmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Nub3 ub3 ub2 vss vss nmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Npub3 ub3 ub2 vdd vdd pmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Nub4 ub4 ub3 ubs4 vss nmos_lvt l=20n nfin=2 $ as the PFD reset NAND
Nub4s ubs4 vdd vss vss nmos_lvt l=20n nfin=2 $ as the PFD reset NAND
Npub4 ub4 ub3 vdd vdd pmos_lvt l=20n nfin=2 $ as the PFD reset NAND
Nub5 ub5 ub4 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as the PFD reset device
Npub5 ub5 ub4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum: as the latch keeper
Nub6 ub6 ub5 vss vss nmos_lvt l=20n nfin=1 $ minimum: as the PFD latch
Npub6 ub6 ub5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum: as the PFD latch
Nub7 upd ub6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the PFD output
Npub7 upd ub6 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the PFD output

* DN delay, the same
Nda1 da1 dn das1 vss nmos_lvt l=20n nfin=2 $ as the PFD NAND
Nda1s das1 vdd vss vss nmos_lvt l=20n nfin=2 $ as the PFD NAND
Npda1 da1 dn vdd vdd pmos_lvt l=20n nfin=1 $ as the PFD NAND
Nda2 da2 da1 vss vss nmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Npda2 da2 da1 vdd vdd pmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Nda3 da3 da2 vss vss nmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Npda3 da3 da2 vdd vdd pmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Nda4 da4 da3 das4 vss nmos_lvt l=20n nfin=2 $ as the PFD reset NAND
Nda4s das4 vdd vss vss nmos_lvt l=20n nfin=2 $ as the PFD reset NAND
Npda4 da4 da3 vdd vdd pmos_lvt l=20n nfin=2 $ as the PFD reset NAND
Nda5 da5 da4 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as the PFD reset device
Npda5 da5 da4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum: as the latch keeper
Nda6 da6 da5 vss vss nmos_lvt l=20n nfin=1 $ minimum: as the PFD latch
Npda6 da6 da5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum: as the PFD latch
Nda7 da7 da6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the PFD output
Npda7 da7 da6 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the PFD output
Ndb1 db1 da7 dbs1 vss nmos_lvt l=20n nfin=2 $ as the PFD NAND
Ndb1s dbs1 vdd vss vss nmos_lvt l=20n nfin=2 $ as the PFD NAND
Npdb1 db1 da7 vdd vdd pmos_lvt l=20n nfin=1 $ as the PFD NAND
Ndb2 db2 db1 vss vss nmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Npdb2 db2 db1 vdd vdd pmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Ndb3 db3 db2 vss vss nmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Npdb3 db3 db2 vdd vdd pmos_lvt l=20n nfin=2 $ as the PFD delay inverters
Ndb4 db4 db3 dbs4 vss nmos_lvt l=20n nfin=2 $ as the PFD reset NAND
Ndb4s dbs4 vdd vss vss nmos_lvt l=20n nfin=2 $ as the PFD reset NAND
Npdb4 db4 db3 vdd vdd pmos_lvt l=20n nfin=2 $ as the PFD reset NAND
Ndb5 db5 db4 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as the PFD reset device
Npdb5 db5 db4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum: as the latch keeper
Ndb6 db6 db5 vss vss nmos_lvt l=20n nfin=1 $ minimum: as the PFD latch
Npdb6 db6 db5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum: as the PFD latch
Ndb7 dnd db6 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as the PFD output
Npdb7 dnd db6 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the PFD output

* sticky UP flag
Nus1 uflagn up uset vss nmos_lvt l=20n nfin=2 $ 2 fins: set stack overpowers the latch
Nus2 uset upd vss vss nmos_lvt l=20n nfin=2 $ 2 fins: set stack overpowers the latch
Nuclr uflag clr vss vss nmos_lvt l=20n nfin=2 $ 2 fins: clear against the latch
Nul1 uflagn uflag vss vss nmos_lvt l=20n nfin=1 $ minimum: latch
Npul1 uflagn uflag vdd vdd pmos_lvt l=20n nfin=1 $ minimum: latch
Nul2 uflag uflagn vss vss nmos_lvt l=20n nfin=1 $ minimum: latch
Npul2 uflag uflagn vdd vdd pmos_lvt l=20n nfin=1 $ minimum: latch
Nuo upw uflagn vss vss nmos_lvt l=20n nfin=2 $ 2 fins: flag output to the selector and logic
Npuo upw uflagn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: flag output to the selector and logic

* sticky DN flag
Nds1 dflagn dn dset vss nmos_lvt l=20n nfin=2 $ 2 fins: set stack overpowers the latch
Nds2 dset dnd vss vss nmos_lvt l=20n nfin=2 $ 2 fins: set stack overpowers the latch
Ndclr dflag clr vss vss nmos_lvt l=20n nfin=2 $ 2 fins: clear against the latch
Ndl1 dflagn dflag vss vss nmos_lvt l=20n nfin=1 $ minimum: latch
Npdl1 dflagn dflag vdd vdd pmos_lvt l=20n nfin=1 $ minimum: latch
Ndl2 dflag dflagn vss vss nmos_lvt l=20n nfin=1 $ minimum: latch
Npdl2 dflag dflagn vdd vdd pmos_lvt l=20n nfin=1 $ minimum: latch
Ndo dnw dflagn vss vss nmos_lvt l=20n nfin=2 $ 2 fins: flag output to the selector and logic
Npdo dnw dflagn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: flag output to the selector and logic

* off = hold | arm & (upw | dnw)
Nof1 offb hold vss vss nmos_lvt l=20n nfin=1 $ minimum
Nof2 offb arm ofm vss nmos_lvt l=20n nfin=1 $ minimum
Nof3 ofm upw vss vss nmos_lvt l=20n nfin=1 $ minimum
Nof4 ofm dnw vss vss nmos_lvt l=20n nfin=1 $ minimum
Npof1 ofp1 hold vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Npof2 offb arm ofp1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Npof3 ofp2 upw ofp1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Npof4 offb dnw ofp2 vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up
Nofo off offb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the pump
Npofo off offb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the pump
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
