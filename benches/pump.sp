* pump: current by code, UP/DN mismatch over vctrl, preset level, hold leakage
.param code=15 vc=0.35 rsense=10 poff=0 ppre=0 pulses=1 uphold=0
.param tedge=20p

Vdd vdd 0 {vdd}

* switch requests through kit inverters, 20 ps edges
* both on 6.0 to 6.5 ns, UP alone 8.0 to 9.0 ns; uphold holds UP on in the operating point
Vup_s up_s 0 pwl(0 {vdd*(1-uphold)} 6n {vdd} {6n+tedge} {vdd*(1-pulses)} 6.5n {vdd*(1-pulses)} {6.5n+tedge} {vdd} 8n {vdd} {8n+tedge} {vdd*(1-pulses)} 9n {vdd*(1-pulses)} {9n+tedge} {vdd})
Vupb_s upb_s 0 pwl(0 {vdd*uphold} 6n 0 {6n+tedge} {vdd*pulses} 6.5n {vdd*pulses} {6.5n+tedge} 0 8n 0 {8n+tedge} {vdd*pulses} 9n {vdd*pulses} {9n+tedge} 0)
Vdn_s dn_s 0 pwl(0 {vdd} 6n {vdd} {6n+tedge} {vdd*(1-pulses)} 6.5n {vdd*(1-pulses)} {6.5n+tedge} {vdd})
Vdnb_s dnb_s 0 pwl(0 0 6n 0 {6n+tedge} {vdd*pulses} 6.5n {vdd*pulses} {6.5n+tedge} 0)
Xiup 0 vdd up_s up INVx2_ASAP7_75t_R
Xiupb 0 vdd upb_s upb INVx2_ASAP7_75t_R
Xidn 0 vdd dn_s dn INVx2_ASAP7_75t_R
Xidnb 0 vdd dnb_s dnb INVx2_ASAP7_75t_R

* controls through 1 kohm; off and preset step at 0.5 ns because the cold operating point with off high does not converge
Voff off_s 0 pwl(0 0 0.5n 0 {0.5n+tedge} {poff*vdd})
Roff off_s off 1k
Vpre pre_s 0 pwl(0 0 0.5n 0 {0.5n+tedge} {ppre*vdd})
Rpre pre_s preset 1k
Vi0 i0_s 0 {vdd*(code%2)}
Vi1 i1_s 0 {vdd*(floor(code/2)%2)}
Vi2 i2_s 0 {vdd*(floor(code/4)%2)}
Vi3 i3_s 0 {vdd*(floor(code/8)%2)}
Ri0 i0_s icp0 1k
Ri1 i1_s icp1 1k
Ri2 i2_s icp2 1k
Ri3 i3_s icp3 1k

* vctrl held through a sense resistor, filter as the real load
Vc vcs 0 {vc}
Rsense vcs vctrl {rsense}
Xdut up upb dn dnb off preset icp0 icp1 icp2 icp3 vctrl vdd 0 pump
Xfilter vctrl 0 filter

.options method=trap
* The source and sink stacks leave nodes that only leakage sets at fast (-40 C), where the operating
* point fails without a DC path; 1 Gohm loads no node within a run.
.options rshunt=1e9
.tran 2p 9.2n

.control
set num_threads=1

* UP current of every code over vctrl, from operating points with UP held on
alterparam uphold = 1
let droop_max = 0
let previous = 0
let code = 0
while code < 16
  alterparam code = $&code
  reset
  dc vc 0.25 0.5 0.025
  let iup = (v(vcs) - v(vctrl)) / 10
  let iup_ua = -1e6 * iup
  let mean_ua = mean(iup_ua)
  let droop = 100 * (vecmax(iup_ua) - vecmin(iup_ua)) / mean_ua
  echo "code $&code: Iup from vctrl 0.25 to 0.5 V in uA"
  print iup_ua
  if droop > droop_max
    let droop_max = droop
  end
  if code = 0
    echo "unit_ua = $&mean_ua"
  end
  let previous = mean_ua
  let code = code + 1
  destroy all
end
echo "icp15_ua = $&previous"
echo "icp_spread_max_pct = $&droop_max"
alterparam uphold = 0

let worst = 0
let icp_min = 1
let icp_max = 0
foreach code 0 7 15
  alterparam code = $code
  foreach vc 0.25 0.30 0.35 0.40 0.45 0.50
    alterparam vc = $vc
    reset
    run
    let isense = (v(vcs) - v(vctrl)) / 10
    meas tran iboth avg isense from=6.15n to=6.5n
    meas tran iup avg isense from=8.3n to=9.0n
    let mis = 100 * abs(iboth) / abs(iup)
    echo "code $code vctrl $vc: Iup $&iup A, UP and DN together $&iboth A, mismatch $&mis %"
    if mis > worst
      let worst = mis
    end
    if abs(iup) < icp_min
      let icp_min = abs(iup)
    end
    if abs(iup) > icp_max
      let icp_max = abs(iup)
    end
    destroy all
  end
end
let icp_min_ua = icp_min * 1e6
let icp_max_ua = icp_max * 1e6
echo "icp_min_ua = $&icp_min_ua"
echo "icp_max_ua = $&icp_max_ua"
echo "mismatch_max_pct = $&worst"

* hold: current into vctrl with off high; gear, because trap leaves a step-to-step ringing in a source current
option method=gear
alterparam code = 15
alterparam poff = 1
alterparam vc = 0.25
reset
tran 10p 4n
meas tran ileak avg i(vc) from=2n to=4n
set leak_low = $&ileak
destroy all
alterparam vc = 0.5
reset
tran 10p 4n
meas tran ileak avg i(vc) from=2n to=4n
let leak_na = 1e9 * max(abs(ileak), abs($leak_low))
echo "leak_na = $&leak_na"
destroy all

* preset with vctrl left to the pump and filter, no switch requests
alterparam poff = 0
alterparam ppre = 1
alterparam rsense = 1e12
alterparam pulses = 0
reset
tran 0.1n 1u
let preset_v = v(vctrl)[length(vctrl)-1]
echo "preset_v = $&preset_v"
.endc
.end
