* detector: ring strike sensor and clock detector on one ring at 4.0 GHz, 5 fC and 0.3 fC strikes at every timing
.param tclk=250p

* band 13 at 4.0 GHz, vctrl from the fit files of each corner
.param vctrl_set={vdd < 0.68 ? 0.394 : (vdd < 0.72 ? 0.399 : 0.431)}
Vdd vdd 0 {vdd}
Vctrl vctrls 0 {vctrl_set}
Rctrl vctrls vctrl 100
Cctrl vctrl 0 {0.3p*cscale}
Rb0 vdd band0 1k
Rb1 0 band1 1k
Rb2 vdd band2 1k
Rb3 vdd band3 1k

* ring, sensor, delay line and clock detector as in the loop
Xbias vctrl vbn vbp vdd 0 vcobias
Xr0 r3n r3p r0p r0n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xr1 r0p r0n r1p r1n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xr2 r1p r1n r2p r2n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xr3 r2p r2n r3p r3n vbn vbp band0 band1 band2 band3 vdd 0 delaycell
Xstrike r0p r0n r1p r1n r2p r2n r3p r3n trip vdd 0 strike
Xd2s r3p r3n clk clkb vdd 0 d2s
Xline r3p r3n dlp dln vbn vbp band0 band1 band2 band3 vdd 0 delayline
Xclkdet clk dlp dln vbn vbp band0 band1 band2 band3 trip clr ckf vdd 0 clkdet

* loads of clk and clkb in the loop: divider, selector and mux inputs
Rrst rst 0 1k
Xtspc clk rst half halfb vdd 0 tspc
Cclk clk 0 1f
Cclkb clkb 0 2f
Cckf ckf 0 0.5f

* strike on r1p, set by the control block before each run (a positive peak pulls the node down)
Istrike r1p 0 exp(0 0 1 0.1p 1.0005 15p)

* flags cleared until the ring and the sensor's mean have settled
Vclr clrs 0 PWL(0 {vdd} 0.9n {vdd} 0.92n 0)
Rclr clrs clr 1k

* clock detector on its own: a clean clock and one with a T/4 step at 2 ns
* The clean clock serves as its own one-period copy.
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

* no strike sensor on these two
Rquiet quiet 0 1k

Xclean clean_clk clean_dlp clean_dln vbn vbp band0 band1 band2 band3 quiet clr clean_ckf vdd 0 clkdet
Xstep step_clk step_dlp step_dln vbn vbp band0 band1 band2 band3 quiet clr step_ckf vdd 0 clkdet

* The ring's operating point does not converge from its balance point, and an eight-stage line behind
* it does not either, so one node of each is held. The doubled ring fails even so at fast, so every
* run starts from these values with uic, as the switchover bench does.
.ic v(r0p)={vdd} v(xline.d4p)={vdd}
.options method=trap klu rshunt=1e9 reltol=1e-3

.control
set num_threads=1
save v(r1p) v(r1n) v(ckf) v(clean_ckf) v(step_ckf) v(vdd)

* clean run: ring period, sensitivity peak, and both clock detectors
tran 1p 4n uic
let half = 0.5 * v(vdd)[0]
meas tran peak when v(r1p)=v(r1n) rise=1 from=1.0n
meas tran peak_next when v(r1p)=v(r1n) rise=2 from=1.0n
let period = peak_next - peak
meas tran ring_ckf max v(ckf) from=0.95n to=4n
meas tran clean_end find v(clean_ckf) at=3.95n
meas tran step_before find v(step_ckf) at=1.95n
meas tran step_end find v(step_ckf) at=3.95n
let freq_ghz = 1e-9 / period
let clean_flags = (ring_ckf gt half) + (clean_end gt half) + (step_before gt half)
let step_missed = step_end lt half
echo "freq_ghz = $&freq_ghz"
echo "clean_flags = $&clean_flags"
echo "step_missed = $&step_missed"
set half = "$&half"
set peak = "$&peak"
set period = "$&period"
destroy all

* One run a strike, each from the same operating point, so every timing is exact. Values carried
* from run to run are kept as variables, because each run's vectors are dropped with its plot.
* A strike counts as caught when ckf rises within 200 ps.
set up_missed = 0
set down_missed = 0
set small_flags = 0
set up_delay = 0
set down_delay = 0
foreach charge 5e-15 0.3e-15
  foreach sign 1 -1
    let count = 16
    if $charge < 1e-15
      let count = 4
    end
    let j = 0
    while j < count
      let t0 = $peak + j * $period / count
      let t1 = t0 + 0.5e-12
      let stop = t0 + 200e-12
      let amplitude = $sign * $charge / 15.4e-12
      set j = "$&j"
      set count = "$&count"
      alter @istrike[exp] = [ 0 $&amplitude $&t0 0.1e-12 $&t1 15e-12 ]
      tran 1p $&stop uic
      let t0 = $peak + $j * $period / $count
      let stop = t0 + 200e-12
      meas tran caught max v(ckf) from=$&t0 to=$&stop
      let hit = caught gt $half
      if $charge < 1e-15
        let total = $small_flags + hit
        set small_flags = "$&total"
      else
        if hit
          meas tran flag_at when v(ckf)=$half rise=1 from=$&t0
          let delay = (flag_at - t0) * 1e12
          if $sign > 0
            if delay > $down_delay
              set down_delay = "$&delay"
            end
          else
            if delay > $up_delay
              set up_delay = "$&delay"
            end
          end
        else
          if $sign > 0
            let total = $down_missed + 1
            set down_missed = "$&total"
          else
            let total = $up_missed + 1
            set up_missed = "$&total"
          end
        end
      end
      destroy all
      let j = $j + 1
      let count = $count
    end
  end
end
rusage time

echo "strike_up_missed = $up_missed"
echo "strike_down_missed = $down_missed"
echo "strike_up_delay_max_ps = $up_delay"
echo "strike_down_delay_max_ps = $down_delay"
echo "small_strike_flags = $small_flags"
.endc
.end
