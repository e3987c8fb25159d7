.subckt bbpd_flop ck d qn vdd vss

* clock phases
Ncknn ckn ck vss vss nmos_rvt l=20n nfin=1 $ one small gate on the clock pin
Ncknp ckn ck vdd vdd pmos_rvt l=20n nfin=1 $ one small gate on the clock pin
Nckpn ckp ckn vss vss nmos_rvt l=20n nfin=2 $ drives four gates
Nckpp ckp ckn vdd vdd pmos_rvt l=20n nfin=2 $ drives four gates

* master, open while ck is low
Nmtn m ckn d vss nmos_rvt l=20n nfin=1 $ light load on the data pin
Nmtp m ckp d vdd pmos_rvt l=20n nfin=1 $ light load on the data pin
Nmin mb m vss vss nmos_rvt l=20n nfin=1 $ drives the slave
Nmip mb m vdd vdd pmos_rvt l=20n nfin=1 $ drives the slave
Nmkn mk mb vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nmkp mk mb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nmgn m ckp mk vss nmos_rvt l=20n nfin=1 $ keeper gate, minimum
Nmgp m ckn mk vdd pmos_rvt l=20n nfin=1 $ keeper gate, minimum

* slave, open while ck is high
Nstn s ckp mb vss nmos_rvt l=20n nfin=1 $ minimum
Nstp s ckn mb vdd pmos_rvt l=20n nfin=1 $ minimum
Nsin sb s vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsip sb s vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nskn sk sb vss vss nmos_rvt l=20n nfin=1 $ keeper, minimum
Nskp sk sb vdd vdd pmos_rvt l=20n nfin=1 $ keeper, minimum
Nsgn s ckn sk vss nmos_rvt l=20n nfin=1 $ keeper gate, minimum
Nsgp s ckp sk vdd pmos_rvt l=20n nfin=1 $ keeper gate, minimum

* output
Noutn qn sb vss vss nmos_rvt l=20n nfin=2 $ drives one gate and the wire
Noutp qn sb vdd vdd pmos_rvt l=20n nfin=2 $ drives one gate and the wire

cw_ckn ckn vss {0.15f*wire}
cw_ckp ckp vss {0.15f*wire}
cw_m m vss {0.15f*wire}
cw_mb mb vss {0.15f*wire}
cw_mk mk vss {0.15f*wire}
cw_s s vss {0.15f*wire}
cw_sb sb vss {0.15f*wire}
cw_sk sk vss {0.15f*wire}
.ends bbpd_flop
