* current-steering charge pump with replica-matched sink
.subckt pump up upb dn dnb off preset icp0 icp1 icp2 icp3 vctrl vdd vss

* switch drive
Nen1 en off vss vss nmos_lvt l=20n nfin=1 ; minimum: off is a static control
Nen2 en preset vss vss nmos_lvt l=20n nfin=1 ; minimum: preset is a static control
Npen1 enm off vdd vdd pmos_lvt l=20n nfin=1
Npen2 en preset enm vdd pmos_lvt l=20n nfin=1
Nenb enb en vss vss nmos_lvt l=20n nfin=1 ; minimum: static enable
Npenb enb en vdd vdd pmos_lvt l=20n nfin=1

* make-before-break: the switch that takes the current is driven hard, the one that lets go softly
Nua upsb up ua vss nmos_lvt l=20n nfin=4 ; 4 fins: fast fall turns the UP switch on
Nub ua en vss vss nmos_lvt l=20n nfin=4 ; 4 fins: in series with Nua
Npua upsb up vdd vdd pmos_lvt l=40n nfin=1 ; l=40n: slow rise, the UP switch lets go late
Npub upsb en vdd vdd pmos_lvt l=40n nfin=1
Nuc upsd upb vss vss nmos_lvt l=20n nfin=2 ; 2 fins: fast fall turns the dump switch on
Nud upsd enb vss vss nmos_lvt l=20n nfin=2
Npuc upsd upb uc vdd pmos_lvt l=40n nfin=1 ; l=40n: slow rise, the dump switch lets go late
Npud uc enb vdd vdd pmos_lvt l=40n nfin=1

* DN drive takes one more stage so that the sink switch follows dn and the dump switch follows dnb
Nda dnm dn da vss nmos_lvt l=20n nfin=2 ; 2 fins: stack of two
Ndb da en vss vss nmos_lvt l=20n nfin=2
Npda dnm dn vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: dnm rises as fast as it falls, so the sink switch lets go no later than the UP switch
Npdb dnm en vdd vdd pmos_lvt l=20n nfin=1
Ndi dns dnm vss vss nmos_lvt l=40n nfin=1 ; l=40n: slow fall, the sink switch lets go late
Npdi dns dnm vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: fast rise turns the sink switch on
Ndc dnsm dnb vss vss nmos_lvt l=20n nfin=1 ; minimum: parallel pull-down
Ndd dnsm enb vss vss nmos_lvt l=20n nfin=1
Npdc dnsm dnb dc vdd pmos_lvt l=20n nfin=2 ; 2 fins: pull-up stack of two
Npdd dc enb vdd vdd pmos_lvt l=20n nfin=2
Ndj dnsd dnsm vss vss nmos_lvt l=40n nfin=1 ; l=40n: slow fall, the DN dump switch lets go late
Npdj dnsd dnsm vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: fast rise turns the DN dump switch on

* code inverters
Ni0 icpb0 icp0 vss vss nmos_lvt l=20n nfin=1 ; minimum: static code
Npi0 icpb0 icp0 vdd vdd pmos_lvt l=20n nfin=1
Ni1 icpb1 icp1 vss vss nmos_lvt l=20n nfin=1
Npi1 icpb1 icp1 vdd vdd pmos_lvt l=20n nfin=1
Ni2 icpb2 icp2 vss vss nmos_lvt l=20n nfin=1
Npi2 icpb2 icp2 vdd vdd pmos_lvt l=20n nfin=1
Ni3 icpb3 icp3 vss vss nmos_lvt l=20n nfin=1
Npi3 icpb3 icp3 vdd vdd pmos_lvt l=20n nfin=1

* bias for the matching amplifiers
Rbias vdd nbias {80k*rscale} ; about 5 uA
Nbias nbias nbias vss vss nmos_lvt l=40n nfin=1 ; 1 fin l=40n: diode for both amplifier tails

* reference current from vdd/6 across Rset
* The low level leaves Npass in saturation with its drain at vctrl down to 0.25 V.
Rdiv1 vdd vref {50k*rscale} ; ratio 1/6 sets 0.117 V at tt
Rdiv2 vref vss {10k*rscale} ; ratio only
Rset sref vss {11.7k*rscale} ; 0.117 V / 11.7 kohm sets four units, tracks the filter R
Rtail vdd ptail {60k*rscale} ; about 5 uA into the pmos pair
Nr1 rload vref ptail vdd pmos_lvt l=40n nfin=4 ; 4 fins lvt l=40n: pmos pair for the 0.12 V input level, lvt so ngate can rise above vref + Vgs of Npass
Nr2 ngate sref ptail vdd pmos_lvt l=40n nfin=4
Nrl1 rload rload vss vss nmos_lvt l=40n nfin=2 ; 2 fins l=40n: mirror load
Nrl2 ngate rload vss vss nmos_lvt l=40n nfin=2
Cref ngate vss {0.2p*cscale} ; dominant pole of the reference loop
Npass pd ngate sref vss nmos_slvt l=40n nfin=16 ; 16 fins slvt: low Vgs, so the pmos pair's output reaches its gate at slow

* reference source held at vctrl
* A second amplifier drives the common gate until the reference drain sits at vctrl, so the
* reference and every source unit see the same gate and drain voltages. The units then copy the
* reference over the whole vctrl range, saturated or not, which a diode mirror did not at slow.
Npdsw pds vss vdd vdd pmos_lvt l=20n nfin=8 ; copy of four units of source switch
Npref pd pg pds vdd pmos_slvt l=80n nfin=16 ; four units
Nat atail nbias vss vss nmos_lvt l=40n nfin=1 ; copy of Nbias
Na1 amir pd atail vss nmos_slvt l=40n nfin=4 ; 4 fins slvt l=40n: works down to vctrl 0.25 V at slow
Na2 pg vctrl atail vss nmos_slvt l=40n nfin=4
Npa1 amir amir vdd vdd pmos_lvt l=40n nfin=2 ; 2 fins l=40n: mirror load
Npa2 pg amir vdd vdd pmos_lvt l=40n nfin=2
Cpg pg vss {1p*cscale} ; dominant pole of the source loop, well below the pole at pd

* source bank, 2.5 uA a unit
Nps0 ps0 vss vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins lvt: always-on switch of the +1 unit; slvt switches leaked 0.7 uA when off at slow
Npk0 sp pg ps0 vdd pmos_slvt l=80n nfin=4 ; 4 fins slvt l=80n: one 2.5 uA unit at about 0.2 V overdrive, the +1 of the code
Nps1 ps1 icpb0 vdd vdd pmos_lvt l=20n nfin=2 ; one unit, icp0
Npk1 sp pg ps1 vdd pmos_slvt l=80n nfin=4
Nps2 ps2 icpb1 vdd vdd pmos_lvt l=20n nfin=4 ; two units, icp1
Npk2 sp pg ps2 vdd pmos_slvt l=80n nfin=8
Nps3 ps3 icpb2 vdd vdd pmos_lvt l=20n nfin=8 ; four units, icp2
Npk3 sp pg ps3 vdd pmos_slvt l=80n nfin=16
Nps4 ps4 icpb3 vdd vdd pmos_lvt l=20n nfin=16 ; eight units, icp3
Npk4 sp pg ps4 vdd pmos_slvt l=80n nfin=32

* sink bank on the matching amplifier
Ns0 ns0 vdd vss vss nmos_lvt l=20n nfin=2 ; 2 fins lvt: always-on switch of the +1 unit
Nk0 sn vbn ns0 vss nmos_rvt l=40n nfin=1 ; 1 fin rvt l=40n: one unit, keeps vbn inside the amplifier output range
Ns1 ns1 icp0 vss vss nmos_lvt l=20n nfin=2 ; one unit, icp0
Nk1 sn vbn ns1 vss nmos_rvt l=40n nfin=1 ; one unit, icp0
Ns2 ns2 icp1 vss vss nmos_lvt l=20n nfin=4 ; two units, icp1
Nk2 sn vbn ns2 vss nmos_rvt l=40n nfin=2 ; two units, icp1
Ns3 ns3 icp2 vss vss nmos_lvt l=20n nfin=8 ; four units, icp2
Nk3 sn vbn ns3 vss nmos_rvt l=40n nfin=4 ; four units, icp2
Ns4 ns4 icp3 vss vss nmos_lvt l=20n nfin=16 ; eight units, icp3
Nk4 sn vbn ns4 vss nmos_rvt l=40n nfin=8 ; eight units, icp3

* steering switches
Npup sp upsb vctrl vdd pmos_slvt l=20n nfin=8 ; 8 fins slvt: 40 uA at code 15 with a small drop
Npdump sp upsd dump vdd pmos_slvt l=20n nfin=8 ; as Npup, so the source sees the same drain
Ndn vctrl dns sn vss nmos_slvt l=20n nfin=8 ; 8 fins slvt: 40 uA at code 15 with a small drop
Ndump dump dnsd sn vss nmos_slvt l=20n nfin=8

* matching amplifier
Nmt mtail nbias vss vss nmos_lvt l=40n nfin=1 ; copy of Nbias
Nm1 mload dump mtail vss nmos_slvt l=40n nfin=4 ; 4 fins slvt l=40n: mismatch below 0.5 % down to vctrl 0.25 V at tt
Nm2 vbn vctrl mtail vss nmos_slvt l=40n nfin=4
Npml1 mload mload vdd vdd pmos_lvt l=40n nfin=2 ; 2 fins l=40n: mirror load
Npml2 vbn mload vdd vdd pmos_lvt l=40n nfin=2
Cmatch vbn vss {2p*cscale} ; dominant pole of the matching loop
Cdump dump vss {0.2p*cscale} ; holds the dump node through short pulses

* preset
Rpre1 vdd vpre {5.5k*rscale} ; 0.45 vdd, a quarter of the way up the 0.25 to 0.5 V range at tt
Rpre2 vpre vss {4.5k*rscale} ; ratio only
Npb presetb preset vss vss nmos_lvt l=20n nfin=1 ; minimum: static control
Nppb presetb preset vdd vdd pmos_lvt l=20n nfin=1
Npre vpre preset vctrl vss nmos_lvt l=20n nfin=4 ; 4 fins lvt: low on resistance, lvt for low hold leakage
Nppre vpre presetb vctrl vdd pmos_lvt l=20n nfin=4
* wire loads
Cw_en en vss {cwire*wire_scale}
Cw_enm enm vss {cwire*wire_scale}
Cw_enb enb vss {cwire*wire_scale}
Cw_upsb upsb vss {cwire*wire_scale}
Cw_ua ua vss {cwire*wire_scale}
Cw_upsd upsd vss {cwire*wire_scale}
Cw_uc uc vss {cwire*wire_scale}
Cw_dnm dnm vss {cwire*wire_scale}
Cw_da da vss {cwire*wire_scale}
Cw_dns dns vss {cwire*wire_scale}
Cw_dnsm dnsm vss {cwire*wire_scale}
Cw_dc dc vss {cwire*wire_scale}
Cw_dnsd dnsd vss {cwire*wire_scale}
Cw_icpb0 icpb0 vss {cwire*wire_scale}
Cw_icpb1 icpb1 vss {cwire*wire_scale}
Cw_icpb2 icpb2 vss {cwire*wire_scale}
Cw_icpb3 icpb3 vss {cwire*wire_scale}
Cw_nbias nbias vss {cwire*wire_scale}
Cw_vref vref vss {cwire*wire_scale}
Cw_sref sref vss {cwire*wire_scale}
Cw_ptail ptail vss {cwire*wire_scale}
Cw_pg pg vss {cwire*wire_scale}
Cw_atail atail vss {cwire*wire_scale}
Cw_amir amir vss {cwire*wire_scale}
Cw_rload rload vss {cwire*wire_scale}
Cw_ngate ngate vss {cwire*wire_scale}
Cw_pd pd vss {cwire*wire_scale}
Cw_pds pds vss {cwire*wire_scale}
Cw_ps0 ps0 vss {cwire*wire_scale}
Cw_sp sp vss {cwire*wire_scale}
Cw_ps1 ps1 vss {cwire*wire_scale}
Cw_ps2 ps2 vss {cwire*wire_scale}
Cw_ps3 ps3 vss {cwire*wire_scale}
Cw_ps4 ps4 vss {cwire*wire_scale}
Cw_ns0 ns0 vss {cwire*wire_scale}
Cw_sn sn vss {cwire*wire_scale}
Cw_vbn vbn vss {cwire*wire_scale}
Cw_ns1 ns1 vss {cwire*wire_scale}
Cw_ns2 ns2 vss {cwire*wire_scale}
Cw_ns3 ns3 vss {cwire*wire_scale}
Cw_ns4 ns4 vss {cwire*wire_scale}
Cw_dump dump vss {cwire*wire_scale}
Cw_mtail mtail vss {cwire*wire_scale}
Cw_mload mload vss {cwire*wire_scale}
Cw_vpre vpre vss {cwire*wire_scale}
Cw_presetb presetb vss {cwire*wire_scale}
.ends
