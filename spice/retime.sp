.subckt retime ckvco ckmod ckmod_last ckdiv vdd vss

* modulus pulse, inverted so that the flop output is a clean high pulse
Ndn din ckmod vss vss nmos_rvt l=20n nfin=2 $ keeps the data path short
Ndp din ckmod vdd vdd pmos_rvt l=20n nfin=2 $ keeps the data path short

* tspc flop on ckvco
Nfa fx din vss vss nmos_rvt l=20n nfin=2 $ input stage
Nfb fu din vdd vdd pmos_rvt l=20n nfin=2 $ input stage
Nfc fx ckvco fu vdd pmos_rvt l=20n nfin=2 $ input stage
Nfd fy ckvco vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a period
Nfe fy fx fm vss nmos_rvt l=20n nfin=2 $ evaluate
Nff fm ckvco vss vss nmos_rvt l=20n nfin=2 $ evaluate
Nfg set fy vdd vdd pmos_rvt l=20n nfin=2 $ output rise sets the retimed edge
Nfh set ckvco fo vss nmos_rvt l=20n nfin=2 $ output fall
Nfi fo fy vss vss nmos_rvt l=20n nfin=2 $ output fall

* stretcher, set by the retimed pulse and cleared by ckmod_last
Nsa holdb set vss vss nmos_rvt l=20n nfin=2 $ overpowers the keeper
Nsb hold ckmod_last vss vss nmos_rvt l=20n nfin=2 $ overpowers the keeper
Nsc hold holdb vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nsd hold holdb vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Nse holdb hold vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nsf holdb hold vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper

* output driver
Noa ckdiv holdb vss vss nmos_rvt l=20n nfin=3 $ drives the delay line input
Nob ckdiv holdb vdd vdd pmos_rvt l=20n nfin=3 $ drives the delay line input

* wire loads
cw_din din vss {0.15f*wire}
cw_fx fx vss {0.15f*wire}
cw_fu fu vss {0.15f*wire}
cw_fy fy vss {0.15f*wire}
cw_fm fm vss {0.15f*wire}
cw_fo fo vss {0.15f*wire}
cw_set set vss {0.15f*wire}
cw_hold hold vss {0.15f*wire}
cw_holdb holdb vss {0.15f*wire}
.ends retime
