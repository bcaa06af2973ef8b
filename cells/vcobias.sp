* vcobias: replica-feedback bias for the ring
.subckt vcobias vctrl vbn vbp vdd vss

* reference current into the load replica
* The pedestal is a resistor from vbp because it tracks the ring over corners far better than a
* transistor at fixed gate voltage. The vctrl branch adds the tuning part on top.
Rped vbp vss {4.2k*rscale}
Nvi vbp vctrl sdeg vss nmos_slvt l=40n nfin=5
Rdeg sdeg vss {2k*rscale}
Nrl1 vbp vbp vdd vdd pmos_slvt l=20n nfin=5
Nrl2 vbp vbp vdd vdd pmos_slvt l=20n nfin=5

* replica half-cell
Nrt rtail vbn vss vss nmos_lvt l=40n nfin=16
Nri rep vdd rtail vss nmos_slvt l=20n nfin=8
Nrd rep rep vdd vdd pmos_slvt l=20n nfin=5
Nrb rep vbp vdd vdd pmos_slvt l=20n nfin=5

* OTA, rep against vbp
* pmos input at 80 nm for gain; its tail runs from vbp so the OTA current follows the ring
Nota ota vbp vdd vdd pmos_slvt l=40n nfin=2
Noa mir rep ota vdd pmos_slvt l=80n nfin=2
Nob vbn vbp ota vdd pmos_slvt l=80n nfin=2
Nma mir mir vss vss nmos_lvt l=80n nfin=1
Nmb vbn mir vss vss nmos_lvt l=80n nfin=1

* vbn is the dominant pole of the replica loop
Ccomp vbn vss {100f*cscale}

* wire load
Cw_vbp vbp vss {cwire*wire_scale}
Cw_vbn vbn vss {cwire*wire_scale}
Cw_sdeg sdeg vss {cwire*wire_scale}
Cw_rtail rtail vss {cwire*wire_scale}
Cw_rep rep vss {cwire*wire_scale}
Cw_ota ota vss {cwire*wire_scale}
Cw_mir mir vss {cwire*wire_scale}
.ends vcobias
