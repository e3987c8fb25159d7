.subckt nand2 a b y vdd vss nfn=2 nfp=2
Nna y a mid vss nmos_rvt l=20n nfin={nfn}
Nnb mid b vss vss nmos_rvt l=20n nfin={nfn}
Npa y a vdd vdd pmos_rvt l=20n nfin={nfp}
Npb y b vdd vdd pmos_rvt l=20n nfin={nfp}
cw_mid mid vss {0.15f*wire}
.ends nand2
