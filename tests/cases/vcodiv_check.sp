vcodiv against f = f0 + kvco*(vctrl - v0), two vctrl steps into inverter loads
.include $PDK/models/ngspice/7nm_TT.pm
.include $ROOT/benches/behavioural/vcodiv.sp
Vdd vdd 0 0.7
Vc vctrlsrc 0 PWL(0 0.40 15n 0.40 15.02n 0.50)
Rc vctrlsrc vctrl 1k
Cc vctrl 0 10f
Xvco vctrl clk div vdd 0 vcodiv f0=3e9 kvco=2e9 v0=0.45 n=12

* inverter loads
Nn1 clkb clk 0 0 nmos_rvt l=20n nfin=3
Np1 clkb clk vdd vdd pmos_rvt l=20n nfin=3
Nn2 divb div 0 0 nmos_rvt l=20n nfin=3
Np2 divb div vdd vdd pmos_rvt l=20n nfin=3
Cl1 clkb 0 1f
Cl2 divb 0 1f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=trap
tran 1p 30n
wrdata vcodiv.txt v(clk) v(div) v(clkb)
.endc
.end
