* detector: clock detector on ring-level clocks, clean and with a T/4 phase step
.param tclk=250p vctrl_set=0.40

* ring bias from the loop's own bias block, band 13 (about 4 GHz at tt)
Vctrl vctrls 0 {vctrl_set}
Rctrl vctrls vctrl 1k
Xbias vctrl vbn vbp vdd 0 vcobias
Vhigh highs 0 {vdd}
Vlow lows 0 0
Rb0 highs band0 1k
Rb1 lows band1 1k
Rb2 highs band2 1k
Rb3 highs band3 1k

* clean clock, shared by the clock and its one-period copy (identical for a steady clock)
Vcc cc 0 PULSE({vdd} 0 10p 20p 20p {tclk/2-20p} {tclk})
Vccn ccn 0 PULSE(0 {vdd} 10p 20p 20p {tclk/2-20p} {tclk})

* stepped clock: every edge from 2 ns on is late by T/4, and its copy follows one period later
Vcs cs 0 PWL(
+ 0 {vdd} 10.00p {vdd} 30.00p 0 135.00p 0 155.00p {vdd} 260.00p {vdd} 280.00p 0 385.00p 0
+ 405.00p {vdd} 510.00p {vdd} 530.00p 0 635.00p 0 655.00p {vdd} 760.00p {vdd} 780.00p 0
+ 885.00p 0 905.00p {vdd} 1010.00p {vdd} 1030.00p 0 1135.00p 0 1155.00p {vdd} 1260.00p {vdd}
+ 1280.00p 0 1385.00p 0 1405.00p {vdd} 1510.00p {vdd} 1530.00p 0 1635.00p 0 1655.00p {vdd}
+ 1760.00p {vdd} 1780.00p 0 1885.00p 0 1905.00p {vdd} 2072.50p {vdd} 2092.50p 0 2197.50p 0
+ 2217.50p {vdd} 2322.50p {vdd} 2342.50p 0 2447.50p 0 2467.50p {vdd} 2572.50p {vdd} 2592.50p 0
+ 2697.50p 0 2717.50p {vdd} 2822.50p {vdd} 2842.50p 0 2947.50p 0 2967.50p {vdd} 3072.50p {vdd}
+ 3092.50p 0 3197.50p 0 3217.50p {vdd} 3322.50p {vdd} 3342.50p 0 3447.50p 0 3467.50p {vdd}
+ 3572.50p {vdd} 3592.50p 0 3697.50p 0 3717.50p {vdd} 3822.50p {vdd} 3842.50p 0 3947.50p 0
+ 3967.50p {vdd})
Vcsn csn 0 PWL(
+ 0 0 10.00p 0 30.00p {vdd} 135.00p {vdd} 155.00p 0 260.00p 0 280.00p {vdd} 385.00p {vdd}
+ 405.00p 0 510.00p 0 530.00p {vdd} 635.00p {vdd} 655.00p 0 760.00p 0 780.00p {vdd}
+ 885.00p {vdd} 905.00p 0 1010.00p 0 1030.00p {vdd} 1135.00p {vdd} 1155.00p 0 1260.00p 0
+ 1280.00p {vdd} 1385.00p {vdd} 1405.00p 0 1510.00p 0 1530.00p {vdd} 1635.00p {vdd} 1655.00p 0
+ 1760.00p 0 1780.00p {vdd} 1885.00p {vdd} 1905.00p 0 2072.50p 0 2092.50p {vdd} 2197.50p {vdd}
+ 2217.50p 0 2322.50p 0 2342.50p {vdd} 2447.50p {vdd} 2467.50p 0 2572.50p 0 2592.50p {vdd}
+ 2697.50p {vdd} 2717.50p 0 2822.50p 0 2842.50p {vdd} 2947.50p {vdd} 2967.50p 0 3072.50p 0
+ 3092.50p {vdd} 3197.50p {vdd} 3217.50p 0 3322.50p 0 3342.50p {vdd} 3447.50p {vdd} 3467.50p 0
+ 3572.50p 0 3592.50p {vdd} 3697.50p {vdd} 3717.50p 0 3822.50p 0 3842.50p {vdd} 3947.50p {vdd}
+ 3967.50p 0)
Vds ds 0 PWL(
+ 0 {vdd} 10.00p {vdd} 30.00p 0 135.00p 0 155.00p {vdd} 260.00p {vdd} 280.00p 0 385.00p 0
+ 405.00p {vdd} 510.00p {vdd} 530.00p 0 635.00p 0 655.00p {vdd} 760.00p {vdd} 780.00p 0
+ 885.00p 0 905.00p {vdd} 1010.00p {vdd} 1030.00p 0 1135.00p 0 1155.00p {vdd} 1260.00p {vdd}
+ 1280.00p 0 1385.00p 0 1405.00p {vdd} 1510.00p {vdd} 1530.00p 0 1635.00p 0 1655.00p {vdd}
+ 1760.00p {vdd} 1780.00p 0 1885.00p 0 1905.00p {vdd} 2010.00p {vdd} 2030.00p 0 2135.00p 0
+ 2155.00p {vdd} 2322.50p {vdd} 2342.50p 0 2447.50p 0 2467.50p {vdd} 2572.50p {vdd} 2592.50p 0
+ 2697.50p 0 2717.50p {vdd} 2822.50p {vdd} 2842.50p 0 2947.50p 0 2967.50p {vdd} 3072.50p {vdd}
+ 3092.50p 0 3197.50p 0 3217.50p {vdd} 3322.50p {vdd} 3342.50p 0 3447.50p 0 3467.50p {vdd}
+ 3572.50p {vdd} 3592.50p 0 3697.50p 0 3717.50p {vdd} 3822.50p {vdd} 3842.50p 0 3947.50p 0
+ 3967.50p {vdd})
Vdsn dsn 0 PWL(
+ 0 0 10.00p 0 30.00p {vdd} 135.00p {vdd} 155.00p 0 260.00p 0 280.00p {vdd} 385.00p {vdd}
+ 405.00p 0 510.00p 0 530.00p {vdd} 635.00p {vdd} 655.00p 0 760.00p 0 780.00p {vdd}
+ 885.00p {vdd} 905.00p 0 1010.00p 0 1030.00p {vdd} 1135.00p {vdd} 1155.00p 0 1260.00p 0
+ 1280.00p {vdd} 1385.00p {vdd} 1405.00p 0 1510.00p 0 1530.00p {vdd} 1635.00p {vdd} 1655.00p 0
+ 1760.00p 0 1780.00p {vdd} 1885.00p {vdd} 1905.00p 0 2010.00p 0 2030.00p {vdd} 2135.00p {vdd}
+ 2155.00p 0 2322.50p 0 2342.50p {vdd} 2447.50p {vdd} 2467.50p 0 2572.50p 0 2592.50p {vdd}
+ 2697.50p {vdd} 2717.50p 0 2822.50p 0 2842.50p {vdd} 2947.50p {vdd} 2967.50p 0 3072.50p 0
+ 3092.50p {vdd} 3197.50p {vdd} 3217.50p 0 3322.50p 0 3342.50p {vdd} 3447.50p {vdd} 3467.50p 0
+ 3572.50p 0 3592.50p {vdd} 3697.50p {vdd} 3717.50p 0 3822.50p 0 3842.50p {vdd} 3947.50p {vdd}
+ 3967.50p 0)

* Each clock passes kit inverters, a ring stage and, for the loop clock, the loop's d2s, so
* the clock and its copy arrive as they do from the ring and the delay line.
Xcc1 0 vdd cc clean_p INVx2_ASAP7_75t_R
Xcc2 0 vdd ccn clean_n INVx2_ASAP7_75t_R
Xccs clean_p clean_n clean_rp clean_rn vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xccd clean_rp clean_rn clean_clk clean_clkb vdd 0 d2s
Xcd1 0 vdd cc copy_p INVx2_ASAP7_75t_R
Xcd2 0 vdd ccn copy_n INVx2_ASAP7_75t_R
Xcds copy_p copy_n clean_dlp clean_dln vbn vbp band0 band1 band2 band3 vdd 0 delaycell

Xsc1 0 vdd cs step_p INVx2_ASAP7_75t_R
Xsc2 0 vdd csn step_n INVx2_ASAP7_75t_R
Xscs step_p step_n step_rp step_rn vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xscd step_rp step_rn step_clk step_clkb vdd 0 d2s
Xsd1 0 vdd ds late_p INVx2_ASAP7_75t_R
Xsd2 0 vdd dsn late_n INVx2_ASAP7_75t_R
Xsds late_p late_n step_dlp step_dln vbn vbp band0 band1 band2 band3 vdd 0 delaycell

* flags cleared at start, strike sensor quiet
Vclr clrs 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0)
Rclr1 clrs clr 1k
Rtrip trip 0 1k

Xclean clean_clk clean_dlp clean_dln vbn vbp band0 band1 band2 band3 trip clr clean_ckf vdd 0 clkdet
Xstep step_clk step_dlp step_dln vbn vbp band0 band1 band2 band3 trip clr step_ckf vdd 0 clkdet
Vdd vdd 0 {vdd}

.options method=trap
.tran 2p 4n

.control
run
set wr_vecnames
set wr_singlescale
wrdata detector.txt v(clean_clk) v(clean_ckf) v(step_clk) v(step_ckf) v(xstep.diff) v(xstep.now) v(xstep.wide) v(xclean.diff) v(xclean.wide) v(vbn) v(vbp) v(clean_dlp)
meas tran clean_end find v(clean_ckf) at=3.95n
meas tran step_before find v(step_ckf) at=1.95n
meas tran step_end find v(step_ckf) at=3.95n
let clean_flags = (clean_end gt 0.35) + (step_before gt 0.35)
let step_missed = step_end lt 0.35
echo "clean_flags = $&clean_flags"
echo "step_missed = $&step_missed"
.endc
.end
