* divmux: handover of the divided clocks for clk_ctrl, retimed on the new loop's falling edge
.subckt divmux div_a div_b sel out vdd vss

* selection flops, one on each divided clock, with sd = va ^ vb
* B's flop can only point the output at B, and A's only at A, so each flop waits for a falling
* edge of its own clock and the old clock is never needed. The new clock is low from that edge on,
* so the output only falls early when the old clock is still high. The loops share the reference,
* so their divided edges lie within tens of picoseconds of each other and that high time stays
* close to a half-period.
Xseln sel sel_n vdd vss divmux_inv
Xva0 va va_next sel sel_n vdd vss divmux_tg
Xva1 vb va_next sel_n sel vdd vss divmux_tg
Xfa va_next div_a va va_n vdd vss divmux_dff
Xvb0 va_n vb_next sel sel_n vdd vss divmux_tg
Xvb1 vb vb_next sel_n sel vdd vss divmux_tg
Xfb vb_next div_b vb vb_n vdd vss divmux_dff
Xsd0 vb sd_x va_n va vdd vss divmux_tg
Xsd1 vb_n sd_x va va_n vdd vss divmux_tg
Xsdn sd_x sd_n vdd vss divmux_inv
Xsdp sd_n sd vdd vss divmux_inv

* gate and merge
Xga sd_n div_a pass_an vdd vss divmux_nand2
Xgb sd div_b pass_bn vdd vss divmux_nand2
Xor pass_an pass_bn merged vdd vss divmux_nand2
Xo1 merged merged_n vdd vss divmux_inv
Npo out merged_n vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: clock root of the logic
Nno out merged_n vss vss nmos_lvt l=20n nfin=3

Cw_sel_n sel_n vss {cwire*wire_scale}
Cw_va va vss {cwire*wire_scale}
Cw_va_n va_n vss {cwire*wire_scale}
Cw_va_next va_next vss {cwire*wire_scale}
Cw_vb vb vss {cwire*wire_scale}
Cw_vb_n vb_n vss {cwire*wire_scale}
Cw_vb_next vb_next vss {cwire*wire_scale}
Cw_sd_x sd_x vss {cwire*wire_scale}
Cw_sd_n sd_n vss {cwire*wire_scale}
Cw_sd sd vss {cwire*wire_scale}
Cw_pass_an pass_an vss {cwire*wire_scale}
Cw_pass_bn pass_bn vss {cwire*wire_scale}
Cw_merged merged vss {cwire*wire_scale}
Cw_merged_n merged_n vss {cwire*wire_scale}
Cw_out out vss {cwire*wire_scale}
.ends divmux

* gates of the divided-clock mux
.subckt divmux_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: a few gates and wire
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends divmux_inv

.subckt divmux_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2
Npb y b vdd vdd pmos_lvt l=20n nfin=2
Nna y a m vss nmos_lvt l=20n nfin=2 ; 2 fins: stack of two
Nnb m b vss vss nmos_lvt l=20n nfin=2
Cw_m m vss {cwire*wire_scale}
.ends divmux_nand2

* transmission gate, on while en is high
.subckt divmux_tg a y en enb vdd vss
Nn a en y vss nmos_lvt l=20n nfin=1
Np a enb y vdd pmos_lvt l=20n nfin=1
.ends divmux_tg

* static flop on the falling edge of ck, with both outputs
.subckt divmux_dff d ck q qn vdd vss
Npc1 ckn ck vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: four TG gates at 250 MHz
Nnc1 ckn ck vss vss nmos_lvt l=20n nfin=1

* master, open while ck is high
Nnm1 d ck m vss nmos_lvt l=20n nfin=1
Npm1 d ckn m vdd pmos_lvt l=20n nfin=1
Npm2 mn m vdd vdd pmos_lvt l=20n nfin=1
Nnm2 mn m vss vss nmos_lvt l=20n nfin=1
Npm3 m mn km vdd pmos_rvt l=20n nfin=1 ; keeper, on while the master is closed, because the data comes through a pass gate first
Npm4 km ck vdd vdd pmos_rvt l=20n nfin=1
Nnm3 m mn jm vss nmos_rvt l=20n nfin=1
Nnm4 jm ckn vss vss nmos_rvt l=20n nfin=1

* slave, open while ck is low
Nns1 mn ckn s vss nmos_lvt l=20n nfin=1
Nps1 mn ck s vdd pmos_lvt l=20n nfin=1
Npq q s vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: two pass gates, a gate and wire
Nnq q s vss vss nmos_lvt l=20n nfin=2
Npk s q ks vdd pmos_rvt l=20n nfin=1 ; keeper, on while the slave is closed
Npk2 ks ckn vdd vdd pmos_rvt l=20n nfin=1
Nnk s q js vss nmos_rvt l=20n nfin=1
Nnk2 js ck vss vss nmos_rvt l=20n nfin=1
Npqn qn q vdd vdd pmos_lvt l=20n nfin=2
Nnqn qn q vss vss nmos_lvt l=20n nfin=2

Cw_ckn ckn vss {cwire*wire_scale}
Cw_m m vss {cwire*wire_scale}
Cw_mn mn vss {cwire*wire_scale}
Cw_s s vss {cwire*wire_scale}
Cw_km km vss {cwire*wire_scale}
Cw_jm jm vss {cwire*wire_scale}
Cw_ks ks vss {cwire*wire_scale}
Cw_js js vss {cwire*wire_scale}
.ends divmux_dff
