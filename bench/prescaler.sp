prescaler: division ratio at 6.25 and 4 GHz and at the top frequency, power at 5 GHz
.param tv=160p

* top period, chosen from the supply of the corner
* the values are the tops of band 7 at vctrl 0.40 V in bench vco, rounded up to
* 6.7 GHz at ss, 8.0 GHz at tt and 9.5 GHz at ff.
.param ttop = {vdd < 0.68 ? 1/6.7g : vdd > 0.72 ? 1/9.5g : 1/8.0g}
.csparam ttop = {ttop}

* supplies ramp up, since the dynamic flops have no unique operating point
* the prescaler has its own source for its power
vdd vdd 0 pwl(0 0 200p {vdd})
vdut vdut 0 pwl(0 0 200p {vdd})
vss vss 0 0

* ckvco with real edges, loaded by the other ckvco inputs
vin ckin 0 pulse(0 {vdd} 0 12p 12p {tv/2-12p} {tv})
xdrv vss vdd ckin ckvco INVx2_ASAP7_75t_R
xmmdin vss vdd ckvco mmdin INVx2_ASAP7_75t_R
xretin vss vdd ckvco retin INVx1_ASAP7_75t_R
cw_mmdin mmdin vss {1f*wire}
cw_retin retin vss {1f*wire}
cw_ckvco ckvco vss {1f*wire}

xdut ckvco ckpre vdut vss prescaler

* the monitor counter clock pin and its route
xload vss vdd ckpre dload qload DFFHQNx1_ASAP7_75t_R
vdload dload 0 0
cw_qload qload vss {1f*wire}
cw_ckpre ckpre vss {1f*wire}

* the finfet models need a looser current tolerance to converge on dynamic nodes
.options method=trap klu abstol=1e-10

.control
set fail = 0

* 6.25 GHz
alterparam tv = 160p
reset
tran 3.2p 7.2n 0 3.2p
let vhalf = vecmax(v(vdd))/2
let t1 = -1
let t2 = -1
meas tran t1 when v(ckpre)=$&vhalf rise=2 > /dev/null
meas tran t2 when v(ckpre)=$&vhalf rise=5 > /dev/null
if t1 > 0 & t2 > t1
  let ratio = (t2-t1)/3/160p
  set ratio_6g25 = "$&ratio"
else
  set fail = 1
end

* 4 GHz
alterparam tv = 250p
reset
tran 5p 11.25n 0 5p
let vhalf = vecmax(v(vdd))/2
let t1 = -1
let t2 = -1
meas tran t1 when v(ckpre)=$&vhalf rise=2 > /dev/null
meas tran t2 when v(ckpre)=$&vhalf rise=5 > /dev/null
if t1 > 0 & t2 > t1
  let ratio = (t2-t1)/3/250p
  set ratio_4g = "$&ratio"
else
  set fail = 1
end

* top frequency
set tvs = "$&ttop"
let tmax = ttop/50
set tmax = "$&tmax"
let tstop = 0.4n+45*ttop
alterparam tv = $tvs
reset
tran $tmax $&tstop 0 $tmax
let vhalf = vecmax(v(vdd))/2
let t1 = -1
let t2 = -1
meas tran t1 when v(ckpre)=$&vhalf rise=2 > /dev/null
meas tran t2 when v(ckpre)=$&vhalf rise=5 > /dev/null
if t1 > 0 & t2 > t1
  let ratio = (t2-t1)/3/ttop
  set top_ratio = "$&ratio"
else
  set fail = 1
end

* power at 5 GHz over whole output periods
alterparam tv = 200p
reset
tran 4p 9n 0 4p
let vhalf = vecmax(v(vdd))/2
let t1 = -1
let t2 = -1
meas tran t1 when v(ckpre)=$&vhalf rise=2 > /dev/null
meas tran t2 when v(ckpre)=$&vhalf rise=5 > /dev/null
let iavg = 0
if t1 > 0 & t2 > t1
  meas tran iavg avg i(vdut) from=$&t1 to=$&t2 > /dev/null
end
let power = -iavg*vecmax(v(vdut))*1e6
if power > 0
  set power_uw = "$&power"
else
  set fail = 1
end

if $fail = 0
  echo ratio_6g25 = $ratio_6g25
  echo ratio_4g = $ratio_4g
  echo power_uw = $power_uw
  echo top_ratio = $top_ratio
else
  echo prescaler bench: a measurement was not found
end
.endc
.end
