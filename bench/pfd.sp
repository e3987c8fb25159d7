pfd driving the pump at 250 MHz: enable, reset pulse, gain near zero and up and down currents
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vdrv vdrv 0 {vdd}

* reference edges rise at 0.3 ns + 4 ns k, through 1 kohm as in the loop
* divider edges follow by +20, +20, 0, +1, -1, +2, -2, +20, -20 and 0 ps in cycles 0 to 9
* the divider path copies the pfd's reference buffer, so both clock pins line up at zero offset
vref srcref 0 pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)
vfb srcfb 0 pwl(0 0
+ {0.3n+20p} 0 {0.32n+20p} {vdd} {2.3n+20p} {vdd} {2.32n+20p} 0
+ {4.3n+20p} 0 {4.32n+20p} {vdd} {6.3n+20p} {vdd} {6.32n+20p} 0
+ {8.3n+0p} 0 {8.32n+0p} {vdd} {10.3n+0p} {vdd} {10.32n+0p} 0
+ {12.3n+1p} 0 {12.32n+1p} {vdd} {14.3n+1p} {vdd} {14.32n+1p} 0
+ {16.3n-1p} 0 {16.32n-1p} {vdd} {18.3n-1p} {vdd} {18.32n-1p} 0
+ {20.3n+2p} 0 {20.32n+2p} {vdd} {22.3n+2p} {vdd} {22.32n+2p} 0
+ {24.3n-2p} 0 {24.32n-2p} {vdd} {26.3n-2p} {vdd} {26.32n-2p} 0
+ {28.3n+20p} 0 {28.32n+20p} {vdd} {30.3n+20p} {vdd} {30.32n+20p} 0
+ {32.3n-20p} 0 {32.32n-20p} {vdd} {34.3n-20p} {vdd} {34.32n-20p} 0
+ {36.3n+0p} 0 {36.32n+0p} {vdd} {38.3n+0p} {vdd} {38.32n+0p} 0)
rref srcref ckref_in 1k
rfb srcfb fbin 1k
cw_ckref_in ckref_in 0 {1f*wire}
cw_fbin fbin 0 {1f*wire}
xdrvfb1 fbin fbn vdrv 0 inverter nfn=3 nfp=3
xdrvfb2 fbn ckfb vdrv 0 inverter nfn=8 nfp=8
cw_fbn fbn 0 {0.15f*wire}

* the logic raises cp_en at the reference edge of cycle 1, through its bridges
venable enable_src 0 pwl(0 0 2.3n 0 2.32n {vdd})
aenable_in [ckref enable_src] [ckref_d enable_d] to_digital
aenable enable_d ckref_d null null enable_q enable_qb enable_flop
aenable_out [enable_q] [en] to_analog
.model enable_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model to_digital adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
cw_en en 0 {1f*wire}

xpfd ckref_in ckfb en up upb dn dnb ckref vdd 0 pfd

* the pump as load, biased as in bench cp, vctrl held through a sense source
vpdin pdin 0 {vdd}
xdrvpd pdin pd vddb 0 inverter
xbias pd ib_cp ib_dcdl ib_vco vmid vddb 0 bias
Nrdcdl ib_dcdl ib_dcdl 0 0 nmos_lvt l=20n nfin=4
Nrvco ib_vco ib_vco 0 0 nmos_lvt l=20n nfin=4
xcp up upb dn dnb vctrl ib_cp vdd 0 cp
vhold vset 0 0.31
vsense vset vctrl 0
cw_up up 0 {1f*wire}
cw_upb upb 0 {1f*wire}
cw_dn dn 0 {1f*wire}
cw_dnb dnb 0 {1f*wire}

* bbpd and logic inputs on both clocks
xlref1 ckref lref1 vdrv 0 inverter
xlref2 ckref lref2 vdrv 0 inverter
cw_ckref ckref 0 {1f*wire}
xlfb1 ckfb lfb1 vdrv 0 inverter
xlfb2 ckfb lfb2 vdrv 0 inverter
cw_ckfb ckfb 0 {1f*wire}

* at ff and -40 C the nodes between two off devices leave the operating point singular, so every
* node gets 1 Gohm, as in the closed-loop decks. on vctrl that is 0.3 nA, the same in every cycle
.options method=trap abstol=1e-10 rshunt=1e9
.save v(vdd) v(ckref_in) v(ckref) v(ckfb) v(en) v(up) v(dn) i(vsense)
+ v(xcp.up_main) v(xcp.up_dummy) v(xcp.dn_main) v(xcp.dn_dummy)

.control
tran 1p 39.4n 0 1p
let vhalf = v(vdd)[0]/2
let vfull = v(vdd)[0]
let nbad = 0
if time[length(time)-1] < 39.3e-9
  let nbad = nbad + 1
end

let ncycle = 10
let charge = vector(ncycle)
let pins = vector(ncycle)
let ovl = vector(ncycle)
let dly = vector(ncycle)
let peak = vector(ncycle)
let miss = vector(ncycle)
let k = 0
while k < ncycle
  let t0 = 4e-9*k - 0.7e-9
  let t1 = t0 + 4e-9
  if k = 0
    let t0 = 0.1e-9
  end
  let tm = t0 + 1.5e-9
  set t0 = $&t0
  set t1 = $&t1
  set tm = $&tm
  let q = -1e30
  let tref = -1e30
  let tfb = -1e30
  let trefin = -1e30
  let upmax = -1e30
  let dnmax = -1e30
  meas tran q integ i(vsense) from=$t0 to=$t1 > /dev/null
  meas tran tref when v(ckref)=vhalf rise=1 from=$t0 to=$tm > /dev/null
  meas tran tfb when v(ckfb)=vhalf rise=1 from=$t0 to=$tm > /dev/null
  meas tran trefin when v(ckref_in)=vhalf rise=1 from=$t0 to=$tm > /dev/null
  meas tran upmax max v(up) from=$t0 to=$t1 > /dev/null
  meas tran dnmax max v(dn) from=$t0 to=$t1 > /dev/null
  if q < -1e29 | tref < -1e29 | tfb < -1e29 | trefin < -1e29 | upmax < -1e29 | dnmax < -1e29
    let nbad = nbad + 1
  end
  let charge[k] = -q
  let pins[k] = (tfb - tref)*1e12
  let peak[k] = max(upmax, dnmax)

  * comparisons from cycle 2 on, each with one up and one dn pulse
  if k >= 2
    let tupr = -1e30
    let tupf = -1e30
    let tdnr = -1e30
    let tdnf = -1e30
    let upmain = -1e30
    let updummy = -1e30
    let dnmain = -1e30
    let dndummy = -1e30
    meas tran tupr when v(up)=vhalf rise=1 from=$t0 to=$tm > /dev/null
    meas tran tupf when v(up)=vhalf fall=1 from=$t0 to=$tm > /dev/null
    meas tran tdnr when v(dn)=vhalf rise=1 from=$t0 to=$tm > /dev/null
    meas tran tdnf when v(dn)=vhalf fall=1 from=$t0 to=$tm > /dev/null
    meas tran upmain min v(xcp.up_main) from=$t0 to=$tm > /dev/null
    meas tran updummy max v(xcp.up_dummy) from=$t0 to=$tm > /dev/null
    meas tran dnmain max v(xcp.dn_main) from=$t0 to=$tm > /dev/null
    meas tran dndummy min v(xcp.dn_dummy) from=$t0 to=$tm > /dev/null
    if tupr < -1e29 | tupf < -1e29 | tdnr < -1e29 | tdnf < -1e29
      let nbad = nbad + 1
    end
    if upmain < -1e29 | updummy < -1e29 | dnmain < -1e29 | dndummy < -1e29
      let nbad = nbad + 1
    end
    if tupf < tupr | tdnf < tdnr
      let nbad = nbad + 1
    end
    let tstart = max(tupr, tdnr)
    let tend = min(tupf, tdnf)
    let ovl[k] = (tend - tstart)*1e12
    let dly[k] = (tupr - trefin)*1e12
    let miss[k] = 100*max(max(max(upmain, vfull - updummy), max(vfull - dnmain, dndummy))/vfull, 0)
  end
  let k = k + 1
end

* cycle 0 runs with en low and cycle 1 raises en just after its reference edge, so neither may pulse
let en_low_pulses = (peak[0] gt vhalf) + (peak[1] gt vhalf)
let idle_fc = max(abs(charge[0]), abs(charge[1]))*1e15

* 2: first comparison, 3 and 4: +-1 ps, 5 and 6: +-2 ps, 7 and 8: +-20 ps, 9: zero again
* each gain is taken between the two signs of one offset, which cancels the charge at zero
let slope20 = (charge[7] - charge[8])/(pins[7] - pins[8])
let gain_1ps = (charge[3] - charge[4])/(pins[3] - pins[4])/slope20
let gain_2ps = (charge[5] - charge[6])/(pins[5] - pins[6])/slope20
let gain_small = (charge[3] - charge[4] + charge[5] - charge[6])/(pins[3] - pins[4] + pins[5] - pins[6])/slope20
let up_ua = (charge[7] - charge[9])/(pins[7] - pins[9])*1e18
let dn_ua = (charge[9] - charge[8])/(pins[9] - pins[8])*1e18
let updn_mismatch_pct = 100*abs(up_ua/dn_ua - 1)
let zero_ps = pins[9] - charge[9]/slope20
let first_fc = (charge[2] - charge[9])*1e15
let reset_ps = ovl[9]
let delay_ps = dly[7]
let pulse_miss_pct = max(miss[2], miss[9])
let peak_v = min(peak[2], peak[9])
if pins[3] <= pins[4] | pins[5] <= pins[6] | pins[7] <= pins[8] | slope20 <= 0
  let nbad = nbad + 1
end

if nbad > 0
  echo "pfd bench: $&nbad edges or measures missing, no figures printed"
  echo "nbad = $&nbad"
else
  echo "en_low_pulses = $&en_low_pulses"
  echo "idle_fc = $&idle_fc"
  echo "first_fc = $&first_fc"
  echo "reset_ps = $&reset_ps"
  echo "peak_v = $&peak_v"
  echo "pulse_miss_pct = $&pulse_miss_pct"
  echo "gain_1ps = $&gain_1ps"
  echo "gain_2ps = $&gain_2ps"
  echo "gain_small = $&gain_small"
  echo "up_ua = $&up_ua"
  echo "dn_ua = $&dn_ua"
  echo "updn_mismatch_pct = $&updn_mismatch_pct"
  echo "delay_ps = $&delay_ps"
  echo "zero_ps = $&zero_ps"
end
.endc
.end
