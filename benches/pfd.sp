* pfd: reset pulse, dead zone, pulse detector threshold, reference buffer skew
.param dphi=0 tedge=20p tref=4n

Vdd vdd 0 {vdd}

* reference and feedback, 250 MHz through 50 ohm; the feedback comes through its own refbuf so both paths match
Vref rs 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Rref rs refin 50
Xrefbuf refin ref_a ref_b vdd 0 refbuf
Vfb fs 0 pulse(0 {vdd} {1n+dphi} {tedge} {tedge} {tref/2-tedge} {tref})
Rfb fs fbin 50
Xfbbuf fbin fb fb_spare vdd 0 refbuf

* each reference output feeds one loop's pfd and counter
Xcnt_a 0 ref_a 0 0 0 cdiv_a crst_a vdd 0 counter
Xcnt_b 0 ref_b 0 0 0 cdiv_b crst_b vdd 0 counter
Xpfd_b ref_b fb_spare rst up_b upb_b dn_b dnb_b vdd 0 pfd

* restart pulse until 0.5 ns, through a kit inverter
Vrst_s rst_s 0 pwl(0 0 0.5n 0 {0.5n+tedge} {vdd})
Xirst 0 vdd rst_s rst INVx2_ASAP7_75t_R

* loop A: pfd into pump and pulse detector, vctrl held through 10 ohm
Xpfd ref_a fb rst up upb dn dnb vdd 0 pfd
Vclr_s clr_s 0 pwl(0 0 0.5n 0 {0.5n+tedge} {vdd})
Xiclr 0 vdd clr_s clr INVx2_ASAP7_75t_R
Rarm 0 arm 1k
Rhold 0 hold 1k
Xdet up dn arm hold clr upw dnw off vdd 0 pulsedet
Rpre 0 preset 1k
Rcode vdd icp 1k
Xpump up upb dn dnb off preset icp icp icp icp vctrl vdd 0 pump
Vc vcs 0 0.35
Rsense vcs vctrl 10
Xfilter vctrl 0 filter
Rload_b 0 vctrl_b 1k
Xpump_b up_b upb_b dn_b dnb_b vdd preset icp icp icp icp vctrl_b vdd 0 pump

.csparam vhalf={vdd/2}
.options method=trap
.tran 1p 9n

.control
set num_threads=1
let h = vhalf
let wrong = 0
let q0 = 0
let q1 = 0
let q2 = 0
let e0 = 0
let e1 = 0
let e2 = 0
let reset_ps = 0
let threshold_ps = 0
let skew_ps = 0
let locked_flags = 0
let k = 0
foreach d 0 2p -2p
  alterparam dphi = $d
  reset
  run
  let isense = (v(vcs) - v(vctrl)) / 10
  meas tran qsink integ isense from=4.5n to=8.5n
  meas tran err trig v(ref_a) val=$&h rise=2 targ v(fb) val=$&h rise=2
  let qfc = -1e15 * qsink
  let errps = 1e12 * err
  echo "phase error $&errps ps: net charge into the filter $&qfc fC"
  if k = 0
    meas tran wup trig v(up) val=$&h rise=2 targ v(up) val=$&h fall=2
    meas tran wdn trig v(dn) val=$&h rise=2 targ v(dn) val=$&h fall=2
    meas tran ta when v(ref_a)=$&h rise=2
    meas tran tb when v(ref_b)=$&h rise=2
    let reset_ps = 0.5e12 * (wup + wdn)
    let skew_ps = 1e12 * abs(ta - tb)
    let locked_flags = (v(upw)[length(upw)-1] gt h) + (v(dnw)[length(dnw)-1] gt h)
    let q0 = qfc
    let e0 = errps
  end
  if k = 1
    let q1 = qfc
    let e1 = errps
    if qfc < q0
      let wrong = wrong + 1
    end
  end
  if k = 2
    let q2 = qfc
    let e2 = errps
    if qfc > q0
      let wrong = wrong + 1
    end
  end
  let k = k + 1
  destroy all
end

* threshold: UP alone for 200 ps, from its rise to the delayed copy's
alterparam dphi = 200p
reset
run
meas tran dly trig v(up) val=$&h rise=2 targ v(xdet.upd) val=$&h rise=2
let threshold_ps = 1e12 * dly
destroy all

* UP alone for 30 ps longer than the threshold must be flagged
let dwide = (threshold_ps + 30) * 1e-12
alterparam dphi = $&dwide
reset
run
meas tran wwide trig v(up) val=$&h rise=2 targ v(dn) val=$&h rise=2
let wide_ps = 1e12 * wwide
let missed = v(upw)[length(upw)-1] lt h
echo "UP alone for $&wide_ps ps gives upw $&missed missed"

* static offset: phase error where the net charge crosses zero
let slope = (q1 - q2) / (e1 - e2)
let offset_ps = e0 - q0 / slope
let gain_ua = 1e3 * slope
echo "offset_ps = $&offset_ps"
echo "gain_ua = $&gain_ua"
echo "reset_ps = $&reset_ps"
echo "threshold_ps = $&threshold_ps"
echo "skew_ps = $&skew_ps"
echo "deadzone_wrong = $&wrong"
echo "locked_flags = $&locked_flags"
echo "wide_missed = $&missed"
.endc
.end
