* current-steering charge pump with replica-matched sink
.subckt pump up upb dn dnb off preset icp0 icp1 icp2 icp3 vctrl vdd vss

* switch drive
Nen1 en off vss vss nmos_lvt l=20n nfin=1
Nen2 en preset vss vss nmos_lvt l=20n nfin=1
Npen1 enm off vdd vdd pmos_lvt l=20n nfin=1
Npen2 en preset enm vdd pmos_lvt l=20n nfin=1
Nenb enb en vss vss nmos_lvt l=20n nfin=1
Npenb enb en vdd vdd pmos_lvt l=20n nfin=1

* make-before-break: the switch that takes the current is driven hard, the one that lets go softly
Nua upsb up ua vss nmos_lvt l=20n nfin=4
Nub ua en vss vss nmos_lvt l=20n nfin=4
Npua upsb up vdd vdd pmos_lvt l=40n nfin=1
Npub upsb en vdd vdd pmos_lvt l=40n nfin=1
Nuc upsd upb vss vss nmos_lvt l=20n nfin=2
Nud upsd enb vss vss nmos_lvt l=20n nfin=2
Npuc upsd upb uc vdd pmos_lvt l=40n nfin=1
Npud uc enb vdd vdd pmos_lvt l=40n nfin=1

* DN drive takes one more stage so that the sink switch follows dn and the dump switch follows dnb
Nda dnm dn da vss nmos_lvt l=20n nfin=2
Ndb da en vss vss nmos_lvt l=20n nfin=2
Npda dnm dn vdd vdd pmos_lvt l=20n nfin=1
Npdb dnm en vdd vdd pmos_lvt l=20n nfin=1
Ndi dns dnm vss vss nmos_lvt l=40n nfin=1
Npdi dns dnm vdd vdd pmos_lvt l=20n nfin=4
Ndc dnsm dnb vss vss nmos_lvt l=20n nfin=1
Ndd dnsm enb vss vss nmos_lvt l=20n nfin=1
Npdc dnsm dnb dc vdd pmos_lvt l=20n nfin=2
Npdd dc enb vdd vdd pmos_lvt l=20n nfin=2
Ndj dnsd dnsm vss vss nmos_lvt l=40n nfin=1
Npdj dnsd dnsm vdd vdd pmos_lvt l=20n nfin=4

* code inverters
Ni0 icpb0 icp0 vss vss nmos_lvt l=20n nfin=1
Npi0 icpb0 icp0 vdd vdd pmos_lvt l=20n nfin=1
Ni1 icpb1 icp1 vss vss nmos_lvt l=20n nfin=1
Npi1 icpb1 icp1 vdd vdd pmos_lvt l=20n nfin=1
Ni2 icpb2 icp2 vss vss nmos_lvt l=20n nfin=1
Npi2 icpb2 icp2 vdd vdd pmos_lvt l=20n nfin=1
Ni3 icpb3 icp3 vss vss nmos_lvt l=20n nfin=1
Npi3 icpb3 icp3 vdd vdd pmos_lvt l=20n nfin=1

* bias for both amplifiers
Rbias vdd nbias {80k*rscale}
Nbias nbias nbias vss vss nmos_lvt l=40n nfin=1

* unit current from 3/7 vdd across Rset
Rdiv1 vdd vref {40k*rscale}
Rdiv2 vref vss {30k*rscale}
Rset sref vss {28k*rscale}
Nrt rtail nbias vss vss nmos_lvt l=40n nfin=1
Nr1 rload vref rtail vss nmos_slvt l=40n nfin=4
Nr2 ngate sref rtail vss nmos_slvt l=40n nfin=4
Nprl1 rload rload vdd vdd pmos_lvt l=40n nfin=2
Nprl2 ngate rload vdd vdd pmos_lvt l=40n nfin=2
Cref ngate vss {0.2p*cscale}
Npass pd ngate sref vss nmos_slvt l=40n nfin=4
Npdsw pds vss vdd vdd pmos_slvt l=20n nfin=4
Npdio pd pd pds vdd pmos_lvt l=40n nfin=4

* source bank, 5 uA a unit
Nps0 ps0 vss vdd vdd pmos_slvt l=20n nfin=2
Npk0 sp pd ps0 vdd pmos_lvt l=40n nfin=2
Nps1 ps1 icpb0 vdd vdd pmos_slvt l=20n nfin=2
Npk1 sp pd ps1 vdd pmos_lvt l=40n nfin=2
Nps2 ps2 icpb1 vdd vdd pmos_slvt l=20n nfin=4
Npk2 sp pd ps2 vdd pmos_lvt l=40n nfin=4
Nps3 ps3 icpb2 vdd vdd pmos_slvt l=20n nfin=8
Npk3 sp pd ps3 vdd pmos_lvt l=40n nfin=8
Nps4 ps4 icpb3 vdd vdd pmos_slvt l=20n nfin=16
Npk4 sp pd ps4 vdd pmos_lvt l=40n nfin=16

* sink bank on the matching amplifier
Ns0 ns0 vdd vss vss nmos_slvt l=20n nfin=2
Nk0 sn vbn ns0 vss nmos_rvt l=40n nfin=1
Ns1 ns1 icp0 vss vss nmos_slvt l=20n nfin=2
Nk1 sn vbn ns1 vss nmos_rvt l=40n nfin=1
Ns2 ns2 icp1 vss vss nmos_slvt l=20n nfin=4
Nk2 sn vbn ns2 vss nmos_rvt l=40n nfin=2
Ns3 ns3 icp2 vss vss nmos_slvt l=20n nfin=8
Nk3 sn vbn ns3 vss nmos_rvt l=40n nfin=4
Ns4 ns4 icp3 vss vss nmos_slvt l=20n nfin=16
Nk4 sn vbn ns4 vss nmos_rvt l=40n nfin=8

* steering switches
Npup sp upsb vctrl vdd pmos_slvt l=20n nfin=8
Npdump sp upsd dump vdd pmos_slvt l=20n nfin=8
Ndn vctrl dns sn vss nmos_slvt l=20n nfin=8
Ndump dump dnsd sn vss nmos_slvt l=20n nfin=8

* matching amplifier
Nmt mtail nbias vss vss nmos_lvt l=40n nfin=1
Nm1 mload dump mtail vss nmos_slvt l=40n nfin=4
Nm2 vbn vctrl mtail vss nmos_slvt l=40n nfin=4
Npml1 mload mload vdd vdd pmos_lvt l=40n nfin=2
Npml2 vbn mload vdd vdd pmos_lvt l=40n nfin=2
Cmatch vbn vss {2p*cscale}
Cdump dump vss {0.2p*cscale}

* preset
Rpre1 vdd vpre {7.2k*rscale}
Rpre2 vpre vss {4.8k*rscale}
Npb presetb preset vss vss nmos_lvt l=20n nfin=1
Nppb presetb preset vdd vdd pmos_lvt l=20n nfin=1
Npre vpre preset vctrl vss nmos_lvt l=20n nfin=4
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
