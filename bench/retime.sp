retime: ckdiv width, flop setup slack and delay, divider at 6.25 GHz ratio 15 and 4 GHz ratio 25, ckdiv periods at the top frequency
.param tv=160p s0=1 s1=1 s2=1 s3=1 s4=0

* top period, chosen from the supply of the corner
* the values are the tops of band 7 at vctrl 0.40 V in bench vco, rounded up to
* 6.7 GHz at ss, 8.0 GHz at tt and 9.5 GHz at ff.
.param ttop = {vdd < 0.68 ? 1/6.7g : vdd > 0.72 ? 1/9.5g : 1/8.0g}
.csparam ttop = {ttop}

* supplies ramp up, since the dynamic flops have no unique operating point
vdd vdd 0 pwl(0 0 200p {vdd})
vss vss 0 0

* ckvco with real edges, loaded by the prescaler and buffer inputs
vin ckin 0 pulse(0 {vdd} 0 12p 12p {tv/2-12p} {tv})
xdrv vss vdd ckin ckvco INVx2_ASAP7_75t_R
xckload vss vdd ckvco ckload INVx2_ASAP7_75t_R
cw_ckload ckload vss {1f*wire}
cw_ckvco ckvco vss {1f*wire}

* ratio held for the whole run
vp0 pset0 0 {vdd*(1-s0)}
vp1 pset1 0 {vdd*(1-s1)}
vp2 pset2 0 {vdd*(1-s2)}
vp3 pset3 0 {vdd*(1-s3)}
vp4 pset4 0 {vdd*(1-s4)}
xpd0 vss vdd pset0 p0 INVx1_ASAP7_75t_R
xpd1 vss vdd pset1 p1 INVx1_ASAP7_75t_R
xpd2 vss vdd pset2 p2 INVx1_ASAP7_75t_R
xpd3 vss vdd pset3 p3 INVx1_ASAP7_75t_R
xpd4 vss vdd pset4 p4 INVx1_ASAP7_75t_R

xmmd ckvco p0 p1 p2 p3 p4 ckmod ckmod_last vdd vss mmd
cw_ckmod ckmod vss {1f*wire}
cw_ckmod_last ckmod_last vss {1f*wire}

xdut ckvco ckmod ckmod_last ckdiv vdd vss retime

* delay line input
xdl vss vdd ckdiv dlin INVx2_ASAP7_75t_R
cdl ckdiv vss 2f
cw_dlin dlin vss {1f*wire}
cw_ckdiv ckdiv vss {1f*wire}

* setup search: a second retimer sees pulses that lead ckvco by 2 to 62 ps
vchk dset 0 pwl(0 {vdd} {12.5*tv-2p-10p} {vdd} {12.5*tv-2p+10p} 0 {13.5*tv-2p-10p} 0 {13.5*tv-2p+10p} {vdd}
+ {16.5*tv-7p-10p} {vdd} {16.5*tv-7p+10p} 0 {17.5*tv-7p-10p} 0 {17.5*tv-7p+10p} {vdd}
+ {20.5*tv-12p-10p} {vdd} {20.5*tv-12p+10p} 0 {21.5*tv-12p-10p} 0 {21.5*tv-12p+10p} {vdd}
+ {24.5*tv-17p-10p} {vdd} {24.5*tv-17p+10p} 0 {25.5*tv-17p-10p} 0 {25.5*tv-17p+10p} {vdd}
+ {28.5*tv-22p-10p} {vdd} {28.5*tv-22p+10p} 0 {29.5*tv-22p-10p} 0 {29.5*tv-22p+10p} {vdd}
+ {32.5*tv-27p-10p} {vdd} {32.5*tv-27p+10p} 0 {33.5*tv-27p-10p} 0 {33.5*tv-27p+10p} {vdd}
+ {36.5*tv-32p-10p} {vdd} {36.5*tv-32p+10p} 0 {37.5*tv-32p-10p} 0 {37.5*tv-32p+10p} {vdd}
+ {40.5*tv-37p-10p} {vdd} {40.5*tv-37p+10p} 0 {41.5*tv-37p-10p} 0 {41.5*tv-37p+10p} {vdd}
+ {44.5*tv-42p-10p} {vdd} {44.5*tv-42p+10p} 0 {45.5*tv-42p-10p} 0 {45.5*tv-42p+10p} {vdd}
+ {48.5*tv-47p-10p} {vdd} {48.5*tv-47p+10p} 0 {49.5*tv-47p-10p} 0 {49.5*tv-47p+10p} {vdd}
+ {52.5*tv-52p-10p} {vdd} {52.5*tv-52p+10p} 0 {53.5*tv-52p-10p} 0 {53.5*tv-52p+10p} {vdd}
+ {56.5*tv-57p-10p} {vdd} {56.5*tv-57p+10p} 0 {57.5*tv-57p-10p} 0 {57.5*tv-57p+10p} {vdd}
+ {60.5*tv-62p-10p} {vdd} {60.5*tv-62p+10p} 0 {61.5*tv-62p-10p} 0 {61.5*tv-62p+10p} {vdd})
xdchk vss vdd dset dchk INVx1_ASAP7_75t_R
xchk ckvco dchk vss ckchk vdd vss retime
cw_dchk dchk vss {1f*wire}
cw_ckchk ckchk vss {1f*wire}

* the finfet models need a looser current tolerance to converge on dynamic nodes
.options method=trap klu abstol=1e-10

.control
set fail = 0
set width = 1e3
set slack = 1e3
set delay = -1

* 6.25 GHz ratio 15, then 4 GHz ratio 25
* the last setup window closes about 61 tv in, so each run stops at 62.5 tv
foreach run 1 2
  if $run = 1
    set tv = 160p
    set tmax = 3.2p
    set tstop = 10n
  else
    set tv = 250p
    set tmax = 4.17p
    set tstop = 15.625n
    alterparam s3 = 1
    alterparam s4 = 1
    alterparam s1 = 0
    alterparam s2 = 0
  end
  alterparam tv = $tv
  reset
  let tv = $tv
  tran $tmax $tstop 0 $tmax
  let vh = vecmax(v(vdd))/2

* ckdiv pulses after the first
  let r1 = -1
  let f1 = -1
  let r2 = -1
  meas tran r1 when v(ckdiv)=$&vh rise=1 td=0.4n > /dev/null
  meas tran f1 when v(ckdiv)=$&vh fall=1 td=$&r1 > /dev/null
  meas tran r2 when v(ckdiv)=$&vh rise=1 td=$&f1 > /dev/null
  let f2 = -1
  meas tran f2 when v(ckdiv)=$&vh fall=1 td=$&r2 > /dev/null
  if r1 < 0 | f1 < 0 | r2 < 0 | f2 < 0
    set fail = 1
  else
    let w = (f2-r2)*1e9
    if w < $width
      set width = "$&w"
    end

* the ckmod edge that ckdiv answers and the ckvco edge that samples it
    let tm = -1
    let tc = -1
    let tmod = r2-2*tv
    meas tran tm when v(ckmod)=$&vh rise=1 td=$&tmod > /dev/null
    meas tran tc when v(ckvco)=$&vh rise=1 td=$&tm > /dev/null
    if tm < 0 | tc < 0 | r2-tc > tv
      set fail = 1
    else
      let arrival = tc-tm
      let d = (r2-tc)*1e12
      if d > $delay
        set delay = "$&d"
      end

* least lead of ckmod over ckvco that the flop still captures
      let setup = -1
      let k = 0
      while k < 13
        let tnom = (0.5+4*(k+3))*tv
        let td1 = tnom-tv/2
        let tdk = -1
        let tck = -1
        meas tran tdk when v(dchk)=$&vh rise=1 td=$&td1 > /dev/null
        meas tran tck when v(ckvco)=$&vh rise=1 td=$&tdk > /dev/null
        let tw2 = tck+60p
        let qmax = -1
        meas tran qmax max v(xchk.set) from=$&tck to=$&tw2 > /dev/null
        if tdk < 0 | tck < 0 | qmax < 0
          set fail = 1
        else
          if qmax > vh & setup < 0
            let setup = tck-tdk
          end
        end
        let k = k+1
      end
      if setup < 0
        set fail = 1
      else
        let s = (arrival-setup)/tv
        if s < $slack
          set slack = "$&s"
        end
      end
    end
  end
end

* top frequency, ratio 15, ten ckdiv periods against the ckmod periods
alterparam s1 = 1
alterparam s2 = 1
alterparam s4 = 0
set tvs = "$&ttop"
let tmax = ttop/50
set tmax = "$&tmax"
* the last ckdiv edge read comes about 1.5 ns + 165 ttop in (26.1 of 28.9 ns at ss)
let tstop = 2n+12*15*ttop
alterparam tv = $tvs
reset
tran $tmax $&tstop 0 $tmax
let vh = vecmax(v(vdd))/2
let ncyc = 10
let modedges = vector(ncyc+1)
let divedges = vector(ncyc+1)
let k = 0
while k <= ncyc
  let r = k+2
  set r = "$&r"
  let te = -1
  meas tran te when v(ckmod)=$&vh rise=$r td=0.4n > /dev/null
  let modedges[k] = te
  let k = k+1
end
let tfirst = modedges[0]
let k = 0
while k <= ncyc
  let r = k+1
  set r = "$&r"
  let te = -1
  if tfirst > 0
    meas tran te when v(ckdiv)=$&vh rise=$r td=$&tfirst > /dev/null
  end
  let divedges[k] = te
  let k = k+1
end
let count_errors = 0
let k = 0
while k < ncyc
  if modedges[k] <= 0 | modedges[k+1] <= modedges[k] | divedges[k] <= 0 | divedges[k+1] <= divedges[k]
    set fail = 1
  end
  if abs((divedges[k+1]-divedges[k])-(modedges[k+1]-modedges[k])) > ttop/4
    let count_errors = count_errors+1
  end
  let k = k+1
end
set top_count_errors = "$&count_errors"

if $width = 1e3 | $slack = 1e3 | $delay < 0
  set fail = 1
end
if $fail = 0
  echo ckdiv_width_ns = $width
  echo setup_margin_tvco = $slack
  echo retime_delay_ps = $delay
  echo top_count_errors = $top_count_errors
else
  echo retime bench: a measurement was not found
end
.endc
.end
