* selector: fault coincidence, request latch, holds and freeze, handover retimed on both edges of the healthy clock
.subckt selector ckf_a upw_a dnw_a arm_a ckf_b upw_b dnw_b arm_b clk_a clk_b release_a release_b thaw
+ sel pol hold_a hold_b freeze mute_a mute_b vdd vss

* faults of armed loops
Xarman arm_a arm_an vdd vss selector_inv
Xarmbn arm_b arm_bn vdd vss selector_inv
Xflaga ckf_a upw_a dnw_a flag_an vdd vss selector_nor3
Xflagb ckf_b upw_b dnw_b flag_bn vdd vss selector_nor3
Xfaulta arm_an flag_an fault_a vdd vss selector_nor2 n=2
Xfaultb arm_bn flag_bn fault_b vdd vss selector_nor2 n=2

* coincidence window
Xwina fault_a late_a late_an vdd vss selector_window
Xwinb fault_b late_b late_bn vdd vss selector_window

* other loop armed and healthy
Xoka arm_an fault_a ok_a vdd vss selector_nor2 n=2
Xokb arm_bn fault_b ok_b vdd vss selector_nor2 n=2

* mutes, a loop's clock flag while the other loop can take over
* A strike moves the struck ring's next edges at once, and the first of them reaches the tile
* before the handover. The mute holds that loop's input in clkmux from the flag on, so the tile
* keeps its level until the healthy loop's retimed edge. It uses the clock flag and not the pump
* flags, because a flipped PFD flop or a wide pump pulse leaves the clock itself clean. The freeze
* clears it, because a frozen selection cannot hand over and the tile would lose its clock.
Xmutean ckf_a ok_b freeze_n mute_an vdd vss selector_nand3
Xmuteap mute_an mute_a vdd vss selector_inv
Xmutebn ckf_b ok_a freeze_n mute_bn vdd vss selector_nand3
Xmutebp mute_bn mute_b vdd vss selector_inv

* request latch, req high points at loop B
* Every set term is gated by the freeze, the lone-armed-loop terms included, so a change of arm
* under the freeze leaves the selection where it is. A later fault of the new loop finds the old
* loop's flag still set, so the latch cannot swing back and the freeze is set instead.
Xtob late_a ok_b freeze_n to_b_n vdd vss selector_nand3
Xonlyb arm_b arm_an freeze_n only_b_n vdd vss selector_nand3
Xsetb to_b_n only_b_n set_b vdd vss selector_nand2
Xtoa late_b ok_a freeze_n to_a_n vdd vss selector_nand3
Xonlya arm_bn freeze_n only_a_n vdd vss selector_nand2
Xseta to_a_n only_a_n set_a vdd vss selector_nand2
Xreq set_a req_n req vdd vss selector_nor2 n=2
Xreqn set_b req req_n vdd vss selector_nor2 n=2

* every armed loop faulted
* Lost is built from the late faults, not from arm, so arming or disarming a loop cannot glitch it.
Xlosta arm_a late_an lost_a vdd vss selector_nand2
Xlostb arm_b late_bn lost_b vdd vss selector_nand2
Xlate late_an late_bn late_any vdd vss selector_nand2
Xlost lost_a lost_b late_any lost_n vdd vss selector_nand3
Xlostp lost_n lost vdd vss selector_inv

* pump holds and latch freeze, set by lost and cleared by their own release or thaw
Xholda lost release_a hold_an vdd vss selector_hold
Xholdap hold_an hold_a vdd vss selector_inv
Xholdb lost release_b hold_bn vdd vss selector_hold
Xholdbp hold_bn hold_b vdd vss selector_inv
Xfreeze lost thaw freeze_n vdd vss selector_hold
Xfreezep freeze_n freeze vdd vss selector_inv

* request to both clock domains, inverted for side B so that both sides share one circuit
Xreqd1 req req_d1 vdd vss selector_inv
Xreqd2 req_d1 req_d vdd vss selector_inv

* retiming on loop A and on loop B
* Each side samples the other clock and the request at every edge of its own clock, and its flops
* act one resolve stage later.
Xsidea clk_a f_b req_d sel_y f_a ua ua_n ta ta_n vdd vss selector_side
Xsideb clk_b f_a req_d1 sel f_b ub ub_n tb tb_n vdd vss selector_side

* outputs, sel = ua ^ ub and pol = ta ^ tb
* Both outputs pass identical gates from flops clocked by the same edge, so they reach
* clkmux together and its decode never enables a wrong input in between.
Xsel0 ub sel_x ua_n ua vdd vss selector_tg
Xsel1 ub_n sel_x ua ua_n vdd vss selector_tg
Xsel2 sel_x sel_y vdd vss selector_inv
Xsel3 sel_y sel vdd vss selector_drive
Xpol0 tb pol_x ta_n ta vdd vss selector_tg
Xpol1 tb_n pol_x ta ta_n vdd vss selector_tg
Xpol2 pol_x pol_y vdd vss selector_inv
Xpol3 pol_y pol vdd vss selector_drive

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
Cw_mute_an mute_an vss {cwire*wire_scale}
Cw_mute_a mute_a vss {cwire*wire_scale}
Cw_mute_bn mute_bn vss {cwire*wire_scale}
Cw_mute_b mute_b vss {cwire*wire_scale}
Cw_to_b_n to_b_n vss {cwire*wire_scale}
Cw_only_b_n only_b_n vss {cwire*wire_scale}
Cw_set_b set_b vss {cwire*wire_scale}
Cw_to_a_n to_a_n vss {cwire*wire_scale}
Cw_only_a_n only_a_n vss {cwire*wire_scale}
Cw_set_a set_a vss {cwire*wire_scale}
Cw_req req vss {cwire*wire_scale}
Cw_req_n req_n vss {cwire*wire_scale}
Cw_lost_a lost_a vss {cwire*wire_scale}
Cw_lost_b lost_b vss {cwire*wire_scale}
Cw_late_any late_any vss {cwire*wire_scale}
Cw_lost_n lost_n vss {cwire*wire_scale}
Cw_lost lost vss {cwire*wire_scale}
Cw_hold_an hold_an vss {cwire*wire_scale}
Cw_hold_bn hold_bn vss {cwire*wire_scale}
Cw_freeze_n freeze_n vss {cwire*wire_scale}
Cw_req_d1 req_d1 vss {cwire*wire_scale}
Cw_req_d req_d vss {cwire*wire_scale}
Cw_f_a f_a vss {cwire*wire_scale}
Cw_f_b f_b vss {cwire*wire_scale}
Cw_ua ua vss {cwire*wire_scale}
Cw_ua_n ua_n vss {cwire*wire_scale}
Cw_ta ta vss {cwire*wire_scale}
Cw_ta_n ta_n vss {cwire*wire_scale}
Cw_ub ub vss {cwire*wire_scale}
Cw_ub_n ub_n vss {cwire*wire_scale}
Cw_tb tb vss {cwire*wire_scale}
Cw_tb_n tb_n vss {cwire*wire_scale}
Cw_sel_x sel_x vss {cwire*wire_scale}
Cw_sel_y sel_y vss {cwire*wire_scale}
Cw_sel sel vss {cwire*wire_scale}
Cw_pol_x pol_x vss {cwire*wire_scale}
Cw_pol_y pol_y vss {cwire*wire_scale}
Cw_pol pol vss {cwire*wire_scale}
.ends selector

* retiming side of one loop clock
* c0, c1 and c2 follow the clock through an inverter and two delay stages. p1 = c0 ^ c1 is a short
* pulse after every clock edge, and the clock sample closes at its end. p2 = c1 ^ c2 follows it,
* and the flops act at its end, one resolve stage later. The other side samples f_out, an inverter
* behind c1, which keeps the latch's kickback off the stage. The other clock is then taken a few
* picoseconds after this clock's edge. The request latch is closed from c0 to c2, through both
* pulses.
* The flops toggle u when the request points here while the other loop is selected (sel_other
* low), and toggle t as well when the sampled clock and this clock's new level differ (x high).
.subckt selector_side clk f_in req_d sel_other f_out u u_n t t_n vdd vss
Xc0 clk c0 vdd vss selector_clock_in
Xc0n c0 c0n vdd vss selector_inv
Xs1 c0 c1 vdd vss selector_stage r=20k
Xc1n c1 c1n vdd vss selector_inv
Xs2 c1 c2 vdd vss selector_stage r=40k
Xc2n c2 c2n vdd vss selector_inv
Xf c1 f_out vdd vss selector_inv

* sample pulse, update pulse, and the request's hold over both
Xp1 c0 c0n c1 c1n p1 p1n vdd vss selector_pulse
Xp2 c1 c1n c2 c2n p2 p2n vdd vss selector_pulse
Xpr c0 c0n c2 c2n pr prn vdd vss selector_pulse

* samples of the other clock and of the request
* The request latch closes at c0, a stage ahead of the clock sample, and opens again only after
* the flops have acted. A request that arrives as it closes then has the whole sample pulse to
* resolve before the flops' masters open. With both latches on p1, r could still be moving when
* p2 opened, and at slow the selection flop took a late request that the polarity flop missed.
Xx f_in p1 p1n xs xs_n vdd vss selector_latch
Xr req_d prn pr r r_n vdd vss selector_latch

* the other clock against this clock's new level, the output's level to keep
Xx0 xs x c1 c1n vdd vss selector_tg
Xx1 xs_n x c1n c1 vdd vss selector_tg

* handover to this side
* go steers both flops through identical pass gates from driven nodes, so a request that arrives
* late in the window is taken by both or by neither. A separate steering gate for the polarity
* flop, and later a third pass gate in series on its data, each let sel move without pol.
Xxn x x_n vdd vss selector_inv
Xtx0 t tx x_n x vdd vss selector_tg
Xtx1 t_n tx x x_n vdd vss selector_tg
Xtxn tx tx_n vdd vss selector_inv
Xtxp tx_n t_flip vdd vss selector_inv
Xgo r sel_other go vdd vss selector_nor2
Xgon go go_n vdd vss selector_inv
Xu0 u u_next go_n go vdd vss selector_tg
Xu1 u_n u_next go go_n vdd vss selector_tg
Xu u_next p2 p2n u u_n vdd vss selector_flop
Xt0 t t_next go_n go vdd vss selector_tg
Xt1 t_flip t_next go go_n vdd vss selector_tg
Xt t_next p2 p2n t t_n vdd vss selector_flop

Cw_c0 c0 vss {cwire*wire_scale}
Cw_c0n c0n vss {cwire*wire_scale}
Cw_c1 c1 vss {cwire*wire_scale}
Cw_c1n c1n vss {cwire*wire_scale}
Cw_c2 c2 vss {cwire*wire_scale}
Cw_c2n c2n vss {cwire*wire_scale}
Cw_p1 p1 vss {cwire*wire_scale}
Cw_p1n p1n vss {cwire*wire_scale}
Cw_p2 p2 vss {cwire*wire_scale}
Cw_p2n p2n vss {cwire*wire_scale}
Cw_pr pr vss {cwire*wire_scale}
Cw_prn prn vss {cwire*wire_scale}
Cw_xs xs vss {cwire*wire_scale}
Cw_xs_n xs_n vss {cwire*wire_scale}
Cw_r r vss {cwire*wire_scale}
Cw_r_n r_n vss {cwire*wire_scale}
Cw_x x vss {cwire*wire_scale}
Cw_go go vss {cwire*wire_scale}
Cw_go_n go_n vss {cwire*wire_scale}
Cw_x_n x_n vss {cwire*wire_scale}
Cw_tx tx vss {cwire*wire_scale}
Cw_tx_n tx_n vss {cwire*wire_scale}
Cw_t_flip t_flip vss {cwire*wire_scale}
Cw_u_next u_next vss {cwire*wire_scale}
Cw_t_next t_next vss {cwire*wire_scale}
.ends selector_side

* gates of the selector
* sel and pol must reach the mux decode within a few picoseconds of each other, so both
* drivers are strong enough that the extra load on sel (divmux and the logic) barely slows it.
.subckt selector_drive a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=6
Nn y a vss vss nmos_lvt l=20n nfin=6
.ends selector_drive

.subckt selector_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: a flop or TG pair and wire
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends selector_inv

.subckt selector_clock_in a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: equal rise and fall into the stage, the pulse gate and c0n
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends selector_clock_in

.subckt selector_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2
Npb y b vdd vdd pmos_lvt l=20n nfin=2
Nna y a m vss nmos_lvt l=20n nfin=2 ; 2 fins: stack of two
Nnb m b vss vss nmos_lvt l=20n nfin=2
Cw_m m vss {cwire*wire_scale}
.ends selector_nand2

.subckt selector_nand3 a b c y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2
Npb y b vdd vdd pmos_lvt l=20n nfin=2
Npc y c vdd vdd pmos_lvt l=20n nfin=2
Nna y a m1 vss nmos_lvt l=20n nfin=3 ; 3 fins: stack of three
Nnb m1 b m2 vss nmos_lvt l=20n nfin=3
Nnc m2 c vss vss nmos_lvt l=20n nfin=3
Cw_m1 m1 vss {cwire*wire_scale}
Cw_m2 m2 vss {cwire*wire_scale}
.ends selector_nand3

* n = 2 where a falling output is on the fault path
.subckt selector_nor2 a b y vdd vss n=1
Npa m a vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: stack of two
Npb y b m vdd pmos_lvt l=20n nfin=3
Nna y a vss vss nmos_lvt l=20n nfin={n}
Nnb y b vss vss nmos_lvt l=20n nfin={n}
Cw_m m vss {cwire*wire_scale}
.ends selector_nor2

.subckt selector_nor3 a b c y vdd vss
Npa m1 a vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: stack of three, it only clears
Npb m2 b m1 vdd pmos_lvt l=20n nfin=3
Npc y c m2 vdd pmos_lvt l=20n nfin=3
Nna y a vss vss nmos_lvt l=20n nfin=2 ; 2 fins: a rising flag starts the fault path
Nnb y b vss vss nmos_lvt l=20n nfin=2
Nnc y c vss vss nmos_lvt l=20n nfin=2
Cw_m1 m1 vss {cwire*wire_scale}
Cw_m2 m2 vss {cwire*wire_scale}
.ends selector_nor3

* transmission gate, on while en is high
.subckt selector_tg a y en enb vdd vss
Nn a en y vss nmos_lvt l=20n nfin=1
Np a enb y vdd pmos_lvt l=20n nfin=1
.ends selector_tg

* delay stage, an RC between two inverters
.subckt selector_stage a y vdd vss r=40k
Np1 w0 a vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: only the RC matters
Nn1 w0 a vss vss nmos_lvt l=20n nfin=1
Rd w0 w1 {r*rscale}
* A load inverter, not a gate tied as a capacitor, whose shorted drain node leaves the operating point singular.
Ncp wl w1 vdd vdd pmos_rvt l=20n nfin=4 ; 4+4 fins of gate as the stage capacitor
Ncn wl w1 vss vss nmos_rvt l=20n nfin=4
Np2 y w1 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins of pmos balance rise and fall with this load
Nn2 y w1 vss vss nmos_lvt l=20n nfin=2
Cw_w0 w0 vss {cwire*wire_scale}
Cw_w1 w1 vss {cwire*wire_scale}
Cw_wl wl vss {cwire*wire_scale}
.ends selector_stage

* pulse p = a ^ b with its complement, closing on an edge of b
.subckt selector_pulse a an b bn p pn vdd vss
Xa a x bn b vdd vss selector_tg
Xan an x b bn vdd vss selector_tg
Npn pn x vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: two latch or flop gates and wire
Nnn pn x vss vss nmos_lvt l=20n nfin=2
Npp p pn vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: two latch or flop gates and the keepers
Nnp p pn vss vss nmos_lvt l=20n nfin=3
Cw_x x vss {cwire*wire_scale}
.ends selector_pulse

* sampling latch, open while en is high
* The keeper is clocked, so it never fights the data while the latch is open. An unclocked one
* slowed one direction of the sampled clock's edge and moved the sampled instant by up to 11 ps.
.subckt selector_latch d en enb q qn vdd vss
Nnm1 d en m vss nmos_lvt l=20n nfin=2
Npm1 d enb m vdd pmos_lvt l=20n nfin=2
Npm2 qn m vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: regenerates with the keeper and drives logic
Nnm2 qn m vss vss nmos_lvt l=20n nfin=2
Npm3 m qn km vdd pmos_lvt l=20n nfin=2 ; keeper as strong as the forward inverter, so a metastable sample resolves within the resolve stage
Npm4 km en vdd vdd pmos_lvt l=20n nfin=2
Nnm3 m qn jm vss nmos_lvt l=20n nfin=2
Nnm4 jm enb vss vss nmos_lvt l=20n nfin=2
Npq q qn vdd vdd pmos_lvt l=20n nfin=2
Nnq q qn vss vss nmos_lvt l=20n nfin=2
Cw_m m vss {cwire*wire_scale}
Cw_km km vss {cwire*wire_scale}
Cw_jm jm vss {cwire*wire_scale}
.ends selector_latch

* pulsed flop, master open while cp is high and slave open while it is low
* The slave holds its nodes only for the width of the pulse, so it needs no keeper. It takes
* both rails of the master at once, so q and qn leave together and sel and pol keep in step.
.subckt selector_flop d cp cn q qn vdd vss
Nnm1 d cp m vss nmos_lvt l=20n nfin=1
Npm1 d cn m vdd pmos_lvt l=20n nfin=1
Npm2 mn m vdd vdd pmos_lvt l=20n nfin=2
Nnm2 mn m vss vss nmos_lvt l=20n nfin=2
Npm3 m mn km vdd pmos_rvt l=20n nfin=1 ; keeper, on while the master is closed, because the data comes through two pass gates
Npm4 km cp vdd vdd pmos_rvt l=20n nfin=1
Nnm3 m mn jm vss nmos_rvt l=20n nfin=1
Nnm4 jm cn vss vss nmos_rvt l=20n nfin=1
Npm5 mb mn vdd vdd pmos_lvt l=20n nfin=2
Nnm5 mb mn vss vss nmos_lvt l=20n nfin=2
Nns1 mn cn s vss nmos_lvt l=20n nfin=2
Nps1 mn cp s vdd pmos_lvt l=20n nfin=2
Nns2 mb cn sn vss nmos_lvt l=20n nfin=2
Nps2 mb cp sn vdd pmos_lvt l=20n nfin=2
Npq q s vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: logic and two TG pairs
Nnq q s vss vss nmos_lvt l=20n nfin=2
Npqn qn sn vdd vdd pmos_lvt l=20n nfin=2
Nnqn qn sn vss vss nmos_lvt l=20n nfin=2
Cw_m m vss {cwire*wire_scale}
Cw_mn mn vss {cwire*wire_scale}
Cw_mb mb vss {cwire*wire_scale}
Cw_s s vss {cwire*wire_scale}
Cw_sn sn vss {cwire*wire_scale}
Cw_km km vss {cwire*wire_scale}
Cw_jm jm vss {cwire*wire_scale}
.ends selector_flop

* set-dominant latch, qn low from set until clear
.subckt selector_hold set clear qn vdd vss
Xs set q qn vdd vss selector_nor2
Xc clear qn q vdd vss selector_nor2
Cw_q q vss {cwire*wire_scale}
.ends selector_hold

* coincidence window, 49.5 / 56.6 / 43.5 ps at tt / slow / fast (flip deck)
* One RC stage between fast gates sets the delay, so it spreads with the ideal R and C more than
* with the gates. It covers the divided edges' skew of two loops at the static phase error row
* (2 x 10 ps) and the reference buffer's (5 ps), with the rest for the detectors' mismatch.
.subckt selector_window a y yb vdd vss
Np1 w0 a vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: drives the resistor without adding gate delay
Nn1 w0 a vss vss nmos_lvt l=20n nfin=2
Rw w0 w1 {50k*rscale}
Ncp wl w1 vdd vdd pmos_rvt l=20n nfin=4 ; load inverter, 4+4 fins of gate as the window capacitor
Ncn wl w1 vss vss nmos_rvt l=20n nfin=4
Np2 y w1 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: squares up the slow edge, drives two gates and yb
Nn2 y w1 vss vss nmos_lvt l=20n nfin=2
Np3 yb y vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: two gates and wire
Nn3 yb y vss vss nmos_lvt l=20n nfin=2
Cw_w0 w0 vss {cwire*wire_scale}
Cw_w1 w1 vss {cwire*wire_scale}
Cw_wl wl vss {cwire*wire_scale}
.ends selector_window
