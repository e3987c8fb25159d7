.subckt bbpd ckref ckfb early in_window vdd vss
* input buffers, each clock sees one inverter input
* the weaker second stage and the extra gate load on fbs delay the flop clock by about the
* setup time of the flop, which puts the decision within about 1 ps of the pfd zero at each corner
xbufref1 vss vdd ckref refn INVx1_ASAP7_75t_R
xbufref2 vss vdd refn refs INVx1_ASAP7_75t_R
xbuffb1 vss vdd ckfb fbn INVx1_ASAP7_75t_R
xbuffb2 vss vdd fbn fbs INVxp67_ASAP7_75t_R
xloadfb vss vdd fbs loadfb INVxp33_ASAP7_75t_R

* early = 1 when ckref rose before ckfb
xffearly vss vdd fbs refs earlyn DFFHQNx1_ASAP7_75t_R
xinvearly vss vdd earlyn early INVx1_ASAP7_75t_R
* mirror flop, so that refs and fbs carry the same pin load
xffmirror vss vdd refs fbs mirrorn DFFHQNx1_ASAP7_75t_R

* copies of both clocks delayed by about 100 ps
xdelref1 vss vdd refs refd1 HB4xp67_ASAP7_75t_R
xdelref2 vss vdd refd1 refd HB3xp67_ASAP7_75t_R
xdelfb1 vss vdd fbs fbd1 HB4xp67_ASAP7_75t_R
xdelfb2 vss vdd fbd1 fbd HB3xp67_ASAP7_75t_R

* window: ckfb before ckref + 100 ps and ckref before ckfb + 100 ps
xfflate vss vdd refd fbs laten DFFHQNx1_ASAP7_75t_R
xffsoon vss vdd fbd refs soonn DFFHQNx1_ASAP7_75t_R
xwindow vss vdd laten soonn in_window NOR2x1_ASAP7_75t_R

cw_refn refn vss {0.15f*wire}
cw_refs refs vss {0.15f*wire}
cw_fbn fbn vss {0.15f*wire}
cw_fbs fbs vss {0.15f*wire}
cw_loadfb loadfb vss {0.15f*wire}
cw_earlyn earlyn vss {0.15f*wire}
cw_mirrorn mirrorn vss {0.15f*wire}
cw_refd1 refd1 vss {0.15f*wire}
cw_refd refd vss {0.15f*wire}
cw_fbd1 fbd1 vss {0.15f*wire}
cw_fbd fbd vss {0.15f*wire}
cw_laten laten vss {0.15f*wire}
cw_soonn soonn vss {0.15f*wire}
.ends bbpd
