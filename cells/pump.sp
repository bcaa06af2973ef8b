* current-steering charge pump with replica-matched sink
.subckt pump up upb dn dnb off preset icp0 icp1 icp2 icp3 vctrl vdd vss

* switch drive
Nen1 en off vss vss nmos_lvt l=20n nfin=1 $ minimum: static control
Nen2 en preset vss vss nmos_lvt l=20n nfin=1 $ minimum
Npen1 enm off vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Npen2 en preset enm vdd pmos_lvt l=20n nfin=1 $ minimum
Nenb enb en vss vss nmos_lvt l=20n nfin=1 $ minimum
Npenb enb en vdd vdd pmos_lvt l=20n nfin=1 $ minimum

* make-before-break: the switch that takes the current is driven hard, the one that lets go softly
Nua upsb up ua vss nmos_lvt l=20n nfin=4 $ 4 fins: fast fall turns the UP switch on
Nub ua en vss vss nmos_lvt l=20n nfin=4 $ 4 fins: series with Nua
Npua upsb up vdd vdd pmos_lvt l=40n nfin=1 $ l=40n: slow rise, UP switch lets go late
Npub upsb en vdd vdd pmos_lvt l=40n nfin=1 $ l=40n: as Npua
Nuc upsd upb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: fast fall turns the dump switch on
Nud upsd enb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as Nuc
Npuc upsd upb uc vdd pmos_lvt l=40n nfin=1 $ l=40n: slow rise, dump switch lets go late
Npud uc enb vdd vdd pmos_lvt l=40n nfin=1 $ l=40n: as Npuc

* DN drive takes one more stage so that the sink switch follows dn and the dump switch follows dnb
Nda dnm dn da vss nmos_lvt l=20n nfin=2 $ 2 fins: NAND stack
Ndb da en vss vss nmos_lvt l=20n nfin=2 $ 2 fins: NAND stack
Npda dnm dn vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Npdb dnm en vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Ndi dns dnm vss vss nmos_lvt l=40n nfin=1 $ l=40n: slow fall, sink switch lets go late
Npdi dns dnm vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: fast rise turns the sink switch on
Ndc dnsm dnb vss vss nmos_lvt l=20n nfin=1 $ minimum
Ndd dnsm enb vss vss nmos_lvt l=20n nfin=1 $ minimum
Npdc dnsm dnb dc vdd pmos_lvt l=20n nfin=2 $ 2 fins: NOR stack
Npdd dc enb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: NOR stack
Ndj dnsd dnsm vss vss nmos_lvt l=40n nfin=1 $ l=40n: slow fall, dump switch lets go late
Npdj dnsd dnsm vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: fast rise turns the dump switch on

* code inverters
Ni0 icpb0 icp0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Npi0 icpb0 icp0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Ni1 icpb1 icp1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Npi1 icpb1 icp1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Ni2 icpb2 icp2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Npi2 icpb2 icp2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Ni3 icpb3 icp3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Npi3 icpb3 icp3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum

* bias for both amplifiers
Rbias vdd nbias {80k*rscale} $ about 5 uA
Nbias nbias nbias vss vss nmos_lvt l=40n nfin=1 $ about 5 uA from Rbias, tails of both amplifiers

* unit current from 3/7 vdd across Rset
Rdiv1 vdd vref {40k*rscale} $ ratio 3/7 sets 0.3 V
Rdiv2 vref vss {30k*rscale} $ ratio only
Rset sref vss {28k*rscale} $ 0.3 V / 28 kohm sets two units, tracks the filter R
Nrt rtail nbias vss vss nmos_lvt l=40n nfin=1 $ 5 uA tail
Nr1 rload vref rtail vss nmos_slvt l=40n nfin=4 $ 4 fins l=40n: low offset, weak inversion at 0.3 V input
Nr2 ngate sref rtail vss nmos_slvt l=40n nfin=4 $ matches Nr1
Nprl1 rload rload vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins l=40n: mirror load
Nprl2 ngate rload vdd vdd pmos_lvt l=40n nfin=2 $ matches Nprl1
Cref ngate vss {0.2p*cscale} $ dominant pole of the reference loop
Npass pd ngate sref vss nmos_slvt l=40n nfin=4 $ 4 fins slvt: 10 uA with its gate below 0.6 V
Npdsw pds vss vdd vdd pmos_slvt l=20n nfin=4 $ copy of two units of source switch, keeps the mirror ratio
Npdio pd pd pds vdd pmos_lvt l=40n nfin=4 $ 4 fins: two units, 10 uA reference

* source bank, 5 uA a unit
Nps0 ps0 vss vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins slvt: 10 mV drop at one unit
Npk0 sp pd ps0 vdd pmos_lvt l=40n nfin=2 $ 2 fins l=40n: one 5 uA unit, the +1 of the code
Nps1 ps1 icpb0 vdd vdd pmos_slvt l=20n nfin=2 $ one unit
Npk1 sp pd ps1 vdd pmos_lvt l=40n nfin=2 $ one unit, icp0
Nps2 ps2 icpb1 vdd vdd pmos_slvt l=20n nfin=4 $ two units
Npk2 sp pd ps2 vdd pmos_lvt l=40n nfin=4 $ two units, icp1
Nps3 ps3 icpb2 vdd vdd pmos_slvt l=20n nfin=8 $ four units
Npk3 sp pd ps3 vdd pmos_lvt l=40n nfin=8 $ four units, icp2
Nps4 ps4 icpb3 vdd vdd pmos_slvt l=20n nfin=16 $ eight units
Npk4 sp pd ps4 vdd pmos_lvt l=40n nfin=16 $ eight units, icp3

* sink bank on the matching amplifier
Ns0 ns0 vdd vss vss nmos_slvt l=20n nfin=2 $ 2 fins slvt: 10 mV drop at one unit
Nk0 sn vbn ns0 vss nmos_rvt l=40n nfin=1 $ 1 fin rvt l=40n: 5 uA near 0.45 V gate, inside the amplifier output range
Ns1 ns1 icp0 vss vss nmos_slvt l=20n nfin=2 $ one unit
Nk1 sn vbn ns1 vss nmos_rvt l=40n nfin=1 $ one unit, icp0
Ns2 ns2 icp1 vss vss nmos_slvt l=20n nfin=4 $ two units
Nk2 sn vbn ns2 vss nmos_rvt l=40n nfin=2 $ two units, icp1
Ns3 ns3 icp2 vss vss nmos_slvt l=20n nfin=8 $ four units
Nk3 sn vbn ns3 vss nmos_rvt l=40n nfin=4 $ four units, icp2
Ns4 ns4 icp3 vss vss nmos_slvt l=20n nfin=16 $ eight units
Nk4 sn vbn ns4 vss nmos_rvt l=40n nfin=8 $ eight units, icp3

* steering switches
Npup sp upsb vctrl vdd pmos_slvt l=20n nfin=8 $ 8 fins slvt: 80 uA with about 30 mV drop
Npdump sp upsd dump vdd pmos_slvt l=20n nfin=8 $ equal to Npup so the source sees the same drain
Ndn vctrl dns sn vss nmos_slvt l=20n nfin=8 $ 8 fins slvt: 80 uA with about 30 mV drop
Ndump dump dnsd sn vss nmos_slvt l=20n nfin=8 $ equal to Ndn

* matching amplifier
Nmt mtail nbias vss vss nmos_lvt l=40n nfin=1 $ 5 uA tail
Nm1 mload dump mtail vss nmos_slvt l=40n nfin=4 $ 4 fins slvt l=40n: works down to 0.25 V input
Nm2 vbn vctrl mtail vss nmos_slvt l=40n nfin=4 $ matches Nm1
Npml1 mload mload vdd vdd pmos_lvt l=40n nfin=2 $ 2 fins l=40n: mirror load
Npml2 vbn mload vdd vdd pmos_lvt l=40n nfin=2 $ matches Npml1
Cmatch vbn vss {2p*cscale} $ dominant pole of the matching loop
Cdump dump vss {0.2p*cscale} $ holds the dump node through short pulses

* preset
Rpre1 vdd vpre {7.2k*rscale} $ 0.4 vdd, 2.9 kohm source
Rpre2 vpre vss {4.8k*rscale} $ ratio only
Npb presetb preset vss vss nmos_lvt l=20n nfin=1 $ minimum
Nppb presetb preset vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Npre vpre preset vctrl vss nmos_lvt l=20n nfin=4 $ 4 fins lvt: low on resistance, lvt keeps the hold leakage low
Nppre vpre presetb vctrl vdd pmos_lvt l=20n nfin=4 $ as Npre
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
Cw_rtail rtail vss {cwire*wire_scale}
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
