* a logic output's entry into a block: a light first stage for the bridge, a 3x second stage
.subckt buffer a y vdd vss
Nn1 an a vss vss nmos_rvt l=20n nfin=2
Np1 an a vdd vdd pmos_rvt l=20n nfin=2
Nn2 y an vss vss nmos_rvt l=20n nfin=6
Np2 y an vdd vdd pmos_rvt l=20n nfin=6
cw_an an vss {0.15f*wire}
.ends buffer
