* a logic output's entry into a block: a light first stage for the bridge, a 3x second stage
* where the net is heavy. a light net takes out=2, because the 6-fin stage switched a gate or two and
* 0.15 fF in well under a picosecond, which stopped the delay line's decks at ff with a time step too small
.subckt buffer a y vdd vss out=6
Nn1 an a vss vss nmos_rvt l=20n nfin=2
Np1 an a vdd vdd pmos_rvt l=20n nfin=2
Nn2 y an vss vss nmos_rvt l=20n nfin={out}
Np2 y an vdd vdd pmos_rvt l=20n nfin={out}
cw_an an vss {0.15f*wire}
.ends buffer
