.subckt nor2 a b y vdd vss nfn=2 nfp=2
Npa mid a vdd vdd pmos_rvt l=20n nfin={nfp}
Npb y b mid vdd pmos_rvt l=20n nfin={nfp}
Nna y a vss vss nmos_rvt l=20n nfin={nfn}
Nnb y b vss vss nmos_rvt l=20n nfin={nfn}
cw_mid mid vss {0.15f*wire}
.ends nor2
