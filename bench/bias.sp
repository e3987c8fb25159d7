bias cell start-up from a supply ramp, output currents, vmid and power-down
vdd vdd 0 pulse({vdd} {vdd} 0 1n 1n 1 2)
vdrv vdrv 0 pulse({vdd} {vdd} 0 1n 1n 1 2)

* pd high from 5 to 15 ns
vpdin pdin 0 pulse({vdd} 0 5n 20p 20p 10n 1 2)
xdrvpd pdin pd vdrv 0 inverter

xbias pd ib_cp ib_dcdl ib_vco vmid vdd 0 bias

* receivers, one diode each
vscp ib_cp rcp 0
vsdcdl ib_dcdl rdcdl 0
vsvco ib_vco rvco 0
Nrcp rcp rcp 0 0 nmos_lvt l=20n nfin=4
Nrdcdl rdcdl rdcdl 0 0 nmos_lvt l=20n nfin=4
Nrvco rvco rvco 0 0 nmos_lvt l=20n nfin=4

* loop filter seen through the preset switch
rlf vmid vc1 {3.5k*rscale}
clf vc1 0 {160p*cscale}

.options method=trap

.control
let nbad = 0

* steady supply: settled values, then power-down and restart
tran 1p 25n 0 1p
if time[length(time)-1] < 24.9e-9
  let nbad = nbad + 1
end
let icp = -1e30
let idcdl = -1e30
let ivco = -1e30
let vm = -1e30
let pavg = -1e30
let ioff = -1e30
let tpdlow = -1e30
let trestart = -1e30
meas tran icp find i(vscp) at=4n > /dev/null
meas tran idcdl find i(vsdcdl) at=4n > /dev/null
meas tran ivco find i(vsvco) at=4n > /dev/null
meas tran vm find v(vmid) at=4n > /dev/null
let pwr = -i(vdd)*v(vdd)
meas tran pavg avg pwr from=1n to=4n > /dev/null
meas tran ioff max i(vscp) from=12n to=15n > /dev/null
let vhalf = v(vdd)[0]/2
let lcp = 0.9*icp
meas tran tpdlow when v(pd)=vhalf fall=1 from=14n to=25n > /dev/null
meas tran trestart when i(vscp)=lcp rise=1 from=15n to=25n > /dev/null
if icp < -1e29 | idcdl < -1e29 | ivco < -1e29 | vm < -1e29 | pavg < -1e29
  let nbad = nbad + 1
end
if ioff < -1e29 | tpdlow < -1e29 | trestart < -1e29
  let nbad = nbad + 1
end
let icp_ua = icp*1e6
let idcdl_ua = idcdl*1e6
let ivco_ua = ivco*1e6
let pavg_uw = pavg*1e6
let ioff_na = ioff*1e9
let trestart_ns = (trestart-tpdlow)*1e9
let lcp = 0.9*icp
let ldcdl = 0.9*idcdl
let lvco = 0.9*ivco
let lvm = 0.9*vm
set icp_ua = $&icp_ua
set idcdl_ua = $&idcdl_ua
set ivco_ua = $&ivco_ua
set vm = $&vm
set pavg_uw = $&pavg_uw
set ioff_na = $&ioff_na
set trestart_ns = $&trestart_ns
set lcp = $&lcp
set ldcdl = $&ldcdl
set lvco = $&lvco
set lvm = $&lvm
set nbad = $&nbad

* supply ramp from 0 V in 100 ns with pd low
* the gates in the pd path need steps of 10 ps or less while they resolve on the ramp
let vsup = v(vdd)[0]
alter @vdd[pulse] = [ 0 $&vsup 0 100n 1 1 2 ]
alter @vdrv[pulse] = [ 0 $&vsup 0 100n 1 1 2 ]
alter @vpdin[pulse] = [ 0 $&vsup 0 100n 1 1 2 ]
tran 1p 300n 0 10p uic
let nbad = $nbad
if time[length(time)-1] < 299e-9
  let nbad = nbad + 1
end
set nbad = $&nbad
let tcp = -1e30
let tdcdl = -1e30
let tvco = -1e30
let tvm = -1e30
meas tran tcp when i(vscp)=$lcp rise=last from=0 to=300n > /dev/null
meas tran tdcdl when i(vsdcdl)=$ldcdl rise=last from=0 to=300n > /dev/null
meas tran tvco when i(vsvco)=$lvco rise=last from=0 to=300n > /dev/null
meas tran tvm when v(vmid)=$lvm rise=last from=0 to=300n > /dev/null
let nbad = $nbad
if tcp < -1e29 | tdcdl < -1e29 | tvco < -1e29 | tvm < -1e29
  let nbad = nbad + 1
end
let tstart = tcp
if tdcdl > tstart
  let tstart = tdcdl
end
if tvco > tstart
  let tstart = tvco
end
if tvm > tstart
  let tstart = tvm
end
let tstart_ns = tstart*1e9

if nbad > 0
  echo "bias bench: a measurement found no event, no figures printed"
else
  echo "ib_cp_ua = $icp_ua"
  echo "ib_dcdl_ua = $idcdl_ua"
  echo "ib_vco_ua = $ivco_ua"
  echo "vmid_v = $vm"
  echo "startup_ns = $&tstart_ns"
  echo "power_uw = $pavg_uw"
  echo "ib_pd_na = $ioff_na"
  echo "restart_ns = $trestart_ns"
end
.endc
.end
