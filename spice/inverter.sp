.subckt inverter a y vdd vss nfn=3 nfp=3
Nn y a vss vss nmos_rvt l=20n nfin={nfn}
Np y a vdd vdd pmos_rvt l=20n nfin={nfp}
.ends inverter
