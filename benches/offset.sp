* offset: phase error at which the PFD and pump of one loop give no net charge, in the loop's own drive and loads
.param vc=0.35 tclk=0 tslip=0 tedge=20p

Vdd vdd 0 {vdd}
Vlogic logic 0 {vdd}

* reference through the pad, as in the whole-IP benches
* The rise at 0.3 ns takes restart, the rise at 1 ns releases the dividers, and the edges from 5 ns on
* are compared. Each reference period is tslip short of the divided one, so every comparison sees
* tslip more phase error than the one before.
Vfirst rs1 0 pwl(0 0 0.3n 0 {0.3n+tedge} {vdd} 0.6n {vdd} {0.6n+tedge} 0)
Vtrain rs rs1 pulse(0 {vdd} 1n {tedge} {tedge} {2n-tedge} {4n-tslip})
Rsrc rs refin 50
Cpad refin 0 200f
Xref refin ref ref_b vdd 0 refbuf

* ring clock at 4.0 GHz
Vclk cks 0 pulse(0 {vdd} {0.1n+tclk} {tedge} {tedge} {125p-tedge} 250p)
Xick 0 vdd cks clkn INVx2_ASAP7_75t_R
Xick2 0 vdd clkn clk INVx2_ASAP7_75t_R

* dividers, N = 16
Vrst rss 0 pwl(0 {vdd} 0.7n {vdd} {0.7n+tedge} 0)
Rrst rss restart 1k
Rn0 logic n0 1k
Rn1 logic n1 1k
Xtspc clk rstdiv half halfb vdd 0 tspc
Xcount half ref restart n0 n1 div rstdiv vdd 0 counter

* PFD, pulse detector and pump at code 11, vctrl held through 10 ohm
Xpfd ref div rstdiv up upb dn dnb vdd 0 pfd
Vclr clrs 0 pwl(0 {vdd} 0.6n {vdd} {0.6n+tedge} 0)
Rclr clrs clr 1k
Rarm logic arm 1k
Rhold 0 hold 1k
Xpulse up dn arm hold clr upw dnw off vdd 0 pulsedet
Cupw upw 0 0.5f
Cdnw dnw 0 0.5f
Rpre 0 preset 1k
Ricp0 logic icp0 1k
Ricp1 logic icp1 1k
Ricp2 0 icp2 1k
Ricp3 logic icp3 1k
Xpump up upb dn dnb off preset icp0 icp1 icp2 icp3 vctrl vdd 0 pump
Vc vcs 0 {vc}
Rsense vcs vctrl 10
Xfilter vctrl 0 filter

* the other loop's load on the reference buffer, and the divided-clock mux on div
Rrst_b 0 restart_b 1k
Xcount_b 0 ref_b restart_b logic logic div_b rstdiv_b vdd 0 counter
Xpfd_b ref_b div_b rstdiv_b up_b upb_b dn_b dnb_b vdd 0 pfd
Rsel 0 sel 1k
Xdivmux div div_b sel clk_ctrl vdd 0 divmux
Xctrl 0 vdd clk_ctrl ctrl_n INVx2_ASAP7_75t_R

* The operating point at fast does not converge with the PFD outputs left free.
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}

.csparam vhalf={vdd/2}
.csparam compared=5
.csparam first_error=-4e-12
.csparam slip=2e-12
.options method=trap reltol=1e-3 rshunt=1e9

.control
set num_threads=1
* first divided edge against the reference with the clock unshifted
tran 1p 5.6n
let h = vhalf
meas tran tr when v(ref)=$&h rise=3
let t0 = tr - 0.5n
meas tran td when v(div)=$&h rise=1 td=$&t0
let shift = first_error - (td - tr) - slip
let stop = 5.6n + compared * 4n
set shift = $&shift
set stop = $&stop
set slip = $&slip
destroy all

* sweep: one comparison a reference period
alterparam tclk = $shift
alterparam tslip = $slip
reset
tran 1p $stop
let h = vhalf
let isense = (v(vcs) - v(vctrl)) / 10
let found = 0
let found_period = 0
let k = 3
while k < compared + 3
  meas tran tr when v(ref)=$&h rise=$&k
  let t0 = tr - 0.5n
  let t1 = tr + 0.5n
  let t2 = tr + 3.5n
  meas tran td when v(div)=$&h rise=1 td=$&t0
  meas tran tu when v(up)=$&h rise=1 td=$&t0
  meas tran tn when v(dn)=$&h rise=1 td=$&t0
  meas tran tuf when v(up)=$&h fall=1 td=$&t0
  meas tran tnf when v(dn)=$&h fall=1 td=$&t0
  meas tran qw integ isense from=$&t0 to=$&t1
  meas tran qp integ isense from=$&t0 to=$&t2
  let e = 1e12 * (td - tr)
  let q = -1e15 * qw
  let qper = -1e15 * qp
  let ref_up = 1e12 * (tu - tr)
  let div_dn = 1e12 * (tn - td)
  let fall = 1e12 * (tuf - tnf)
  let wup = 1e12 * (tuf - tu)
  let wdn = 1e12 * (tnf - tn)
  echo "error $&e ps: charge $&q fC in 1 ns, $&qper fC in the period; ref to up $&ref_up ps, div to dn $&div_dn ps, up $&wup ps, dn $&wdn ps"
  if k > 3
    if found = 0
      if q >= 0
        if q_last < 0
          let gain_ua = 1e3 * (q - q_last) / (e - e_last)
          let offset_ps = e_last - 1e3 * q_last / gain_ua
          let weight = (offset_ps - e_last) / (e - e_last)
          let rise_ps = ref_up_last - div_dn_last + weight * (ref_up - div_dn - ref_up_last + div_dn_last)
          let fall_ps = -fall_last - weight * (fall - fall_last)
          let pfd_ps = rise_ps + fall_ps
          let pump_ps = offset_ps - pfd_ps
          let found = 1
        end
      end
    end
    if found_period = 0
      if qper >= 0
        if qper_last < 0
          let offset_period_ps = e_last - qper_last * (e - e_last) / (qper - qper_last)
          let found_period = 1
        end
      end
    end
  end
  let e_last = e
  let q_last = q
  let qper_last = qper
  let ref_up_last = ref_up
  let div_dn_last = div_dn
  let fall_last = fall
  let k = k + 1
end
rusage totcputime
if found * found_period = 0
  echo "the charge does not cross zero between -4 and 4 ps"
  quit 1
end

* The PFD part is the difference of its two delays, rising from ref and div and falling on reset.
* The pump part is the rest: the extra UP width its switches need for zero charge.
echo "offset_ps = $&offset_ps"
echo "offset_period_ps = $&offset_period_ps"
echo "offset_pfd_ps = $&pfd_ps"
echo "offset_pump_ps = $&pump_ps"
echo "gain_ua = $&gain_ua"
.endc
.end
