.subckt outbuf ckvco clkout vdd vss

* taper of about 2.5 a stage into 20 fF
Nstage1_p stage1 ckvco vdd vdd pmos_lvt l=20n nfin=2 $ light load on ckvco
Nstage1_n stage1 ckvco vss vss nmos_lvt l=20n nfin=2 $ light load on ckvco
Nstage2_p stage2 stage1 vdd vdd pmos_lvt l=20n nfin=6 $ fanout 3
Nstage2_n stage2 stage1 vss vss nmos_lvt l=20n nfin=5 $ fanout 3
Nstage3_p stage3 stage2 vdd vdd pmos_lvt l=20n nfin=14 $ fanout 2.5
Nstage3_n stage3 stage2 vss vss nmos_lvt l=20n nfin=12 $ fanout 2.5
Nstage4_p clkout stage3 vdd vdd pmos_lvt l=20n nfin=36 $ 14 ps edges into 20 fF at ss
Nstage4_n clkout stage3 vss vss nmos_lvt l=20n nfin=30 $ 14 ps edges into 20 fF at ss

* wire loads
cw_stage1 stage1 vss {0.15f*wire}
cw_stage2 stage2 vss {0.15f*wire}
cw_stage3 stage3 vss {0.15f*wire}
.ends outbuf
