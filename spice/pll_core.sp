* loop blocks around the oscillator and dividers
* every net between blocks carries 1 fF x wire of estimated routing
.subckt pll_analog ckref_in ckdiv ckref ckfb early in_window vctrl ib_vco
+ code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5 range0 range1
+ skew0 skew1 skew2 skew3 skew4 skew5 cp_en lf_preset bias_pd vdd vss
xbias bias_pd ib_cp ib_dcdl ib_vco vmid vdd vss bias
xpfd ckref_in ckfb cp_en up upb dn dnb ckref vdd vss pfd
xcp up upb dn dnb vctrl ib_cp vdd vss cp
xlf vctrl vmid lf_preset vdd vss lf
xdcdl ckdiv code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5
+ range0 range1 ckfb ib_dcdl vdd vss dcdl
xbbpd ckref ckfb skew0 skew1 skew2 skew3 skew4 skew5 early in_window vdd vss bbpd

* wire loads
cw_ckref_in ckref_in vss {1f*wire}
cw_ckdiv ckdiv vss {1f*wire}
cw_ckref ckref vss {1f*wire}
cw_ckfb ckfb vss {1f*wire}
cw_early early vss {1f*wire}
cw_in_window in_window vss {1f*wire}
cw_vctrl vctrl vss {1f*wire}
cw_ib_vco ib_vco vss {1f*wire}
cw_ib_cp ib_cp vss {1f*wire}
cw_ib_dcdl ib_dcdl vss {1f*wire}
cw_vmid vmid vss {1f*wire}
cw_up up vss {1f*wire}
cw_upb upb vss {1f*wire}
cw_dn dn vss {1f*wire}
cw_dnb dnb vss {1f*wire}
cw_code0 code0 vss {1f*wire}
cw_code1 code1 vss {1f*wire}
cw_code2 code2 vss {1f*wire}
cw_code3 code3 vss {1f*wire}
cw_code4 code4 vss {1f*wire}
cw_code5 code5 vss {1f*wire}
cw_gain0 gain0 vss {1f*wire}
cw_gain1 gain1 vss {1f*wire}
cw_gain2 gain2 vss {1f*wire}
cw_gain3 gain3 vss {1f*wire}
cw_gain4 gain4 vss {1f*wire}
cw_gain5 gain5 vss {1f*wire}
cw_range0 range0 vss {1f*wire}
cw_range1 range1 vss {1f*wire}
cw_skew0 skew0 vss {1f*wire}
cw_skew1 skew1 vss {1f*wire}
cw_skew2 skew2 vss {1f*wire}
cw_skew3 skew3 vss {1f*wire}
cw_skew4 skew4 vss {1f*wire}
cw_skew5 skew5 vss {1f*wire}
cw_cp_en cp_en vss {1f*wire}
cw_lf_preset lf_preset vss {1f*wire}
cw_bias_pd bias_pd vss {1f*wire}
.ends pll_analog

* the whole transistor loop
.subckt pll_core ckref_in clkout ckref ckfb ckpre early in_window vctrl ckvco ckdiv
+ p0 p1 p2 p3 p4 band0 band1 band2
+ code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5 range0 range1
+ skew0 skew1 skew2 skew3 skew4 skew5 cp_en lf_preset bias_pd vdd vss
xanalog ckref_in ckdiv ckref ckfb early in_window vctrl ib_vco
+ code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5 range0 range1
+ skew0 skew1 skew2 skew3 skew4 skew5 cp_en lf_preset bias_pd vdd vss pll_analog
xvco vctrl band0 band1 band2 ckvco ib_vco vdd vss vco
xoutbuf ckvco clkout vdd vss outbuf
xmmd ckvco p0 p1 p2 p3 p4 ckmod ckmod_last vdd vss mmd
xretime ckvco ckmod ckmod_last ckdiv vdd vss retime
xprescaler ckvco ckpre vdd vss prescaler

* wire loads
cw_ckvco ckvco vss {1f*wire}
cw_ckmod ckmod vss {1f*wire}
cw_ckmod_last ckmod_last vss {1f*wire}
cw_ckpre ckpre vss {1f*wire}
cw_clkout clkout vss {1f*wire}
cw_p0 p0 vss {1f*wire}
cw_p1 p1 vss {1f*wire}
cw_p2 p2 vss {1f*wire}
cw_p3 p3 vss {1f*wire}
cw_p4 p4 vss {1f*wire}
cw_band0 band0 vss {1f*wire}
cw_band1 band1 vss {1f*wire}
cw_band2 band2 vss {1f*wire}
.ends pll_core
