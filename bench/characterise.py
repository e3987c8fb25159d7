import numpy as np

from spicerun import SimulationError, need, run

F_REF = 250e6
VMID = 0.31
WINDOW = (0.22, 0.40)
CURVE_POINTS = 7

# reset is released after the divider's first cycle, ahead of the edges that are measured
RELEASE = 6e-9

# ring node kicked at t = 0 so the oscillator starts at once from its bias point
RING_KICK = "n1"


def vco_start_ic(instance, vctrl):
    return f".ic v(vctrl)={vctrl:.5f} v({instance}.{RING_KICK})=0"


def vco_bias_load():
    """The oscillator's bias input, where the behavioural oscillator stands in for it."""
    return "Nvco_bias ib_vco ib_vco 0 0 nmos_rvt l=40n nfin=4 $ the vco's bias input device\n"


def stepped(points, hold, value_of, start=0.0):
    """A PWL wave that takes value_of(point) for each point in turn, hold seconds each."""
    corners = [(0.0, value_of(points[0]))]
    for index, point in enumerate(points[1:], start=1):
        change = start + index * hold
        corners += [(change, corners[-1][1]), (change + 20e-12, value_of(point))]
    return "pwl(" + " ".join(f"{time:.4e} {level:.4f}" for time, level in corners) + ")"


def vco_bench(corner, name, band_points):
    """Frequency of the transistor oscillator, loaded by its real next stages, at each (band, vctrl).

    Each point is a transient from its own operating point, because the tail bias slews slowly on a
    large step of band or vctrl.
    """
    level = corner.vdd / 2
    runs = ""
    for index, (band, vctrl) in enumerate(band_points):
        runs += "".join(f"alter vband{bit} dc={corner.vdd if (band >> bit) & 1 else 0}\n" for bit in range(3))
        runs += (f"alter vtune dc={vctrl:.4f}\n"
                 f"tran 1p 5.5n 0 3p\n"
                 f"meas tran t_start when v(ckvco)={level} rise=5\n"
                 f"meas tran t_stop when v(ckvco)={level} rise=17\n"
                 f"let f_{index} = 12 / (t_stop - t_start)\n"
                 f"echo f_{index} = $&f_{index}\n")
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
.options method=trap abstol=1e-11 rshunt=1e9
.control
{runs}
.endc
.end
"""
    figures, _ = run(corner, name, deck)
    return need(figures, *[f"f_{index}" for index in range(len(band_points))])


def choose_band(corner, target):
    """The band nearest the target at vmid, found as band search finds it.

    A band switch disturbs the ring for several ns, so each band is measured in a run of its own.
    Three binary steps give the highest band below the target, a fourth measures the one above.
    """
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = vco_bench(corner, f"vco_band{band}_vmid", [(band, VMID)])[0]
        return measured[band]

    low = 0
    for step in (4, 2, 1):
        if low + step <= 7 and frequency(low + step) <= target:
            low += step
    candidates = [band for band in (low, low + 1) if band <= 7]
    band = min(candidates, key=lambda band: abs(frequency(band) - target))
    return band, measured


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


def dcdl_full_scale(corner, name, points):
    """Full scale (64 LSB) of the delay line at each (range, gain), loaded by the PFD and BBPD.

    One transient steps through the settings, a ckdiv pulse for each setting and code.
    """
    period = 2e-9
    settings = [(trim_range, gain, code) for trim_range, gain in points for code in (0, 63)]
    sources = ""
    for kind, width, pick in (("range", 2, 0), ("gain", 6, 1), ("code", 6, 2)):
        for bit in range(width):
            # each setting is applied while ckdiv is low, 0.5 ns before its pulse
            sources += f"v{kind}{bit} {kind}{bit} 0 " + stepped(
                settings, period, lambda setting: corner.vdd * ((setting[pick] >> bit) & 1),
                start=-0.5e-9) + "\n"
    measures = "".join(
        f"meas tran delay trig v(ckdiv) val={corner.vdd / 2} rise={index + 1} "
        f"targ v(ckfb) val={corner.vdd / 2} rise={index + 1}\n"
        f"echo d_{index} = $&delay\n" for index in range(len(settings)))
    deck = corner.preamble(f"delay line trim for the loop at {corner.name}") + f"""
vdd vdd 0 {{vdd}}
vpd pd 0 0
{sources}
vdiv div_src 0 pulse(0 {{vdd}} 0.2n 20p 20p 1n {period})
rdiv div_src div_in 1k
xdiv 0 vdd div_in ckdiv BUFx2_ASAP7_75t_R
xbias pd ib_cp ib_dcdl ib_vco vmid vdd 0 bias
Ncp_load ib_cp ib_cp 0 0 nmos_rvt l=40n nfin=4 $ pump bias input
Nvco_load ib_vco ib_vco 0 0 nmos_rvt l=40n nfin=4 $ oscillator bias input
xdcdl ckdiv code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5 range0 range1
+ ckfb ib_dcdl vdd 0 dcdl
xpfd 0 ckfb up upb dn dnb ckref vdd 0 pfd
xbbpd ckref ckfb early in_window vdd 0 bbpd
cw_ckdiv ckdiv 0 {{1f*wire}}
cw_ckfb ckfb 0 {{1f*wire}}
.options method=trap abstol=1e-11 rshunt=1e9
.control
tran 1p {len(settings) * period:.4e} 0 4p
{measures}
.endc
.end
"""
    figures, _ = run(corner, name, deck)
    delays = need(figures, *[f"d_{index}" for index in range(len(settings))])
    return [(delays[2 * index + 1] - delays[2 * index]) * 64 / 63 for index in range(len(points))]


def dcdl_trim(corner, period):
    """Range and gain whose full scale is nearest one VCO period.

    The full scale goes as 1 / (a + gain) within a range, so the two ends of each range place the
    gain, and one more run measures the codes around it.
    """
    ends = dcdl_full_scale(corner, "dcdl_ranges", [(trim_range, gain) for trim_range in range(4)
                                                   for gain in (0, 63)])
    candidates = []
    for trim_range in range(4):
        low_gain, high_gain = ends[2 * trim_range], ends[2 * trim_range + 1]
        if not min(low_gain, high_gain) <= period <= max(low_gain, high_gain):
            continue
        offset = 63 / (low_gain / high_gain - 1)
        gain = low_gain * offset / period - offset
        candidates.append((abs(gain - 31.5), trim_range, int(round(gain))))
    if not candidates:
        raise SimulationError(f"no delay-line range covers {period * 1e12:.1f} ps: "
                              + ", ".join(f"{span * 1e12:.1f}" for span in ends))

    # the range that places the gain nearest mid-code leaves the LMS room both ways
    _, trim_range, guess = min(candidates)
    gains = [gain for gain in range(guess - 2, guess + 3) if 0 <= gain <= 63]
    scales = dcdl_full_scale(corner, "dcdl_fine", [(trim_range, gain) for gain in gains])
    index = int(np.argmin([abs(scale - period) for scale in scales]))
    return trim_range, gains[index], scales[index]


def loop_setup(corner, fcw, whole):
    """Preset codes and the behavioural oscillator's table for a closed-loop run at this corner."""
    target = fcw * F_REF
    band, _ = choose_band(corner, target)
    curve = band_curve(corner, band)
    trim_range, gain, full_scale = dcdl_trim(corner, 1 / target)
    return {"fcw": fcw, "band": band, "curve": curve, "vlock": lock_voltage(curve, target),
            "range": trim_range, "gain": gain, "full_scale": full_scale, "code": 0,
            "release": RELEASE, "whole": whole}
