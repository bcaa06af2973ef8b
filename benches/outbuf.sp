* outbuf: edges and duty into the tile clock load at 4 GHz
.param fclk=4g
.param tclk={1/fclk}

* mux output stand-in, a kit inverter behind a 20 ps source
Vin insrc 0 PULSE(0 {vdd} 0.1n 20p 20p {0.5*tclk-20p} {tclk})
Xmux 0 vdd insrc in INVx2_ASAP7_75t_R
Vdd vdd 0 {vdd}

Xbuf in out vdd 0 outbuf
* tile clock load from the specification, not a corner-scaled part
Cload out 0 50f

.options method=trap
.tran 1p 3n 0 2p

.control
run
let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
let vhalf = 0.5*v(vdd)[0]
meas tran rise_s trig v(out) val=$&vlow rise=8 targ v(out) val=$&vhigh rise=8
meas tran fall_s trig v(out) val=$&vhigh fall=8 targ v(out) val=$&vlow fall=8
meas tran up_s when v(out)=$&vhalf rise=8
meas tran down_s when v(out)=$&vhalf fall=8
meas tran next_s when v(out)=$&vhalf rise=9

* the falling edge may come first in the window, so take the one after the rising edge
if down_s < up_s
  meas tran down_s when v(out)=$&vhalf fall=9
end
let rise_ps = rise_s*1e12
let fall_ps = fall_s*1e12
let duty_pct = 100*(down_s - up_s)/(next_s - up_s)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
.endc
.end
