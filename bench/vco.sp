vco bench: 8 bands by 7 control voltages, power, control path bandwidth

vdd vdd 0 {vdd}
vmeas vdd vdd_vco 0

* bias current as the bias block delivers it
iref ib_ref 0 10u
Nbias_ref ib_ref ib_ref vdd vdd pmos_lvt l=40n nfin=4
Nbias_out ib_vco ib_ref vdd vdd pmos_lvt l=40n nfin=4
cbias ib_ref vdd 50f

* control voltage from the loop filter side
vctrl_src vctrl_drive 0 0.31
rfilter vctrl_drive vctrl {10k*rscale}
cfilter vctrl 0 {2p*cscale}
cw_vctrl vctrl 0 {1f*wire}

* band bits, switched by the gain
vlogic_high logic_high 0 {vdd}
eband0 band0 0 logic_high 0 0
eband1 band1 0 logic_high 0 0
eband2 band2 0 logic_high 0 0

xdut vctrl band0 band1 band2 ckvco ib_vco vdd_vco 0 vco

* next stages on ckvco
* an unloaded inverter output rings under trap, so ckvco_b carries its wire load
cload ckvco 0 3f
cw_ckvco ckvco 0 {1f*wire}
xload ckvco ckvco_b vdd 0 inverter nfn=6 nfp=6
cw_ckvco_b ckvco_b 0 {1f*wire}

* ring1 is held high and the rail near its running value, so the operating point converges at every corner
* and the first cycle already runs at speed, whereas holding a ring node low collapses the rail and fails at ff
.ic v(xdut.ring1)=0.35 v(xdut.rail)=0.36
.nodeset v(xdut.tail_gate)=0.35 v(xdut.casc_gate)=0.23 v(xdut.rail)=0.4 v(xdut.tail_mid)=0.55 v(xdut.replica)=0.3 v(xdut.amp_tail)=0.5 v(xdut.amp_mirror)=0.25 v(xdut.ring2)=0.02 v(xdut.ring3)=0.4 v(ib_ref)=0.35 v(ib_vco)=0.3 v(xdut.amp_bias)=0.45 v(xdut.quiet_vdd)={vdd-0.005}
* a 1 GOhm shunt on every node lets the operating point converge at every corner
.options method=trap rshunt=1e9

* only what the control section reads, to keep the run light
.save v(ckvco) v(vctrl) v(vdd) i(vmeas) v(xdut.quiet_vdd) v(xdut.replica) v(xdut.rail)

.control
* frequency of each band and control voltage, band-major
let fall = vector(56)*0
let ok = 1
let pmw = -1
let fpole = -1
let attempt = 0
let found = 0
let index = 0
set period = 500e-12
set period_band = 500e-12

* each point starts from its own operating point with ring1 held high
* the step is 50 a cycle, at most 5 ps, which reads the frequency about 0.1 % low against 1 ps steps
* a point starts from a fresh circuit, and if its operating point fails it is retried with more gmin steps,
* then without the direct iteration, then from a neighbouring control voltage
* an operating point that leaves quiet_vdd 10 mV off or the replica 20 mV off vctrl counts as failed, since such a falsely converged op gives a wrong frequency
* quiet_vdd dips about 3 mV as the ring starts and recovers over microseconds, so the frequencies read about 0.5 % low
* a point that still fails voids every figure
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4)
  set bit0 = "$&b0"
  set bit1 = "$&b1"
  set bit2 = "$&b2"
  set period = $period_band
  set first = 1
  foreach vc 0.22 0.25 0.28 0.31 0.34 0.37 0.40
    let tstep = $period/50
    if tstep > 5e-12
      let tstep = 5e-12
    end
    let tstop = 6.3*$period + 30e-12
    set step = "$&tstep"
    set stop = "$&tstop"
    let const.attempt = 0
    let const.found = 0
    while const.attempt < 4
      if const.found = 0
        reset
        unset gminsteps
        unset noopiter
        alter eband0 gain=$bit0
        alter eband1 gain=$bit1
        alter eband2 gain=$bit2
        if const.attempt > 0
          echo retry band $code vctrl $vc
          option gminsteps=50
        end
        if const.attempt = 2
          option noopiter
        end
        if const.attempt = 3
          let vnear = $vc - 0.005
          alter vctrl_src dc=$&vnear
          op
        end
        alter vctrl_src dc=$vc
        set before = $curplot
        tran $step $stop 0 $step
        strcmp same $curplot $before
        if $same ne 0
          let ta = -1
          let tb = -1
          meas tran ta when v(ckvco)=0.35 rise=3 > /dev/null
          meas tran tb when v(ckvco)=0.35 rise=6 > /dev/null
          if tb > 0
            meas tran quiet_avg avg v(xdut.quiet_vdd) from=$&ta to=$&tb > /dev/null
            let drift = abs(quiet_avg - v(xdut.quiet_vdd)[0])
            let offset = abs(v(xdut.replica)[0] - v(vctrl)[0])
            if drift < 10e-3
              if offset < 0.02
                let const.found = 1
              end
            end
          end
        end
      end
      let const.attempt = const.attempt + 1
    end
    if const.found = 1
      meas tran isupply avg i(vmeas) from=$&ta to=$&tb > /dev/null
      meas tran vsupply avg v(vdd) from=$&ta to=$&tb > /dev/null
      let tcycle = (tb-ta)/3
      set period = "$&tcycle"
      if $first = 1
        let tnext = 1.1*tcycle
        set period_band = "$&tnext"
        set first = 0
      end
      let fghz = 1e-9/tcycle
      let const.fall[const.index] = fghz
      if $code = 3
        if $vc = 0.31
          let const.pmw = isupply*vsupply*1e3
        end
      end
      echo band $code vctrl $vc: $&fghz GHz
    else
      let const.ok = 0
      echo band $code vctrl $vc: no valid run
    end
    let const.index = const.index + 1
  end
end

* control path bandwidth at band 3, mid-range
let const.attempt = 0
while const.attempt < 4
  if const.fpole < 0
    reset
    unset gminsteps
    unset noopiter
    alter eband0 gain=1
    alter eband1 gain=1
    alter eband2 gain=0
    if const.attempt > 0
      option gminsteps=50
    end
    if const.attempt = 2
      option noopiter
    end
    if const.attempt = 3
      alter vctrl_src dc=0.305
      op
    end
    alter vctrl_src dc=0.31
    alter vctrl_src ac=1
    set before = $curplot
    ac dec 20 100k 10g
    strcmp same $curplot $before
    if $same ne 0
      let hrail = vdb(xdut.rail) - vdb(vctrl)
      let hdc = hrail[0]
      let h3 = hdc - 3
      let hpk = vecmax(hrail) - hdc
      let fpole = -1
      meas ac fpole when hrail=h3 fall=1 > /dev/null
      if fpole > 0
        let const.fpole = fpole
        echo control path peaking $&hpk dB
      end
    end
  end
  let const.attempt = const.attempt + 1
end

* figures
setplot const
if pmw < 0
  let ok = 0
end
if fpole < 0
  let ok = 0
end
if ok = 1
  let fmin = vector(8)
  let fmax = vector(8)
  let b = 0
  while b < 8
    let fmin[b] = vecmin(fall[7*b,7*b+6])
    let fmax[b] = vecmax(fall[7*b,7*b+6])
    let b = b + 1
  end
  let overlap = 1e3
  let b = 0
  while b < 7
    let wa = fmax[b] - fmin[b]
    let wb = fmax[b+1] - fmin[b+1]
    let wn = wa
    if wb < wa
      let wn = wb
    end
    let ov = 100*(fmax[b] - fmin[b+1])/wn
    if ov < overlap
      let overlap = ov
    end
    let b = b + 1
  end
  let kvf = (fall[25] - fall[23])/0.06/fall[24]
  let flow = fmin[0]
  let fhigh = fmax[7]
  let fpmhz = fpole/1e6
  echo f_low_ghz = $&flow
  echo f_high_ghz = $&fhigh
  echo overlap_pct = $&overlap
  echo kvco_per_f = $&kvf
  let b = 0
  while b < 8
    let lo = fmin[b]
    let hi = fmax[b]
    echo band{$&b}_fmin_ghz = $&lo
    echo band{$&b}_fmax_ghz = $&hi
    let b = b + 1
  end
  echo power_mw = $&pmw
  echo ctrl_pole_mhz = $&fpmhz
else
  echo vco bench: a measurement found no event, no figures printed
end
.endc
.end
