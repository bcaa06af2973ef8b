* tspc: true single-phase clock divide-by-2 with synchronous-release reset
.subckt tspc clk rst q qb vdd vss

* input stage, transparent while clk is low
Nna1 n1 state vss vss nmos_lvt l=20n nfin=2 ; 2 fins: n1 must settle inside half of a 200 ps period at slow
Npa1 a1 state vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: two pmos in series against the 2-fin pull-down
Npa2 n1 clk a1 vdd pmos_lvt l=20n nfin=3 ; 3 fins: matches Pa1

* precharge stage, evaluates on clk rising
* Pr cuts the precharge and Nr pulls n2 low while rst is high, so state sits at vdd with clk stopped.
Npr x2 rst vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: series with Pb2 in the precharge path
Npb2 n2 clk x2 vdd pmos_lvt l=20n nfin=3 ; 3 fins: precharge n2 within the low phase
Nnb1 n2 n1 b2 vss nmos_lvt l=20n nfin=3 ; 3 fins: n2 must fall before the state stage acts on it
Nnb2 b2 clk vss vss nmos_lvt l=20n nfin=3 ; 3 fins: as Nb1
Nnr n2 rst vss vss nmos_lvt l=20n nfin=2 ; 2 fins: reset only

* state stage
Npc1 state n2 vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: drives the feedback and both output buffers
Nnc1 state clk c2 vss nmos_lvt l=20n nfin=3 ; 3 fins: balances the rising edge of state
Nnc2 c2 n2 vss vss nmos_lvt l=20n nfin=3 ; 3 fins: as Nc1

* outputs
Nnq q state vss vss nmos_lvt l=20n nfin=3 ; 3 fins: drives the counter clock and wire
Npq q state vdd vdd pmos_lvt l=20n nfin=4 ; 4 fins: pmos mobility about 3/4 of the nmos
Nnqb qb q vss vss nmos_lvt l=20n nfin=2 ; 2 fins: qb is a spare load
Npqb qb q vdd vdd pmos_lvt l=20n nfin=3 ; 3 fins: as Nqb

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
