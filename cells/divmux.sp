* divmux: glitch-free 2:1 mux of the divided clocks for clk_ctrl
.subckt divmux div_a div_b sel out vdd vss

* each enable changes on a falling edge of its own clock
* The old clock is let go at its falling edge and the new one is taken at its own falling edge
* after that, so clk_ctrl stays low in between and no half-period is short. It needs both
* divided clocks running, which holds for every fault that switches the loops.
Xseln sel sel_n vdd vss divmux_inv
Xcka div_a cka vdd vss divmux_inv
Xckb div_b ckb vdd vss divmux_inv
Xda sel en_b next_a vdd vss divmux_nor2
Xdb sel_n en_a next_b vdd vss divmux_nor2
Xfa next_a cka en_a vdd vss divmux_dff
Xfb next_b ckb en_b vdd vss divmux_dff

* gate and merge
Xga en_a div_a pass_an vdd vss divmux_nand2
Xgb en_b div_b pass_bn vdd vss divmux_nand2
Xor pass_an pass_bn merged vdd vss divmux_nand2
Xo1 merged merged_n vdd vss divmux_inv
Npo out merged_n vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: clock root of the logic
Nno out merged_n vss vss nmos_lvt l=20n nfin=3 ; 3 fins: as Npo

Cw_sel_n sel_n vss {cwire*wire_scale}
Cw_cka cka vss {cwire*wire_scale}
Cw_ckb ckb vss {cwire*wire_scale}
Cw_next_a next_a vss {cwire*wire_scale}
Cw_next_b next_b vss {cwire*wire_scale}
Cw_en_a en_a vss {cwire*wire_scale}
Cw_en_b en_b vss {cwire*wire_scale}
Cw_pass_an pass_an vss {cwire*wire_scale}
Cw_pass_bn pass_bn vss {cwire*wire_scale}
Cw_merged merged vss {cwire*wire_scale}
Cw_merged_n merged_n vss {cwire*wire_scale}
Cw_out out vss {cwire*wire_scale}
.ends divmux

* gates of the divided-clock mux
.subckt divmux_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: a few gates and wire
Nn y a vss vss nmos_lvt l=20n nfin=2 ; 2 fins: as Np
.ends divmux_inv

.subckt divmux_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: one gate and wire
Npb y b vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: as Npa
Nna y a m vss nmos_lvt l=20n nfin=2 ; 2 fins: stack of two
Nnb m b vss vss nmos_lvt l=20n nfin=2 ; 2 fins: as Nna
Cw_m m vss {cwire*wire_scale}
.ends divmux_nand2

.subckt divmux_nor2 a b y vdd vss
Npa m a vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: enables move once a switch, speed is no issue
Npb y b m vdd pmos_lvt l=20n nfin=2 ; 2 fins: as Npa
Nna y a vss vss nmos_lvt l=20n nfin=1 ; 1 fin: one flop input
Nnb y b vss vss nmos_lvt l=20n nfin=1 ; 1 fin: as Nna
Cw_m m vss {cwire*wire_scale}
.ends divmux_nor2

* static flop, rising edge of ck
.subckt divmux_dff d ck q vdd vss
Npc1 ckn ck vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: four TG gates at 250 MHz
Nnc1 ckn ck vss vss nmos_lvt l=20n nfin=1 ; as Npc1
Npc2 ckp ckn vdd vdd pmos_lvt l=20n nfin=1 ; as Npc1
Nnc2 ckp ckn vss vss nmos_lvt l=20n nfin=1 ; as Npc1

* master, open while ck is low
Nnm1 d ckn m vss nmos_lvt l=20n nfin=1 ; 1 fin: overrides the keeper
Npm1 d ckp m vdd pmos_lvt l=20n nfin=1 ; as Nnm1
Npm2 mn m vdd vdd pmos_lvt l=20n nfin=1 ; 1 fin: slave gate and keeper
Nnm2 mn m vss vss nmos_lvt l=20n nfin=1 ; as Npm2
Npm3 m mn km vdd pmos_rvt l=20n nfin=1 ; keeper, on while the master is closed
Npm4 km ckn vdd vdd pmos_rvt l=20n nfin=1 ; as Npm3
Nnm3 m mn jm vss nmos_rvt l=20n nfin=1 ; as Npm3
Nnm4 jm ckp vss vss nmos_rvt l=20n nfin=1 ; as Npm3

* slave, open while ck is high
Nns1 mn ckp s vss nmos_lvt l=20n nfin=1 ; 1 fin: overrides the keeper
Nps1 mn ckn s vdd pmos_lvt l=20n nfin=1 ; as Nns1
Npq q s vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: two gates and wire
Nnq q s vss vss nmos_lvt l=20n nfin=2 ; as Npq
Npk s q ks vdd pmos_rvt l=20n nfin=1 ; keeper, on while the slave is closed
Npk2 ks ckp vdd vdd pmos_rvt l=20n nfin=1 ; as Npk
Nnk s q js vss nmos_rvt l=20n nfin=1 ; as Npk
Nnk2 js ckn vss vss nmos_rvt l=20n nfin=1 ; as Npk

Cw_ckn ckn vss {cwire*wire_scale}
Cw_ckp ckp vss {cwire*wire_scale}
Cw_m m vss {cwire*wire_scale}
Cw_mn mn vss {cwire*wire_scale}
Cw_s s vss {cwire*wire_scale}
Cw_km km vss {cwire*wire_scale}
Cw_jm jm vss {cwire*wire_scale}
Cw_ks ks vss {cwire*wire_scale}
Cw_js js vss {cwire*wire_scale}
.ends divmux_dff
