.subckt vco vctrl band0 band1 band2 ckvco ib_vco vdd vss

* bias from ib_vco
Nbias_diode ib_vco ib_vco vss vss nmos_lvt l=40n nfin=4 $ takes the 10 uA from the bias block
Nbias_amp amp_bias ib_vco vss vss nmos_lvt l=40n nfin=8 $ 20 uA for the amplifier tail
Nbias_casc casc_gate ib_vco vss vss nmos_lvt l=40n nfin=4 $ 10 uA into the cascode gate diode
Namp_bias_diode amp_bias amp_bias vdd vdd pmos_slvt l=40n nfin=8 $ mirrors 20 uA to the amplifier tail
Ncasc_diode casc_gate casc_gate vdd vdd pmos_rvt l=40n nfin=3 $ dense rvt diode leaves the tail about 0.13 V
Ncasc_decap vdd casc_gate vdd vdd pmos_slvt l=40n nfin=40000 $ holds the cascode gate on vdd at 50 MHz

* replica amplifier
* vctrl and the replica node see only gates, and the input pair runs in weak inversion so the tail keeps headroom at vctrl = 0.40 V
Namp_tail amp_tail amp_bias vdd vdd pmos_slvt l=40n nfin=8 $ 20 uA tail
Namp_in_replica amp_mirror replica amp_tail vdd pmos_slvt l=40n nfin=16 $ weak inversion, long for flicker
Namp_in_ctrl tail_gate vctrl amp_tail vdd pmos_slvt l=40n nfin=16 $ matches the replica input
Namp_load_diode amp_mirror amp_mirror vss vss nmos_lvt l=40n nfin=8 $ mirror load
Namp_load_out tail_gate amp_mirror vss vss nmos_lvt l=40n nfin=8 $ mirror output drives the tail gate
Ntail_decap vdd tail_gate vdd vdd pmos_slvt l=40n nfin=5000 $ tail gate follows vdd, replica loop near 300 MHz

* replica branch
* the load is a velocity-saturated triode device, so the tail current rises about 27 % over the control window and Kvco / f stays near 1 /V
Nreplica_tail replica_mid tail_gate vdd vdd pmos_rvt l=40n nfin=92 $ ring tail divided by 19.6
Nreplica_casc replica casc_gate replica_mid vdd pmos_slvt l=40n nfin=92 $ ring cascode divided by 19.6
Nreplica_load replica quiet_vdd vss vss nmos_lvt l=40n nfin=8 $ sets about 230 uA at the replica node

* quiet supply for the load gate and the band capacitors
* the time constant is near 0.5 us, so quiet_vdd settles within 2.5 us of vdd coming up and does not depend on pd
Nfilter_res quiet_vdd vss vdd vdd pmos_rvt l=40n nfin=1 $ filter resistor, rvt for low leakage drop
Nfilter_cap quiet_vdd vss quiet_vdd vdd pmos_rvt l=40n nfin=400000 $ rvt cap leaks least at 125 C

* ring tail
Ntail tail_mid tail_gate vdd vdd pmos_rvt l=40n nfin=1800 $ about 4.5 mA at vctrl 0.31 V
Ntail_casc rail casc_gate tail_mid vdd pmos_slvt l=40n nfin=1800 $ low vt keeps saturation at ss
Nrail_decap vss rail vss vss nmos_slvt l=40n nfin=45000 $ supplies the ring edges

* ring
Nring_p1 ring2 ring1 rail vdd pmos_slvt l=40n nfin=1500 $ strong enough for a 0.36 V rail
Nring_n1 ring2 ring1 vss vss nmos_slvt l=40n nfin=1200 $ balanced with the pmos
Nring_p2 ring3 ring2 rail vdd pmos_slvt l=40n nfin=1500 $ as stage 1
Nring_n2 ring3 ring2 vss vss nmos_slvt l=40n nfin=1200 $ as stage 1
Nring_p3 ring1 ring3 rail vdd pmos_slvt l=40n nfin=1500 $ as stage 1
Nring_n3 ring1 ring3 vss vss nmos_slvt l=40n nfin=1200 $ as stage 1

* band switches
* a band capacitor is on while its bit is low, so code 0 is the slowest band
* its return node is pulled to quiet_vdd, and the three stages share it so the fundamental currents cancel there
xband_buf0 band0 band_buf0 vdd vss buffer
xband_buf1 band1 band_buf1 vdd vss buffer
xband_buf2 band2 band_buf2 vdd vss buffer
Nband_up0 band_ret0 band_buf0 quiet_vdd vdd pmos_rvt l=40n nfin=100 $ return path, long rvt for low off leakage
Nband_down0 band_ret0 band_buf0 vss vss nmos_lvt l=20n nfin=4 $ parks the return node at vss
Nband_up1 band_ret1 band_buf1 quiet_vdd vdd pmos_rvt l=40n nfin=200 $ twice bit 0
Nband_down1 band_ret1 band_buf1 vss vss nmos_lvt l=20n nfin=4 $ parks the return node at vss
Nband_up2 band_ret2 band_buf2 quiet_vdd vdd pmos_rvt l=40n nfin=400 $ four times bit 0
Nband_down2 band_ret2 band_buf2 vss vss nmos_lvt l=20n nfin=4 $ parks the return node at vss

* ring capacitors
* pmos gate capacitance scales with the oxide, which offsets the device speed at ss and ff
Nfixed_cap1 quiet_vdd ring1 quiet_vdd vdd pmos_slvt l=40n nfin=1815 $ sets the top band
Nfixed_cap2 quiet_vdd ring2 quiet_vdd vdd pmos_slvt l=40n nfin=1815 $ as stage 1
Nfixed_cap3 quiet_vdd ring3 quiet_vdd vdd pmos_slvt l=40n nfin=1815 $ as stage 1
Nband_cap0_1 band_ret0 ring1 band_ret0 vdd pmos_slvt l=40n nfin=900 $ unit, about 13 % of the top band capacitance
Nband_cap0_2 band_ret0 ring2 band_ret0 vdd pmos_slvt l=40n nfin=900 $ unit
Nband_cap0_3 band_ret0 ring3 band_ret0 vdd pmos_slvt l=40n nfin=900 $ unit
Nband_cap1_1 band_ret1 ring1 band_ret1 vdd pmos_slvt l=40n nfin=1800 $ two units
Nband_cap1_2 band_ret1 ring2 band_ret1 vdd pmos_slvt l=40n nfin=1800 $ two units
Nband_cap1_3 band_ret1 ring3 band_ret1 vdd pmos_slvt l=40n nfin=1800 $ two units
Nband_cap2_1 band_ret2 ring1 band_ret2 vdd pmos_slvt l=40n nfin=3600 $ four units
Nband_cap2_2 band_ret2 ring2 band_ret2 vdd pmos_slvt l=40n nfin=3600 $ four units
Nband_cap2_3 band_ret2 ring3 band_ret2 vdd pmos_slvt l=40n nfin=3600 $ four units

* level restorer
c_couple ring3 restore_in {10f*cscale} $ about 2 % of the ring node load
Nrestore_p restore_out restore_in vdd vdd pmos_lvt l=20n nfin=3 $ small, it idles at its trip point
Nrestore_n restore_out restore_in vss vss nmos_lvt l=20n nfin=2 $ trip point near vdd / 2
Nrestore_fb restore_in vdd restore_out vss nmos_rvt l=40n nfin=1 $ weak feedback, about 100 kOhm, biases the trip point
Ndrive1_p clock_mid restore_out vdd vdd pmos_lvt l=20n nfin=8 $ high threshold brings the duty cycle from 58 to 54 %
Ndrive1_n clock_mid restore_out vss vss nmos_lvt l=20n nfin=2 $ weak side of the skewed inverter
Ndrive2_p ckvco clock_mid vdd vdd pmos_lvt l=20n nfin=10 $ drives outbuf, mmd and prescaler inputs
Ndrive2_n ckvco clock_mid vss vss nmos_lvt l=20n nfin=8 $ drives outbuf, mmd and prescaler inputs

* wire loads
cw_amp_bias amp_bias vss {0.15f*wire}
cw_casc_gate casc_gate vss {0.15f*wire}
cw_amp_tail amp_tail vss {0.15f*wire}
cw_amp_mirror amp_mirror vss {0.15f*wire}
cw_tail_gate tail_gate vss {0.15f*wire}
cw_replica_mid replica_mid vss {0.15f*wire}
cw_replica replica vss {0.15f*wire}
cw_quiet_vdd quiet_vdd vss {0.15f*wire}
cw_tail_mid tail_mid vss {0.15f*wire}
cw_rail rail vss {0.15f*wire}
cw_ring1 ring1 vss {0.15f*wire}
cw_ring2 ring2 vss {0.15f*wire}
cw_ring3 ring3 vss {0.15f*wire}
cw_band_buf0 band_buf0 vss {0.15f*wire}
cw_band_buf1 band_buf1 vss {0.15f*wire}
cw_band_buf2 band_buf2 vss {0.15f*wire}
cw_band_ret0 band_ret0 vss {0.15f*wire}
cw_band_ret1 band_ret1 vss {0.15f*wire}
cw_band_ret2 band_ret2 vss {0.15f*wire}
cw_restore_in restore_in vss {0.15f*wire}
cw_restore_out restore_out vss {0.15f*wire}
cw_clock_mid clock_mid vss {0.15f*wire}
.ends vco
