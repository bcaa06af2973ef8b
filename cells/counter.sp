* counter: divide by 5 to 8 after the tspc, with restart synchronised to ref

* Static C2MOS flop on the rising edge of ck, rst high clears q. The slave's
* own storage node is qb, so qb can be loaded like q.
.subckt counter_dffr d ck ckb rst q qb vdd vss
* master, open while ck is low
* 2-fin stacks keep the setup time short, 1-fin keepers only hold
Nmp1 mp1 d vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: stack of two, short setup
Nmp2 mb ck mp1 vdd pmos_lvt l=20n nfin=2
Nmn2 mb ckb mn1 vss nmos_lvt l=20n nfin=2
Nmn1 mn1 d vss vss nmos_lvt l=20n nfin=2
Nmrp1 mrp1 rst vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: series pull-up of the nor
Nmrp2 m mb mrp1 vdd pmos_lvt l=20n nfin=2
Nmrn1 m mb vss vss nmos_lvt l=20n nfin=1 ; minimum: m drives only the slave and keeper
Nmrn2 m rst vss vss nmos_lvt l=20n nfin=1 ; minimum: reset only
Nmkp1 mkp1 m vdd vdd pmos_lvt l=20n nfin=1 ; minimum: keeper, only holds
Nmkp2 mb ckb mkp1 vdd pmos_lvt l=20n nfin=1
Nmkn2 mb ck mkn1 vss nmos_lvt l=20n nfin=1
Nmkn1 mkn1 m vss vss nmos_lvt l=20n nfin=1

* slave, open while ck is high
* 2-fin stacks as in the master, the output gate sized for three gate loads
Nsp1 sp1 m vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: stack of two, as in the master
Nsp2 qb ckb sp1 vdd pmos_lvt l=20n nfin=2
Nsn2 qb ck sn1 vss nmos_lvt l=20n nfin=2
Nsn1 sn1 m vss vss nmos_lvt l=20n nfin=2
Nsrp1 srp1 rst vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: series pull-up of the nor
Nsrp2 q qb srp1 vdd pmos_lvt l=20n nfin=3
Nsrn1 q qb vss vss nmos_lvt l=20n nfin=2 ; 2 fins: q drives up to three gates
Nsrn2 q rst vss vss nmos_lvt l=20n nfin=1 ; minimum: reset only
Nskp1 skp1 q vdd vdd pmos_lvt l=20n nfin=1 ; minimum: keeper, only holds
Nskp2 qb ck skp1 vdd pmos_lvt l=20n nfin=1
Nskn2 qb ckb skn1 vss nmos_lvt l=20n nfin=1
Nskn1 skn1 q vss vss nmos_lvt l=20n nfin=1

Cw_mp1 mp1 vss {cwire*wire_scale}
Cw_mn1 mn1 vss {cwire*wire_scale}
Cw_mb mb vss {cwire*wire_scale}
Cw_m m vss {cwire*wire_scale}
Cw_mrp1 mrp1 vss {cwire*wire_scale}
Cw_mkp1 mkp1 vss {cwire*wire_scale}
Cw_mkn1 mkn1 vss {cwire*wire_scale}
Cw_sp1 sp1 vss {cwire*wire_scale}
Cw_sn1 sn1 vss {cwire*wire_scale}
Cw_srp1 srp1 vss {cwire*wire_scale}
Cw_skp1 skp1 vss {cwire*wire_scale}
Cw_skn1 skn1 vss {cwire*wire_scale}
Cw_q q vss {cwire*wire_scale}
Cw_qb qb vss {cwire*wire_scale}
.ends

* The same flop with an active-low set in place of the reset.
.subckt counter_dffs d ck ckb setb q qb vdd vss
* master, open while ck is low
* 2-fin stacks keep the setup time short, 1-fin keepers only hold
Nmp1 mp1 d vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: stack of two, short setup
Nmp2 mb ck mp1 vdd pmos_lvt l=20n nfin=2
Nmn2 mb ckb mn1 vss nmos_lvt l=20n nfin=2
Nmn1 mn1 d vss vss nmos_lvt l=20n nfin=2
Nmsp1 m mb vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: nand pull-ups in parallel
Nmsp2 m setb vdd vdd pmos_lvt l=20n nfin=1 ; minimum: set only
Nmsn2 m mb msn1 vss nmos_lvt l=20n nfin=2 ; 2 fins: series pull-down
Nmsn1 msn1 setb vss vss nmos_lvt l=20n nfin=2
Nmkp1 mkp1 m vdd vdd pmos_lvt l=20n nfin=1 ; minimum: keeper, only holds
Nmkp2 mb ckb mkp1 vdd pmos_lvt l=20n nfin=1
Nmkn2 mb ck mkn1 vss nmos_lvt l=20n nfin=1
Nmkn1 mkn1 m vss vss nmos_lvt l=20n nfin=1

* slave, open while ck is high
* 2-fin stacks as in the master, the output gate sized for three gate loads
Nsp1 sp1 m vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: stack of two, as in the master
Nsp2 qb ckb sp1 vdd pmos_lvt l=20n nfin=2
Nsn2 qb ck sn1 vss nmos_lvt l=20n nfin=2
Nsn1 sn1 m vss vss nmos_lvt l=20n nfin=2
Nssp1 q qb vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: parallel pull-up of the nand
Nssp2 q setb vdd vdd pmos_lvt l=20n nfin=1 ; minimum: set only
Nssn2 q qb ssn1 vss nmos_lvt l=20n nfin=2 ; 2 fins: series pull-down of the nand
Nssn1 ssn1 setb vss vss nmos_lvt l=20n nfin=2
Nskp1 skp1 q vdd vdd pmos_lvt l=20n nfin=1 ; minimum: keeper, only holds
Nskp2 qb ck skp1 vdd pmos_lvt l=20n nfin=1
Nskn2 qb ckb skn1 vss nmos_lvt l=20n nfin=1
Nskn1 skn1 q vss vss nmos_lvt l=20n nfin=1

Cw_mp1 mp1 vss {cwire*wire_scale}
Cw_mn1 mn1 vss {cwire*wire_scale}
Cw_mb mb vss {cwire*wire_scale}
Cw_m m vss {cwire*wire_scale}
Cw_msn1 msn1 vss {cwire*wire_scale}
Cw_mkp1 mkp1 vss {cwire*wire_scale}
Cw_mkn1 mkn1 vss {cwire*wire_scale}
Cw_sp1 sp1 vss {cwire*wire_scale}
Cw_sn1 sn1 vss {cwire*wire_scale}
Cw_ssn1 ssn1 vss {cwire*wire_scale}
Cw_skp1 skp1 vss {cwire*wire_scale}
Cw_skn1 skn1 vss {cwire*wire_scale}
Cw_q q vss {cwire*wire_scale}
Cw_qb qb vss {cwire*wire_scale}
.ends

* The state counts up from 8 - N/2 (the inverted code) to 7 and reloads, and
* its top bit is div. It counts on the falling edge of clk and is held at 4, so
* the first div rising edge after a restart lands within one ring period
* before the next ref edge, plus the synchroniser and divider delays.
.subckt counter clk ref restart n0 n1 div rstdiv vdd vss

* restart synchroniser on ref
Nrip refn ref vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: local ref clock pair
Nrin refn ref vss vss nmos_lvt l=20n nfin=1 ; 1 fin: keeps the load on ref light
Nrbp refp refn vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: refp clocks the sync flop
Nrbn refp refn vss vss nmos_lvt l=20n nfin=1 ; 1 fin: same ratio as Nrip and Nrin
Xsync restart refp refn vss held heldb vdd vss counter_dffr
Nhp rstn held vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: drives the set flop and the output stage
Nhn rstn held vss vss nmos_lvt l=20n nfin=2
Nop rstdiv rstn vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: rstdiv goes to the tspc, the pfd and two flops
Non rstdiv rstn vss vss nmos_lvt l=20n nfin=3 ; 3 fins: releases rstdiv about 30 ps after ref at tt

* local clock, flops act on the falling edge of clk
Ncip ckn clk vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: ckn clocks three flops
Ncin ckn clk vss vss nmos_lvt l=20n nfin=2 ; 2 fins: with the 3-fin pmos
Ncbp ckp ckn vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: as ckn
Ncbn ckp ckn vss vss nmos_lvt l=20n nfin=2

* state flops, held at 4 (div high)
X0 d0 ckn ckp rstdiv q0 q0b vdd vss counter_dffr
X1 d1 ckn ckp rstdiv q1 q1b vdd vss counter_dffr
X2 d2 ckn ckp rstn q2 q2b vdd vss counter_dffs

* next-state logic
* Minimum sizes with 2-fin series stacks, as the counter still counts at 3 GHz at slow.

* carry p = q1 & q0
Npbp1 pb q1 vdd vdd pmos_lvt l=20n nfin=1 ; minimum: settles within a 3 GHz period at slow
Npbp2 pb q0 vdd vdd pmos_lvt l=20n nfin=1
Npbn1 pb q1 pbn vss nmos_lvt l=20n nfin=2 ; 2 fins: stack of two
Npbn2 pbn q0 vss vss nmos_lvt l=20n nfin=2
Npp p pb vdd vdd pmos_lvt l=20n nfin=1 ; minimum: p drives two gates
Npn p pb vss vss nmos_lvt l=20n nfin=1

* d2 = q2 xor p
Nx2p1 x2p1 q2 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: pull-up stack of two
Nx2p2 x2p1 p vdd vdd pmos_lvt l=20n nfin=2
Nx2p3 d2 q2b x2p1 vdd pmos_lvt l=20n nfin=2
Nx2p4 d2 pb x2p1 vdd pmos_lvt l=20n nfin=2
Nx2n1 d2 q2 x2n1 vss nmos_lvt l=20n nfin=1 ; minimum: d2 loads one flop input
Nx2n2 x2n1 p vss vss nmos_lvt l=20n nfin=1
Nx2n3 d2 q2b x2n2 vss nmos_lvt l=20n nfin=1
Nx2n4 x2n2 pb vss vss nmos_lvt l=20n nfin=1

* load flag, low at state 7
Nlp1 lb q2 vdd vdd pmos_lvt l=20n nfin=1 ; minimum: parallel pull-up
Nlp2 lb p vdd vdd pmos_lvt l=20n nfin=1
Nln1 lb q2 lbn vss nmos_lvt l=20n nfin=2 ; 2 fins: stack of two
Nln2 lbn p vss vss nmos_lvt l=20n nfin=2

* xn = q1 xnor q0
Nxnp1 xnp1 q1 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: pull-up stack of two
Nxnp2 xnp1 q0b vdd vdd pmos_lvt l=20n nfin=2
Nxnp3 xn q1b xnp1 vdd pmos_lvt l=20n nfin=2
Nxnp4 xn q0 xnp1 vdd pmos_lvt l=20n nfin=2
Nxnn1 xn q1 xnn1 vss nmos_lvt l=20n nfin=1 ; minimum: xn loads one gate
Nxnn2 xnn1 q0b vss vss nmos_lvt l=20n nfin=1
Nxnn3 xn q1b xnn2 vss nmos_lvt l=20n nfin=1
Nxnn4 xnn2 q0 vss vss nmos_lvt l=20n nfin=1

* d1 = (q1 xor q0) | (load & !n1)
Nd1p1 d1p1 lb vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: pull-up stack of two
Nd1p2 d1 n1 d1p1 vdd pmos_lvt l=20n nfin=2
Nd1p3 d1 xn vdd vdd pmos_lvt l=20n nfin=1 ; minimum: parallel pull-up
Nd1n1 d1 xn d1n1 vss nmos_lvt l=20n nfin=1 ; minimum: d1 loads one flop input
Nd1n2 d1n1 lb vss vss nmos_lvt l=20n nfin=1
Nd1n3 d1n1 n1 vss vss nmos_lvt l=20n nfin=1

* d0 = !q0 | (load & !n0)
Nd0p1 d0p1 lb vdd vdd pmos_lvt l=20n nfin=2
Nd0p2 d0 n0 d0p1 vdd pmos_lvt l=20n nfin=2
Nd0p3 d0 q0 vdd vdd pmos_lvt l=20n nfin=1
Nd0n1 d0 q0 d0n1 vss nmos_lvt l=20n nfin=1
Nd0n2 d0n1 lb vss vss nmos_lvt l=20n nfin=1
Nd0n3 d0n1 n0 vss vss nmos_lvt l=20n nfin=1

* output
Ndvp div q2b vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: pfd fb input, divmux and wire
Ndvn div q2b vss vss nmos_lvt l=20n nfin=3 ; 3 fins: with the 4-fin pmos

Cw_refn refn vss {cwire*wire_scale}
Cw_refp refp vss {cwire*wire_scale}
Cw_held held vss {cwire*wire_scale}
Cw_heldb heldb vss {cwire*wire_scale}
Cw_rstn rstn vss {cwire*wire_scale}
Cw_rstdiv rstdiv vss {cwire*wire_scale}
Cw_ckn ckn vss {cwire*wire_scale}
Cw_ckp ckp vss {cwire*wire_scale}
Cw_d0 d0 vss {cwire*wire_scale}
Cw_d1 d1 vss {cwire*wire_scale}
Cw_d2 d2 vss {cwire*wire_scale}
Cw_pb pb vss {cwire*wire_scale}
Cw_pbn pbn vss {cwire*wire_scale}
Cw_p p vss {cwire*wire_scale}
Cw_x2p1 x2p1 vss {cwire*wire_scale}
Cw_x2n1 x2n1 vss {cwire*wire_scale}
Cw_x2n2 x2n2 vss {cwire*wire_scale}
Cw_lb lb vss {cwire*wire_scale}
Cw_lbn lbn vss {cwire*wire_scale}
Cw_xn xn vss {cwire*wire_scale}
Cw_xnp1 xnp1 vss {cwire*wire_scale}
Cw_xnn1 xnn1 vss {cwire*wire_scale}
Cw_xnn2 xnn2 vss {cwire*wire_scale}
Cw_d1p1 d1p1 vss {cwire*wire_scale}
Cw_d1n1 d1n1 vss {cwire*wire_scale}
Cw_d0p1 d0p1 vss {cwire*wire_scale}
Cw_d0n1 d0n1 vss {cwire*wire_scale}
Cw_div div vss {cwire*wire_scale}
.ends
