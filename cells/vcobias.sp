* vcobias: replica-feedback bias for the ring
.subckt vcobias vctrl vbn vbp vdd vss

* reference current into the load replica
* The pedestal is a resistor from vbp because it tracks the ring over corners far better than a
* transistor at a fixed gate voltage. The vctrl branch adds the tuning part on top. The reference
* and the replica run at four times the ring stage's current, because their noise reaches vbn and
* vbp, where the ring's frequency is most sensitive.
Rped vbp vss {0.41k*rscale} ; 0.41 kohm: about 810 uA at vctrl 0.25 V, tt
Nvi vbp vctrl sdeg vss nmos_slvt l=40n nfin=35 ; 35 fins: adds about 380 uA at vctrl 0.5 V, tt
Rdeg sdeg vss {0.27k*rscale} ; 0.27 kohm: degeneration keeps KVCO near flat across the range
Nrl1 vbp vbp vdd vdd pmos_slvt l=20n nfin=44 ; four delaycell diode loads
Nrl2 vbp vbp vdd vdd pmos_slvt l=20n nfin=44 ; four delaycell bias loads, diode-connected

* replica half-cell, four delaycells wide
Nrt rtail vbn vss vss nmos_lvt l=40n nfin=140
Nri rep vdd rtail vss nmos_slvt l=20n nfin=72
Nrd rep rep vdd vdd pmos_slvt l=20n nfin=44
Nrb rep vbp vdd vdd pmos_slvt l=20n nfin=44

* OTA drives vbn until rep equals vbp
* Its input noise reaches the ring through the whole tuning gain on vbn, so the devices are wide
* and the OTA draws about 130 uA at slow. At 64 fins the vco bench's transient operating point
* failed at slow after its band sweep, so 48 is the widest that was run through.
Nota ota vbp vdd vdd pmos_slvt l=40n nfin=48 ; tail from vbp, so the OTA current follows the ring
Noa mir rep ota vdd pmos_slvt l=80n nfin=48 ; 80 nm: gain for a few mV of replica error
Nob vbn vbp ota vdd pmos_slvt l=80n nfin=48
* 160 nm mirror lifts its gate to about vbn, so both mirror drains sit at the same voltage and
* the systematic offset stays inside 10 mV at every corner
Nma mir mir vss vss nmos_lvt l=160n nfin=24
Nmb vbn mir vss vss nmos_lvt l=160n nfin=24

* vbn is the dominant pole of the replica loop. With the ring and the delay line held, a 30 mV
* vctrl step settles vbn to 2 % in 0.31 to 0.46 ns at slow and 0.05 to 0.08 ns at fast, with at
* most 3 % overshoot.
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
