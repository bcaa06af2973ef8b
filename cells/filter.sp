* second-order loop filter
.subckt filter vctrl vss
R1 vctrl zero {10k*rscale}
C1 zero vss {12p*cscale}
C2 vctrl vss {0.3p*cscale}
Cw_vctrl vctrl vss {cwire*wire_scale}
Cw_zero zero vss {cwire*wire_scale}
.ends
