* clkmux: 4:1 clock mux behind copies of the selector's retiming delay
.subckt clkmux a an b bn sel pol mute_a mute_b out vdd vss

* matched delay of each clock input, held while its loop is muted
* The complement inputs pass two inverters first, because a loop's true clock also drives the
* selector, the divider and the clock detector and leaves the d2s later. Without them the
* complement path reached clk_out 6.3 ps sooner at slow, measured from the true clock's unlike
* edge with the IP's own loads on both rails.
Xmutean mute_a mute_an vdd vss clkmux_inv
Xmutebn mute_b mute_bn vdd vss clkmux_inv
Xda a a_d mute_a mute_an vdd vss clkmux_match
Xlan1 an an1 vdd vss clkmux_lead
Xlan2 an1 an2 vdd vss clkmux_lead
Xdan an2 an_d mute_a mute_an vdd vss clkmux_match
Xdb b b_d mute_b mute_bn vdd vss clkmux_match
Xlbn1 bn bn1 vdd vss clkmux_lead
Xlbn2 bn1 bn2 vdd vss clkmux_lead
Xdbn bn2 bn_d mute_b mute_bn vdd vss clkmux_match

* decode rails
* The true rails pass an always-on pass gate that matches the complement's inverter. With sel and
* pol taken straight to the decode, every enable or disable built from a complement came one
* inverter late, which at slow turned an input's pmos on 13 ps after its nmos and after the old
* input was off.
Xseln sel sel_n vdd vss clkmux_inv
Xpoln pol pol_n vdd vss clkmux_inv
Xselt sel sel_t vdd vss clkmux_pass
Xpolt pol pol_t vdd vss clkmux_pass

* decode
Xena sel_t pol_t en_a vdd vss clkmux_nor2
Xenan sel_t pol_n en_an vdd vss clkmux_nor2
Xenb sel_n pol_t en_b vdd vss clkmux_nor2
Xenbn sel_n pol_n en_bn vdd vss clkmux_nor2
Xdia sel_n pol_n dis_a vdd vss clkmux_nand2
Xdian sel_n pol_t dis_an vdd vss clkmux_nand2
Xdib sel_t pol_n dis_b vdd vss clkmux_nand2
Xdibn sel_t pol_t dis_bn vdd vss clkmux_nand2

* tristate inverters onto one node with a keeper
* A tristate stops driving before its enable crosses mid-rail and starts after, so the keeper
* holds the node for a few picoseconds at every handover. The new input then shows the healthy
* clock's new level, which is the level the output must keep or take.
Xta a_d mix en_a dis_a vdd vss clkmux_tri
Xtan an_d mix en_an dis_an vdd vss clkmux_tri
Xtb b_d mix en_b dis_b vdd vss clkmux_tri
Xtbn bn_d mix en_bn dis_bn vdd vss clkmux_tri
Npo out mix vdd vdd pmos_lvt l=20n nfin=5 ; 5 fins: drives the 27 fins of outbuf with equal edges
Nno out mix vss vss nmos_lvt l=20n nfin=3
Npk mix out vdd vdd pmos_rvt l=40n nfin=1 ; weak keeper
Nnk mix out vss vss nmos_rvt l=40n nfin=1 ; weak keeper

Cw_mute_an mute_an vss {cwire*wire_scale}
Cw_mute_bn mute_bn vss {cwire*wire_scale}
Cw_a_d a_d vss {cwire*wire_scale}
Cw_an1 an1 vss {cwire*wire_scale}
Cw_an2 an2 vss {cwire*wire_scale}
Cw_bn1 bn1 vss {cwire*wire_scale}
Cw_bn2 bn2 vss {cwire*wire_scale}
Cw_an_d an_d vss {cwire*wire_scale}
Cw_b_d b_d vss {cwire*wire_scale}
Cw_bn_d bn_d vss {cwire*wire_scale}
Cw_sel_n sel_n vss {cwire*wire_scale}
Cw_pol_n pol_n vss {cwire*wire_scale}
Cw_sel_t sel_t vss {cwire*wire_scale}
Cw_pol_t pol_t vss {cwire*wire_scale}
Cw_en_a en_a vss {cwire*wire_scale}
Cw_en_an en_an vss {cwire*wire_scale}
Cw_en_b en_b vss {cwire*wire_scale}
Cw_en_bn en_bn vss {cwire*wire_scale}
Cw_dis_a dis_a vss {cwire*wire_scale}
Cw_dis_an dis_an vss {cwire*wire_scale}
Cw_dis_b dis_b vss {cwire*wire_scale}
Cw_dis_bn dis_bn vss {cwire*wire_scale}
Cw_mix mix vss {cwire*wire_scale}
Cw_out out vss {cwire*wire_scale}
.ends clkmux

* copy of the selector's delay from the sampled instant to this mux's decode
* The path runs from the other clock's sample point (inverter, short stage, inverter) on through
* the resolve stage, the flop's slave gate and output, the output gate and buffers, the decode
* rail's pass gate and one decode gate. Two more inverters follow the buffers and stand for the
* loads on the update pulse and on sel. The switch then lands between the healthy clock's edge
* and the sampled instant, where an early switch is harmless and a late one would let an edge of
* the old clock through.
* The resolve stage's copy is split in two around the sample point's inverter, 12 kohm ahead of
* it and 20 kohm behind. An RC stage stretches one phase more than the other, and more so at fast
* than at slow, while the gates behind the copy stretch the high phase most at slow. With the
* copy's stages on both phases, and the first buffer's pmos weak, the tile clock's high time from
* the loops' own clocks stays within 1.4 ps of half a period at every corner, against 8.9 ps at
* slow with one 68 kohm stage.
* The pass gate sits between buffers, because in front of the decode gate its slow edge moved
* the tile clock's duty by 2.5 ps at slow.
* The same pass gate turns off while the loop is muted, and a clocked keeper then holds zr, so the
* tile keeps its level until the healthy loop takes over. We hold late in the path so that the
* flag has the most time to get ahead of the struck clock's first moved edge.
.subckt clkmux_match in out mute mute_n vdd vss
Xc0 in c0 vdd vss clkmux_inv
Xs1 c0 c1 vdd vss clkmux_stage r=20k
Xs3 c1 s3 vdd vss clkmux_stage r=12k
Xf s3 f vdd vss clkmux_inv
Xs2 f s2 vdd vss clkmux_stage r=20k
Nnt1 s2 vdd lt vss nmos_lvt l=20n nfin=2 ; slave gate, always on
Npt1 s2 vss lt vdd pmos_lvt l=20n nfin=2
Xq lt q vdd vss clkmux_inv
Nnt2 q vdd x vss nmos_lvt l=20n nfin=1 ; output gate, always on
Npt2 q vss x vdd pmos_lvt l=20n nfin=1
Xb1 x y vdd vss clkmux_skew
Xb2 y z vdd vss clkmux_inv
Nnr z mute_n zr vss nmos_lvt l=20n nfin=2 ; 2+2 fins: as the decode rail's pass gate
Npr z mute zr vdd pmos_lvt l=20n nfin=2
Xb3 zr v vdd vss clkmux_inv
Npk1 kp v vdd vdd pmos_rvt l=20n nfin=1 ; keeper, on only while muted
Npk2 zr mute_n kp vdd pmos_rvt l=20n nfin=1
Nnk2 zr mute kn vss nmos_rvt l=20n nfin=1
Nnk1 kn v vss vss nmos_rvt l=20n nfin=1
Xb4 v w vdd vss clkmux_inv
Xdec w vss out vdd vss clkmux_nor2
Cw_c0 c0 vss {cwire*wire_scale}
Cw_c1 c1 vss {cwire*wire_scale}
Cw_s3 s3 vss {cwire*wire_scale}
Cw_f f vss {cwire*wire_scale}
Cw_s2 s2 vss {cwire*wire_scale}
Cw_lt lt vss {cwire*wire_scale}
Cw_q q vss {cwire*wire_scale}
Cw_x x vss {cwire*wire_scale}
Cw_y y vss {cwire*wire_scale}
Cw_z z vss {cwire*wire_scale}
Cw_v v vss {cwire*wire_scale}
Cw_w w vss {cwire*wire_scale}
Cw_zr zr vss {cwire*wire_scale}
Cw_kp kp vss {cwire*wire_scale}
Cw_kn kn vss {cwire*wire_scale}
.ends clkmux_match

* gates of the mux
.subckt clkmux_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: as the selector's
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends clkmux_inv

* complement input's delay
.subckt clkmux_lead a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: 1.9 ps left at slow, against 7.8 ps with 1 fin and 3.4 ps with 2
Nn y a vss vss nmos_lvt l=20n nfin=4
.ends clkmux_lead

* inverter with a slow rise, which takes the excess off the tile clock's high time
.subckt clkmux_skew a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin against 4: a slow rise and a fast fall
Nn y a vss vss nmos_lvt l=20n nfin=4
.ends clkmux_skew

.subckt clkmux_pass a y vdd vss
Nn a vdd y vss nmos_lvt l=20n nfin=2 ; 2+2 fins: delay of the 2-fin inverter into four decode gates
Np a vss y vdd pmos_lvt l=20n nfin=2
.ends clkmux_pass

* delay stage as the selector's
.subckt clkmux_stage a y vdd vss r=8k
Np1 w0 a vdd vdd pmos_lvt l=20n nfin=1 ; as the selector's
Nn1 w0 a vss vss nmos_lvt l=20n nfin=1
Rd w0 w1 {r*rscale}
Ncp wl w1 vdd vdd pmos_rvt l=20n nfin=4 ; load inverter as the selector's stage capacitor
Ncn wl w1 vss vss nmos_rvt l=20n nfin=4
Np2 y w1 vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: threshold that matches rise and fall
Nn2 y w1 vss vss nmos_lvt l=20n nfin=2 ; 2 fins: next stage or clock buffer and wire
Cw_w0 w0 vss {cwire*wire_scale}
Cw_w1 w1 vss {cwire*wire_scale}
Cw_wl wl vss {cwire*wire_scale}
.ends clkmux_stage

.subckt clkmux_nor2 a b y vdd vss
Npa m a vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: stack of two
Npb y b m vdd pmos_lvt l=20n nfin=3 ; 3 fins: as Npa
Nna y a vss vss nmos_lvt l=20n nfin=1 ; 1 fin: one gate and wire
Nnb y b vss vss nmos_lvt l=20n nfin=1 ; 1 fin: as Nna
Cw_m m vss {cwire*wire_scale}
.ends clkmux_nor2

.subckt clkmux_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: a slow disable lands with the other input's enable
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Nna y a m vss nmos_lvt l=20n nfin=4 ; 4 fins: stack of two into 5 fins of tristate pmos
Nnb m b vss vss nmos_lvt l=20n nfin=4
Cw_m m vss {cwire*wire_scale}
.ends clkmux_nand2

* tristate inverter, data next to the rails
.subckt clkmux_tri a y en dis vdd vss
Npa m a vdd vdd pmos_lvt l=20n nfin=5 ; 5 fins: stack of two into the output stage, balances the duty at slow against fast
Npe y dis m vdd pmos_lvt l=20n nfin=5
Nne y en n vss nmos_lvt l=20n nfin=3 ; 3 fins: stack of two into the output stage
Nna n a vss vss nmos_lvt l=20n nfin=3 ; 3 fins: as Nne
Cw_m m vss {cwire*wire_scale}
Cw_n n vss {cwire*wire_scale}
.ends clkmux_tri
