import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from measure import MeasurementError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = ("error", "aborted", "timestep too small", "singular matrix", "no such", "could not find",
         "unknown subckt", "cannot open", "fatal")


class SimulationError(RuntimeError):
    pass


class Corner:
    """The signoff corner a command bench runs at."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing} is not set") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise SimulationError("PDK_ROOT is not set")
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\n"
            "set ng_nomodcheck\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")

    def preamble(self, title):
        return (f"{title}\n.include {self.header}\n.include {self.netlist}\n"
                f".include {ROOT / 'spice' / 'pll_core.sp'}\n")


def cpu_seconds():
    """CPU time of this process and of every simulation it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


class StepTimes(dict):
    """CPU seconds spent in each named step of a bench."""

    def timed(self, name, measure, *args):
        started = cpu_seconds()
        result = measure(*args)
        self[name] = cpu_seconds() - started
        return result


def saved(*probes):
    """A .save line, so that ngspice keeps only the vectors a deck reads rather than every node."""
    return ".save " + " ".join(probes) + "\n"


def run(corner, name, deck, timeout=3600, retries_inside=False):
    """Run one deck in the corner's folder; return its printed figures and log.

    A deck that retries failed analyses itself (retries_inside) leaves error lines in its log, so
    only its exit code is judged here and the caller checks every result it needs. Each run's CPU
    time is added to cpu.txt in the corner's folder.
    """
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    with open(corner.folder / "cpu.txt", "a") as account:
        account.write(f"{name} {spent:.1f}\n")
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if any(word in line.lower() for word in FATAL) and "warning" not in line.lower()]
    if retries_inside:
        bad = []
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed (exit {result.returncode}): "
                              + " | ".join(bad[:5]) + f" (log {log})")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, text


OP_FAILED = "operating point could not be simulated"


def sparse(deck):
    return deck.replace(" klu ", " ")


def run_converged(corner, name, deck, timeout=3600):
    """run(), repeated with the sparse solver where KLU's operating point failed.

    KLU cuts the cost of a transient by a quarter here, but its operating point of the kit cells
    failed in some decks that the sparse solver solves. Nothing else is retried: a run that stops
    with a time step too small fails. Returns the figures, the log and the deck that ran.
    """
    try:
        return (*run(corner, name, deck, timeout), deck)
    except SimulationError:
        log = (corner.folder / f"{name}.log").read_text(errors="replace")
        if OP_FAILED not in log or " klu " not in deck:
            raise
    deck = sparse(deck)
    return (*run(corner, f"{name}_2", deck, timeout), deck)


def need(figures, *names):
    """Figures a deck must have printed."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError("not measured: " + ", ".join(missing))
    return [figures[name] for name in names]


def run_started(corner, name, build, shifts, klu_first=True):
    """Run build(shift) for each shift in turn while the operating point fails, with KLU first.

    The analog cell's operating point with KLU failed or converged at ff on changes to the deck as
    small as its stop time, so every start is tried with KLU, where the deck asks for it, before
    each is tried again with the sparse solver. Returns the figures, the log, the deck that ran
    and its shift.
    """
    first = build(shifts[0])
    solvers = ([True, False] if klu_first else [False, True]) if " klu " in first else [False]
    attempts = [(klu, shift) for klu in solvers for shift in shifts]
    for index, (klu, shift) in enumerate(attempts):
        deck = build(shift)
        if not klu:
            deck = sparse(deck)
        label = name if index == 0 else f"{name}_{index + 1}"
        try:
            return (*run(corner, label, deck), deck, shift)
        except SimulationError:
            log = (corner.folder / f"{label}.log").read_text(errors="replace")
            if OP_FAILED not in log or index == len(attempts) - 1:
                raise
    raise SimulationError(f"{name}: no start was tried")


def print_cpu(spent):
    """Each step's CPU seconds and the bench's CPU minutes, as the last figures a bench prints."""
    for name, seconds in spent.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"bench_cpu_min = {cpu_seconds() / 60:.3f}")


def transient_waves(corner, name, wrdata, probes, stop):
    """The waves that run name wrote with wrdata, which must reach stop."""
    try:
        time_axis, waves = read_wrdata(corner.folder / wrdata, probes)
    except MeasurementError as error:
        raise SimulationError(f"{name}: {error}") from None
    if time_axis[-1] < stop * 0.999:
        raise SimulationError(f"{name} stopped at {time_axis[-1]:.4e} s of {stop:.4e} s")
    return time_axis, waves


def noise_sweep(path, vectors, sweep, points):
    """Frequencies and the named densities (per root hertz) of one noise run, checked against its sweep.

    sweep is (start, stop, points a decade) as the deck asked for it, and points the count it gives.
    """
    try:
        frequency, waves = read_wrdata(path, vectors)
    except MeasurementError as error:
        raise SimulationError(f"noise output: {error}") from None
    start, stop, _ = sweep
    if len(frequency) != points or not np.isclose(frequency[0], start) or not np.isclose(frequency[-1], stop):
        raise SimulationError(f"{path}: {len(frequency)} noise points from {frequency[0]:.3e} to "
                              f"{frequency[-1]:.3e} Hz, not {points} from {start:.0e} to {stop:.0e}")
    for name, values in waves.items():
        if np.any(values < 0):
            raise SimulationError(f"{path}: negative density in {name}")
    return frequency, waves
