import re

import numpy as np

from spicerun import ROOT, SimulationError, need, run, run_converged

F_REF = 250e6
VMID = 0.31
WINDOW = (0.22, 0.40)
CURVE_POINTS = 7

# bench vco echoes each point as: band 3 vctrl 0.31: 5.12 GHz
POINT = re.compile(r"^band (\d) vctrl ([0-9.]+): ([0-9.eE+-]+) GHz", re.MULTILINE)

# reset is released after the divider's first cycle, ahead of the edges that are measured
RELEASE = 6e-9

# the oscillator's start, as bench vco sets it: ring1 held high and the rail near its running
# value, so the operating point converges at every corner and the first cycle runs at speed,
# with nodesets near the running bias (quiet_vdd below vdd, since a nodeset above it converged falsely)
# and ckvco held at its DC level near 0, so that it cannot toggle the next stages while the
# operating point is found
VCO_HOLD = {"ring1": 0.35, "rail": 0.36}
VCO_NODESETS = {"tail_gate": "0.35", "casc_gate": "0.23", "tail_mid": "0.55", "replica": "0.3",
                "amp_tail": "0.5", "amp_mirror": "0.25", "ring2": "0.02", "ring3": "0.4",
                "amp_bias": "0.45", "quiet_vdd": "{vdd-0.005}"}


def vco_start(instance, vctrl=None):
    """.ic and .nodeset lines that start the oscillator instance (and vctrl, where given)."""
    held = ["v(ckvco)=0"] + [f"v({instance}.{node})={level}" for node, level in VCO_HOLD.items()]
    if vctrl is not None:
        held.insert(0, f"v(vctrl)={vctrl:.5f}")
    nodesets = [f"v({instance}.{node})={level}" for node, level in VCO_NODESETS.items()]
    return ".ic " + " ".join(held) + "\n.nodeset " + " ".join(nodesets)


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


def vco_curves(corner):
    """Tuning curves of every band, from bench vco run at this corner.

    The behavioural oscillator is fitted to the oscillator's own bench, which retries a point whose
    operating point fails. With the real next stages in place of the bench's load the operating
    point failed to converge in some bands.
    """
    bench = (ROOT / "bench" / "vco.sp").read_text().split("\n", 1)[1]
    _, log = run(corner, "vco_curves", corner.preamble(f"oscillator curves at {corner.name}") + bench,
                 retries_inside=True)
    curves = {}
    for band, volt, freq in POINT.findall(log):
        curves.setdefault(int(band), []).append((float(volt), float(freq) * 1e9))
    for band in range(8):
        volts = [volt for volt, _ in curves.get(band, [])]
        if not np.allclose(volts, np.linspace(*WINDOW, CURVE_POINTS)):
            raise SimulationError(f"bench vco gave no full curve for band {band}: {curves.get(band)}")
        freqs = [freq for _, freq in curves[band]]
        if np.any(np.diff(freqs) <= 0):
            raise SimulationError(f"band {band} is not monotonic in vctrl: {freqs}")
    return curves


def choose_band(curves, target):
    """The band nearest the target at vmid, found as band search finds it.

    Three binary steps give the highest band below the target, a fourth compares the one above.
    """
    def frequency(band):
        return float(np.interp(VMID, *zip(*curves[band])))

    low = 0
    for step in (4, 2, 1):
        if low + step <= 7 and frequency(low + step) <= target:
            low += step
    candidates = [band for band in (low, low + 1) if band <= 7]
    return min(candidates, key=lambda band: abs(frequency(band) - target))


def lock_voltage(curve, target):
    volts = np.array([volt for volt, _ in curve])
    freqs = np.array([freq for _, freq in curve])
    if not freqs[0] <= target <= freqs[-1]:
        raise SimulationError(f"target {target / 1e9:.4f} GHz is outside the band "
                              f"({freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz)")
    return float(np.interp(target, freqs, volts))


def dcdl_full_scale(corner, name, points):
    """Full scale (64 LSB) of the delay line at each (range, gain), loaded by the PFD and BBPD.

    One transient steps through the settings, a ckdiv pulse for each setting and code. The supply
    ramps up first, because the operating point with the kit flops and the bias block powered
    failed to converge at ff with either solver.
    """
    period = 2e-9
    power_up = 2e-9
    settings = [(trim_range, gain, code) for trim_range, gain in points for code in (0, 63)]
    sources = ""
    for kind, width, pick in (("range", 2, 0), ("gain", 6, 1), ("code", 6, 2)):
        for bit in range(width):
            # each setting is applied while ckdiv is low, 0.5 ns before its pulse
            sources += f"v{kind}{bit} {kind}{bit} 0 " + stepped(
                settings, period, lambda setting: corner.vdd * ((setting[pick] >> bit) & 1),
                start=power_up - 0.5e-9) + "\n"
    measures = "".join(
        f"meas tran delay trig v(ckdiv) val={corner.vdd / 2} rise={index + 1} td={power_up} "
        f"targ v(ckfb) val={corner.vdd / 2} rise={index + 1} td={power_up}\n"
        f"echo d_{index} = $&delay\n" for index in range(len(settings)))
    deck = corner.preamble(f"delay line trim for the loop at {corner.name}") + f"""
vdd vdd 0 pwl(0 0 200p {{vdd}})
vpd pd 0 0
{sources}
vdiv div_src 0 pulse(0 {{vdd}} {power_up + 0.2e-9} 20p 20p 1n {period})
xdiv1 0 vdd div_src div_b INVx1_ASAP7_75t_R
xdiv2 0 vdd div_b ckdiv INVx1_ASAP7_75t_R
cw_div_b div_b 0 {{1f*wire}}
xbias pd ib_cp ib_dcdl ib_vco vmid vdd 0 bias
Ncp_load ib_cp ib_cp 0 0 nmos_rvt l=40n nfin=4 $ pump bias input
Nvco_load ib_vco ib_vco 0 0 nmos_rvt l=40n nfin=4 $ oscillator bias input
xdcdl ckdiv code0 code1 code2 code3 code4 code5 gain0 gain1 gain2 gain3 gain4 gain5 range0 range1
+ ckfb ib_dcdl vdd 0 dcdl
xpfd 0 ckfb up upb dn dnb ckref vdd 0 pfd
xbbpd ckref ckfb early in_window vdd 0 bbpd
cw_ckdiv ckdiv 0 {{1f*wire}}
cw_ckfb ckfb 0 {{1f*wire}}
.options method=trap klu abstol=1e-11 rshunt=1e9
.control
tran 1p {power_up + len(settings) * period:.4e} 0 4p
{measures}
.endc
.end
"""
    figures, _, _ = run_converged(corner, name, deck)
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
    curves = vco_curves(corner)
    band = choose_band(curves, target)
    curve = curves[band]
    trim_range, gain, full_scale = dcdl_trim(corner, 1 / target)
    return {"fcw": fcw, "band": band, "curve": curve, "vlock": lock_voltage(curve, target),
            "range": trim_range, "gain": gain, "full_scale": full_scale, "code": 0,
            "release": RELEASE, "whole": whole}
