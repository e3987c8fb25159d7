#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import characterise  # noqa: E402
from spicerun import Corner, SimulationError, StepTimes, print_cpu, run, saved, transient_waves  # noqa: E402
from measure import MeasurementError, crossings, ripple_tie  # noqa: E402

# 5 GHz, with the MMD at the ratio that divides it to the reference
FCW = 20.0
RATIO = 20

# ripple on the supply of every block
RIPPLE_V = 0.01
RIPPLE_HZ = 50e6
# the ring settles within about 3.5 ns of its start, and the ripple gets one period of its own
RIPPLE_START = 4e-9
SETTLE_PERIODS = 1
TIMED_PERIODS = 2
STEPS_PER_CYCLE = 200
PROBES = ["v(clkout)", "v(ckvco)", "v(vctrl)", "v(xvco.quiet_vdd)", "v(vdd)"]
# the closed-loop decks' solver at the default reltol: against 1e-4 the TIE moved 0.3 % and the pushing
# 0.7 %, and the ripple run took a fifth less CPU (bench tie at tt on commit 395263f, both ways)
OPTIONS = "method=trap klu abstol=1e-11 rshunt=1e9"


def tied(name, high):
    """A logic input held at a rail, so that a high input rides on the rippled supply."""
    return f"v{name} {name} {'vdd' if high else '0'} 0\n"


def deck(corner, setup, quiet_start, analysis):
    vdd = corner.vdd
    band = setup["band"]
    bits = "".join(tied(f"band{bit}", (band >> bit) & 1) for bit in range(3))
    ratio = "".join(tied(f"p{bit}", (RATIO >> bit) & 1) for bit in range(5))
    wires = "".join(f"cw_{net} {net} 0 {{1f*wire}}\n" for net in
                    ["ckvco", "ckmod", "ckmod_last", "ckpre", "clkout", "ckdiv", "ckdiv_b", "vctrl", "vmid",
                     "ib_vco", "ib_cp", "ib_dcdl", "p0", "p1", "p2", "p3", "p4", "band0", "band1", "band2"])
    start = characterise.vco_start("xvco", setup["vlock"], quiet_start)
    return corner.preamble(f"oscillator and output buffer under supply ripple at {corner.name}") + f"""
vdd vdd 0 sin({vdd:.4f} {RIPPLE_V} {RIPPLE_HZ:.4e} {RIPPLE_START:.4e})

* bias, and the pump connected and idle on the loop filter charged to the lock voltage
vpd pd 0 0
xbias pd ib_cp ib_dcdl ib_vco vmid vdd 0 bias
Ndcdl_load ib_dcdl ib_dcdl 0 0 nmos_rvt l=20n nfin=128 $ the delay line's bias input
vup up 0 0
vupb upb vdd 0
vdn dn 0 0
vdnb dnb vdd 0
xcp up upb dn dnb vctrl ib_cp vdd 0 cp
vpreset preset 0 0
xlf vctrl vmid preset vdd 0 lf

{bits}xvco vctrl band0 band1 band2 ckvco ib_vco vdd 0 vco

* the ring's next stages
xoutbuf ckvco clkout vdd 0 outbuf
cload clkout 0 20f
{ratio}xmmd ckvco p0 p1 p2 p3 p4 ckmod ckmod_last vdd 0 mmd
xretime ckvco ckmod ckmod_last ckdiv vdd 0 retime
xprescaler ckvco ckpre vdd 0 prescaler
xckdiv_load ckdiv ckdiv_b vdd 0 inverter
{wires}
{start}
.ic v(xlf.vc1)={setup['vlock']:.5f} v(ckmod)=0 v(ckmod_last)=0 v(ckdiv)=0 v(ckpre)=0
.options {OPTIONS}
{analysis}"""


def operating_point(corner, setup):
    """The quiet supply where the deck's own operating point puts it, with the ring held at its start, as
    the whole-loop decks read it."""
    control = """.control
tran 1p 2p
let quiet = v(xvco.quiet_vdd)[0]
echo quiet_operating_v = $&quiet
.endc
.end
"""
    figures, _ = run(corner, "tie_op", deck(corner, setup, None, control))
    if "quiet_operating_v" not in figures:
        raise SimulationError("the operating point printed no quiet supply")
    return figures["quiet_operating_v"]


def ripple_run(corner, setup, quiet_start):
    period = 1 / (FCW * characterise.F_REF)
    step = period / STEPS_PER_CYCLE
    stop = RIPPLE_START + (SETTLE_PERIODS + TIMED_PERIODS) / RIPPLE_HZ + 2 * period
    control = f"""{saved(*PROBES)}.control
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata ripple {' '.join(PROBES)}
.endc
.end
"""
    run(corner, "tie_ripple", deck(corner, setup, quiet_start, control))
    return transient_waves(corner, "tie_ripple", "ripple", PROBES, stop)


def main():
    corner = Corner()
    spent = StepTimes()
    timed = spent.timed

    setup = timed("lock", characterise.oscillator_setup, corner, FCW)
    quiet = timed("quiet", characterise.quiet_running, corner, setup["band"], setup["vlock"])
    operating = timed("op", operating_point, corner, setup)
    quiet_start = operating + quiet["offset_v"]
    time_axis, waves = timed("ripple", ripple_run, corner, setup, quiet_start)

    start = RIPPLE_START + SETTLE_PERIODS / RIPPLE_HZ
    found = {}
    for name in ("clkout", "ckvco"):
        edges = crossings(time_axis, waves[f"v({name})"], corner.vdd / 2, "rise")
        found[name] = ripple_tie(edges, start, RIPPLE_HZ, TIMED_PERIODS, RIPPLE_V, RIPPLE_START)
    window = (time_axis >= start) & (time_axis < start + TIMED_PERIODS / RIPPLE_HZ)
    clock = found["ckvco"]
    frequency = clock.edges * RIPPLE_HZ / TIMED_PERIODS
    supply = waves["v(vdd)"][window]

    result = {"run": f"bench tie at {corner.name}, {characterise.commit()}; oscillator, bias, pump, filter, output "
                     f"buffer, MMD, retimer and prescaler on transistors",
              "corner": corner.name, "band": setup["band"], "vctrl_v": setup["vlock"], "quiet": quiet,
              "quiet_operating_v": operating, "quiet_start_v": quiet_start,
              "figures": {name: figures._asdict() for name, figures in found.items()}, "cpu_s": spent}
    (corner.folder / "tie.json").write_text(json.dumps(result, indent=1) + "\n")

    print(f"band = {setup['band']}")
    print(f"vctrl_v = {setup['vlock']:.5f}")
    print(f"quiet_offset_v = {quiet['offset_v']:.6f}")
    print(f"frequency_ghz = {frequency * 1e-9:.4f}")
    print(f"supply_pp_mv = {np.ptp(supply) * 1e3:.3f}")
    print(f"vctrl_pp_mv = {np.ptp(waves['v(vctrl)'][window]) * 1e3:.4f}")
    print(f"quiet_pp_mv = {np.ptp(waves['v(xvco.quiet_vdd)'][window]) * 1e3:.4f}")
    for name, figures in found.items():
        prefix = "" if name == "clkout" else f"{name}_"
        print(f"{prefix}tie_pp_ps = {figures.tie_pp_s * 1e12:.4f}")
    print(f"pushing_pct_per_v = {100 * clock.pushing_per_v:.3f}")
    print(f"pushing_lag_deg = {np.degrees(clock.lag_rad):.2f}")
    print(f"clkout_pushing_pct_per_v = {100 * found['clkout'].pushing_per_v:.3f}")
    print_cpu(spent)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError) as failure:
        print(f"tie bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
