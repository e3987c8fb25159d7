pfd reset pulse, gain around zero and delay at 250 MHz
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* reference edges rise at 0.3 ns + 4 ns k
* divider edges follow with the offsets 0, +1, -1, +5, -5, +20, -20 ps in cycles 0 to 6
* the flops come out of power-up reset, so the first cycle counts
* the divider path copies the reference buffer inside the pfd, so both clock pins line up at zero offset
vref srcref 0 pulse({vdd} 0 0.3n 15p 15p 1.985n 4n)
vfb srcfb 0 pwl(0 {vdd}
+ {0.3n+0p} {vdd} {0.3n+15p} 0 {2.3n+0p} 0 {2.3n+15p} {vdd}
+ {4.3n+1p} {vdd} {4.3n+16p} 0 {6.3n+1p} 0 {6.3n+16p} {vdd}
+ {8.3n-1p} {vdd} {8.3n+14p} 0 {10.3n-1p} 0 {10.3n+14p} {vdd}
+ {12.3n+5p} {vdd} {12.3n+20p} 0 {14.3n+5p} 0 {14.3n+20p} {vdd}
+ {16.3n-5p} {vdd} {16.3n+10p} 0 {18.3n-5p} 0 {18.3n+10p} {vdd}
+ {20.3n+20p} {vdd} {20.3n+35p} 0 {22.3n+20p} 0 {22.3n+35p} {vdd}
+ {24.3n-20p} {vdd} {24.3n-5p} 0 {26.3n-20p} 0 {26.3n-5p} {vdd})
xdrvref 0 vdrv srcref ckref_in INVx1_ASAP7_75t_R
xdrvfb 0 vdrv srcfb fb1 INVx1_ASAP7_75t_R
xdrvfb2 0 vdrv fb1 fb2 INVx1_ASAP7_75t_R
xdrvfb3 0 vdrv fb2 ckfb INVx2_ASAP7_75t_R

xpfd ckref_in ckfb up upb dn dnb ckref vdd 0 pfd

* pump steering switches as load
Nlup lv upb ls vdrv pmos_lvt l=20n nfin=4
Nlupd lv up ls vdrv pmos_lvt l=20n nfin=4
Nldn lv dn lz 0 nmos_lvt l=20n nfin=4
Nldnd lv dnb lz 0 nmos_lvt l=20n nfin=4
vlv lv 0 0.31
vls ls 0 0.45
vlz lz 0 0.15

* bbpd and logic on both clocks, about two gates and a wire each
xlref1 0 vdrv ckref lref1 INVx1_ASAP7_75t_R
xlref2 0 vdrv ckref lref2 INVx1_ASAP7_75t_R
clref ckref 0 1f
xlfb1 0 vdrv ckfb lfb1 INVx1_ASAP7_75t_R
xlfb2 0 vdrv ckfb lfb2 INVx1_ASAP7_75t_R
clfb ckfb 0 1f

.options method=trap

.control
* 2 ps steps are the most these kit cells take through an edge
tran 1p 24.8n 0 2p uic
let vhalf = v(vdd)[0]/2
let nbad = 0
if time[length(time)-1] < 24.7e-9
  let nbad = nbad + 1
end
let res = vector(7)
let pins = vector(7)
let ovl = vector(7)
let dly = vector(7)
let k = 0
while k < 7
  let t0 = 4e-9*k + 0.1e-9
  let t1 = t0 + 1.1e-9
  set t0 = $&t0
  set t1 = $&t1
  let tref = -1e30
  let tfb = -1e30
  let trefin = -1e30
  let tupf = -1e30
  let tupr = -1e30
  let tdnr = -1e30
  let tdnf = -1e30
  meas tran tref when v(ckref)=vhalf rise=1 from=$t0 to=$t1 > /dev/null
  meas tran tfb when v(ckfb)=vhalf rise=1 from=$t0 to=$t1 > /dev/null
  meas tran trefin when v(ckref_in)=vhalf rise=1 from=$t0 to=$t1 > /dev/null
  meas tran tupf when v(upb)=vhalf fall=1 from=$t0 to=$t1 > /dev/null
  meas tran tupr when v(upb)=vhalf rise=1 from=$t0 to=$t1 > /dev/null
  meas tran tdnr when v(dn)=vhalf rise=1 from=$t0 to=$t1 > /dev/null
  meas tran tdnf when v(dn)=vhalf fall=1 from=$t0 to=$t1 > /dev/null
  if tref < -1e29 | tfb < -1e29 | trefin < -1e29 | tupf < -1e29 | tupr < -1e29 | tdnr < -1e29 | tdnf < -1e29
    let nbad = nbad + 1
  end
  if tupr < tupf | tdnf < tdnr
    let nbad = nbad + 1
  end
  let i = k
  let tstart = tupf
  if tdnr > tstart
    let tstart = tdnr
  end
  let tend = tupr
  if tdnf < tend
    let tend = tdnf
  end
  let res[i] = ((tupr - tupf) - (tdnf - tdnr))*1e12
  let pins[i] = (tfb - tref)*1e12
  let ovl[i] = (tend - tstart)*1e12
  let dly[i] = (tupf - trefin)*1e12
  let k = k + 1
end

* 0: zero, 1 and 2: +-1 ps, 3 and 4: +-5 ps, 5 and 6: +-20 ps
* the gain is taken between the two signs of each offset, which cancels the error of the zero cycle
let d = res - res[0]
let p = pins - pins[0]
let gain_ok = 1
if d[1] <= 0 | d[2] >= 0
  let gain_ok = 0
end
let g5 = (d[3] - d[4])/(p[3] - p[4])
let g20 = (d[5] - d[6])/(p[5] - p[6])
if abs(g5 - 1) > 0.1 | abs(g20 - 1) > 0.1
  let gain_ok = 0
end
let reset_ps = ovl[0]
let delay_ps = dly[5]
let zero_ps = pins[0] - res[0]

if nbad > 0
  echo "pfd bench: an edge was not found, no figures printed"
else
  echo "reset_ps = $&reset_ps"
  echo "gain_ok = $&gain_ok"
  echo "delay_ps = $&delay_ps"
  echo "zero_ps = $&zero_ps"
  echo "gain_5ps = $&g5"
  echo "gain_20ps = $&g20"
end
.endc
.end
