.subckt pfd_flop ck rst y q vdd vss

* master, set while ck is low
Nmck m ck ma vss nmos_rvt l=20n nfin=1 $ holds m low from reset until ck falls
Nmkeep ma mb vss vss nmos_rvt l=20n nfin=1 $ as nmck
Nmrst m rst vss vss nmos_rvt l=20n nfin=2 $ clears m within the reset pulse
Npmck mp ck vdd vdd pmos_rvt l=20n nfin=1 $ sets m while ck is low, not timed
Npmkeep mp mb vdd vdd pmos_rvt l=20n nfin=1 $ as npmck
Npmrst m rst mp vdd pmos_rvt l=20n nfin=2 $ series with the set devices
Nmb mb m vss vss nmos_rvt l=20n nfin=1 $ keeper inverter
Npmb mb m vdd vdd pmos_rvt l=20n nfin=1 $ keeper inverter

* slave, y falls on the rising ck and rises once q is cleared
Nsck y ck sa vss nmos_rvt l=20n nfin=4 $ sets the pulse, sized for the output load on y
Nsm sa m vss vss nmos_rvt l=20n nfin=4 $ series with nsck
Nsq y q vss vss nmos_rvt l=20n nfin=1 $ holds y low through the pulse
Npsck sp ck vdd vdd pmos_rvt l=20n nfin=4 $ matches npsm
Npsm sp m vdd vdd pmos_rvt l=20n nfin=4 $ ends the pulse with npsq once m is cleared
Npsq y q sp vdd pmos_rvt l=20n nfin=4 $ ends the pulse
Nqrst q rst vss vss nmos_rvt l=20n nfin=3 $ clears q at the start of reset
Nqy q y vss vss nmos_rvt l=20n nfin=1 $ holds q low between pulses
Npqrst qp rst vdd vdd pmos_rvt l=20n nfin=4 $ series pull-up, q must reach the rail before reset
Npqy q y qp vdd pmos_rvt l=20n nfin=4 $ as npqrst

cw_m m vss {0.15f*wire}
cw_mb mb vss {0.15f*wire}
cw_ma ma vss {0.15f*wire}
cw_mp mp vss {0.15f*wire}
cw_sa sa vss {0.15f*wire}
cw_sp sp vss {0.15f*wire}
cw_qp qp vss {0.15f*wire}
.ends pfd_flop
