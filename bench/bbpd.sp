bbpd decision offset against the pfd zero, phase window, skew trim and power at 250 MHz
vdd vdd 0 {vdd}
vddbb vddbb 0 {vdd}
vdrv vdrv 0 {vdd}

* reference and divider edges through inverters, first rising edges at 0.2 ns, after the power-up settles
* the clocks stay high for 0.3 ns here and 0.5 ns in the later runs, so that each run ends early,
* and the power adds the leakage for the rest of the 4 ns cycle
* the divider path copies the reference buffer inside the pfd
vref srcref 0 pulse({vdd} 0 0.2n 15p 15p 0.3n 4n)
vfb srcfb 0 pulse({vdd} 0 0.2n 15p 15p 0.3n 4n)
xdrvref srcref ckref_in vdrv 0 inverter
xdrvfb srcfb fb1 vdrv 0 inverter
xdrvfb2 fb1 fb2 vdrv 0 inverter
xdrvfb3 fb2 ckfb vdrv 0 inverter nfn=8 nfp=8
cw_ckref_in ckref_in 0 {0.15f*wire}
cw_fb1 fb1 0 {0.15f*wire}
cw_fb2 fb2 0 {0.15f*wire}

xpfd ckref_in ckfb vdrv up upb dn dnb ckref vdd 0 pfd
xbbpd ckref ckfb skew0 skew1 skew2 skew3 skew4 skew5 early in_window vddbb 0 bbpd

* skew trim at mid-code until the trim search steps through the codes
vskew0 skew0 0 pwl(0 0)
vskew1 skew1 0 pwl(0 0)
vskew2 skew2 0 pwl(0 0)
vskew3 skew3 0 pwl(0 0)
vskew4 skew4 0 pwl(0 0)
vskew5 skew5 0 pwl(0 {vdd})

* pump steering switches on the pfd
Nlup lv upb ls vdrv pmos_lvt l=20n nfin=4
Nlupd lv up ls vdrv pmos_lvt l=20n nfin=4
Nldn lv dn lz 0 nmos_lvt l=20n nfin=4
Nldnd lv dnb lz 0 nmos_lvt l=20n nfin=4
vlv lv 0 0.31
vls ls 0 0.45
vlz lz 0 0.15

* logic inputs and wires on the clocks and the decisions
xlref ckref lref vdrv 0 inverter
xlfb ckfb lfb vdrv 0 inverter
xlearly early learly vdrv 0 inverter
xlwin in_window lwin vdrv 0 inverter
clref ckref 0 1f
clfb ckfb 0 1f
clearly early 0 1f
clwin in_window 0 1f
cw_lref lref 0 {0.15f*wire}
cw_lfb lfb 0 {0.15f*wire}
cw_learly learly 0 {0.15f*wire}
cw_lwin lwin 0 {0.15f*wire}

.options method=trap

.control
* 2 ps time steps through the clock edges
setplot const
let nbad = 0
let vsup = 0
let vhalf = 0
let zero = 0
let pin0 = 0
let dref = 0
let dfb = 0
let power = 0
let lo = 0
let hi = 0
let mid = 0
let n = 0

* pfd zero and bbpd power at nominal zero skew
tran 1p 0.95n 0 2p uic
if time[length(time)-1] < 0.94e-9
  let const.nbad = const.nbad + 1
end
let const.vsup = v(vdd)[0]
let const.vhalf = v(vdd)[0]/2
let tref = -1e30
let tfb = -1e30
let tupf = -1e30
let tupr = -1e30
let tdnr = -1e30
let tdnf = -1e30
let ebb = -1e30
let pleak = -1e30
let trefs = -1e30
let trefd = -1e30
let tfbs = -1e30
let tfbd = -1e30
meas tran tref when v(ckref)=const.vhalf rise=1 from=0.15n to=0.5n > /dev/null
meas tran tfb when v(ckfb)=const.vhalf rise=1 from=0.15n to=0.5n > /dev/null
meas tran tupf when v(upb)=const.vhalf fall=1 from=0.15n to=0.5n > /dev/null
meas tran tupr when v(upb)=const.vhalf rise=1 from=0.15n to=0.5n > /dev/null
meas tran tdnr when v(dn)=const.vhalf rise=1 from=0.15n to=0.5n > /dev/null
meas tran tdnf when v(dn)=const.vhalf fall=1 from=0.15n to=0.5n > /dev/null
meas tran trefs when v(xbbpd.refs)=const.vhalf rise=1 from=0.15n to=0.5n > /dev/null
meas tran trefd when v(xbbpd.refd)=const.vhalf rise=1 from=0.15n to=0.5n > /dev/null
meas tran tfbs when v(xbbpd.fbs)=const.vhalf rise=1 from=0.15n to=0.5n > /dev/null
meas tran tfbd when v(xbbpd.fbd)=const.vhalf rise=1 from=0.15n to=0.5n > /dev/null
let pbb = -i(vddbb)*v(vddbb)
meas tran ebb integ pbb from=0.2n to=0.9n > /dev/null
meas tran pleak avg pbb from=0.9n to=0.95n > /dev/null
if tref < -1e29 | tfb < -1e29 | tupf < -1e29 | tupr < -1e29 | tdnr < -1e29 | tdnf < -1e29 | ebb < -1e29 | pleak < -1e29 | trefs < -1e29 | trefd < -1e29 | tfbs < -1e29 | tfbd < -1e29
  let const.nbad = const.nbad + 1
end
if tupf < tref | tdnr < tfb
  let const.nbad = const.nbad + 1
end
* pin offset (ckfb minus ckref) at which the up and dn pulses are equal
let const.pin0 = (tfb - tref)*1e12
let const.dref = (trefd - trefs)*1e12
let const.dfb = (tfbd - tfbs)*1e12
let const.zero = const.pin0 - ((tupr - tupf) - (tdnf - tdnr))*1e12
* one 4 ns cycle: both edges plus leakage for the rest
let const.power = (ebb + pleak*(4e-9 - 0.7e-9))/4e-9*1e6

* decision flip, bisection on the divider skew in ps, 0.25 ps steps around the pfd zero
setplot const
let lo = zero - pin0 - 8
let hi = zero - pin0 + 8
let pinlo = 0
let pinhi = 0
let n = 0
while n < 6
  let const.mid = (const.lo + const.hi)/2
  let tdref = 0.2e-9 - 1e-12*const.mid*(const.mid lt 0)
  let tdfb = 0.2e-9 + 1e-12*const.mid*(const.mid gt 0)
  let vs = const.vsup
  alter @vref[pulse] = [ $&vs 0 $&tdref 15p 15p 0.5n 4n ]
  alter @vfb[pulse] = [ $&vs 0 $&tdfb 15p 15p 0.5n 4n ]
  tran 1p 0.7n 0 2p uic
  if time[length(time)-1] < 0.69e-9
    let const.nbad = const.nbad + 1
  end
  let tref = -1e30
  let tfb = -1e30
  meas tran tref when v(ckref)=const.vhalf rise=1 from=0.15n > /dev/null
  meas tran tfb when v(ckfb)=const.vhalf rise=1 from=0.15n > /dev/null
  if tref < -1e29 | tfb < -1e29
    let const.nbad = const.nbad + 1
  end
  let pin = (tfb - tref)*1e12
  if v(early)[length(v(early))-1] > const.vhalf
    let const.hi = const.mid
    let const.pinhi = pin
  else
    let const.lo = const.mid
    let const.pinlo = pin
  end
  let const.n = const.n + 1
end
setplot const
if pinlo = 0 | pinhi = 0
  let nbad = nbad + 1
end
let flip = (pinlo + pinhi)/2
let flipskew = (lo + hi)/2

* window edges from the two window flops, whose outputs are low inside the window
* each search spans 48 ps centred on the delay of its delayed clock, in 6 ps steps at 3 ps time steps
setplot const
let lo = zero - pin0 + dref - 24
let hi = zero - pin0 + dref + 24
let pinlo = 0
let pinhi = 0
let n = 0
while n < 3
  let const.mid = (const.lo + const.hi)/2
  let tdref = 0.2e-9 - 1e-12*const.mid*(const.mid lt 0)
  let tdfb = 0.2e-9 + 1e-12*const.mid*(const.mid gt 0)
  let vs = const.vsup
  alter @vref[pulse] = [ $&vs 0 $&tdref 15p 15p 0.5n 4n ]
  alter @vfb[pulse] = [ $&vs 0 $&tdfb 15p 15p 0.5n 4n ]
  tran 1p 0.6n 0 3p uic
  if time[length(time)-1] < 0.59e-9
    let const.nbad = const.nbad + 1
  end
  let tref = -1e30
  let tfb = -1e30
  meas tran tref when v(ckref)=const.vhalf rise=1 from=0.15n > /dev/null
  meas tran tfb when v(ckfb)=const.vhalf rise=1 from=0.15n > /dev/null
  if tref < -1e29 | tfb < -1e29
    let const.nbad = const.nbad + 1
  end
  let pin = (tfb - tref)*1e12
  if v(xbbpd.laten)[length(v(xbbpd.laten))-1] > const.vhalf
    let const.hi = const.mid
    let const.pinhi = pin
  else
    let const.lo = const.mid
    let const.pinlo = pin
  end
  let const.n = const.n + 1
end
setplot const
if pinlo = 0 | pinhi = 0
  let nbad = nbad + 1
end
let wlate = (pinlo + pinhi)/2

setplot const
let lo = zero - pin0 - dfb - 24
let hi = zero - pin0 - dfb + 24
let pinlo = 0
let pinhi = 0
let n = 0
while n < 3
  let const.mid = (const.lo + const.hi)/2
  let tdref = 0.2e-9 - 1e-12*const.mid*(const.mid lt 0)
  let tdfb = 0.2e-9 + 1e-12*const.mid*(const.mid gt 0)
  let vs = const.vsup
  alter @vref[pulse] = [ $&vs 0 $&tdref 15p 15p 0.5n 4n ]
  alter @vfb[pulse] = [ $&vs 0 $&tdfb 15p 15p 0.5n 4n ]
  tran 1p 0.6n 0 3p uic
  if time[length(time)-1] < 0.59e-9
    let const.nbad = const.nbad + 1
  end
  let tref = -1e30
  let tfb = -1e30
  meas tran tref when v(ckref)=const.vhalf rise=1 from=0.15n > /dev/null
  meas tran tfb when v(ckfb)=const.vhalf rise=1 from=0.15n > /dev/null
  if tref < -1e29 | tfb < -1e29
    let const.nbad = const.nbad + 1
  end
  let pin = (tfb - tref)*1e12
  if v(xbbpd.soonn)[length(v(xbbpd.soonn))-1] > const.vhalf
    let const.lo = const.mid
    let const.pinlo = pin
  else
    let const.hi = const.mid
    let const.pinhi = pin
  end
  let const.n = const.n + 1
end
setplot const
if pinlo = 0 | pinhi = 0
  let nbad = nbad + 1
end
let wsoon = (pinlo + pinhi)/2

* skew trim: the delay from fbs to the decision flop's clock at every code, one short run a code
* that ends 30 ps after the last code's delay, then the flip searched at codes 0 and 63 in a 32 ps
* window placed by those delays, 0.25 ps apart after seven steps. the flip moved up to 10 % less
* than the delay at ss, as the flop's aperture follows its clock's slope
setplot const
let tdelay = vector(64)
let code = 0
let bit = 0
let tfbs = 0
let tfbt = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let tstop = 0.6e-9
let vs = vsup
alter @vref[pulse] = [ $&vs 0 0.2n 15p 15p 0.5n 4n ]
alter @vfb[pulse] = [ $&vs 0 0.2n 15p 15p 0.5n 4n ]
while code < 64
  let b0 = vsup*(code % 2)
  let b1 = vsup*(floor(code/2) % 2)
  let b2 = vsup*(floor(code/4) % 2)
  let b3 = vsup*(floor(code/8) % 2)
  let b4 = vsup*(floor(code/16) % 2)
  let b5 = vsup*(floor(code/32) % 2)
  alter @vskew0[pwl] = [ 0 $&b0 ]
  alter @vskew1[pwl] = [ 0 $&b1 ]
  alter @vskew2[pwl] = [ 0 $&b2 ]
  alter @vskew3[pwl] = [ 0 $&b3 ]
  alter @vskew4[pwl] = [ 0 $&b4 ]
  alter @vskew5[pwl] = [ 0 $&b5 ]
  * steps of up to 3 ps, which read every delay within about 0.1 ps of a run at 1 ps
  tran 1p $&tstop 0 3p uic
  if time[length(time)-1] < const.tstop - 0.01e-9
    let const.nbad = const.nbad + 1
  end
  let tfbs = -1e30
  let tfbt = -1e30
  meas tran tfbs when v(xbbpd.fbs)=const.vhalf rise=1 from=0.15n > /dev/null
  meas tran tfbt when v(xbbpd.fbt)=const.vhalf rise=1 from=0.15n > /dev/null
  if tfbs < -1e29 | tfbt < -1e29
    let const.nbad = const.nbad + 1
  end
  let const.tdelay[const.code] = (tfbt - tfbs)*1e12
  let const.tstop = tfbt + 30e-12 + 2*(tfbt - tfbs)/64
  setplot const
  let code = code + 1
end

setplot const
let flip0 = 0
let flip63 = 0
let side = 0
while side < 2
  let code = 63*side
  let bit = vsup*side
  alter @vskew0[pwl] = [ 0 $&bit ]
  alter @vskew1[pwl] = [ 0 $&bit ]
  alter @vskew2[pwl] = [ 0 $&bit ]
  alter @vskew3[pwl] = [ 0 $&bit ]
  alter @vskew4[pwl] = [ 0 $&bit ]
  alter @vskew5[pwl] = [ 0 $&bit ]
  let lo = flipskew - (tdelay[code] - tdelay[32]) - 16
  let hi = flipskew - (tdelay[code] - tdelay[32]) + 16
  * each run ends 0.2 ns after the decision flop's clock, which leaves the flop time to settle at ss
  let tstop = 0.4e-9 + (abs(lo) + 16)*1e-12 + tdelay[code]*1e-12
  let pinlo = 0
  let pinhi = 0
  let n = 0
  while n < 7
    let const.mid = (const.lo + const.hi)/2
    let tdref = 0.2e-9 - 1e-12*const.mid*(const.mid lt 0)
    let tdfb = 0.2e-9 + 1e-12*const.mid*(const.mid gt 0)
    let vs = const.vsup
    alter @vref[pulse] = [ $&vs 0 $&tdref 15p 15p 0.5n 4n ]
    alter @vfb[pulse] = [ $&vs 0 $&tdfb 15p 15p 0.5n 4n ]
    tran 1p $&tstop 0 2p uic
    if time[length(time)-1] < const.tstop - 0.01e-9
      let const.nbad = const.nbad + 1
    end
    let tref = -1e30
    let tfb = -1e30
    meas tran tref when v(ckref)=const.vhalf rise=1 from=0.15n > /dev/null
    meas tran tfb when v(ckfb)=const.vhalf rise=1 from=0.15n > /dev/null
    if tref < -1e29 | tfb < -1e29
      let const.nbad = const.nbad + 1
    end
    let pin = (tfb - tref)*1e12
    if v(early)[length(v(early))-1] > const.vhalf
      let const.hi = const.mid
      let const.pinhi = pin
    else
      let const.lo = const.mid
      let const.pinlo = pin
    end
    let const.n = const.n + 1
  end
  setplot const
  if pinlo = 0 | pinhi = 0
    let nbad = nbad + 1
  end
  if side = 0
    let flip0 = (pinlo + pinhi)/2
  else
    let flip63 = (pinlo + pinhi)/2
  end
  let side = side + 1
end

* the flip falls by the clock path's added delay, so a code that raises early gives a positive step
let trim_span_low_ps = flip0 - flip
let trim_span_high_ps = flip - flip63
let trim_span_ps = trim_span_low_ps
if trim_span_high_ps < trim_span_low_ps
  let trim_span_ps = trim_span_high_ps
end
let trim_sign = 1
if flip63 > flip0
  let trim_sign = -1
end
let tstep = vector(63)
let code = 0
while code < 63
  let tstep[code] = tdelay[code + 1] - tdelay[code]
  let code = code + 1
end
let trim_step_min_ps = tstep[0]
let trim_step_max_ps = tstep[0]
let trim_wrong_sign_steps = 0
let code = 0
while code < 63
  if tstep[code] < trim_step_min_ps
    let trim_step_min_ps = tstep[code]
  end
  if tstep[code] > trim_step_max_ps
    let trim_step_max_ps = tstep[code]
  end
  if tstep[code]*trim_sign le 0
    let trim_wrong_sign_steps = trim_wrong_sign_steps + 1
  end
  let code = code + 1
end
* the delays' span against the flips' span, which the steps stand for
let trim_delay_error_ps = abs((tdelay[63] - tdelay[0]) - (flip0 - flip63))

let offset_ps = flip - zero
let window_ps = (wlate - wsoon)/2
let window_late_ps = wlate - zero
let window_soon_ps = zero - wsoon
let power_uw = power
if nbad > 0
  echo "bbpd bench: an edge or a decision was not found, no figures printed"
else
  echo "offset_ps = $&offset_ps"
  echo "window_ps = $&window_ps"
  echo "window_late_ps = $&window_late_ps"
  echo "window_soon_ps = $&window_soon_ps"
  echo "power_uw = $&power_uw"
  echo "trim_step_min_ps = $&trim_step_min_ps"
  echo "trim_step_max_ps = $&trim_step_max_ps"
  echo "trim_span_low_ps = $&trim_span_low_ps"
  echo "trim_span_high_ps = $&trim_span_high_ps"
  echo "trim_span_ps = $&trim_span_ps"
  echo "trim_wrong_sign_steps = $&trim_wrong_sign_steps"
  echo "trim_sign = $&trim_sign"
  echo "trim_delay_error_ps = $&trim_delay_error_ps"
end
.endc
.end
