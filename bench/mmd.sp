mmd: ratios 15 to 25 and a cycle-by-cycle ratio sequence at 6.25 GHz and at the top frequency, the sequence and static ratios from the supply ramp at 4.0 and 5.0 GHz, power at 5 GHz
.param tv=160p tw=0.75n e1=1 s0=1 s1=1 s2=1 s3=1 s4=0

* top period, chosen from the supply of the corner
* the values are the tops of band 7 at vctrl 0.40 V in bench vco, rounded up to
* 6.7 GHz at ss, 8.0 GHz at tt and 9.5 GHz at ff.
.param ttop = {vdd < 0.68 ? 1/6.7g : vdd > 0.72 ? 1/9.5g : 1/8.0g}
.csparam ttop = {ttop}

* supplies ramp up, since the dynamic flops have no unique operating point
* the divider has its own source for its power
vdd vdd 0 pwl(0 0 200p {vdd})
vdut vdut 0 pwl(0 0 200p {vdd})
vss vss 0 0

* ckvco with real edges, loaded by the clock inputs of the retimer and the prescaler
vin ckin 0 pulse(0 {vdd} 0 12p 12p {tv/2-12p} {tv})
xdrv ckin ckvco vdd vss inverter nfn=6 nfp=6
Nckload1 ckload ckvco vss vss nmos_rvt l=20n nfin=8
Nckload2 ckload ckvco vdd vdd pmos_rvt l=20n nfin=8
cw_ckload ckload vss {1f*wire}
cw_ckvco ckvco vss {1f*wire}

* ratio bits, inverted by drivers of the size of a kit INVx1 logic output
* Each value is written tw after a ckmod edge, starting at e1, and sets the length
* of the cycle that begins at the following ckmod edge.
vp0 pset0 0 pwl(0 {vdd*(1-s0)} {e1+tw} {vdd*(1-s0)}
+ {e1+tw+0*tv+20p} {vdd*1} {e1+tw+15*tv} {vdd*1} {e1+tw+15*tv+20p} {vdd*0} {e1+tw+31*tv} {vdd*0}
+ {e1+tw+31*tv+20p} {vdd*1} {e1+tw+48*tv} {vdd*1} {e1+tw+48*tv+20p} {vdd*0} {e1+tw+104*tv} {vdd*0}
+ {e1+tw+104*tv+20p} {vdd*1} {e1+tw+119*tv} {vdd*1} {e1+tw+119*tv+20p} {vdd*0} {e1+tw+137*tv} {vdd*0}
+ {e1+tw+137*tv+20p} {vdd*1} {e1+tw+156*tv} {vdd*1} {e1+tw+156*tv+20p} {vdd*0} {e1+tw+176*tv} {vdd*0}
+ {e1+tw+176*tv+20p} {vdd*1} {e1+tw+197*tv} {vdd*1} {e1+tw+197*tv+20p} {vdd*0} {e1+tw+219*tv} {vdd*0}
+ {e1+tw+219*tv+20p} {vdd*1})
vp1 pset1 0 pwl(0 {vdd*(1-s1)} {e1+tw} {vdd*(1-s1)}
+ {e1+tw+0*tv+20p} {vdd*1} {e1+tw+48*tv} {vdd*1} {e1+tw+48*tv+20p} {vdd*0} {e1+tw+64*tv} {vdd*0}
+ {e1+tw+64*tv+20p} {vdd*1} {e1+tw+79*tv} {vdd*1} {e1+tw+79*tv+20p} {vdd*0} {e1+tw+137*tv} {vdd*0}
+ {e1+tw+137*tv+20p} {vdd*1} {e1+tw+176*tv} {vdd*1} {e1+tw+176*tv+20p} {vdd*0} {e1+tw+219*tv} {vdd*0}
+ {e1+tw+219*tv+20p} {vdd*1})
vp2 pset2 0 pwl(0 {vdd*(1-s2)} {e1+tw} {vdd*(1-s2)}
+ {e1+tw+0*tv+20p} {vdd*1} {e1+tw+48*tv} {vdd*1} {e1+tw+48*tv+20p} {vdd*0} {e1+tw+64*tv} {vdd*0}
+ {e1+tw+64*tv+20p} {vdd*1} {e1+tw+79*tv} {vdd*1} {e1+tw+79*tv+20p} {vdd*0} {e1+tw+104*tv} {vdd*0}
+ {e1+tw+104*tv+20p} {vdd*1} {e1+tw+137*tv} {vdd*1} {e1+tw+137*tv+20p} {vdd*0} {e1+tw+219*tv} {vdd*0}
+ {e1+tw+219*tv+20p} {vdd*1})
vp3 pset3 0 pwl(0 {vdd*(1-s3)} {e1+tw} {vdd*(1-s3)}
+ {e1+tw+0*tv+20p} {vdd*1} {e1+tw+48*tv} {vdd*1} {e1+tw+48*tv+20p} {vdd*0} {e1+tw+104*tv} {vdd*0}
+ {e1+tw+104*tv+20p} {vdd*1} {e1+tw+219*tv} {vdd*1} {e1+tw+219*tv+20p} {vdd*0})
vp4 pset4 0 pwl(0 {vdd*(1-s4)} {e1+tw} {vdd*(1-s4)}
+ {e1+tw+0*tv+20p} {vdd*0} {e1+tw+48*tv} {vdd*0} {e1+tw+48*tv+20p} {vdd*1} {e1+tw+64*tv} {vdd*1}
+ {e1+tw+64*tv+20p} {vdd*0} {e1+tw+79*tv} {vdd*0} {e1+tw+79*tv+20p} {vdd*1} {e1+tw+104*tv} {vdd*1}
+ {e1+tw+104*tv+20p} {vdd*0})
Npd0n p0 pset0 vss vss nmos_rvt l=20n nfin=3
Npd0p p0 pset0 vdd vdd pmos_rvt l=20n nfin=3
Npd1n p1 pset1 vss vss nmos_rvt l=20n nfin=3
Npd1p p1 pset1 vdd vdd pmos_rvt l=20n nfin=3
Npd2n p2 pset2 vss vss nmos_rvt l=20n nfin=3
Npd2p p2 pset2 vdd vdd pmos_rvt l=20n nfin=3
Npd3n p3 pset3 vss vss nmos_rvt l=20n nfin=3
Npd3p p3 pset3 vdd vdd pmos_rvt l=20n nfin=3
Npd4n p4 pset4 vss vss nmos_rvt l=20n nfin=3
Npd4p p4 pset4 vdd vdd pmos_rvt l=20n nfin=3

xdut ckvco p0 p1 p2 p3 p4 ckmod ckmod_last vdut vss mmd
cw_p0 p0 vss {1f*wire}
cw_p1 p1 vss {1f*wire}
cw_p2 p2 vss {1f*wire}
cw_p3 p3 vss {1f*wire}
cw_p4 p4 vss {1f*wire}
cw_ckmod ckmod vss {1f*wire}
cw_ckmod_last ckmod_last vss {1f*wire}

* retimer inputs
Nmodload1 modload ckmod vss vss nmos_rvt l=20n nfin=2
Nmodload2 modload ckmod vdd vdd pmos_rvt l=20n nfin=2
Nlastload lastload ckmod_last vss vss nmos_rvt l=20n nfin=2
cw_modload modload vss {1f*wire}
cw_lastload lastload vss {1f*wire}

* the finfet models need a looser current tolerance to converge on dynamic nodes
.options method=trap klu abstol=1e-10

.control
set fail = 0
set slow_sequence_errors = 0
set slow_static_errors = 0

* 6.25 GHz and the top period over the whole sequence, then 4.0 and 5.0 GHz over its first seven cycles
* The slow runs step at most 4 ps, because at ff the 4 GHz run stopped at 5 ps with a time step too small.
* In the slow runs a cycle whose closing edge is missing counts as wrong.
foreach run 1 2 3 4
  if $run = 1
    let tv = 160p
  end
  if $run = 2
    let tv = ttop
  end
  if $run = 3
    let tv = 250p
  end
  if $run = 4
    let tv = 200p
  end
  set tvs = "$&tv"
  let tmax = tv/50
  if $run > 2
    let tmax = 4p
  end
  set tmax = "$&tmax"
  alterparam tv = $tvs
  alterparam e1 = 1

* first ckmod edge with the ratio held at 15
  let tpre = 0.4n+18*tv
  if tpre < 3.2n
    let tpre = 3.2n
  end
  reset
  tran $tmax $&tpre 0 $tmax
  let vh = vecmax(v(vdd))/2
  let e1 = -1
  meas tran e1 when v(ckmod)=$&vh rise=1 td=0.4n > /dev/null
  if e1 < 0
    set fail = 1
    let e1 = 1n
  end
  set e1 = "$&e1"

* the sequence 15 16 17 16 15 25 15, then ratios 18 to 24, one cycle each
  alterparam e1 = $e1
  let tstop = $e1 + 268*tv
  if $run > 2
    let tstop = $e1 + 121*tv
  end
  reset
  tran $tmax $&tstop 0 $tmax
  let tv = $tvs
  let vh = vecmax(v(vdd))/2
  compose expect values 15 16 17 16 15 25 15 18 19 20 21 22 23 24
  let ncyc = length(expect)
  if $run > 2
    let ncyc = 7
  end
  let edges = vector(ncyc+1)
  let m = 0
  while m <= ncyc
    let r = m+1
    set r = "$&r"
    let te = -1
    meas tran te when v(ckmod)=$&vh rise=$r td=0.4n > /dev/null
    let edges[m] = te
    let m = m+1
  end
  let cerr = vector(ncyc)*0
  let sequence_errors = 0
  let m = 0
  while m < ncyc
    if edges[m] <= 0 | edges[m+1] <= edges[m]
      if $run > 2
        let cerr[m] = 1
      else
        set fail = 1
      end
    else
      if abs((edges[m+1]-edges[m])/tv-expect[m]) > 0.25
        let cerr[m] = 1
      end
    end
    if m < 7 & cerr[m] > 0
      let sequence_errors = sequence_errors+1
    end
    let m = m+1
  end
  let ratio_errors = 0
  let n = 15
  while n <= 25
    let bad = 0
    let m = 0
    while m < ncyc
      if expect[m] = n & cerr[m] > 0
        let bad = 1
      end
      let m = m+1
    end
    let ratio_errors = ratio_errors+bad
    let n = n+1
  end
  if $run = 1
    set ratio_errors = "$&ratio_errors"
    set sequence_errors = "$&sequence_errors"
  end
  if $run = 2
    set top_ratio_errors = "$&ratio_errors"
    set top_sequence_errors = "$&sequence_errors"
  end
  if $run > 2
    let total = $slow_sequence_errors+sequence_errors
    set slow_sequence_errors = "$&total"
  end
end

* static ratios 16, 17, 20 and 21 at 4.0 and 5.0 GHz, each from the supply ramp over two periods,
* and the power at 5 GHz and ratio 20 over the first of them
alterparam e1 = 1
set power_uw = 0
foreach tvs 250p 200p
  alterparam tv = $tvs
  foreach ratio 16 17 20 21
    let k = 0
    while k < 5
      let bit = floor($ratio/2^k) - 2*floor($ratio/2^(k+1))
      set bit = "$&bit"
      set k = "$&k"
      alterparam s$k = $bit
      let k = k+1
    end
    reset
    let tstop = 0.4n + 3.2*$ratio*$tvs
    tran 4p $&tstop 0 4p
    let tv = $tvs
    let vh = vecmax(v(vdd))/2
    let wrong = 0
    let tlast = -1
    let m = 1
    while m <= 3
      set m = "$&m"
      let te = -1
      meas tran te when v(ckmod)=$&vh rise=$m td=0.4n > /dev/null
      if m > 1
        if te <= 0 | tlast <= 0
          let wrong = wrong+1
        else
          if abs((te-tlast)/tv-$ratio) > 0.25
            let wrong = wrong+1
          else
            if m = 2 & $ratio = 20 & tv < 225p
              let iavg = 0
              meas tran iavg avg i(vdut) from=$&tlast to=$&te > /dev/null
              let power = -iavg*vecmax(v(vdut))*1e6
              set power_uw = "$&power"
            end
          end
        end
      end
      let tlast = te
      let m = m+1
    end
    let total = $slow_static_errors+wrong
    set slow_static_errors = "$&total"
  end
end
if $power_uw <= 0
  set fail = 1
end

if $fail = 0
  echo ratio_errors = $ratio_errors
  echo sequence_errors = $sequence_errors
  echo power_uw = $power_uw
  echo top_ratio_errors = $top_ratio_errors
  echo top_sequence_errors = $top_sequence_errors
  echo slow_sequence_errors = $slow_sequence_errors
  echo slow_static_errors = $slow_static_errors
else
  echo mmd bench: a measurement was not found
end
.endc
.end
