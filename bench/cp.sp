charge pump up and down currents over the control window
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* bias cell on its own supply, so that power_uw is the pump alone
vpdin pdin 0 {vdd}
xdrvpd pdin pd vddb 0 inverter
xbias pd ib_cp ib_dcdl ib_vco vmid vddb 0 bias
Nrdcdl ib_dcdl ib_dcdl 0 0 nmos_lvt l=20n nfin=4
Nrvco ib_vco ib_vco 0 0 nmos_lvt l=20n nfin=4

* steering inputs
* vsel 0 holds up on, vsel 1 holds down on, voff 1 holds both off
vsel sel 0 0
voff off 0 1
eupin upin 0 vol='{vdd}*min(v(sel)+v(off),1)'
ednin dnin 0 vol='{vdd}*min(1-v(sel)+v(off),1)'
xdrvup upin up vddb 0 inverter
xdrvupb up upb vddb 0 inverter
xdrvdn dnin dn vddb 0 inverter
xdrvdnb dn dnb vddb 0 inverter

* vctrl held through a sense source
vhold vset 0 0.31
vsense vset vctrl 0

xcp up upb dn dnb vctrl ib_cp vdd 0 cp

.options abstol=1e-10

.control
setplot const
let nbad = 0
let pidle = -1e30
let iup31 = -1e30
let idn31 = -1e30
let mis_max = -1e30
let ioff = -1e30

* idle, both currents in the dummy branch, leakage into vctrl over the window
dc vhold 0.22 0.40 0.01
if length(i(vsense)) = 19
  let const.ioff = vecmax(abs(i(vsense)))*1e9
  let const.pidle = -i(vdd)[9]*v(vdd)[9]*1e6
end

* up held on, then down held on
alter voff dc=0
dc vhold 0.22 0.40 0.01 vsel 0 1 1
let isense = i(vsense)
if length(isense) = 38
  let iup = -isense[0,18]
  let idn = isense[19,37]
  let ratio = iup/idn
  let mis = 100*abs(ratio - 1)
  let const.mis_max = vecmax(mis)
  let const.iup31 = iup[9]*1e6
  let const.idn31 = idn[9]*1e6
  if vecmin(idn) < 1e-6 | vecmin(iup) < 1e-6
    let const.nbad = const.nbad + 1
  end
end

setplot const
if pidle < -1e29 | iup31 < -1e29 | idn31 < -1e29 | mis_max < -1e29 | ioff < -1e29
  let nbad = nbad + 1
end
if nbad > 0
  echo "cp bench: a sweep did not converge or a current is missing, no figures printed"
else
  echo "iup_ua = $&iup31"
  echo "idn_ua = $&idn31"
  echo "mismatch_pct = $&mis_max"
  echo "power_uw = $&pidle"
  echo "idle_leak_na = $&ioff"
end
.endc
.end
