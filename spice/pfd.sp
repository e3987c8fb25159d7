.subckt pfd ckref_in ckfb up upb dn dnb ckref vdd vss
xinref1 vss vdd ckref_in ckrefn INVx1_ASAP7_75t_R
xinref2 vss vdd ckrefn ckref INVx2_ASAP7_75t_R
xtie vss vdd hi TIEHIx1_ASAP7_75t_R

xffup vss vdd ckref hi rstn hi qnu DFFASRHQNx1_ASAP7_75t_R
xffdn vss vdd ckfb hi rstn hi qnd DFFASRHQNx1_ASAP7_75t_R

* reset
* the flops take about 70 ps from RESETN to QN, so the delayed and of both outputs
* cuts the pump pulses itself, which keeps the overlap near 35 ps
xand vss vdd qnu qnd both NOR2x1_ASAP7_75t_R
xrstn vss vdd both rstn INVx2_ASAP7_75t_R
xdelay vss vdd both bothd HB1xp67_ASAP7_75t_R

* up = nor(qnu, bothd)
Nupn1 upp qnu vss vss nmos_rvt l=20n nfin=2 $ pull-down, drives one inverter and one pass gate
Nupn2 upp bothd vss vss nmos_rvt l=20n nfin=2 $ pull-down, ends the pulse
Nupp1 upx qnu vdd vdd pmos_rvt l=20n nfin=4 $ series pmos, twice the nmos
Nupp2 upp bothd upx vdd vdd pmos_rvt l=20n nfin=4 $ series pmos, twice the nmos
Nupbn upb upp vss vss nmos_rvt l=20n nfin=2 $ drives the output switch of the pump
Nupbp upb upp vdd vdd pmos_rvt l=20n nfin=2 $ drives the output switch of the pump
Nuptn up vdd upp vss nmos_rvt l=20n nfin=1 $ pass gate, about one inverter delay
Nuptp up vss upp vdd pmos_rvt l=20n nfin=1 $ pass gate, about one inverter delay

* dn = nor(qnd, bothd)
Ndnn1 dnp qnd vss vss nmos_rvt l=20n nfin=2 $ as nupn1
Ndnn2 dnp bothd vss vss nmos_rvt l=20n nfin=2 $ as nupn2
Ndnp1 dnx qnd vdd vdd pmos_rvt l=20n nfin=4 $ as nupp1
Ndnp2 dnp bothd dnx vdd pmos_rvt l=20n nfin=4 $ as nupp2
Ndnbn dnb dnp vss vss nmos_rvt l=20n nfin=2 $ as nupbn
Ndnbp dnb dnp vdd vdd pmos_rvt l=20n nfin=2 $ as nupbp
Ndntn dn vdd dnp vss nmos_rvt l=20n nfin=1 $ as nuptn, drives the output switch of the pump
Ndntp dn vss dnp vdd pmos_rvt l=20n nfin=1 $ as nuptp, drives the output switch of the pump

cw_ckrefn ckrefn vss {0.15f*wire}
cw_hi hi vss {0.15f*wire}
cw_qnu qnu vss {0.15f*wire}
cw_qnd qnd vss {0.15f*wire}
cw_both both vss {0.15f*wire}
cw_bothd bothd vss {0.15f*wire}
cw_rstn rstn vss {0.15f*wire}
cw_upp upp vss {0.15f*wire}
cw_upx upx vss {0.15f*wire}
cw_dnp dnp vss {0.15f*wire}
cw_dnx dnx vss {0.15f*wire}
.ends pfd
