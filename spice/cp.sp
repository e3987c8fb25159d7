.subckt cp up upb dn dnb vctrl ib_cp vdd vss
* bias input and up sources
Nin ib_cp ib_cp vss vss nmos_lvt l=40n nfin=8 $ receiver diode, 10 uA at about 0.3 V
Nmp vbp ib_cp vss vss nmos_lvt l=40n nfin=8 $ 1:1 copy into the pmos diode
Npd vbp vbp vdd vdd pmos_lvt l=40n nfin=16 $ half of nup
Nup sp vbp vdd vdd pmos_lvt l=40n nfin=32 $ 20 uA, long and wide for matching and headroom at 0.40 V
Nupr rp vbp vdd vdd pmos_lvt l=40n nfin=32 $ replica of nup

* down sources
* the replica amplifier adds or removes current in the ndd diode until the replica branch balances at vctrl
Nm0 vbn2 vbp vdd vdd pmos_lvt l=40n nfin=16 $ 10 uA base current into ndd
Ndd vbn2 vbn2 vss vss nmos_lvt l=40n nfin=16 $ half of ndn
Ndn sn vbn2 vss vss nmos_lvt l=40n nfin=32 $ 20 uA, headroom at 0.22 V
Ndnr rn vbn2 vss vss nmos_lvt l=40n nfin=32 $ replica of ndn

* source gate decoupling
* the drains of nup and ndn jump by up to 0.2 V while a switch pair crosses, and the caps keep that off the gates
Ncvbp vdd vbp vdd vdd pmos_lvt l=200n nfin=40 $ about 20 fF
Ncvbn2 vss vbn2 vss vss nmos_lvt l=200n nfin=40 $ about 10 fF at 0.26 V

* switch drive
* one inverter for each switch, all four alike and equally loaded, so the up and down paths match.
* the pfd holds its outputs idle while disabled, so the sources stay biased and steer into dum
xdrvup up up_main vdd vss inverter $ 3 fins drive one 4-fin switch gate
xdrvupd upb up_dummy vdd vss inverter $ as xdrvup
xdrvdn dnb dn_main vdd vss inverter $ as xdrvup
xdrvdnd dn dn_dummy vdd vss inverter $ as xdrvup

* steering switches
* slvt, because the sources sit near vctrl and leave the switches little overdrive
Nswup vctrl up_main sp vdd pmos_slvt l=20n nfin=4 $ small load on the drive gate
Nswupd dum up_dummy sp vdd pmos_slvt l=20n nfin=4 $ matches nswup
Nswdn vctrl dn_main sn vss nmos_slvt l=20n nfin=4 $ small load on the drive gate
Nswdnd dum dn_dummy sn vss nmos_slvt l=20n nfin=4 $ matches nswdn

* replica branch, switches held on
Nrswup rep vss rp vdd pmos_slvt l=20n nfin=4 $ matches nswup
Nrswdn rep vdd rn vss nmos_slvt l=20n nfin=4 $ matches nswdn
Ncrep vdd rep vdd vdd pmos_slvt l=200n nfin=20 $ about 10 fF, makes rep the dominant pole

* amplifier tail bias
Nmt vbt ib_cp vss vss nmos_lvt l=40n nfin=8 $ 10 uA
Ntd vbt vbt vdd vdd pmos_lvt l=40n nfin=8 $ unit tail device

* replica amplifier
Nt1 t1 vbt vdd vdd pmos_lvt l=40n nfin=8 $ 10 uA tail
Na1 a1 rep t1 vdd pmos_slvt l=20n nfin=8 $ low vsg keeps the tail saturated at vctrl 0.40 V
Nb1 vbn2 vctrl t1 vdd pmos_slvt l=20n nfin=8 $ matches na1
Nla a1 a1 vss vss nmos_lvt l=40n nfin=4 $ turns na1 current around
Nlb vbn2 a1 vss vss nmos_lvt l=40n nfin=4 $ matches nla

* dummy buffer, unity gain
Nt2 t2 vbt vdd vdd pmos_lvt l=40n nfin=26 $ 32 uA tail, above the 20 uA a one-sided pulse draws
Na2 m2 vctrl t2 vdd pmos_slvt l=20n nfin=16 $ low vsg for the 0.40 V input
Nb2 dum dum t2 vdd pmos_slvt l=20n nfin=16 $ matches na2
Nl2a m2 m2 vss vss nmos_lvt l=40n nfin=12 $ mirror load
Nl2b dum m2 vss vss nmos_lvt l=40n nfin=12 $ matches nl2a
Ncdum vdd dum vdd vdd pmos_slvt l=200n nfin=640 $ about 320 fF: a source switched alone moves dum, and the
* pump's other drain shares that step with vctrl, which took 10 % of the current at 40 fF

cw_up_main up_main vss {0.15f*wire}
cw_up_dummy up_dummy vss {0.15f*wire}
cw_dn_main dn_main vss {0.15f*wire}
cw_dn_dummy dn_dummy vss {0.15f*wire}
cw_vbp vbp vss {0.15f*wire}
cw_vbn2 vbn2 vss {0.15f*wire}
cw_vbt vbt vss {0.15f*wire}
cw_sp sp vss {0.15f*wire}
cw_sn sn vss {0.15f*wire}
cw_rp rp vss {0.15f*wire}
cw_rn rn vss {0.15f*wire}
cw_rep rep vss {0.15f*wire}
cw_dum dum vss {0.15f*wire}
cw_t1 t1 vss {0.15f*wire}
cw_a1 a1 vss {0.15f*wire}
cw_t2 t2 vss {0.15f*wire}
cw_m2 m2 vss {0.15f*wire}
.ends cp
