* delayline: eight ring stages on the ring bias, one period of delay
.subckt delayline inp inn outp outn vbn vbp band0 band1 band2 band3 vdd vss

* Eight inversions make an even count, so the output is taken straight, not crossed.
Xs1 inp inn d1p d1n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs2 d1p d1n d2p d2n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs3 d2p d2n d3p d3n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs4 d3p d3n d4p d4n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs5 d4p d4n d5p d5n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs6 d5p d5n d6p d6n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs7 d6p d6n d7p d7n vbn vbp band0 band1 band2 band3 vdd vss delaycell
Xs8 d7p d7n outp outn vbn vbp band0 band1 band2 band3 vdd vss delaycell

* strike-sensor gate loads
* The ring nodes each carry a strike sensor input, so every inner node here gets the same gates to
* keep the line's stage delay equal to the ring's.
Nlp_d1p vdd d1p vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d1p vss d1p vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0
Nlp_d1n vdd d1n vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d1n vss d1n vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0
Nlp_d2p vdd d2p vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d2p vss d2p vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0
Nlp_d2n vdd d2n vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d2n vss d2n vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0
Nlp_d3p vdd d3p vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d3p vss d3p vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0
Nlp_d3n vdd d3n vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d3n vss d3n vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0
Nlp_d4p vdd d4p vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d4p vss d4p vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0
Nlp_d4n vdd d4n vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d4n vss d4n vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0
Nlp_d5p vdd d5p vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d5p vss d5p vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0
Nlp_d5n vdd d5n vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d5n vss d5n vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0
Nlp_d6p vdd d6p vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d6p vss d6p vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0
Nlp_d6n vdd d6n vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d6n vss d6n vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0
Nlp_d7p vdd d7p vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d7p vss d7p vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0
Nlp_d7n vdd d7n vdd vdd pmos_slvt l=20n nfin=2 ; gate load as strike Npa0
Nln_d7n vss d7n vss vss nmos_rvt l=20n nfin=1 ; gate load as strike Nna0

* the d1p..d7n wire loads sit in the driving delaycells
.ends delayline
