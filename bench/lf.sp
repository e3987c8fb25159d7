loop filter preset settling, hold leakage and impedance
.param vic=0.31
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* vmid as the bias cell drives it, about 150 ohm
vmidsrc vmidsrc 0 0.31
rmid vmidsrc vmid 150

* preset is low while vpresin is high
vpresin presin 0 {vdd}
xdrvpres presin preset vdrv 0 inverter

* test current for the impedance
iac 0 vctrl dc 0 ac 1

xlf vctrl vmid preset vdd 0 lf
.ic v(vctrl)={vic} v(xlf.vc1)={vic}

* the off switch carries pA currents, which converge poorly against the default 1 pA abstol
.options method=trap abstol=1e-11

.control
setplot const
let nbad = 0
let z = -1e30
let leak = -1e30
let leak_edge = -1e30
let tset_ns = -1e30

* impedance at 3 MHz, preset low
ac lin 1 3meg 3meg
if length(frequency) = 1
  let const.z = abs(v(vctrl))
end

* hold leakage from 0.31 V, then from the window edges
tran 1n 1u 0 10n
if time[length(time)-1] > 0.999e-6
  let const.leak = abs(v(vctrl)[length(v(vctrl))-1] - v(vctrl)[0])*1e6
end
alterparam vic=0.40
reset
tran 1n 1u 0 10n
if time[length(time)-1] > 0.999e-6
  let const.leak_edge = abs(v(vctrl)[length(v(vctrl))-1] - v(vctrl)[0])*1e6
else
  let const.nbad = const.nbad + 1
end
alterparam vic=0.22
reset
tran 1n 1u 0 10n
let dv = abs(v(vctrl)[length(v(vctrl))-1] - v(vctrl)[0])*1e6
if time[length(time)-1] < 0.999e-6
  let const.nbad = const.nbad + 1
end
if dv > const.leak_edge
  let const.leak_edge = dv
end

* settling from 0 V with preset high from the start, so no gate switches during the run
alterparam vic=0
reset
alter vpresin dc=0
tran 1n 6u 0 5n
let err = abs(v(vctrl) - 0.31)
let tset = -1e30
meas tran tset when err=2m fall=last > /dev/null
if time[length(time)-1] > 5.999e-6 & err[length(err)-1] < 2m & tset > -1e29
  let const.tset_ns = tset*1e9
end

setplot const
if z < -1e29 | leak < -1e29 | leak_edge < -1e29 | tset_ns < -1e29
  let nbad = nbad + 1
end
if nbad > 0
  echo "lf bench: a run failed or vctrl did not settle within 2 mV of vmid, no figures printed"
else
  echo "settle_ns = $&tset_ns"
  echo "leak_uv = $&leak"
  echo "leak_edge_uv = $&leak_edge"
  echo "z_ohm = $&z"
end
.endc
.end
