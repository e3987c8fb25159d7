.subckt bbpd_trim a y skew0 skew1 skew2 skew3 skew4 skew5 vdd vss

* edge onto the load node
Ninn t a vss vss nmos_rvt l=20n nfin=1 $ one fin gives about 1.7 ps a unit at tt and 1 ps at ff
Ninp t a vdd vdd pmos_rvt l=20n nfin=1 $ one fin gives about 1.7 ps a unit at tt and 1 ps at ff

* edge out, squared up again so that the flop's clock edge keeps its slope at every code
Nsharp1n sharp1 t vss vss nmos_rvt l=20n nfin=1 $ one gate on the load node
Nsharp1p sharp1 t vdd vdd pmos_rvt l=20n nfin=1 $ one gate on the load node
Nsharp2n sharp2 sharp1 vss vss nmos_rvt l=20n nfin=1 $ minimum
Nsharp2p sharp2 sharp1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Noutn y sharp2 vss vss nmos_rvt l=20n nfin=2 $ drives two flop pins
Noutp y sharp2 vdd vdd pmos_rvt l=20n nfin=2 $ drives two flop pins

* bit inverters
Nbit0n skew0_b skew0 vss vss nmos_rvt l=20n nfin=1 $ minimum, the code is static
Nbit0p skew0_b skew0 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the code is static
Nbit1n skew1_b skew1 vss vss nmos_rvt l=20n nfin=1 $ minimum, the code is static
Nbit1p skew1_b skew1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the code is static
Nbit2n skew2_b skew2 vss vss nmos_rvt l=20n nfin=1 $ minimum, the code is static
Nbit2p skew2_b skew2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the code is static
Nbit3n skew3_b skew3 vss vss nmos_rvt l=20n nfin=1 $ minimum, the code is static
Nbit3p skew3_b skew3 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the code is static
Nbit4n skew4_b skew4 vss vss nmos_rvt l=20n nfin=1 $ minimum, the code is static
Nbit4p skew4_b skew4 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the code is static
Nbit5n skew5_b skew5 vss vss nmos_rvt l=20n nfin=1 $ minimum, the code is static
Nbit5p skew5_b skew5 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the code is static

* binary loads
* t falls on the edge that clocks the flop, so a closed switch holds its plate at vdd, and an open
* one leaves the capacitor in series with the plate's own parasitic. bit k stands for 2^k unit cells
* of 0.26 fF, each with its own switch and plate wire as in the delay line, merged into one node, so
* the plate wire is scaled with the bit and the weights stay binary across the carry at code 32
Nsw0 plate0 skew0_b vdd vdd pmos_lvt l=20n nfin=1 $ one unit, ron times 0.26 fF well under 1 ps
Nsw1 plate1 skew1_b vdd vdd pmos_lvt l=20n nfin=2 $ scaled with its units
Nsw2 plate2 skew2_b vdd vdd pmos_lvt l=20n nfin=4 $ scaled with its units
Nsw3 plate3 skew3_b vdd vdd pmos_lvt l=20n nfin=8 $ scaled with its units
Nsw4 plate4 skew4_b vdd vdd pmos_lvt l=20n nfin=16 $ scaled with its units
Nsw5 plate5 skew5_b vdd vdd pmos_lvt l=20n nfin=32 $ scaled with its units
cload0 t plate0 {0.26f*cscale}
cload1 t plate1 {0.52f*cscale}
cload2 t plate2 {1.04f*cscale}
cload3 t plate3 {2.08f*cscale}
cload4 t plate4 {4.16f*cscale}
cload5 t plate5 {8.32f*cscale}

cw_t t vss {0.15f*wire}
cw_sharp1 sharp1 vss {0.15f*wire}
cw_sharp2 sharp2 vss {0.15f*wire}
cw_plate0 plate0 vss {0.15f*wire}
cw_plate1 plate1 vss {0.3f*wire}
cw_plate2 plate2 vss {0.6f*wire}
cw_plate3 plate3 vss {1.2f*wire}
cw_plate4 plate4 vss {2.4f*wire}
cw_plate5 plate5 vss {4.8f*wire}
cw_skew0_b skew0_b vss {0.15f*wire}
cw_skew1_b skew1_b vss {0.15f*wire}
cw_skew2_b skew2_b vss {0.15f*wire}
cw_skew3_b skew3_b vss {0.15f*wire}
cw_skew4_b skew4_b vss {0.15f*wire}
cw_skew5_b skew5_b vss {0.15f*wire}
.ends bbpd_trim
