.subckt prescaler ckvco ckpre vdd vss

* first toggle, on ckvco
Naa ax t1 vss vss nmos_rvt l=20n nfin=2 $ input stage
Nab au t1 vdd vdd pmos_rvt l=20n nfin=2 $ input stage
Nac ax ckvco au vdd pmos_rvt l=20n nfin=2 $ input stage
Nad ay ckvco vdd vdd pmos_rvt l=20n nfin=2 $ precharge within half a period
Nae ay ax am vss nmos_rvt l=20n nfin=2 $ evaluate
Naf am ckvco vss vss nmos_rvt l=20n nfin=2 $ evaluate
Nag t1 ay vdd vdd pmos_rvt l=20n nfin=2 $ drives the second clock
Nah t1 ckvco ao vss nmos_rvt l=20n nfin=2 $ drives the second clock
Nai ao ay vss vss nmos_rvt l=20n nfin=2 $ drives the second clock
Naj t1b t1 vss vss nmos_rvt l=20n nfin=1 $ keeper loop
Nak t1b t1 vdd vdd pmos_rvt l=20n nfin=1 $ keeper loop
Nal t1 t1b vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nam t1 t1b vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper

* second toggle
Nba bx t2 vss vss nmos_rvt l=20n nfin=1 $ half rate
Nbb bu t2 vdd vdd pmos_rvt l=20n nfin=1 $ half rate
Nbc bx t1 bu vdd pmos_rvt l=20n nfin=1 $ half rate
Nbd by t1 vdd vdd pmos_rvt l=20n nfin=1 $ half rate
Nbe by bx bm vss nmos_rvt l=20n nfin=1 $ half rate
Nbf bm t1 vss vss nmos_rvt l=20n nfin=1 $ half rate
Nbg t2 by vdd vdd pmos_rvt l=20n nfin=1 $ half rate
Nbh t2 t1 bo vss nmos_rvt l=20n nfin=1 $ half rate
Nbi bo by vss vss nmos_rvt l=20n nfin=1 $ half rate
Nbj t2b t2 vss vss nmos_rvt l=20n nfin=1 $ keeper loop
Nbk t2b t2 vdd vdd pmos_rvt l=20n nfin=1 $ keeper loop
Nbl t2 t2b vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Nbm t2 t2b vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper

* third toggle
Nca cx t3 vss vss nmos_rvt l=20n nfin=1 $ quarter rate
Ncb cu t3 vdd vdd pmos_rvt l=20n nfin=1 $ quarter rate
Ncc cx t2 cu vdd pmos_rvt l=20n nfin=1 $ quarter rate
Ncd cy t2 vdd vdd pmos_rvt l=20n nfin=1 $ quarter rate
Nce cy cx cm vss nmos_rvt l=20n nfin=1 $ quarter rate
Ncf cm t2 vss vss nmos_rvt l=20n nfin=1 $ quarter rate
Ncg t3 cy vdd vdd pmos_rvt l=20n nfin=1 $ quarter rate
Nch t3 t2 co vss nmos_rvt l=20n nfin=1 $ quarter rate
Nci co cy vss vss nmos_rvt l=20n nfin=1 $ quarter rate

* output buffer for a flop clock pin and its route
Nda t3b t3 vss vss nmos_rvt l=20n nfin=1 $ light load on the dynamic node
Ndb t3b t3 vdd vdd pmos_rvt l=20n nfin=1 $ light load on the dynamic node
Nde t3 t3b vss vss nmos_rvt l=80n nfin=1 $ weak keeper
Ndf t3 t3b vdd vdd pmos_rvt l=80n nfin=1 $ weak keeper
Ndc ckpre t3b vss vss nmos_rvt l=20n nfin=2 $ drives the clock pin
Ndd ckpre t3b vdd vdd pmos_rvt l=20n nfin=2 $ drives the clock pin

* wire loads
cw_ax ax vss {0.15f*wire}
cw_au au vss {0.15f*wire}
cw_ay ay vss {0.15f*wire}
cw_am am vss {0.15f*wire}
cw_ao ao vss {0.15f*wire}
cw_t1 t1 vss {0.15f*wire}
cw_bx bx vss {0.15f*wire}
cw_bu bu vss {0.15f*wire}
cw_by by vss {0.15f*wire}
cw_bm bm vss {0.15f*wire}
cw_bo bo vss {0.15f*wire}
cw_t2 t2 vss {0.15f*wire}
cw_cx cx vss {0.15f*wire}
cw_cu cu vss {0.15f*wire}
cw_cy cy vss {0.15f*wire}
cw_cm cm vss {0.15f*wire}
cw_co co vss {0.15f*wire}
cw_t3 t3 vss {0.15f*wire}
cw_t1b t1b vss {0.15f*wire}
cw_t2b t2b vss {0.15f*wire}
cw_t3b t3b vss {0.15f*wire}
.ends prescaler
