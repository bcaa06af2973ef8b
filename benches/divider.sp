* divider: tspc and counter from ring clock and reference, every N code
.param fclk=2.5g code0=0 code1=0
.param tclk={1/fclk}

* ring clock, reference and controls through kit inverters, so each is inverted here
Vclk clksrc 0 PULSE(0 {vdd} 0.11n 20p 20p {0.5*tclk-20p} {tclk})
Xclk 0 vdd clksrc clk INVx2_ASAP7_75t_R
Vref refsrc 0 PULSE({vdd} 0 0.5n 20p 20p 1.98n 4n)
Xref 0 vdd refsrc ref INVx2_ASAP7_75t_R
Vrestart restartsrc 0 PWL(0 0 2.5n 0 2.52n {vdd})
Xrestart 0 vdd restartsrc restart INVx2_ASAP7_75t_R
Vn0 n0src 0 {vdd*(1-code0)}
Xn0 0 vdd n0src n0 INVx2_ASAP7_75t_R
Vn1 n1src 0 {vdd*(1-code1)}
Xn1 0 vdd n1src n1 INVx2_ASAP7_75t_R
Vdd vdd 0 {vdd}

* dividers as wired in the loop
Xtspc clk rstdiv half halfb vdd 0 tspc
Xcount half ref restart n0 n1 div rstdiv vdd 0 counter

* loads on div and rstdiv, with divmux selecting this loop
Xpfd ref div rstdiv up upb dn dnb vdd 0 pfd
Xdivmux div 0 0 clkctrl vdd 0 divmux

* The operating point fails at fast without rshunt, because the OSDI devices get
* no gmin and the flop stacks float at -40 C. A 1 Gohm shunt is slow against
* every node here. The 2 ps step cap keeps the kit inverters from stalling at fast.
.options method=trap rshunt=1e9

* N = 10 at 1.5 GHz for leakage in the dynamic nodes, every N at its own top
* frequency (N x 250 MHz, locked to ref), every N at 4.2 GHz, then N = 10 and
* 16 at 5 and 6 GHz for the limit. The counter must count 2.6 GHz at slow, the
* top band's half frequency with 20 % margin, which is 5.2 GHz here.
.control
set wr_vecnames
set wr_singlescale
compose nlist values 10 10 12 14 16 10 12 14 16 10 16 10 16
compose flist values 1.5 2.5 3.0 3.5 4.0 4.2 4.2 4.2 4.2 5.0 5.0 6.0 6.0
let count = length(nlist)
let index = 0
while index < count
  let nn = nlist[index]
  let ff = flist[index]*1e9
  let bits = nn/2 - 5
  let b1 = floor(bits/2)
  let b0 = bits - 2*b1
  alterparam fclk = $&ff
  alterparam code0 = $&b0
  alterparam code1 = $&b1
  reset
  let tstop = 4.5e-9 + (4*nn + 4)/ff
  tran 1p $&tstop 0 2p
  let mhz = flist[index]*1000
  set datafile = divider_{$&nn}_{$&mhz}.txt
  wrdata $datafile v(clk) v(ref) v(half) v(div) v(rstdiv)
  let index = index + 1
end
.endc
.end
