* strike: ring-node upset sensor
.subckt strike n0 n1 n2 n3 n4 n5 n6 n7 trip vdd vss

* A strike moves its pair's common mode by about Q/(2 Cnode), up or down, while the symmetric loads
* otherwise hold it within about 10 mV. We compare each pair's common mode with a level above and a
* level below the ring's own mean, because the mean moves with corner, band and vctrl. On the doubled
* ring a 5 fC pull-down no longer leaves both nodes low, so the lower level catches it, and the
* both-low gate is kept for the old ring's case of a node driven far below its swing.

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
* past the gate load on m, and add 1.2 fF to each ring node at fast (4 % of its own).
Ra0 n0 m0 {100k*rscale} ; 100 kohm: light differential load on the ring
Rb0 n1 m0 {100k*rscale}
Ca0 n0 m0 {1.5f*cscale} ; 1.5 fF: m follows about 80 % of the strike's edge against two comparator gates
Cb0 n1 m0 {1.5f*cscale}
Ra1 n2 m1 {100k*rscale}
Rb1 n3 m1 {100k*rscale}
Ca1 n2 m1 {1.5f*cscale}
Cb1 n3 m1 {1.5f*cscale}
Ra2 n4 m2 {100k*rscale}
Rb2 n5 m2 {100k*rscale}
Ca2 n4 m2 {1.5f*cscale}
Cb2 n5 m2 {1.5f*cscale}
Ra3 n6 m3 {100k*rscale}
Rb3 n7 m3 {100k*rscale}
Ca3 n6 m3 {1.5f*cscale}
Cb3 n7 m3 {1.5f*cscale}

* ring mean, lifted towards vdd
* The four pairs' ripple at twice the ring frequency is a quarter period apart and cancels here. The
* lift is the divider's share of vdd minus the mean, so the threshold follows the swing.
Rc0 m0 mref {1meg*rscale} ; 1 Mohm: the mean loads each pair's m by 5 %
Rc1 m1 mref {1meg*rscale}
Rc2 m2 mref {1meg*rscale}
Rc3 m3 mref {1meg*rscale}
Rup vdd mref {1.9meg*rscale} ; 1.9 Mohm: mref about 25 mV above the mean, 16 mV over the clean maximum of m at fast
Cref mref vss {0.5f*cscale} ; 0.5 fF: a strike on one pair lifts mref by only 3 mV

* ring mean, lowered towards vss
Rl0 m0 mlow {1meg*rscale}
Rl1 m1 mlow {1meg*rscale}
Rl2 m2 mlow {1meg*rscale}
Rl3 m3 mlow {1meg*rscale}
Rdn mlow vss {6.5meg*rscale} ; 6.5 Mohm: mlow about 20 mV below a mean near 0.5 V, 12 mV under the clean minimum of m
Clow mlow vss {0.5f*cscale}

* common mode against mref
* The comparator trips near mref, where c crosses the inverter's threshold, and needs a few mV
* more for a 40 ps strike.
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

* common mode against mlow
* Each pair has its own mirror, with m on the diode side, so cl falls when m drops below mlow as c
* falls when m rises above mref.
Nlr0 pl0 m0 vss vss nmos_lvt l=40n nfin=2 ; equal to Nr
Nld0 pl0 pl0 vdd vdd pmos_slvt l=20n nfin=4 ; equal to Npd
Nlk0 cl0 mlow vss vss nmos_lvt l=40n nfin=2
Nlp0 cl0 pl0 vdd vdd pmos_slvt l=20n nfin=4
Nlr1 pl1 m1 vss vss nmos_lvt l=40n nfin=2
Nld1 pl1 pl1 vdd vdd pmos_slvt l=20n nfin=4
Nlk1 cl1 mlow vss vss nmos_lvt l=40n nfin=2
Nlp1 cl1 pl1 vdd vdd pmos_slvt l=20n nfin=4
Nlr2 pl2 m2 vss vss nmos_lvt l=40n nfin=2
Nld2 pl2 pl2 vdd vdd pmos_slvt l=20n nfin=4
Nlk2 cl2 mlow vss vss nmos_lvt l=40n nfin=2
Nlp2 cl2 pl2 vdd vdd pmos_slvt l=20n nfin=4
Nlr3 pl3 m3 vss vss nmos_lvt l=40n nfin=2
Nld3 pl3 pl3 vdd vdd pmos_slvt l=20n nfin=4
Nlk3 cl3 mlow vss vss nmos_lvt l=40n nfin=2
Nlp3 cl3 pl3 vdd vdd pmos_slvt l=20n nfin=4
Nyp0 y0 cl0 vdd vdd pmos_lvt l=20n nfin=3 ; 3 lvt against 1 rvt: threshold near 0.41 V, because this mirror is slower and the clean cl stays above 0.43 V at fast
Nyn0 y0 cl0 vss vss nmos_rvt l=20n nfin=1
Nyp1 y1 cl1 vdd vdd pmos_lvt l=20n nfin=3
Nyn1 y1 cl1 vss vss nmos_rvt l=20n nfin=1
Nyp2 y2 cl2 vdd vdd pmos_lvt l=20n nfin=3
Nyn2 y2 cl2 vss vss nmos_rvt l=20n nfin=1
Nyp3 y3 cl3 vdd vdd pmos_lvt l=20n nfin=3
Nyn3 y3 cl3 vss vss nmos_rvt l=20n nfin=1

* pair quiet
* The comparator pulls e down against the inverter's pmos rather than through a nor, because a
* series pmos and its drain load on e lost a pull-down strike at the null at fast.
Nep0 e0 d0 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: light load on the ratioed node
Nen0 e0 d0 vss vss nmos_lvt l=20n nfin=1 ; lvt: d trips e near 0.30 V, above the clean 0.16 V, for short pull-down pulses at fast
Neo0 e0 x0 vss vss nmos_lvt l=20n nfin=2 ; 2 lvt fins against 1 rvt fin: e near 0.15 V while x or y is high
Nel0 e0 y0 vss vss nmos_lvt l=20n nfin=2
Nep1 e1 d1 vdd vdd pmos_rvt l=20n nfin=1
Nen1 e1 d1 vss vss nmos_lvt l=20n nfin=1
Neo1 e1 x1 vss vss nmos_lvt l=20n nfin=2
Nel1 e1 y1 vss vss nmos_lvt l=20n nfin=2
Nep2 e2 d2 vdd vdd pmos_rvt l=20n nfin=1
Nen2 e2 d2 vss vss nmos_lvt l=20n nfin=1
Neo2 e2 x2 vss vss nmos_lvt l=20n nfin=2
Nel2 e2 y2 vss vss nmos_lvt l=20n nfin=2
Nep3 e3 d3 vdd vdd pmos_rvt l=20n nfin=1
Nen3 e3 d3 vss vss nmos_lvt l=20n nfin=1
Neo3 e3 x3 vss vss nmos_lvt l=20n nfin=2
Nel3 e3 y3 vss vss nmos_lvt l=20n nfin=2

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
Cw_mlow mlow vss {cwire*wire_scale}
Cw_pr pr vss {cwire*wire_scale}
Cw_c0 c0 vss {cwire*wire_scale}
Cw_c1 c1 vss {cwire*wire_scale}
Cw_c2 c2 vss {cwire*wire_scale}
Cw_c3 c3 vss {cwire*wire_scale}
Cw_x0 x0 vss {cwire*wire_scale}
Cw_pl0 pl0 vss {cwire*wire_scale}
Cw_cl0 cl0 vss {cwire*wire_scale}
Cw_y0 y0 vss {cwire*wire_scale}
Cw_x1 x1 vss {cwire*wire_scale}
Cw_pl1 pl1 vss {cwire*wire_scale}
Cw_cl1 cl1 vss {cwire*wire_scale}
Cw_y1 y1 vss {cwire*wire_scale}
Cw_x2 x2 vss {cwire*wire_scale}
Cw_pl2 pl2 vss {cwire*wire_scale}
Cw_cl2 cl2 vss {cwire*wire_scale}
Cw_y2 y2 vss {cwire*wire_scale}
Cw_x3 x3 vss {cwire*wire_scale}
Cw_pl3 pl3 vss {cwire*wire_scale}
Cw_cl3 cl3 vss {cwire*wire_scale}
Cw_y3 y3 vss {cwire*wire_scale}
Cw_e0 e0 vss {cwire*wire_scale}
Cw_e1 e1 vss {cwire*wire_scale}
Cw_e2 e2 vss {cwire*wire_scale}
Cw_e3 e3 vss {cwire*wire_scale}
Cw_s0 s0 vss {cwire*wire_scale}
Cw_s1 s1 vss {cwire*wire_scale}
Cw_s2 s2 vss {cwire*wire_scale}
Cw_trip trip vss {cwire*wire_scale}
.ends strike
