* strike: ring-node upset sensor
.subckt strike n0 n1 n2 n3 n4 n5 n6 n7 trip vdd vss

* A pull-down strike leaves both nodes of a pair low, which a ratioed gate per pair catches. A pull-up
* strike lifts the pair's common mode, which the symmetric loads otherwise hold within about 10 mV, so
* we compare it with the ring's own mean, because that level moves with corner, band and vctrl.

* both nodes low
* In clean operation one node of the pair is always near vdd, so the pull-down wins. A strike on the
* high node leaves both nodes low, and a strike on the low node drives it far below its swing.
Npa0 d0 n0 vdd vdd pmos_slvt l=20n nfin=2 ; 2 fins: both pull-ups at the low level outrun both pull-downs about 4 to 1
Npb0 d0 n1 vdd vdd pmos_slvt l=20n nfin=2
Nna0 d0 n0 vss vss nmos_rvt l=20n nfin=1 ; 1 rvt fin: a node near vdd holds d low against one pull-up at the low level
Nnb0 d0 n1 vss vss nmos_rvt l=20n nfin=1
Npa1 d1 n2 vdd vdd pmos_slvt l=20n nfin=2
Npb1 d1 n3 vdd vdd pmos_slvt l=20n nfin=2
Nna1 d1 n2 vss vss nmos_rvt l=20n nfin=1
Nnb1 d1 n3 vss vss nmos_rvt l=20n nfin=1
Npa2 d2 n4 vdd vdd pmos_slvt l=20n nfin=2
Npb2 d2 n5 vdd vdd pmos_slvt l=20n nfin=2
Nna2 d2 n4 vss vss nmos_rvt l=20n nfin=1
Nnb2 d2 n5 vss vss nmos_rvt l=20n nfin=1
Npa3 d3 n6 vdd vdd pmos_slvt l=20n nfin=2
Npb3 d3 n7 vdd vdd pmos_slvt l=20n nfin=2
Nna3 d3 n6 vss vss nmos_rvt l=20n nfin=1
Nnb3 d3 n7 vss vss nmos_rvt l=20n nfin=1

* common mode of each pair
* 200 kohm across a pair takes about 1 % off the swing. The capacitors pass the strike's fast edge
* past the gate load on m. Together they move the ring by -0.1 to -2.6 % over corners.
Ra0 n0 m0 {100k*rscale} ; 100 kohm: light differential load on the ring
Rb0 n1 m0 {100k*rscale}
Ca0 n0 m0 {0.4f*cscale} ; 0.4 fF: most of a 40 ps strike edge reaches m at once
Cb0 n1 m0 {0.4f*cscale}
Ra1 n2 m1 {100k*rscale}
Rb1 n3 m1 {100k*rscale}
Ca1 n2 m1 {0.4f*cscale}
Cb1 n3 m1 {0.4f*cscale}
Ra2 n4 m2 {100k*rscale}
Rb2 n5 m2 {100k*rscale}
Ca2 n4 m2 {0.4f*cscale}
Cb2 n5 m2 {0.4f*cscale}
Ra3 n6 m3 {100k*rscale}
Rb3 n7 m3 {100k*rscale}
Ca3 n6 m3 {0.4f*cscale}
Cb3 n7 m3 {0.4f*cscale}

* ring mean, lifted towards vdd
* The four pairs' ripple at twice the ring frequency is a quarter period apart and cancels here. The
* lift is the divider's share of vdd minus the mean, about 35 mV, so the threshold follows the swing.
Rc0 m0 mref {1meg*rscale} ; 1 Mohm: the mean loads each pair's m by 5 %
Rc1 m1 mref {1meg*rscale}
Rc2 m2 mref {1meg*rscale}
Rc3 m3 mref {1meg*rscale}
Rup vdd mref {1.3meg*rscale} ; 1.3 Mohm: mref about 35 mV above the mean, 25 mV over the clean maximum of m
Cref mref vss {0.5f*cscale} ; 0.5 fF: a strike on one pair lifts mref by only 3 mV

* common mode against mref
* The comparator trips about 8 mV below mref, where c crosses the inverter's threshold.
Nr pr mref vss vss nmos_lvt l=40n nfin=2 ; 40 nm: output resistance for a gain near 4 at c
Npd pr pr vdd vdd pmos_slvt l=20n nfin=4 ; 4 fins: pr near 0.35 V, below the inverter's threshold
Nk0 c0 m0 vss vss nmos_lvt l=40n nfin=2 ; equal to Nr
Npk0 c0 pr vdd vdd pmos_slvt l=20n nfin=4 ; equal to Npd
Nk1 c1 m1 vss vss nmos_lvt l=40n nfin=2
Npk1 c1 pr vdd vdd pmos_slvt l=20n nfin=4
Nk2 c2 m2 vss vss nmos_lvt l=40n nfin=2
Npk2 c2 pr vdd vdd pmos_slvt l=20n nfin=4
Nk3 c3 m3 vss vss nmos_lvt l=40n nfin=2
Npk3 c3 pr vdd vdd pmos_slvt l=20n nfin=4
Nxp0 x0 c0 vdd vdd pmos_lvt l=20n nfin=2 ; 2 lvt against 2 rvt: threshold 0.37-0.39 V, between pr and the clean c of 0.48 V
Nxn0 x0 c0 vss vss nmos_rvt l=20n nfin=2
Nxp1 x1 c1 vdd vdd pmos_lvt l=20n nfin=2
Nxn1 x1 c1 vss vss nmos_rvt l=20n nfin=2
Nxp2 x2 c2 vdd vdd pmos_lvt l=20n nfin=2
Nxn2 x2 c2 vss vss nmos_rvt l=20n nfin=2
Nxp3 x3 c3 vdd vdd pmos_lvt l=20n nfin=2
Nxn3 x3 c3 vss vss nmos_rvt l=20n nfin=2

* pair quiet
* The comparator pulls e down against the inverter's pmos rather than through a nor, because a
* series pmos and its drain load on e lost a pull-down strike at the null at fast.
Nep0 e0 d0 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: light load on the ratioed node
Nen0 e0 d0 vss vss nmos_lvt l=20n nfin=1 ; lvt: d trips e near 0.30 V, above the clean 0.16 V, for short pull-down pulses at fast
Neo0 e0 x0 vss vss nmos_lvt l=20n nfin=2 ; 2 lvt fins against 1 rvt fin: e near 0.15 V while x is high
Nep1 e1 d1 vdd vdd pmos_rvt l=20n nfin=1
Nen1 e1 d1 vss vss nmos_lvt l=20n nfin=1
Neo1 e1 x1 vss vss nmos_lvt l=20n nfin=2
Nep2 e2 d2 vdd vdd pmos_rvt l=20n nfin=1
Nen2 e2 d2 vss vss nmos_lvt l=20n nfin=1
Neo2 e2 x2 vss vss nmos_lvt l=20n nfin=2
Nep3 e3 d3 vdd vdd pmos_rvt l=20n nfin=1
Nen3 e3 d3 vss vss nmos_lvt l=20n nfin=1
Neo3 e3 x3 vss vss nmos_lvt l=20n nfin=2

* any pair disturbed: nand4
Ngp0 trip e0 vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: any one of four pulls trip high
Ngp1 trip e1 vdd vdd pmos_lvt l=20n nfin=1
Ngp2 trip e2 vdd vdd pmos_lvt l=20n nfin=1
Ngp3 trip e3 vdd vdd pmos_lvt l=20n nfin=1
Ngn0 trip e0 s0 vss nmos_lvt l=20n nfin=2 ; 2 fins: four in series must still pull trip low
Ngn1 s0 e1 s1 vss nmos_lvt l=20n nfin=2
Ngn2 s1 e2 s2 vss nmos_lvt l=20n nfin=2
Ngn3 s2 e3 vss vss nmos_lvt l=20n nfin=2

* wire load
Cw_d0 d0 vss {cwire*wire_scale}
Cw_d1 d1 vss {cwire*wire_scale}
Cw_d2 d2 vss {cwire*wire_scale}
Cw_d3 d3 vss {cwire*wire_scale}
Cw_m0 m0 vss {cwire*wire_scale}
Cw_m1 m1 vss {cwire*wire_scale}
Cw_m2 m2 vss {cwire*wire_scale}
Cw_m3 m3 vss {cwire*wire_scale}
Cw_mref mref vss {cwire*wire_scale}
Cw_pr pr vss {cwire*wire_scale}
Cw_c0 c0 vss {cwire*wire_scale}
Cw_c1 c1 vss {cwire*wire_scale}
Cw_c2 c2 vss {cwire*wire_scale}
Cw_c3 c3 vss {cwire*wire_scale}
Cw_x0 x0 vss {cwire*wire_scale}
Cw_x1 x1 vss {cwire*wire_scale}
Cw_x2 x2 vss {cwire*wire_scale}
Cw_x3 x3 vss {cwire*wire_scale}
Cw_e0 e0 vss {cwire*wire_scale}
Cw_e1 e1 vss {cwire*wire_scale}
Cw_e2 e2 vss {cwire*wire_scale}
Cw_e3 e3 vss {cwire*wire_scale}
Cw_s0 s0 vss {cwire*wire_scale}
Cw_s1 s1 vss {cwire*wire_scale}
Cw_s2 s2 vss {cwire*wire_scale}
Cw_trip trip vss {cwire*wire_scale}
.ends strike
