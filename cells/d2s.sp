* d2s: ring output to CMOS, true and complement
.subckt d2s inp inn out outb vdd vss

* two mirror-load amplifiers with swapped inputs, so both ring nodes see the same load
Nta ta vdd vss vss nmos_lvt l=20n nfin=2 ; 2 fins: about 40 uA with the source near 0.25 V
Na1 ma inn ta vss nmos_slvt l=20n nfin=3 ; 3 fins: gain above 3 at the ring's 0.54 V common mode
Na2 aa inp ta vss nmos_slvt l=20n nfin=3
Nma ma ma vdd vdd pmos_slvt l=20n nfin=3 ; 3 fins: mirror diode near 0.3 V
Nmao aa ma vdd vdd pmos_slvt l=20n nfin=3
Ntb tb vdd vss vss nmos_lvt l=20n nfin=2
Nb1 mb inp tb vss nmos_slvt l=20n nfin=3
Nb2 ab inn tb vss nmos_slvt l=20n nfin=3
Nmb mb mb vdd vdd pmos_slvt l=20n nfin=3
Nmbo ab mb vdd vdd pmos_slvt l=20n nfin=3

* restore to full swing
Nia1 ba aa vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: trip point above the amplifier's mid-swing, for 50 % duty at the outputs
Nia2 ba aa vss vss nmos_lvt l=20n nfin=2 ; 2 fins: light load on the amplifier output
Nib1 bb ab vdd vdd pmos_lvt l=20n nfin=4
Nib2 bb ab vss vss nmos_lvt l=20n nfin=2

* weak cross-coupled pair pulls ba and bb to cross at mid-rail
* One fin keeps it from latching against the restoring inverters.
Nxp1 ba bb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: half the restoring inverter
Nxn1 ba bb vss vss nmos_lvt l=20n nfin=1 ; 1 fin: as Nxp1
Nxp2 bb ba vdd vdd pmos_lvt l=20n nfin=1
Nxn2 bb ba vss vss nmos_lvt l=20n nfin=1

* output drivers
Nop out bb vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: tspc clock input in under 15 ps
Non out bb vss vss nmos_lvt l=20n nfin=3 ; 3 fins: balances Nop's rise
Nobp outb ba vdd vdd pmos_lvt l=20n nfin=4
Nobn outb ba vss vss nmos_lvt l=20n nfin=3

* wire load
Cw_ta ta vss {cwire*wire_scale}
Cw_tb tb vss {cwire*wire_scale}
Cw_ma ma vss {cwire*wire_scale}
Cw_mb mb vss {cwire*wire_scale}
Cw_aa aa vss {cwire*wire_scale}
Cw_ab ab vss {cwire*wire_scale}
Cw_ba ba vss {cwire*wire_scale}
Cw_bb bb vss {cwire*wire_scale}
Cw_out out vss {cwire*wire_scale}
Cw_outb outb vss {cwire*wire_scale}
.ends d2s
