.subckt dcdl ckdiv code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5 range0 range1 ckfb ib_dcdl vdd vss

* control buffers, the light ones with out=2 (buffer.sp)
xbuf_code0 code0 code0_buf vdd vss buffer out=2
xbuf_code1 code1 code1_buf vdd vss buffer out=2
xbuf_code2 code2 code2_buf vdd vss buffer out=2
xbuf_code3 code3 code3_buf vdd vss buffer out=2
xbuf_code4 code4 code4_buf vdd vss buffer out=2
xbuf_code5 code5 code5_buf vdd vss buffer out=2
xbuf_gain0 gain0 gain0_buf vdd vss buffer out=2
xbuf_gain1 gain1 gain1_buf vdd vss buffer out=2
xbuf_gain2 gain2 gain2_buf vdd vss buffer out=2
xbuf_gain3 gain3 gain3_buf vdd vss buffer out=2
xbuf_gain4 gain4 gain4_buf vdd vss buffer
xbuf_gain5 gain5 gain5_buf vdd vss buffer
xbuf_range0 range0 range0_buf vdd vss buffer out=2
xbuf_range1 range1 range1_buf vdd vss buffer out=2

* gain dac
* the dac legs sit on the mirror output, where they all see the same drain
* voltage and keep their fin ratio. a leg conducts while its bit is low, so
* the full scale grows with the gain code.
Nref ib_dcdl ib_dcdl vss vss nmos_rvt l=20n nfin=128 $ weak inversion keeps ib_dcdl near 0.25 V
Nbase pbias ib_dcdl vss vss nmos_rvt l=20n nfin=128 $ 128 against 63 leg fins gives the x1.49 span
Ngain0 gain_leg0 ib_dcdl vss vss nmos_rvt l=20n nfin=1 $ binary leg
Ngain1 gain_leg1 ib_dcdl vss vss nmos_rvt l=20n nfin=2 $ binary leg
Ngain2 gain_leg2 ib_dcdl vss vss nmos_rvt l=20n nfin=4 $ binary leg
Ngain3 gain_leg3 ib_dcdl vss vss nmos_rvt l=20n nfin=8 $ binary leg
Ngain4 gain_leg4 ib_dcdl vss vss nmos_rvt l=20n nfin=16 $ binary leg
Ngain5 gain_leg5 ib_dcdl vss vss nmos_rvt l=20n nfin=32 $ binary leg
Ngain0_sw pbias gain0_buf gain_leg0 vdd pmos_slvt l=20n nfin=1 $ scaled with its leg for equal drop
Ngain1_sw pbias gain1_buf gain_leg1 vdd pmos_slvt l=20n nfin=2 $ scaled with its leg for equal drop
Ngain2_sw pbias gain2_buf gain_leg2 vdd pmos_slvt l=20n nfin=4 $ scaled with its leg for equal drop
Ngain3_sw pbias gain3_buf gain_leg3 vdd pmos_slvt l=20n nfin=8 $ scaled with its leg for equal drop
Ngain4_sw pbias gain4_buf gain_leg4 vdd pmos_slvt l=20n nfin=16 $ scaled with its leg for equal drop
Ngain5_sw pbias gain5_buf gain_leg5 vdd pmos_slvt l=20n nfin=32 $ scaled with its leg for equal drop
Npref pbias pbias vdd vdd pmos_rvt l=20n nfin=8 $ 1.3 to 1.9 uA a fin over the gain codes
Npout range_bias pbias vdd vdd pmos_rvt l=20n nfin=8 $ unity copy into the range mirror

* range
Nrange range_bias range_bias vss vss nmos_rvt l=20n nfin=8 $ diode of the starving mirror
Nrange0 range_leg0 range_bias vss vss nmos_rvt l=20n nfin=3 $ 8 to 11 fins, about x1.35
Nrange1 range_leg1 range_bias vss vss nmos_rvt l=20n nfin=6 $ 14 and 17 fins for ranges 2 and 3
Nrange0_sw range_bias range0_buf range_leg0 vss nmos_slvt l=20n nfin=3 $ scaled with its leg
Nrange1_sw range_bias range1_buf range_leg1 vss nmos_slvt l=20n nfin=6 $ scaled with its leg
Nsource tail range_bias vss vss nmos_rvt l=20n nfin=28 $ 54 uA at gain 0 range 0, 17 uA at gain 63 range 3

* input
Nin_n ckin_b ckdiv vss vss nmos_rvt l=20n nfin=1 $ minimum, only drives the idle steering gate
Nin_p ckin_b ckdiv vdd vdd pmos_rvt l=20n nfin=1 $ minimum

* steering
* the starving current never stops. it is taken from the ramp until the edge
* fires and from vdd otherwise, so the supply charge per cycle does not
* depend on the code.
Nsteer ramp ckdiv tail vss nmos_rvt l=20n nfin=5 $ holds the tail near 0.25 V as a follower
Nidle vdd ckin_b tail vss nmos_rvt l=20n nfin=5 $ same as the ramp path so the tail does not move
Ndone vdd ckfb tail vss nmos_rvt l=20n nfin=5 $ same as the ramp path
Nreset ramp ckdiv vdd vdd pmos_lvt l=20n nfin=8 $ restores the ramp within a 0.2 ns low phase at ss

* rearm
* the ramp is pulled back to vdd right after the edge. the logic writes the
* next code about 10 ps after the edge, while the ramp is still low.
Nrearm_n rearm_b ckfb vss vss nmos_rvt l=20n nfin=2 $ waits for the output latch
Nrearm_p rearm_b ckfb vdd vdd pmos_rvt l=20n nfin=2 $ waits for the output latch
Nrearm ramp rearm_b vdd vdd pmos_lvt l=20n nfin=8 $ 0.3 V back on 45 fF in about 60 ps

* code gates
* every switch is held on while ckfb is high, so each bottom plate returns to
* vdd with the ramp before the next pulse. a unit switched off while the ramp
* sat low otherwise floated above vdd and leaked into the next ramps, which
* shortened a delay by up to 4.7 ps at ss with the next pulse 0.46 ns later.
Npre_n pre rearm_b vss vss nmos_rvt l=20n nfin=2 $ six gate pairs
Npre_p pre rearm_b vdd vdd pmos_rvt l=20n nfin=3 $ six gate pairs
Ncode0_n code0_b code0_buf vss vss nmos_rvt l=20n nfin=1 $ minimum, the code settles long before the next edge
Ncode0_hold code0_b pre vss vss nmos_rvt l=20n nfin=1 $ same as the code pull-down
Ncode0_p code0_b code0_buf code0_mid vdd pmos_rvt l=20n nfin=2 $ series pair, twice the inverter's fins
Ncode0_free code0_mid pre vdd vdd pmos_rvt l=20n nfin=2 $ series pair, twice the inverter's fins
Ncode1_n code1_b code1_buf vss vss nmos_rvt l=20n nfin=1 $ minimum, the code settles long before the next edge
Ncode1_hold code1_b pre vss vss nmos_rvt l=20n nfin=1 $ same as the code pull-down
Ncode1_p code1_b code1_buf code1_mid vdd pmos_rvt l=20n nfin=2 $ series pair, twice the inverter's fins
Ncode1_free code1_mid pre vdd vdd pmos_rvt l=20n nfin=2 $ series pair, twice the inverter's fins
Ncode2_n code2_b code2_buf vss vss nmos_rvt l=20n nfin=1 $ minimum, the code settles long before the next edge
Ncode2_hold code2_b pre vss vss nmos_rvt l=20n nfin=1 $ same as the code pull-down
Ncode2_p code2_b code2_buf code2_mid vdd pmos_rvt l=20n nfin=2 $ series pair, twice the inverter's fins
Ncode2_free code2_mid pre vdd vdd pmos_rvt l=20n nfin=2 $ series pair, twice the inverter's fins
Ncode3_n code3_b code3_buf vss vss nmos_rvt l=20n nfin=1 $ minimum, the code settles long before the next edge
Ncode3_hold code3_b pre vss vss nmos_rvt l=20n nfin=1 $ same as the code pull-down
Ncode3_p code3_b code3_buf code3_mid vdd pmos_rvt l=20n nfin=2 $ series pair, twice the inverter's fins
Ncode3_free code3_mid pre vdd vdd pmos_rvt l=20n nfin=2 $ series pair, twice the inverter's fins
Ncode4_n code4_b code4_buf vss vss nmos_rvt l=20n nfin=1 $ minimum, the code settles long before the next edge
Ncode4_hold code4_b pre vss vss nmos_rvt l=20n nfin=1 $ same as the code pull-down
Ncode4_p code4_b code4_buf code4_mid vdd pmos_rvt l=20n nfin=2 $ series pair, twice the inverter's fins
Ncode4_free code4_mid pre vdd vdd pmos_rvt l=20n nfin=2 $ series pair, twice the inverter's fins
Ncode5_n code5_b code5_buf vss vss nmos_rvt l=20n nfin=2 $ two fins for 32 switch gates
Ncode5_hold code5_b pre vss vss nmos_rvt l=20n nfin=2 $ same as the code pull-down
Ncode5_p code5_b code5_buf code5_mid vdd pmos_rvt l=20n nfin=4 $ series pair, twice the inverter's fins
Ncode5_free code5_mid pre vdd vdd pmos_rvt l=20n nfin=4 $ series pair, twice the inverter's fins

* unit cells
* bit k switches 2^k unit cells, each with its own switch and node, so every
* unit carries the same wiring load. the switch ties the bottom plate to vdd.
* an off unit still loads the ramp in series with the parasitic of its
* bottom plate, about 0.2 fF, so any capacitance added on the unit nodes
* shortens the line (0.1 fF each cut the full scale by 15 % at ff). the trim
* and the loop must see the same netlist.
Nunit0_0 unit0_0 code0_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit0_0 ramp unit0_0 {0.5f*cscale}
Nunit1_0 unit1_0 code1_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit1_0 ramp unit1_0 {0.5f*cscale}
Nunit1_1 unit1_1 code1_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit1_1 ramp unit1_1 {0.5f*cscale}
Nunit2_0 unit2_0 code2_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit2_0 ramp unit2_0 {0.5f*cscale}
Nunit2_1 unit2_1 code2_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit2_1 ramp unit2_1 {0.5f*cscale}
Nunit2_2 unit2_2 code2_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit2_2 ramp unit2_2 {0.5f*cscale}
Nunit2_3 unit2_3 code2_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit2_3 ramp unit2_3 {0.5f*cscale}
Nunit3_0 unit3_0 code3_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit3_0 ramp unit3_0 {0.5f*cscale}
Nunit3_1 unit3_1 code3_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit3_1 ramp unit3_1 {0.5f*cscale}
Nunit3_2 unit3_2 code3_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit3_2 ramp unit3_2 {0.5f*cscale}
Nunit3_3 unit3_3 code3_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit3_3 ramp unit3_3 {0.5f*cscale}
Nunit3_4 unit3_4 code3_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit3_4 ramp unit3_4 {0.5f*cscale}
Nunit3_5 unit3_5 code3_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit3_5 ramp unit3_5 {0.5f*cscale}
Nunit3_6 unit3_6 code3_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit3_6 ramp unit3_6 {0.5f*cscale}
Nunit3_7 unit3_7 code3_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit3_7 ramp unit3_7 {0.5f*cscale}
Nunit4_0 unit4_0 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_0 ramp unit4_0 {0.5f*cscale}
Nunit4_1 unit4_1 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_1 ramp unit4_1 {0.5f*cscale}
Nunit4_2 unit4_2 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_2 ramp unit4_2 {0.5f*cscale}
Nunit4_3 unit4_3 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_3 ramp unit4_3 {0.5f*cscale}
Nunit4_4 unit4_4 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_4 ramp unit4_4 {0.5f*cscale}
Nunit4_5 unit4_5 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_5 ramp unit4_5 {0.5f*cscale}
Nunit4_6 unit4_6 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_6 ramp unit4_6 {0.5f*cscale}
Nunit4_7 unit4_7 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_7 ramp unit4_7 {0.5f*cscale}
Nunit4_8 unit4_8 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_8 ramp unit4_8 {0.5f*cscale}
Nunit4_9 unit4_9 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_9 ramp unit4_9 {0.5f*cscale}
Nunit4_10 unit4_10 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_10 ramp unit4_10 {0.5f*cscale}
Nunit4_11 unit4_11 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_11 ramp unit4_11 {0.5f*cscale}
Nunit4_12 unit4_12 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_12 ramp unit4_12 {0.5f*cscale}
Nunit4_13 unit4_13 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_13 ramp unit4_13 {0.5f*cscale}
Nunit4_14 unit4_14 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_14 ramp unit4_14 {0.5f*cscale}
Nunit4_15 unit4_15 code4_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit4_15 ramp unit4_15 {0.5f*cscale}
Nunit5_0 unit5_0 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_0 ramp unit5_0 {0.5f*cscale}
Nunit5_1 unit5_1 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_1 ramp unit5_1 {0.5f*cscale}
Nunit5_2 unit5_2 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_2 ramp unit5_2 {0.5f*cscale}
Nunit5_3 unit5_3 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_3 ramp unit5_3 {0.5f*cscale}
Nunit5_4 unit5_4 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_4 ramp unit5_4 {0.5f*cscale}
Nunit5_5 unit5_5 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_5 ramp unit5_5 {0.5f*cscale}
Nunit5_6 unit5_6 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_6 ramp unit5_6 {0.5f*cscale}
Nunit5_7 unit5_7 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_7 ramp unit5_7 {0.5f*cscale}
Nunit5_8 unit5_8 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_8 ramp unit5_8 {0.5f*cscale}
Nunit5_9 unit5_9 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_9 ramp unit5_9 {0.5f*cscale}
Nunit5_10 unit5_10 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_10 ramp unit5_10 {0.5f*cscale}
Nunit5_11 unit5_11 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_11 ramp unit5_11 {0.5f*cscale}
Nunit5_12 unit5_12 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_12 ramp unit5_12 {0.5f*cscale}
Nunit5_13 unit5_13 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_13 ramp unit5_13 {0.5f*cscale}
Nunit5_14 unit5_14 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_14 ramp unit5_14 {0.5f*cscale}
Nunit5_15 unit5_15 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_15 ramp unit5_15 {0.5f*cscale}
Nunit5_16 unit5_16 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_16 ramp unit5_16 {0.5f*cscale}
Nunit5_17 unit5_17 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_17 ramp unit5_17 {0.5f*cscale}
Nunit5_18 unit5_18 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_18 ramp unit5_18 {0.5f*cscale}
Nunit5_19 unit5_19 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_19 ramp unit5_19 {0.5f*cscale}
Nunit5_20 unit5_20 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_20 ramp unit5_20 {0.5f*cscale}
Nunit5_21 unit5_21 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_21 ramp unit5_21 {0.5f*cscale}
Nunit5_22 unit5_22 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_22 ramp unit5_22 {0.5f*cscale}
Nunit5_23 unit5_23 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_23 ramp unit5_23 {0.5f*cscale}
Nunit5_24 unit5_24 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_24 ramp unit5_24 {0.5f*cscale}
Nunit5_25 unit5_25 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_25 ramp unit5_25 {0.5f*cscale}
Nunit5_26 unit5_26 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_26 ramp unit5_26 {0.5f*cscale}
Nunit5_27 unit5_27 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_27 ramp unit5_27 {0.5f*cscale}
Nunit5_28 unit5_28 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_28 ramp unit5_28 {0.5f*cscale}
Nunit5_29 unit5_29 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_29 ramp unit5_29 {0.5f*cscale}
Nunit5_30 unit5_30 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_30 ramp unit5_30 {0.5f*cscale}
Nunit5_31 unit5_31 code5_b vdd vdd pmos_lvt l=20n nfin=1 $ full gate drive, ron times the unit well under 1 ps
cunit5_31 ramp unit5_31 {0.5f*cscale}

* sense
Nsense_n sense ramp vss vss nmos_rvt l=20n nfin=1 $ weak pull-down puts the trip near 0.43 V
Nsense_p sense ramp vdd vdd pmos_slvt l=20n nfin=2 $ strong pull-up for the high trip

* output latch
* ckfb stays latched until ckdiv falls, so a code written after the edge,
* which kicks the ramp, cannot make a second edge.
Nfire_reset fire_b ckdiv vdd vdd pmos_rvt l=20n nfin=2 $ clears the latch in the low phase
Nfire_set fire_b sense fire_mid vss nmos_rvt l=20n nfin=2 $ overrides the high keeper
Nfire_clock fire_mid ckdiv vss vss nmos_rvt l=20n nfin=2 $ lets only the high phase set the latch
Nkeep_low fire_b ckfb vss vss nmos_rvt l=20n nfin=1 $ weak, the reset pull-up must win
Nkeep_high fire_b ckfb vdd vdd pmos_rvt l=20n nfin=1 $ weak, the set path must win
Nout_n ckfb fire_b vss vss nmos_rvt l=20n nfin=4 $ drives three flop clock pins and the wire
Nout_p ckfb fire_b vdd vdd pmos_rvt l=20n nfin=6 $ sharp rising edge into the flops

* wire loads
cw_ckin_b ckin_b vss {0.15f*wire}
cw_ramp ramp vss {0.15f*wire}
cw_tail tail vss {0.15f*wire}
cw_sense sense vss {0.15f*wire}
cw_fire_b fire_b vss {0.15f*wire}
cw_fire_mid fire_mid vss {0.15f*wire}
cw_rearm_b rearm_b vss {0.15f*wire}
cw_pbias pbias vss {0.15f*wire}
cw_range_bias range_bias vss {0.15f*wire}
cw_range_leg0 range_leg0 vss {0.15f*wire}
cw_range_leg1 range_leg1 vss {0.15f*wire}
cw_gain_leg0 gain_leg0 vss {0.15f*wire}
cw_gain_leg1 gain_leg1 vss {0.15f*wire}
cw_gain_leg2 gain_leg2 vss {0.15f*wire}
cw_gain_leg3 gain_leg3 vss {0.15f*wire}
cw_gain_leg4 gain_leg4 vss {0.15f*wire}
cw_gain_leg5 gain_leg5 vss {0.15f*wire}
cw_code0_buf code0_buf vss {0.15f*wire}
cw_code1_buf code1_buf vss {0.15f*wire}
cw_code2_buf code2_buf vss {0.15f*wire}
cw_code3_buf code3_buf vss {0.15f*wire}
cw_code4_buf code4_buf vss {0.15f*wire}
cw_code5_buf code5_buf vss {0.15f*wire}
cw_gain0_buf gain0_buf vss {0.15f*wire}
cw_gain1_buf gain1_buf vss {0.15f*wire}
cw_gain2_buf gain2_buf vss {0.15f*wire}
cw_gain3_buf gain3_buf vss {0.15f*wire}
cw_gain4_buf gain4_buf vss {0.15f*wire}
cw_gain5_buf gain5_buf vss {0.15f*wire}
cw_range0_buf range0_buf vss {0.15f*wire}
cw_range1_buf range1_buf vss {0.15f*wire}
cw_pre pre vss {0.15f*wire}
cw_code0_mid code0_mid vss {0.15f*wire}
cw_code1_mid code1_mid vss {0.15f*wire}
cw_code2_mid code2_mid vss {0.15f*wire}
cw_code3_mid code3_mid vss {0.15f*wire}
cw_code4_mid code4_mid vss {0.15f*wire}
cw_code5_mid code5_mid vss {0.15f*wire}
cw_code0_b code0_b vss {0.15f*wire}
cw_code1_b code1_b vss {0.15f*wire}
cw_code2_b code2_b vss {0.15f*wire}
cw_code3_b code3_b vss {0.15f*wire}
cw_code4_b code4_b vss {0.15f*wire}
cw_code5_b code5_b vss {0.15f*wire}
cw_unit0_0 unit0_0 vss {0.15f*wire}
cw_unit1_0 unit1_0 vss {0.15f*wire}
cw_unit1_1 unit1_1 vss {0.15f*wire}
cw_unit2_0 unit2_0 vss {0.15f*wire}
cw_unit2_1 unit2_1 vss {0.15f*wire}
cw_unit2_2 unit2_2 vss {0.15f*wire}
cw_unit2_3 unit2_3 vss {0.15f*wire}
cw_unit3_0 unit3_0 vss {0.15f*wire}
cw_unit3_1 unit3_1 vss {0.15f*wire}
cw_unit3_2 unit3_2 vss {0.15f*wire}
cw_unit3_3 unit3_3 vss {0.15f*wire}
cw_unit3_4 unit3_4 vss {0.15f*wire}
cw_unit3_5 unit3_5 vss {0.15f*wire}
cw_unit3_6 unit3_6 vss {0.15f*wire}
cw_unit3_7 unit3_7 vss {0.15f*wire}
cw_unit4_0 unit4_0 vss {0.15f*wire}
cw_unit4_1 unit4_1 vss {0.15f*wire}
cw_unit4_2 unit4_2 vss {0.15f*wire}
cw_unit4_3 unit4_3 vss {0.15f*wire}
cw_unit4_4 unit4_4 vss {0.15f*wire}
cw_unit4_5 unit4_5 vss {0.15f*wire}
cw_unit4_6 unit4_6 vss {0.15f*wire}
cw_unit4_7 unit4_7 vss {0.15f*wire}
cw_unit4_8 unit4_8 vss {0.15f*wire}
cw_unit4_9 unit4_9 vss {0.15f*wire}
cw_unit4_10 unit4_10 vss {0.15f*wire}
cw_unit4_11 unit4_11 vss {0.15f*wire}
cw_unit4_12 unit4_12 vss {0.15f*wire}
cw_unit4_13 unit4_13 vss {0.15f*wire}
cw_unit4_14 unit4_14 vss {0.15f*wire}
cw_unit4_15 unit4_15 vss {0.15f*wire}
cw_unit5_0 unit5_0 vss {0.15f*wire}
cw_unit5_1 unit5_1 vss {0.15f*wire}
cw_unit5_2 unit5_2 vss {0.15f*wire}
cw_unit5_3 unit5_3 vss {0.15f*wire}
cw_unit5_4 unit5_4 vss {0.15f*wire}
cw_unit5_5 unit5_5 vss {0.15f*wire}
cw_unit5_6 unit5_6 vss {0.15f*wire}
cw_unit5_7 unit5_7 vss {0.15f*wire}
cw_unit5_8 unit5_8 vss {0.15f*wire}
cw_unit5_9 unit5_9 vss {0.15f*wire}
cw_unit5_10 unit5_10 vss {0.15f*wire}
cw_unit5_11 unit5_11 vss {0.15f*wire}
cw_unit5_12 unit5_12 vss {0.15f*wire}
cw_unit5_13 unit5_13 vss {0.15f*wire}
cw_unit5_14 unit5_14 vss {0.15f*wire}
cw_unit5_15 unit5_15 vss {0.15f*wire}
cw_unit5_16 unit5_16 vss {0.15f*wire}
cw_unit5_17 unit5_17 vss {0.15f*wire}
cw_unit5_18 unit5_18 vss {0.15f*wire}
cw_unit5_19 unit5_19 vss {0.15f*wire}
cw_unit5_20 unit5_20 vss {0.15f*wire}
cw_unit5_21 unit5_21 vss {0.15f*wire}
cw_unit5_22 unit5_22 vss {0.15f*wire}
cw_unit5_23 unit5_23 vss {0.15f*wire}
cw_unit5_24 unit5_24 vss {0.15f*wire}
cw_unit5_25 unit5_25 vss {0.15f*wire}
cw_unit5_26 unit5_26 vss {0.15f*wire}
cw_unit5_27 unit5_27 vss {0.15f*wire}
cw_unit5_28 unit5_28 vss {0.15f*wire}
cw_unit5_29 unit5_29 vss {0.15f*wire}
cw_unit5_30 unit5_30 vss {0.15f*wire}
cw_unit5_31 unit5_31 vss {0.15f*wire}
.ends dcdl
