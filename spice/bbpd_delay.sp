.subckt bbpd_delay a y vdd vss
N1n d1 a vss vss nmos_rvt l=20n nfin=1 $ one small gate on the clock net
N1p d1 a vdd vdd pmos_rvt l=20n nfin=1 $ one small gate on the clock net
N2n d2 d1 vss vss nmos_rvt l=80n nfin=1 $ long channel sets the delay
N2p d2 d1 vdd vdd pmos_rvt l=80n nfin=1 $ long channel sets the delay
N3n d3 d2 vss vss nmos_rvt l=80n nfin=1 $ long channel sets the delay
N3p d3 d2 vdd vdd pmos_rvt l=80n nfin=1 $ long channel sets the delay
N4n d4 d3 vss vss nmos_rvt l=80n nfin=1 $ long channel sets the delay
N4p d4 d3 vdd vdd pmos_rvt l=80n nfin=1 $ long channel sets the delay
N5n d5 d4 vss vss nmos_rvt l=80n nfin=1 $ long channel sets the delay
N5p d5 d4 vdd vdd pmos_rvt l=80n nfin=1 $ long channel sets the delay
N6n y d5 vss vss nmos_rvt l=20n nfin=1 $ drives one flop clock pin
N6p y d5 vdd vdd pmos_rvt l=20n nfin=1 $ drives one flop clock pin
cw_d1 d1 vss {0.15f*wire}
cw_d2 d2 vss {0.15f*wire}
cw_d3 d3 vss {0.15f*wire}
cw_d4 d4 vss {0.15f*wire}
cw_d5 d5 vss {0.15f*wire}
.ends bbpd_delay
