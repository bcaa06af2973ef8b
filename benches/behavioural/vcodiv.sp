* behavioural oscillator and divider for quick loop checks
.subckt vcodiv vctrl clk div vdd vss f0=3e9 kvco=2e9 v0=0.45 n=12 sharpness=5 fmin=0.5e9

* phase integrator
* The node holds the phase in cycles on 1 nF, so the charging current in amperes is 1e-9 times the
* frequency in hertz. The current is off at time zero so that the operating point starts the phase
* at zero through the leak, which then costs under 1e-8 of the frequency over a microsecond.
* The frequency is floored at fmin to keep a far-off vctrl from running the phase backwards.
Cphase phase vss 1n
Rleak phase vss 1e12
Bphase vss phase I = (time > 0) * 1e-9 * max({f0} + {kvco} * (v(vctrl, vss) - {v0}), {fmin})

* clock and divided clock
* The divider's sharpness is scaled by n, so both outputs have the same edge time and div rises
* with every n-th clk edge, as after a real counter.
Bclk clk vss V = 0.5 * v(vdd, vss) * (1 + tanh({sharpness} * sin(2 * pi * v(phase, vss))))
Bdiv div vss V = 0.5 * v(vdd, vss) * (1 + tanh({sharpness} * {n} * sin(2 * pi * v(phase, vss) / {n})))
.ends
