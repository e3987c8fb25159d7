.subckt lf vctrl vmid preset vdd vss
xbufpre preset presi vdd vss buffer
xinvpre presi presn vdd vss inverter

r1 vctrl vc1 {3.5k*rscale}
c1 vc1 vss {160p*cscale}
c2 vctrl vss {2p*cscale}

* preset switch
* off, both gates sit 0.3 V beyond their source, so the leakage stays in the pA range
Nswn vctrl presi vmid vss nmos_lvt l=20n nfin=64 $ about 250 ohm with nswp at ss
Nswp vctrl presn vmid vdd pmos_lvt l=20n nfin=64 $ about 250 ohm with nswn at ss

cw_vc1 vc1 vss {0.15f*wire}
cw_presi presi vss {0.15f*wire}
cw_presn presn vss {0.15f*wire}
.ends lf
