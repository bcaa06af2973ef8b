* vcobias: replica-feedback bias for the ring
.subckt vcobias vctrl vbn vbp vdd vss

* reference current into the load replica
* The pedestal is a resistor from vbp because it tracks the ring over corners far better than a
* transistor at a fixed gate voltage. The vctrl branch adds the tuning part on top. The reference
* and the replica run at twice the ring stage's current, because their noise reaches vbn and
* vbp, where the ring's frequency is most sensitive.
Rped vbp vss {0.9k*rscale} ; 0.9 kohm: about 380 uA at vctrl 0.25 V, tt
Nvi vbp vctrl sdeg vss nmos_slvt l=40n nfin=16 ; 16 fins: adds about 160 uA at vctrl 0.5 V, tt
Rdeg sdeg vss {0.6k*rscale} ; 0.6 kohm: degeneration keeps KVCO near flat across the range
Nrl1 vbp vbp vdd vdd pmos_slvt l=20n nfin=20 ; two delaycell diode loads
Nrl2 vbp vbp vdd vdd pmos_slvt l=20n nfin=20 ; two delaycell bias loads, diode-connected

* replica half-cell, two delaycells wide
Nrt rtail vbn vss vss nmos_lvt l=40n nfin=64
Nri rep vdd rtail vss nmos_slvt l=20n nfin=32
Nrd rep rep vdd vdd pmos_slvt l=20n nfin=20
Nrb rep vbp vdd vdd pmos_slvt l=20n nfin=20

* OTA drives vbn until rep equals vbp
* Its input noise reaches the ring through the whole tuning gain on vbn, so the devices are wide
* and the OTA draws about 85 uA at slow. Twice these widths lowered the noise a little more, but
* the vco bench's transient operating point then failed at slow after its band sweep.
Nota ota vbp vdd vdd pmos_slvt l=40n nfin=32 ; tail from vbp, so the OTA current follows the ring
Noa mir rep ota vdd pmos_slvt l=80n nfin=32 ; 80 nm: gain for a few mV of replica error
Nob vbn vbp ota vdd pmos_slvt l=80n nfin=32
* 160 nm mirror lifts its gate to about vbn, so both mirror drains sit at the same voltage and
* the systematic offset stays inside 10 mV at every corner
Nma mir mir vss vss nmos_lvt l=160n nfin=16
Nmb vbn mir vss vss nmos_lvt l=160n nfin=16

* vbn is the dominant pole of the replica loop, which settles a 30 mV vctrl step within 0.2 ns at slow
Ccomp vbn vss {20f*cscale}

* wire load
Cw_vbp vbp vss {cwire*wire_scale}
Cw_vbn vbn vss {cwire*wire_scale}
Cw_sdeg sdeg vss {cwire*wire_scale}
Cw_rtail rtail vss {cwire*wire_scale}
Cw_rep rep vss {cwire*wire_scale}
Cw_ota ota vss {cwire*wire_scale}
Cw_mir mir vss {cwire*wire_scale}
.ends vcobias
