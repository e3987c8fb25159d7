.subckt bias pd ib_cp ib_dcdl ib_vco vmid vdd vss
xbufpd pd pdi vdd vss buffer
xinvpd pdi pdn vdd vss inverter

* beta multiplier
* slvt pmos and lvt nmos keep the two stacked gates under 0.665 V
Nnp1 vbn vbp vdd vdd pmos_slvt l=40n nfin=4 $ 10 uA core branch, long for mirror accuracy
Nnn1 vbn vbn vss vss nmos_lvt l=40n nfin=2 $ unit side of the 1:8 pair
Nnp2 vbp vbp vdd vdd pmos_slvt l=40n nfin=4 $ matches nnp1
Nnn2 vbp vbn nr vss nmos_lvt l=40n nfin=16 $ eight units, sets i x r
rbeta nr vss {11k*rscale}

* start-up
* su sits high while vbn is low and pulls vbp down until the core conducts
Nsup su vbn vdd vdd pmos_rvt l=80n nfin=1 $ weak pull-up, loses to nsun once vbn rises
Nsun su vbn vss vss nmos_lvt l=20n nfin=4 $ strong pull-down keeps su near 0 in operation
Nsuoff su pdi vss vss nmos_rvt l=20n nfin=1 $ no start-up kick while powered down
Nst vbp su vss vss nmos_rvt l=20n nfin=1 $ kick device, off in operation

* power down
Npdn vbn pdi vss vss nmos_rvt l=20n nfin=2 $ overrides nnp1
Npdp vbp pdn vdd vdd pmos_rvt l=20n nfin=2 $ overrides the start-up device

* current outputs
Nocp ib_cp vbp vdd vdd pmos_slvt l=40n nfin=4 $ 1:1 copy of the core, 10 uA
Nodcdl ib_dcdl vbp vdd vdd pmos_slvt l=40n nfin=4 $ 1:1 copy of the core, 10 uA
Novco ib_vco vbp vdd vdd pmos_slvt l=40n nfin=4 $ 1:1 copy of the core, 10 uA

* vmid reference
* vmid copies the gate voltage of nd2, which stays near 0.31 V over the corners
Nref vg vbp vdd vdd pmos_slvt l=40n nfin=4 $ 10 uA into the stack
Nd1 vg vg vr vss nmos_slvt l=20n nfin=8 $ replica of nm1, same current density
Nd2 vr vr vss vss nmos_lvt l=20n nfin=3 $ sets vmid, 3.3 uA a fin

* vmid follower
* nm1 carries a fixed current, so the preset load current is supplied by nm2
Ni1 d1 vbp vdd vdd pmos_slvt l=40n nfin=4 $ 10 uA, equal to nref
Nm1 d1 vg vmid vss nmos_slvt l=20n nfin=8 $ follower, matches nd1
Nm2 vmid d1 vdd vdd pmos_slvt l=20n nfin=32 $ sources about 100 uA into the discharged filter
Nsk vmid vbn vss vss nmos_lvt l=40n nfin=8 $ 40 uA, also sinks when vctrl is above vmid

cw_pdi pdi vss {0.15f*wire}
cw_pdn pdn vss {0.15f*wire}
cw_vbn vbn vss {0.15f*wire}
cw_vbp vbp vss {0.15f*wire}
cw_nr nr vss {0.15f*wire}
cw_su su vss {0.15f*wire}
cw_vg vg vss {0.15f*wire}
cw_vr vr vss {0.15f*wire}
cw_d1 d1 vss {0.15f*wire}
.ends bias
