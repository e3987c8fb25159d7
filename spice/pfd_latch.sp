.subckt pfd_latch d ck ckb q vdd vss

* input, on while ck is low
Npin1 xp d vdd vdd pmos_rvt l=20n nfin=1 $ slow input, not timed
Npin2 x ck xp vdd pmos_rvt l=20n nfin=1 $ as npin1
Nin2 x ckb xn vss nmos_rvt l=20n nfin=1 $ as npin1
Nin1 xn d vss vss nmos_rvt l=20n nfin=1 $ as npin1

Nq q x vss vss nmos_rvt l=20n nfin=2 $ drives the reset nand
Npq q x vdd vdd pmos_rvt l=20n nfin=2 $ drives the reset nand

* keeper, on while ck is high
Npkeep1 kp q vdd vdd pmos_rvt l=20n nfin=1 $ minimum keeper
Npkeep2 x ckb kp vdd pmos_rvt l=20n nfin=1 $ minimum keeper
Nkeep2 x ck kn vss nmos_rvt l=20n nfin=1 $ minimum keeper
Nkeep1 kn q vss vss nmos_rvt l=20n nfin=1 $ minimum keeper

cw_x x vss {0.15f*wire}
cw_xp xp vss {0.15f*wire}
cw_xn xn vss {0.15f*wire}
cw_kp kp vss {0.15f*wire}
cw_kn kn vss {0.15f*wire}
.ends pfd_latch
