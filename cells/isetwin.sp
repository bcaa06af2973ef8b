* isetwin: two loops on one reference, selector, clock and divided-clock multiplexers, output buffer
.subckt isetwin refin
+ band_a0 band_a1 band_a2 band_a3 n_a0 n_a1 icp_a0 icp_a1 icp_a2 icp_a3 preset_a restart_a arm_a clr_a release_a
+ band_b0 band_b1 band_b2 band_b3 n_b0 n_b1 icp_b0 icp_b1 icp_b2 icp_b3 preset_b restart_b arm_b clr_b release_b
+ thaw clk_out clk_ctrl sel pol hold_a hold_b freeze upw_a dnw_a ckf_a upw_b dnw_b ckf_b vdd vss

Xref refin ref_a ref_b vdd vss refbuf

Xa ref_a band_a0 band_a1 band_a2 band_a3 n_a0 n_a1 icp_a0 icp_a1 icp_a2 icp_a3 preset_a restart_a arm_a hold_a clr_a
+ clk_a clkb_a div_a upw_a dnw_a ckf_a vdd vss loop
Xb ref_b band_b0 band_b1 band_b2 band_b3 n_b0 n_b1 icp_b0 icp_b1 icp_b2 icp_b3 preset_b restart_b arm_b hold_b clr_b
+ clk_b clkb_b div_b upw_b dnw_b ckf_b vdd vss loop

Xsel ckf_a upw_a dnw_a arm_a ckf_b upw_b dnw_b arm_b clk_a clk_b release_a release_b thaw
+ sel pol hold_a hold_b freeze mute_a mute_b vdd vss selector
Xmux clk_a clkb_a clk_b clkb_b sel pol mute_a mute_b tile vdd vss clkmux
Xout tile clk_out vdd vss outbuf
Xdivmux div_a div_b sel clk_ctrl vdd vss divmux

* wire loads of the nets above sit in the driving cells, one {cwire*wire_scale} a net
.ends isetwin
