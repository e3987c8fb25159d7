.subckt bbpd ckref ckfb skew0 skew1 skew2 skew3 skew4 skew5 early in_window vdd vss

* input buffers
xbufref1 ckref refn vdd vss inverter nfn=2 nfp=2
xbufref2 refn refs vdd vss inverter nfn=4 nfp=4
* the flops take data up to about 5 ps after their clock edge, because the master shuts on the
* second clock inverter. a dummy gate on refn delays refs by that and by the 2 to 3 ps by which
* the pfd's zero lies towards a late ckfb, so the decision sits at the pfd's zero at every corner
xloadref refn loadref vdd vss inverter nfn=9 nfp=9
xbuffb1 ckfb fbn vdd vss inverter nfn=2 nfp=2
xbuffb2 fbn fbs vdd vss inverter nfn=4 nfp=4

* skew trim on the decision flop's clock, and its copy held at mid-code on the data, so that the
* flip stays at the pfd's zero at mid-code and the window flops do not move with the code
xtrimfb fbs fbt skew0 skew1 skew2 skew3 skew4 skew5 vdd vss bbpd_trim
xtrimref refs reft vss vss vss vss vss vdd vdd vss bbpd_trim
xloadfbt fbt loadfbt vdd vss inverter nfn=3 nfp=3
* the dummy's output stands in for a next stage: left at its wire alone it switched in well under a
* picosecond at ff and stopped the delay line's decks with a time step too small
cload_loadfbt loadfbt vss 1f

* early = 1 when ckref rose before ckfb
xffearly fbt reft earlyn vdd vss bbpd_flop
xinvearly earlyn early vdd vss inverter
* mirror flop, so that reft and fbt carry the same pin load
xffmirror reft fbt mirrorn vdd vss bbpd_flop

* copies of both clocks delayed by about 100 ps
xdelref refs refd vdd vss bbpd_delay
xdelfb fbs fbd vdd vss bbpd_delay

* window: ckfb before ckref + 100 ps and ckref before ckfb + 100 ps
xfflate refd fbs laten vdd vss bbpd_flop
xffsoon fbd refs soonn vdd vss bbpd_flop
xwindow laten soonn in_window vdd vss nor2

cw_refn refn vss {0.15f*wire}
cw_refs refs vss {0.15f*wire}
cw_loadref loadref vss {0.15f*wire}
cw_fbn fbn vss {0.15f*wire}
cw_fbs fbs vss {0.15f*wire}
cw_reft reft vss {0.15f*wire}
cw_fbt fbt vss {0.15f*wire}
cw_loadfbt loadfbt vss {0.15f*wire}
cw_earlyn earlyn vss {0.15f*wire}
cw_mirrorn mirrorn vss {0.15f*wire}
cw_refd refd vss {0.15f*wire}
cw_fbd fbd vss {0.15f*wire}
cw_laten laten vss {0.15f*wire}
cw_soonn soonn vss {0.15f*wire}
.ends bbpd
