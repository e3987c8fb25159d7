import numpy as np

from spicerun import SimulationError, need, run

F_REF = 250e6
VMID = 0.31
WINDOW = (0.22, 0.40)
CURVE_POINTS = 7

# ring node kicked at t = 0 so the oscillator starts at once from its bias point
RING_KICK = "n1"


def vco_start_ic(instance, vctrl):
    return f".ic v(vctrl)={vctrl:.5f} v({instance}.{RING_KICK})=0"


def vco_bias_load():
    """The oscillator's bias input, where the behavioural oscillator stands in for it."""
    return "Nvco_bias ib_vco ib_vco 0 0 nmos_rvt l=40n nfin=4 $ the vco's bias input device\n"


def vco_bench(corner, name, band_points):
    """Frequency of the transistor oscillator, loaded by its real next stages, at each (band, vctrl)."""
    runs = []
    for index, (band, vctrl) in enumerate(band_points):
        runs.append(f"""
alter vband0 dc={corner.vdd if band & 1 else 0}
alter vband1 dc={corner.vdd if band & 2 else 0}
alter vband2 dc={corner.vdd if band & 4 else 0}
alter vtune dc={vctrl:.4f}
tran 1p 3n 0 1p
meas tran t_start when v(ckvco)={corner.vdd / 2} rise=10
meas tran t_stop when v(ckvco)={corner.vdd / 2} rise=30
let f_{index} = 20 / (t_stop - t_start)
echo f_{index} = $&f_{index}
""")
    deck = corner.preamble(f"oscillator points for the loop at {corner.name}") + f"""
vdd vdd 0 {{vdd}}
vpd pd 0 0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vtune tune 0 {VMID}
rtune tune vctrl 10k
ctune vctrl 0 2p
xbias pd ib_cp ib_dcdl ib_vco vmid vdd 0 bias
Ncp_load ib_cp ib_cp 0 0 nmos_rvt l=40n nfin=4 $ pump bias input
Ndcdl_load ib_dcdl ib_dcdl 0 0 nmos_rvt l=40n nfin=4 $ delay line bias input
xvco vctrl band0 band1 band2 ckvco ib_vco vdd 0 vco
xoutbuf ckvco clkout vdd 0 outbuf
cclkout clkout 0 20f
vp4 p4 0 {{vdd}}
vp3 p3 0 0
vp2 p2 0 {{vdd}}
vp1 p1 0 0
vp0 p0 0 0
xmmd ckvco p0 p1 p2 p3 p4 ckmod ckmod_last vdd 0 mmd
xretime ckvco ckmod ckmod_last ckdiv vdd 0 retime
xdivload 0 vdd ckdiv ckdiv_load INVx2_ASAP7_75t_R
xprescaler ckvco ckpre vdd 0 prescaler
cw_ckvco ckvco 0 {{1f*wire}}
.ic v(xvco.{RING_KICK})=0
.options method=trap
.control
{''.join(runs)}
.endc
.end
"""
    figures, _ = run(corner, name, deck)
    return [need(figures, f"f_{index}")[0] for index in range(len(band_points))]


def choose_band(corner, target):
    """The band whose frequency at vmid is nearest the target, as band search keeps it."""
    points = [(band, VMID) for band in range(8)]
    frequencies = vco_bench(corner, "vco_bands", points)
    band = int(np.argmin([abs(freq - target) for freq in frequencies]))
    return band, frequencies


def band_curve(corner, band):
    volts = np.linspace(*WINDOW, CURVE_POINTS)
    frequencies = vco_bench(corner, f"vco_band{band}", [(band, volt) for volt in volts])
    if np.any(np.diff(frequencies) <= 0):
        raise SimulationError(f"band {band} is not monotonic in vctrl: {frequencies}")
    return list(zip(volts, frequencies))


def lock_voltage(curve, target):
    volts = np.array([volt for volt, _ in curve])
    freqs = np.array([freq for _, freq in curve])
    if not freqs[0] <= target <= freqs[-1]:
        raise SimulationError(f"target {target / 1e9:.4f} GHz is outside the band "
                              f"({freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz)")
    return float(np.interp(target, freqs, volts))
