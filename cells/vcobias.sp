* vcobias: replica-feedback bias for the ring
.subckt vcobias vctrl vbn vbp vdd vss

* reference current into the load replica
* The pedestal is a resistor from vbp because it tracks the ring over corners far better than a
* transistor at a fixed gate voltage. The vctrl branch adds the tuning part on top.
Rped vbp vss {3.6k*rscale} ; 3.6 kohm: about 95 uA at vctrl 0.25 V, tt
Nvi vbp vctrl sdeg vss nmos_slvt l=40n nfin=4 ; 4 fins: adds a few uA at vctrl 0.25 V to about 40 uA at 0.5 V, tt
Rdeg sdeg vss {2.4k*rscale} ; 2.4 kohm: degeneration keeps KVCO near flat across the range
Nrl1 vbp vbp vdd vdd pmos_slvt l=20n nfin=5 ; copy of a delaycell diode load
Nrl2 vbp vbp vdd vdd pmos_slvt l=20n nfin=5 ; copy of a delaycell bias load, diode-connected

* replica half-cell
Nrt rtail vbn vss vss nmos_lvt l=40n nfin=16 ; copy of the delaycell tail
Nri rep vdd rtail vss nmos_slvt l=20n nfin=8 ; copy of the conducting input device
Nrd rep rep vdd vdd pmos_slvt l=20n nfin=5 ; copy of the diode load
Nrb rep vbp vdd vdd pmos_slvt l=20n nfin=5 ; copy of the bias load

* OTA drives vbn until rep equals vbp
Nota ota vbp vdd vdd pmos_slvt l=40n nfin=2 ; 2 fins: tail from vbp, so the OTA current follows the ring
Noa mir rep ota vdd pmos_slvt l=80n nfin=2 ; 80 nm: gain for a few mV of replica error
Nob vbn vbp ota vdd pmos_slvt l=80n nfin=2 ; as Noa
* 160 nm mirror lifts its gate to about vbn, so both mirror drains sit at the same voltage and
* the systematic offset stays inside 10 mV at every corner
Nma mir mir vss vss nmos_lvt l=160n nfin=1 ; 1 fin at 160 nm: gate near vbn
Nmb vbn mir vss vss nmos_lvt l=160n nfin=1 ; as Nma

* vbn is the dominant pole of the replica loop, near 130 MHz at slow with the ring and delay line on it
Ccomp vbn vss {20f*cscale} ; 20 fF: monotonic step response, no overshoot at slow or tt

* wire load
Cw_vbp vbp vss {cwire*wire_scale}
Cw_vbn vbn vss {cwire*wire_scale}
Cw_sdeg sdeg vss {cwire*wire_scale}
Cw_rtail rtail vss {cwire*wire_scale}
Cw_rep rep vss {cwire*wire_scale}
Cw_ota ota vss {cwire*wire_scale}
Cw_mir mir vss {cwire*wire_scale}
.ends vcobias
