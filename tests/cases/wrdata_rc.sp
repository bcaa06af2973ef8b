RC step written with wrdata for the read_table test
V1 a 0 PULSE(0 0.7 20p 20p 20p 100p 300p)
R1 a b 1k
C1 b 0 10f
.control
set wr_vecnames
set wr_singlescale
tran 20p 300p
wrdata wrdata_rc.txt v(a) v(b)
.endc
.end
