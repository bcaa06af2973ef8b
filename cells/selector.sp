* selector: fault coincidence, request latch and handover retimed on the healthy clock
.subckt selector ckf_a upw_a dnw_a arm_a ckf_b upw_b dnw_b arm_b clk_a clk_b release_a release_b thaw
+ sel pol hold_a hold_b hold vdd vss

* faults of armed loops
Xarman arm_a arm_an vdd vss selector_inv
Xarmbn arm_b arm_bn vdd vss selector_inv
Xflaga ckf_a upw_a dnw_a flag_an vdd vss selector_nor3
Xflagb ckf_b upw_b dnw_b flag_bn vdd vss selector_nor3
Xfaulta arm_an flag_an fault_a vdd vss selector_nor2
Xfaultb arm_bn flag_bn fault_b vdd vss selector_nor2

* coincidence window
Xwina fault_a late_a late_an vdd vss selector_window
Xwinb fault_b late_b late_bn vdd vss selector_window

* other loop armed and healthy
Xoka arm_an fault_a ok_a vdd vss selector_nor2
Xokb arm_bn fault_b ok_b vdd vss selector_nor2

* request latch, req high points at loop B
* A lone armed loop is requested whatever hold says, so disarming the selected loop while
* the other is armed hands the output over. This is how the logic switches loops.
* A later fault of the new loop finds the old loop's flag still set (flags stay until clr, and
* the logic needs two clk_ctrl periods to see them), so the latch cannot swing back and hold is
* set instead.
Xtob late_a ok_b hold_n to_b_n vdd vss selector_nand3
Xonlyb arm_b arm_an only_b_n vdd vss selector_nand2
Xsetb to_b_n only_b_n set_b vdd vss selector_nand2
Xtoa late_b ok_a hold_n to_a_n vdd vss selector_nand3
Xseta to_a_n arm_b set_a vdd vss selector_nand2
Xreq set_a req_n req vdd vss selector_nor2
Xreqn set_b req req_n vdd vss selector_nor2

* every armed loop faulted
* Lost is built from the late faults, not from arm, so arming or disarming a loop cannot glitch it.
Xlosta arm_a late_an lost_a vdd vss selector_nand2
Xlostb arm_b late_bn lost_b vdd vss selector_nand2
Xlate late_an late_bn late_any vdd vss selector_nand2
Xlost lost_a lost_b late_any lost_n vdd vss selector_nand3
Xlostp lost_n lost vdd vss selector_inv

* hold latch, cleared only with both loops released
Xboth release_a release_b both_n vdd vss selector_nand2
Xbothp both_n both vdd vss selector_inv
Xhold both hold_q_n hold vdd vss selector_nor2
Xholdq lost hold hold_q_n vdd vss selector_nor2
Xholdn hold hold_n vdd vss selector_inv
Xholda hold_n release_a hold_a vdd vss selector_nor2
Xholdb hold_n release_b hold_b vdd vss selector_nor2

* sample and update clocks of each loop
* The sample latches close on the other clock about 20 ps after this clock's edge. The update
* flops act about 62 ps (0.25T at 4 GHz) later, so a metastable sample has that long to
* resolve while its latch stays closed. clkmux delays its clock inputs by copies of these stages.
Xsda clk_a cka_s vdd vss selector_stage r=8k
Xrda1 cka_s cka_m vdd vss selector_stage r=40k
Xrda2 cka_m cka_u vdd vss selector_stage r=40k
Xsdb clk_b ckb_s vdd vss selector_stage r=8k
Xrdb1 ckb_s ckb_m vdd vss selector_stage r=40k
Xrdb2 ckb_m ckb_u vdd vss selector_stage r=40k
Xcsa cka_s cka_sn cka_sp vdd vss selector_clock
Xcua cka_u cka_un cka_up vdd vss selector_clock
Xcsb ckb_s ckb_sn ckb_sp vdd vss selector_clock
Xcub ckb_u ckb_un ckb_up vdd vss selector_clock

* samples of the other clock and of the request
* Each clock reaches its latch through an inverter, so the latch's kickback stays off the loop
* clock that the mux passes. The latch outputs are swapped to undo the inversion.
Xinva clk_a clk_a_n vdd vss selector_inv
Xinvb clk_b clk_b_n vdd vss selector_inv
Xxb clk_b_n cka_sn cka_sp xb_n xb vdd vss selector_latch
Xreqd1 req req_d1 vdd vss selector_inv
Xreqd2 req_d1 req_d vdd vss selector_inv
Xra req_d cka_sn cka_sp ra ra_n vdd vss selector_latch
Xxa clk_a_n ckb_sn ckb_sp xa_n xa vdd vss selector_latch
Xrb req_d ckb_sn ckb_sp rb rb_n vdd vss selector_latch

* handover to loop A, sel falls on an edge of clk_a
Xgoa ra sel_n go_a vdd vss selector_nor2
Xgoan go_a go_an vdd vss selector_inv
Xua0 ua ua_next go_an go_a vdd vss selector_tg
Xua1 ua_n ua_next go_a go_an vdd vss selector_tg
Xua ua_next cka_un cka_up ua ua_n vdd vss selector_dff
Xpa0 tb pick_a xb xb_n vdd vss selector_tg
Xpa1 tb_n pick_a xb_n xb vdd vss selector_tg
Xpab1 pick_a pick_an vdd vss selector_inv
Xpab2 pick_an pick_ab vdd vss selector_inv
Xta0 ta ta_next go_an go_a vdd vss selector_tg
Xta1 pick_ab ta_next go_a go_an vdd vss selector_tg
Xta ta_next cka_un cka_up ta ta_n vdd vss selector_dff

* handover to loop B, sel rises on an edge of clk_b
Xgob rb_n sel go_b vdd vss selector_nor2
Xgobn go_b go_bn vdd vss selector_inv
Xub0 ub ub_next go_bn go_b vdd vss selector_tg
Xub1 ub_n ub_next go_b go_bn vdd vss selector_tg
Xub ub_next ckb_un ckb_up ub ub_n vdd vss selector_dff
Xpb0 ta pick_b xa xa_n vdd vss selector_tg
Xpb1 ta_n pick_b xa_n xa vdd vss selector_tg
Xpbb1 pick_b pick_bn vdd vss selector_inv
Xpbb2 pick_bn pick_bb vdd vss selector_inv
Xtb0 tb tb_next go_bn go_b vdd vss selector_tg
Xtb1 pick_bb tb_next go_b go_bn vdd vss selector_tg
Xtb tb_next ckb_un ckb_up tb tb_n vdd vss selector_dff

* outputs, sel = ua ^ ub and pol = ta ^ tb
* Both outputs pass identical gates from flops clocked by the same edge, so they reach
* clkmux together and its decode never enables a wrong input in between.
Xsel0 ub sel_x ua_n ua vdd vss selector_tg
Xsel1 ub_n sel_x ua ua_n vdd vss selector_tg
Xsel2 sel_x sel_y vdd vss selector_inv
Xsel3 sel_y sel vdd vss selector_inv
Xseln sel sel_n vdd vss selector_inv
Xpol0 tb pol_x ta_n ta vdd vss selector_tg
Xpol1 tb_n pol_x ta ta_n vdd vss selector_tg
Xpol2 pol_x pol_y vdd vss selector_inv
Xpol3 pol_y pol vdd vss selector_inv
Xpold pol pol_n vdd vss selector_inv

Cw_arm_an arm_an vss {cwire*wire_scale}
Cw_arm_bn arm_bn vss {cwire*wire_scale}
Cw_flag_an flag_an vss {cwire*wire_scale}
Cw_flag_bn flag_bn vss {cwire*wire_scale}
Cw_fault_a fault_a vss {cwire*wire_scale}
Cw_fault_b fault_b vss {cwire*wire_scale}
Cw_late_a late_a vss {cwire*wire_scale}
Cw_late_an late_an vss {cwire*wire_scale}
Cw_late_b late_b vss {cwire*wire_scale}
Cw_late_bn late_bn vss {cwire*wire_scale}
Cw_ok_a ok_a vss {cwire*wire_scale}
Cw_ok_b ok_b vss {cwire*wire_scale}
Cw_to_b_n to_b_n vss {cwire*wire_scale}
Cw_only_b_n only_b_n vss {cwire*wire_scale}
Cw_set_b set_b vss {cwire*wire_scale}
Cw_to_a_n to_a_n vss {cwire*wire_scale}
Cw_set_a set_a vss {cwire*wire_scale}
Cw_req req vss {cwire*wire_scale}
Cw_req_n req_n vss {cwire*wire_scale}
Cw_req_d1 req_d1 vss {cwire*wire_scale}
Cw_req_d req_d vss {cwire*wire_scale}
Cw_lost_a lost_a vss {cwire*wire_scale}
Cw_lost_b lost_b vss {cwire*wire_scale}
Cw_late_any late_any vss {cwire*wire_scale}
Cw_lost_n lost_n vss {cwire*wire_scale}
Cw_lost lost vss {cwire*wire_scale}
Cw_both_n both_n vss {cwire*wire_scale}
Cw_both both vss {cwire*wire_scale}
Cw_hold hold vss {cwire*wire_scale}
Cw_hold_q_n hold_q_n vss {cwire*wire_scale}
Cw_hold_n hold_n vss {cwire*wire_scale}
Cw_hold_a hold_a vss {cwire*wire_scale}
Cw_hold_b hold_b vss {cwire*wire_scale}
Cw_cka_s cka_s vss {cwire*wire_scale}
Cw_cka_m cka_m vss {cwire*wire_scale}
Cw_cka_u cka_u vss {cwire*wire_scale}
Cw_ckb_s ckb_s vss {cwire*wire_scale}
Cw_ckb_m ckb_m vss {cwire*wire_scale}
Cw_ckb_u ckb_u vss {cwire*wire_scale}
Cw_cka_sn cka_sn vss {cwire*wire_scale}
Cw_cka_sp cka_sp vss {cwire*wire_scale}
Cw_cka_un cka_un vss {cwire*wire_scale}
Cw_cka_up cka_up vss {cwire*wire_scale}
Cw_ckb_sn ckb_sn vss {cwire*wire_scale}
Cw_ckb_sp ckb_sp vss {cwire*wire_scale}
Cw_ckb_un ckb_un vss {cwire*wire_scale}
Cw_ckb_up ckb_up vss {cwire*wire_scale}
Cw_clk_a_n clk_a_n vss {cwire*wire_scale}
Cw_clk_b_n clk_b_n vss {cwire*wire_scale}
Cw_xa xa vss {cwire*wire_scale}
Cw_xa_n xa_n vss {cwire*wire_scale}
Cw_xb xb vss {cwire*wire_scale}
Cw_xb_n xb_n vss {cwire*wire_scale}
Cw_ra ra vss {cwire*wire_scale}
Cw_ra_n ra_n vss {cwire*wire_scale}
Cw_rb rb vss {cwire*wire_scale}
Cw_rb_n rb_n vss {cwire*wire_scale}
Cw_go_a go_a vss {cwire*wire_scale}
Cw_go_an go_an vss {cwire*wire_scale}
Cw_go_b go_b vss {cwire*wire_scale}
Cw_go_bn go_bn vss {cwire*wire_scale}
Cw_ua ua vss {cwire*wire_scale}
Cw_ua_n ua_n vss {cwire*wire_scale}
Cw_ua_next ua_next vss {cwire*wire_scale}
Cw_ub ub vss {cwire*wire_scale}
Cw_ub_n ub_n vss {cwire*wire_scale}
Cw_ub_next ub_next vss {cwire*wire_scale}
Cw_ta ta vss {cwire*wire_scale}
Cw_ta_n ta_n vss {cwire*wire_scale}
Cw_ta_next ta_next vss {cwire*wire_scale}
Cw_tb tb vss {cwire*wire_scale}
Cw_tb_n tb_n vss {cwire*wire_scale}
Cw_tb_next tb_next vss {cwire*wire_scale}
Cw_pick_a pick_a vss {cwire*wire_scale}
Cw_pick_an pick_an vss {cwire*wire_scale}
Cw_pick_ab pick_ab vss {cwire*wire_scale}
Cw_pick_b pick_b vss {cwire*wire_scale}
Cw_pick_bn pick_bn vss {cwire*wire_scale}
Cw_pick_bb pick_bb vss {cwire*wire_scale}
Cw_sel_x sel_x vss {cwire*wire_scale}
Cw_sel_y sel_y vss {cwire*wire_scale}
Cw_sel sel vss {cwire*wire_scale}
Cw_sel_n sel_n vss {cwire*wire_scale}
Cw_pol_x pol_x vss {cwire*wire_scale}
Cw_pol_y pol_y vss {cwire*wire_scale}
Cw_pol pol vss {cwire*wire_scale}
Cw_pol_n pol_n vss {cwire*wire_scale}
.ends selector

* gates of the selector
.subckt selector_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: drives a flop or TG pair and wire
Nn y a vss vss nmos_lvt l=20n nfin=2 ; 2 fins: as Np
.ends selector_inv

.subckt selector_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: one gate and wire
Npb y b vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: as Npa
Nna y a m vss nmos_lvt l=20n nfin=2 ; 2 fins: stack of two
Nnb m b vss vss nmos_lvt l=20n nfin=2 ; 2 fins: as Nna
Cw_m m vss {cwire*wire_scale}
.ends selector_nand2

.subckt selector_nand3 a b c y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: one gate and wire
Npb y b vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: as Npa
Npc y c vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: as Npa
Nna y a m1 vss nmos_lvt l=20n nfin=3 ; 3 fins: stack of three
Nnb m1 b m2 vss nmos_lvt l=20n nfin=3 ; 3 fins: as Nna
Nnc m2 c vss vss nmos_lvt l=20n nfin=3 ; 3 fins: as Nna
Cw_m1 m1 vss {cwire*wire_scale}
Cw_m2 m2 vss {cwire*wire_scale}
.ends selector_nand3

.subckt selector_nor2 a b y vdd vss
Npa m a vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: stack of two
Npb y b m vdd pmos_lvt l=20n nfin=3 ; 3 fins: as Npa
Nna y a vss vss nmos_lvt l=20n nfin=1 ; 1 fin: one gate and wire
Nnb y b vss vss nmos_lvt l=20n nfin=1 ; 1 fin: as Nna
Cw_m m vss {cwire*wire_scale}
.ends selector_nor2

.subckt selector_nor3 a b c y vdd vss
Npa m1 a vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: stack of three, flags are slow signals
Npb m2 b m1 vdd pmos_lvt l=20n nfin=3 ; 3 fins: as Npa
Npc y c m2 vdd pmos_lvt l=20n nfin=3 ; 3 fins: as Npa
Nna y a vss vss nmos_lvt l=20n nfin=1 ; 1 fin: one gate and wire
Nnb y b vss vss nmos_lvt l=20n nfin=1 ; 1 fin: as Nna
Nnc y c vss vss nmos_lvt l=20n nfin=1 ; 1 fin: as Nna
Cw_m1 m1 vss {cwire*wire_scale}
Cw_m2 m2 vss {cwire*wire_scale}
.ends selector_nor3

* transmission gate, on while en is high
.subckt selector_tg a y en enb vdd vss
Nn a en y vss nmos_lvt l=20n nfin=1 ; 1 fin: drives a flop input or a buffer
Np a enb y vdd pmos_lvt l=20n nfin=1 ; 1 fin: as Nn
.ends selector_tg

* delay stage, an RC between two inverters
.subckt selector_stage a y vdd vss r=8k
Np1 w0 a vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: only the RC matters
Nn1 w0 a vss vss nmos_lvt l=20n nfin=1 ; as Np1
Rd w0 w1 {r*rscale}
* A load inverter, not a gate tied as a capacitor, whose shorted drain node leaves the operating point singular.
Ncp wl w1 vdd vdd pmos_rvt l=20n nfin=4 ; 4+4 fins of gate as the stage capacitor
Ncn wl w1 vss vss nmos_rvt l=20n nfin=4 ; as Ncp
Np2 y w1 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: threshold that matches rise and fall
Nn2 y w1 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: next stage or clock buffer and wire
Cw_w0 w0 vss {cwire*wire_scale}
Cw_w1 w1 vss {cwire*wire_scale}
Cw_wl wl vss {cwire*wire_scale}
.ends selector_stage

* both phases of a latch or flop clock
.subckt selector_clock ck ckn ckp vdd vss
Npc1 ckn ck vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: four TG gates
Nnc1 ckn ck vss vss nmos_lvt l=20n nfin=2 ; as Npc1
Npc2 ckp ckn vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: eight TG gates
Nnc2 ckp ckn vss vss nmos_lvt l=20n nfin=3 ; as Npc2
.ends selector_clock

* sampling latch, open while the clock is low
.subckt selector_latch d ckn ckp q qn vdd vss
Nnm1 d ckn m vss nmos_lvt l=20n nfin=2 ; 2 fins: overrides the keeper
Npm1 d ckp m vdd pmos_lvt l=20n nfin=2 ; as Nnm1
Npm2 qn m vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: regenerates with the keeper and drives logic
Nnm2 qn m vss vss nmos_lvt l=20n nfin=2 ; as Npm2
Npm3 m qn vdd vdd pmos_rvt l=20n nfin=1 ; keeper, strong enough to resolve within 75 ps
Nnm3 m qn vss vss nmos_rvt l=20n nfin=1 ; as Npm3
Npq q qn vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: two TG gates and logic
Nnq q qn vss vss nmos_lvt l=20n nfin=2 ; as Npq
Cw_m m vss {cwire*wire_scale}
.ends selector_latch

* coincidence window, about 77 ps
* The delay is mostly an ideal R into gate capacitance, so it spreads less over the corners than
* a chain of gates (schematic stage deck: 77 ps at tt, 93 ps at slow, 64 ps at fast).
.subckt selector_window a y yb vdd vss
Np1 w0 a vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: only the RC matters
Nn1 w0 a vss vss nmos_rvt l=20n nfin=1 ; as Np1
Rw1 w0 w1 {28k*rscale}
Ncp1 wl1 w1 vdd vdd pmos_rvt l=20n nfin=4 ; load inverter, 4+4 fins of gate as the window capacitor
Ncn1 wl1 w1 vss vss nmos_rvt l=20n nfin=4 ; as Ncp1
Np2 w2 w1 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: only the RC matters
Nn2 w2 w1 vss vss nmos_rvt l=20n nfin=1 ; as Np2
Rw2 w2 w3 {28k*rscale}
Ncp2 wl3 w3 vdd vdd pmos_rvt l=20n nfin=4 ; as Ncp1
Ncn2 wl3 w3 vss vss nmos_rvt l=20n nfin=4 ; as Ncp1
Np3 yb w3 vdd vdd pmos_rvt l=20n nfin=1 ; 1 fin: squares up the slow edge
Nn3 yb w3 vss vss nmos_rvt l=20n nfin=1 ; as Np3
Np4 y yb vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: three gates and wire
Nn4 y yb vss vss nmos_lvt l=20n nfin=2 ; as Np4
Cw_w0 w0 vss {cwire*wire_scale}
Cw_w1 w1 vss {cwire*wire_scale}
Cw_w2 w2 vss {cwire*wire_scale}
Cw_w3 w3 vss {cwire*wire_scale}
Cw_wl1 wl1 vss {cwire*wire_scale}
Cw_wl3 wl3 vss {cwire*wire_scale}
.ends selector_window

* static flop, rising edge, with q and qb switching together
* The slave takes both rails of the master at once, so q and qb leave together and sel and
* pol, each built from one of them, keep in step. Keepers are clocked because the inputs come
* through two pass gates and cannot fight a keeper.
.subckt selector_dff d ckn ckp q qb vdd vss

* master, open while the clock is low
Nnm1 d ckn m vss nmos_lvt l=20n nfin=1 ; 1 fin: overrides the keeper
Npm1 d ckp m vdd pmos_lvt l=20n nfin=1 ; as Nnm1
Npm2 mn m vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: drives the slave
Nnm2 mn m vss vss nmos_lvt l=20n nfin=2 ; as Npm2
Npm3 m mn km vdd pmos_rvt l=20n nfin=1 ; keeper, on while the master is closed
Npm5 km ckn vdd vdd pmos_rvt l=20n nfin=1 ; as Npm3
Nnm3 m mn jm vss nmos_rvt l=20n nfin=1 ; as Npm3
Nnm5 jm ckp vss vss nmos_rvt l=20n nfin=1 ; as Npm3
Npm4 mb mn vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: drives the slave
Nnm4 mb mn vss vss nmos_lvt l=20n nfin=2 ; as Npm4

* slave, open while the clock is high
Nns1 mn ckp s vss nmos_lvt l=20n nfin=2 ; 2 fins: overrides the keeper
Nps1 mn ckn s vdd pmos_lvt l=20n nfin=2 ; as Nns1
Nns2 mb ckp sn vss nmos_lvt l=20n nfin=2 ; as Nns1
Nps2 mb ckn sn vdd pmos_lvt l=20n nfin=2 ; as Nns1
Nps3 s sn ks vdd pmos_rvt l=20n nfin=1 ; keeper, on while the slave is closed
Nps5 ks ckp vdd vdd pmos_rvt l=20n nfin=1 ; as Nps3
Nns3 s sn js vss nmos_rvt l=20n nfin=1 ; as Nps3
Nns5 js ckn vss vss nmos_rvt l=20n nfin=1 ; as Nps3
Nps4 sn s ksn vdd pmos_rvt l=20n nfin=1 ; as Nps3
Nps6 ksn ckp vdd vdd pmos_rvt l=20n nfin=1 ; as Nps3
Nns4 sn s jsn vss nmos_rvt l=20n nfin=1 ; as Nps3
Nns6 jsn ckn vss vss nmos_rvt l=20n nfin=1 ; as Nps3

* outputs
Npq q s vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: logic and two TG pairs
Nnq q s vss vss nmos_lvt l=20n nfin=2 ; as Npq
Npqb qb sn vdd vdd pmos_lvt l=20n nfin=2 ; as Npq
Nnqb qb sn vss vss nmos_lvt l=20n nfin=2 ; as Npq

Cw_m m vss {cwire*wire_scale}
Cw_mn mn vss {cwire*wire_scale}
Cw_mb mb vss {cwire*wire_scale}
Cw_s s vss {cwire*wire_scale}
Cw_sn sn vss {cwire*wire_scale}
Cw_km km vss {cwire*wire_scale}
Cw_jm jm vss {cwire*wire_scale}
Cw_ks ks vss {cwire*wire_scale}
Cw_js js vss {cwire*wire_scale}
Cw_ksn ksn vss {cwire*wire_scale}
Cw_jsn jsn vss {cwire*wire_scale}
.ends selector_dff
