dcdl bench: trim search at 4 and 6 GHz, code sweep and power at 250 MHz

vdd vdd 0 {vdd}
vdcdl vdd_dcdl 0 {vdd}
iib 0 ib_dcdl 10u

* ckdiv through an inverter pair
vck ck_src 0 pulse(0 {vdd} 50p 20p 20p 1.5n 4n)
xsrc1 ck_src ck_src_b vdd 0 inverter
xsrc2 ck_src_b ckdiv vdd 0 inverter
cw_ck_src_b ck_src_b 0 {0.15f*wire}
cwire_ckdiv ckdiv 0 {1f*wire}

vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 0
vgain3 gain3 0 0
vgain4 gain4 0 0
vgain5 gain5 0 0
vrange0 range0 0 0
vrange1 range1 0 0

xdut ckdiv code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5 range0 range1 ckfb ib_dcdl vdd_dcdl 0 dcdl
cwire_ckfb ckfb 0 {1f*wire}

* ckfb inputs of the pfd and the bbpd
* each output carries 1 fF for the clock net it would drive. unloaded, it switched in well
* under a picosecond, and the run stopped at ckfb's edge with a time step too small
xload_pfd ckfb load_pfd vdd 0 inverter
xload_bbpd ckfb load_bbpd vdd 0 inverter
cw_load_pfd load_pfd 0 {1f*wire}
cw_load_bbpd load_bbpd 0 {1f*wire}

* without rshunt the operating point fails on ib_dcdl, which only the ideal
* current source drives. abstol keeps the model's leakage currents from
* stalling every time step. the direct iteration of the operating point failed
* in all 86 runs at tt, so noopiter starts each at gmin stepping
.options method=trap klu abstol=1e-11 rshunt=1e9 noinit noopiter
.csparam vsup = {vdd}

.control
save v(ckdiv) v(ckfb) i(vdcdl)
let vh = vsup/2
set vhalf = "$&vh"
set tmax = 5p

* each edge is the first one after an operating point, which costs less than
* the 4 ns cycle before it. the line keeps no memory of the previous code, so
* this first edge matches the periodic one within 0.3 ps.

* coarse map: gain 0 in every range, gain 63 in the top range
set fs_gain0 = ( )
set d0_gain0 = ( )
foreach point 0 1 2 3 4
  if $point < 4
    set r = $point
    set g = 0
  else
    set r = 3
    set g = 63
  end
  let bit = vsup*($r % 2)
  alter vrange0 dc = bit
  let bit = vsup*floor($r/2)
  alter vrange1 dc = bit
  foreach k 0 1 2 3 4 5
    let bit = vsup*(floor($g/2^$k) % 2)
    alter vgain$k dc = bit
  end
  set dly_list = ( )
  foreach c 0 63
    foreach k 0 1 2 3 4 5
      let bit = vsup*(floor($c/2^$k) % 2)
      alter vcode$k dc = bit
    end
    if $c = 0
      tran 1p 0.6n 0 $tmax
    else
      let tstop = 0.1n + 3.3*$dly_list
      tran 1p $&tstop 0 $tmax
    end
    let dly = -1
    meas tran dly trig v(ckdiv) val=$vhalf rise=1 targ v(ckfb) val=$vhalf rise=1 > /dev/null
    if dly <= 0
      echo dcdl bench: no ckfb edge at range $r gain $g code $c
      quit 1
    end
    set dly_list = ( $dly_list $&dly )
    destroy all
  end
  let fs = ($dly_list[2] - $dly_list[1])*64/63
  if $point < 4
    set fs_gain0 = ( $fs_gain0 $&fs )
    set d0_gain0 = ( $d0_gain0 $dly_list[1] )
  else
    set fs_top = "$&fs"
  end
end
let span = $fs_top/$fs_gain0[4]

* trim search. the gain law fitted to the map gives a start, then the gain
* steps until the full scale crosses the period, in every range that brackets it.
foreach band 4g 6g
  if $band = 4g
    set period = 250e-12
  else
    set period = 166.667e-12
  end
  set best_err = 1
  foreach r 0 1 2 3
    let i = $r + 1
    set fs_lo = $fs_gain0[$&i]
    let err = abs($fs_lo/$period - 1)
    if err < $best_err
      set best_err = "$&err"
      set best_r = $r
      set best_g = 0
      set best_fs = $fs_lo
      set best_d0 = $d0_gain0[$&i]
    end
    let gx = floor(63*(1 - $fs_lo/$period)/(1 - 1/span) + 0.5)
    if gx > 0
      if gx < 64
        let bit = vsup*($r % 2)
        alter vrange0 dc = bit
        let bit = vsup*floor($r/2)
        alter vrange1 dc = bit
        let gx = min(63, gx)
        set g = "$&gx"
        set step = 0
        set fs_prev = 0
        repeat 6
          foreach k 0 1 2 3 4 5
            let bit = vsup*(floor($g/2^$k) % 2)
            alter vgain$k dc = bit
          end
          set dly_list = ( )
          foreach c 0 63
            foreach k 0 1 2 3 4 5
              let bit = vsup*(floor($c/2^$k) % 2)
              alter vcode$k dc = bit
            end
            if $c = 0
              tran 1p 0.6n 0 $tmax
            else
              let tstop = 0.1n + 3.3*$dly_list
              tran 1p $&tstop 0 $tmax
            end
            let dly = -1
            meas tran dly trig v(ckdiv) val=$vhalf rise=1 targ v(ckfb) val=$vhalf rise=1 > /dev/null
            if dly <= 0
              echo dcdl bench: no ckfb edge at range $r gain $g code $c
              quit 1
            end
            set dly_list = ( $dly_list $&dly )
            destroy all
          end
          let fs = ($dly_list[2] - $dly_list[1])*64/63
          let err = abs(fs/$period - 1)
          if err < $best_err
            set best_err = "$&err"
            set best_r = $r
            set best_g = $g
            set best_fs = "$&fs"
            set best_d0 = $dly_list[1]
          end
          if $step = 0
            if fs < $period
              set step = 1
            else
              set step = -1
            end
          else
            let crossed = (fs - $period)*($fs_prev - $period)
            if crossed <= 0
              break
            end
          end
          set fs_prev = "$&fs"
          let gn = $g + $step
          if gn < 0
            break
          end
          if gn > 63
            break
          end
          set g = "$&gn"
        end
      end
    end
  end
  if $band = 4g
    set err_4g = $best_err
    set range_4g = $best_r
    set gain_4g = $best_g
    set fs_4g = $best_fs
    set d0_4g = $best_d0
  else
    set err_6g = $best_err
    set range_6g = $best_r
    set gain_6g = $best_g
  end
end

* the 62 inner codes at the 4 GHz trim
let bit = vsup*($range_4g % 2)
alter vrange0 dc = bit
let bit = vsup*floor($range_4g/2)
alter vrange1 dc = bit
foreach k 0 1 2 3 4 5
  let bit = vsup*(floor($gain_4g/2^$k) % 2)
  alter vgain$k dc = bit
end
set lsb = "$fs_4g/64"
set d_prev = $d0_4g
set inl_max = 0
set dnl_max = 0
set c = 1
repeat 63
  foreach k 0 1 2 3 4 5
    let bit = vsup*(floor($c/2^$k) % 2)
    alter vcode$k dc = bit
  end
  let tstop = 0.12n + 1.1*($d0_4g + $lsb*$c)
  tran 1p $&tstop 0 $tmax
  let dly = -1
  meas tran dly trig v(ckdiv) val=$vhalf rise=1 targ v(ckfb) val=$vhalf rise=1 > /dev/null
  if dly <= 0
    echo dcdl bench: no ckfb edge in the code sweep at code $c
    quit 1
  end
  let inl = abs((dly - $d0_4g)/($lsb) - $c)
  let dnl = abs((dly - $d_prev)/($lsb) - 1)
  let inl = max(inl, $inl_max)
  let dnl = max(dnl, $dnl_max)
  set inl_max = "$&inl"
  set dnl_max = "$&dnl"
  set d_prev = "$&dly"
  destroy all
  let cn = $c + 1
  set c = "$&cn"
end

* supply current over one full cycle after a warm-up cycle, mid code
foreach k 0 1 2 3 4 5
  let bit = vsup*(floor(32/2^$k) % 2)
  alter vcode$k dc = bit
end
tran 1p 8.05n 0 $tmax
let ids = 1
meas tran ids avg i(vdcdl) from=4.05n to=8.05n > /dev/null
if ids >= 0
  echo dcdl bench: no supply current
  quit 1
end
let power = -1e6*ids*vsup

let err_4g = 100*$err_4g
let err_6g = 100*$err_6g
let fs_min = 1e12*$fs_gain0[1]
let fs_max = 1e12*$fs_top
let d0_ps = 1e12*$d0_4g
echo fs_error_4g_pct = $&err_4g
echo fs_error_6g_pct = $&err_6g
echo inl_nominal_lsb = $inl_max
echo dnl_nominal_lsb = $dnl_max
echo gain_4g = $gain_4g
echo range_4g = $range_4g
echo gain_6g = $gain_6g
echo range_6g = $range_6g
echo fs_min_ps = $&fs_min
echo fs_max_ps = $&fs_max
echo delay0_ps = $&d0_ps
echo power_uw = $&power
.endc
.end
