* tspc: TSPC divide-by-2 with hold input
.subckt tspc clk rst q qb vdd vss

* input stage, open while clk is low
Nin_n n1 state vss vss nmos_lvt l=20n nfin=2 ; 2 fins: n1 settles well inside 100 ps at slow
Nin_p a1 state vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: two pmos in series against the 2-fin nmos
Nin_pc n1 clk a1 vdd pmos_lvt l=20n nfin=3 ; 3 fins: as Nin_p

* precharge stage, evaluates on clk rising
* While rst is high Npre_rst cuts the precharge and Npre_nrst pulls n2 low, so
* state is held at vdd (q low) even with clk stopped in either phase.
Npre_rst x2 rst vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: in series with Npre_p
Npre_p n2 clk x2 vdd pmos_lvt l=20n nfin=3 ; 3 fins: n2 precharged within the low phase
Npre_n n2 n1 b2 vss nmos_lvt l=20n nfin=3 ; 3 fins: n2 falls before the state stage acts on it
Npre_nc b2 clk vss vss nmos_lvt l=20n nfin=3 ; 3 fins: as Npre_n
Npre_nrst n2 rst vss vss nmos_lvt l=20n nfin=2 ; 2 fins: reset only

* state stage
Nst_p state n2 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: drives the feedback and the q inverter
Nst_nc state clk c2 vss nmos_lvt l=20n nfin=3 ; 3 fins: state falls as fast as it rises
Nst_n c2 n2 vss vss nmos_lvt l=20n nfin=3 ; 3 fins: as Nst_nc

* outputs
Nq_n q state vss vss nmos_lvt l=20n nfin=3 ; 3 fins: q clocks the counter
Nq_p q state vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: equal edges against the 3-fin nmos
Nqb_n qb q vss vss nmos_lvt l=20n nfin=2 ; 2 fins: qb has no load in the loop
Nqb_p qb q vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: as Nqb_n

Cw_n1 n1 vss {cwire*wire_scale}
Cw_a1 a1 vss {cwire*wire_scale}
Cw_x2 x2 vss {cwire*wire_scale}
Cw_n2 n2 vss {cwire*wire_scale}
Cw_b2 b2 vss {cwire*wire_scale}
Cw_c2 c2 vss {cwire*wire_scale}
Cw_state state vss {cwire*wire_scale}
Cw_q q vss {cwire*wire_scale}
Cw_qb qb vss {cwire*wire_scale}
.ends
