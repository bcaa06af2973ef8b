* clkdet: clock against its copy one period later, width filter on the ring bias, sticky flag
.subckt clkdet clk dlp dln vbn vbp band0 band1 band2 band3 trip clr ckf vdd vss

* delayed clock to CMOS through the same converter as the loop's clock
Xconv dlp dln late late_n vdd vss d2s
Xclkn clk clk_n vdd vss clkdet_inv

* difference of the two, high while they disagree
Npx1 px1 clk vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: two in series against 2-fin pulldowns
Npx2 px1 late vdd vdd pmos_lvt l=20n nfin=2
Npx3 diff clk_n px1 vdd pmos_lvt l=20n nfin=2
Npx4 diff late_n px1 vdd pmos_lvt l=20n nfin=2
Nnx1 diff clk nx1 vss nmos_lvt l=20n nfin=2 ; 2 fins: stack of two, drives the filter cell
Nnx2 nx1 late vss vss nmos_lvt l=20n nfin=2
Nnx3 diff clk_n nx2 vss nmos_lvt l=20n nfin=2
Nnx4 nx2 late_n vss vss nmos_lvt l=20n nfin=2
Xdiffn diff diff_n vdd vss clkdet_inv

* width filter, one ring stage on the ring's own bias and band
* A disagreement must outlast one stage delay (T/8) to overlap its delayed copy. The direct
* path passes two slow inverters so that the converter behind the stage does not add to it.
Xcell diff diff_n wide_p wide_n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xwide wide_p wide_n wide wide_n_cmos vdd vss d2s
Xnow1 diff now_n vdd vss clkdet_slow
Xnow2 now_n now vdd vss clkdet_slow

* sticky flag, set by the filter or by the strike sensor, cleared by clr
Xclrn clr clr_n vdd vss clkdet_inv
Nset1 flag_n now set_m vss nmos_lvt l=20n nfin=2 ; 2 fins: stack beats the keeper in a 10 ps overlap
Nset2 set_m wide vss vss nmos_lvt l=20n nfin=2
Ntrip flag_n trip vss vss nmos_lvt l=20n nfin=2 ; 2 fins: beats the keeper
Nclr flag_n clr_n vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: beats the keeper
Npf ckf flag_n vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: selector and logic inputs
Nnf ckf flag_n vss vss nmos_lvt l=20n nfin=2
Npk flag_n ckf vdd vdd pmos_rvt l=40n nfin=1 ; weak keeper
Nnk flag_n ckf vss vss nmos_rvt l=40n nfin=1 ; weak keeper

Cw_late late vss {cwire*wire_scale}
Cw_late_n late_n vss {cwire*wire_scale}
Cw_clk_n clk_n vss {cwire*wire_scale}
Cw_px1 px1 vss {cwire*wire_scale}
Cw_nx1 nx1 vss {cwire*wire_scale}
Cw_nx2 nx2 vss {cwire*wire_scale}
Cw_diff diff vss {cwire*wire_scale}
Cw_diff_n diff_n vss {cwire*wire_scale}
Cw_wide_p wide_p vss {cwire*wire_scale}
Cw_wide_n wide_n vss {cwire*wire_scale}
Cw_wide wide vss {cwire*wire_scale}
Cw_wide_n_cmos wide_n_cmos vss {cwire*wire_scale}
Cw_now_n now_n vss {cwire*wire_scale}
Cw_now now vss {cwire*wire_scale}
Cw_clr_n clr_n vss {cwire*wire_scale}
Cw_set_m set_m vss {cwire*wire_scale}
Cw_flag_n flag_n vss {cwire*wire_scale}
Cw_ckf ckf vss {cwire*wire_scale}
.ends clkdet

* gates of the clock detector
.subckt clkdet_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 ; 2 fins: a few gates and wire
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends clkdet_inv

.subckt clkdet_slow a y vdd vss
Np y a vdd vdd pmos_rvt l=40n nfin=1 ; long and narrow for delay per device
Nn y a vss vss nmos_rvt l=40n nfin=1
.ends clkdet_slow
