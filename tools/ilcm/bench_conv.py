"""Converter bench: the interpolator against Toh and McNeill on ideal sines, then output duty on the ring over seeds."""

import queue
import re
import resource
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure
from . import toh_mcneill as tm
from .bench_div import kit_cells
from .spice import (ROOT, Corner, SimulationError, apply_mismatch, control, deck, print_figure, read_wrdata,
                    run)

# ideal three-phase sines
SINE_FREQUENCY = 6.0e9
SINE_AMPLITUDE = 0.30
# Ring stage output impedance, estimated as half the ring's swing over a stage's peak current (0.3 V / 1 mA).
RING_OHMS = 300.0
MISMATCH = 0.02
SINE_SETTLE = 3
SINE_PERIODS = 6

# ring runs
TARGETS = ((5.0e9, "5g"), (6.0e9, "6g"), (7.0e9, "7g"))
POWER_TAG = "6g"
RANGES = 4
RANGE_NOMINAL = 2
BANDS = 16
DAC_MID = 64
DAC_TOP = 127
# A code is taken once its search run is this close to the target, and the nominal run must agree.
SEARCH_TOLERANCE = 0.005
NOMINAL_TOLERANCE = 0.01
# The nominal run can land off its search run's frequency (2.8% at ff): the DAC code is then moved this often.
NOMINAL_STEPS = 3
REFINEMENTS = 6
SEEDS = range(1, 31)
SEARCH_STOP = 1.4e-9
SEARCH_SETTLE = 0.5e-9
# A search run too short for three crossings after the settle (under about 3.3 GHz) is run again this long.
SEARCH_LONG_STOP = 3.6e-9
SEARCH_STEP = 2e-12
# The converter's duty loop settles in about 2 ns (14 periods at 7 GHz, ss), from the nominal run's state in a
# seed and from balanced means in the nominal run, so both settle before they measure.
NOMINAL_PERIODS = 60
STEPS_PER_CYCLE = 60
# A seed starts from the nominal run's settled state and moves by its own mismatch only. At tt, periods 12 to 18 at
# 40 steps a cycle put the worst samples within 0.03% of periods 16 to 22 at 60 steps (any one seed within 0.08%),
# in 55% of the steps.
SEED_SETTLE = 12.0
SEED_PERIODS = 18.0
SEED_STEPS_PER_CYCLE = 40
# Seeds start from the nominal sample's end state, except the nodes below, which each seed's operating point sets:
# vdc and the bias filter (a microsecond time constant) so that they start from the seed's own devices, and the
# nets inside kit cells, which are static and slow the operating point down threefold when held.
FREE_NODES = re.compile(r"v\((vdc|itune|iconv|iref|xbias\.[^)]*|xdac\.[^)]*|[^).]*\.[^).]*\.[^)]*)\)", re.I)

# Settling time in front of a transient that starts from an op analysis (see Runner.waves).
START_DELAY = 3.0e-9

# Two ngspice runs at a time, one thread each, each in its own folder.
WORKERS = 2

LOAD = "20f"
DIVIDER_LOAD = """Xdiv vdd 0 div_in {low} {low} fo modout tspc23
Cw_fo fo 0 {{cwire}}
Cw_modout modout 0 {{cwire}}
"""
# The mean network and the pair's loads are the interpolator's kind of resistor, so they get its 0.5% too.
MISMATCHED_RESISTORS = ("R1", "R2", "R3", "R4", "Rmean1", "Rmean2", "Rmean3", "Rloadp", "Rloadn", "Ravgp", "Ravgn",
                        "Rerrp", "Rerrn")
# The duty loop's means and amplifier, which a search run leaves at a rail: the nominal run starts them balanced.
DUTY_LOOP_NODES = re.compile(r"v\(xs2d\.(avgp|avgn|errp|errn|errtail|fixtail)\)", re.I)
MEANS = ("xs2d.avgp", "xs2d.avgn")
DRIVER = "INVx1_ASAP7_75t_L"
RING_NODES = ("p1", "p2", "p3")
# Leaves that the decks place: the ring's loads are the samplers and the divider's first cell, as in the core.
LEAVES = ("ring", "ibias", "idac", "s2d", "sampler", "tspc23")

# The decks have no operating point that one solver finds at every code and corner: with KLU and the node shunt
# ff fails at band 0, code 0, and without the shunt tt fails at band 11, code 64. Each deck tries these in turn
# and takes the first that converges. Each solves the same circuit; the shunt passes under 10 nA a node.
# The first goes straight to source stepping. Gmin stepping failed in the seed decks we looked at, after three
# quarters of their operating point's time, and a deck that source stepping alone can't start gets it from the next.
SOLVERS = (".option gminsteps=0 method=trap klu rshunt=1e9", ".option method=trap klu rshunt=1e9",
           ".option method=trap klu rshunt=1e8", ".option method=trap klu", ".option method=trap rshunt=1e9",
           ".option method=trap")
# A start fails when ngspice finds no operating point, or finds one and then can't take the transient's first
# step from it, as a seed's held start at ff does. Gmin stepping fails on the way to many good operating points,
# so only source stepping's failure counts. A log that also shows a timestep failure later in the run is no
# start failure, and raises.
START_FAILED = re.compile(r"op failed|(DC|Transient) solution failed|operating point could not|"
                          r"source stepping failed|initial timepoint", re.I)
RUN_FAILED = re.compile(r"timestep too small; time\s*=", re.I)


class Unreachable(SimulationError):
    """A target frequency that no range, band and DAC code reaches."""


# cells

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    hit = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not hit:
        raise SimulationError(f"can't read the value {text!r}")
    return float(hit.group(1)) * scale.get(hit.group(2), 1.0)


def subckt_text(netlist_text, name):
    hit = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", netlist_text)
    if not hit:
        raise SimulationError(f"the netlist has no subcircuit {name}")
    return hit.group(0)


def has_subckt(netlist_text, name):
    return re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", netlist_text) is not None


def bench_cells(corner):
    """The corner's cells, completed with the leaves and the kit inverter that the decks place.

    A leaf missing from the corner's cells is taken from spice/ and named on stdout. Everything sits in one
    netlist so that the mismatch runs reach every device.
    """
    text = Path(corner.netlist).read_text()
    added = []
    for leaf in LEAVES:
        if not has_subckt(text, leaf):
            path = ROOT / "spice" / f"{leaf}.sp"
            if not path.is_file():
                raise SimulationError(f"the cells hold no {leaf} and {path} is missing")
            text += "\n" + path.read_text()
            added.append(leaf)
    if added:
        print(f"# not in the corner's cells, taken from spice/: {', '.join(added)}", flush=True)
    if not has_subckt(text, DRIVER):
        text += "\n" + kit_cells([DRIVER])
    return text


def interpolator_ohms(s2d_text, rscale):
    hit = re.search(r"(?im)^R1\s+\S+\s+\S+\s+\{\s*([^*}\s]+)\s*\*\s*rscale\s*\}", s2d_text)
    if not hit:
        raise SimulationError("R1 of s2d is not written as {value*rscale}")
    return spice_number(hit.group(1)) * rscale


def variant(s2d_text, name, scales):
    """A copy of s2d renamed to name, with the named resistors scaled."""
    lines = []
    for line in s2d_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = name
            line = " ".join(fields)
        elif fields and fields[0].lower() == ".ends":
            line = f".ends {name}"
        elif fields and fields[0].upper() in scales:
            fields[3] = f"{{({fields[3].strip('{}')})*{scales[fields[0].upper()]:.10f}}}"
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


# runs

class Runner:
    """Decks from several threads, at most WORKERS ngspice runs at once, each in its own folder."""

    def __init__(self, corner, workers=WORKERS, holds=""):
        self.corner = corner
        self.holds = holds
        self.folders = queue.Queue()
        for k in range(workers):
            folder = corner.dir / f"worker{k}"
            folder.mkdir(parents=True, exist_ok=True)
            self.folders.put(folder)
        self.fallbacks = []
        self.lock = threading.Lock()

    def waves(self, name, title, circuit_for, start, step, stop, writes, netlist, outputs, first="held",
              delay=0.0):
        """Run a transient of the circuit that circuit_for(solver, divider) writes and read its waveform file.

        start holds .ic lines and writes the control lines after the transient. There are two ways to start,
        each tried with every solver setting in turn, first as first says and then the other.
        "held": the transient takes its own operating point with the start's nodes held. It converges readily
        when start holds most nodes, as a saved state does, and seldom at ss from a bare kick of the ring.
        "op": an op analysis of the circuit without its divider cell and with the ring nodes held by sources,
        then the transient from its own operating point with every node of that analysis held and start written
        over it, so that the bias and the starver gates begin settled. Where that operating point fails too, the
        transient starts from the op analysis with uic. That start leaves the devices' inner nodes at 0 V and
        kicks the bias, and the ring's period then drifts for about 2 ns (7% at ss), so the transient runs
        START_DELAY longer and its first START_DELAY is dropped, with the time axis moved back to 0. A settled
        start drops delay the same way.
        Returns the waveforms and the text of wrnodev's file, if one was written.
        """
        folder = self.folders.get()
        try:
            for stale in (folder / outputs, folder / f"{name}.ic", folder / f"{name}_op.ic"):
                stale.unlink(missing_ok=True)
            ways = ("held", "op") if first == "held" else ("op", "held")
            for way in ways:
                if way == "held":
                    wave = self.held(folder, name, title, circuit_for, start, step, stop, writes, netlist, outputs)
                else:
                    wave = self.from_op(folder, name, title, circuit_for, start, step, stop, writes, netlist,
                                        outputs, delay)
                if wave is not None:
                    break
            else:
                raise SimulationError(f"{name}: no operating point with any solver setting; see {folder / name}.log")
            state = folder / f"{name}.ic"
            return wave, (state.read_text() if state.is_file() else None)
        finally:
            self.folders.put(folder)

    def held(self, folder, name, title, circuit_for, start, step, stop, writes, netlist, outputs):
        """The transient from its own operating point with start held, or None if no solver setting finds it."""
        tran = f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"
        for solver in SOLVERS:
            for stale in (folder / outputs, folder / f"{name}.ic"):
                stale.unlink(missing_ok=True)
            body = circuit_for(solver, True) + start + "\n" + control(tran, *writes)
            try:
                run(folder, name, deck(self.corner, title, body, netlist=netlist, shunt=False))
                return read_wrdata(folder / outputs)
            except SimulationError:
                if not start_failed(folder / f"{name}.log"):
                    raise
                with self.lock:
                    self.fallbacks.append(name)
        return None

    def from_op(self, folder, name, title, circuit_for, start, step, stop, writes, netlist, outputs, delay=0.0):
        """The transient from an op analysis with start written over it, from its own operating point with those
        nodes held or else with uic, less its delay, or None if no solver setting finds the op analysis."""
        found = self.operating_point(folder, name, title, circuit_for, netlist, ring_holds(start) + self.holds)
        if not found:
            return None
        solver, point = found
        held = {node.lower() for node in re.findall(r"v\(([^)]+)\)", start)}
        kept = [line for line in point if ic_node(line) not in held]
        state = "\n".join(kept + [start])

        # settled start
        tran = f"tran {step:.4g} {stop + delay:.6g} {delay:.6g} {step:.4g}"
        for stale in (folder / outputs, folder / f"{name}.ic"):
            stale.unlink(missing_ok=True)
        try:
            run(folder, name, deck(self.corner, title, circuit_for(solver, True) + state + "\n"
                                   + control(tran, *writes), netlist=netlist, shunt=False))
            return delayed(read_wrdata(folder / outputs), delay) if delay else read_wrdata(folder / outputs)
        except SimulationError:
            if not start_failed(folder / f"{name}.log"):
                raise
            with self.lock:
                self.fallbacks.append(name)

        # uic start, with the bias kicked
        tran = f"tran {step:.4g} {stop + START_DELAY:.6g} {START_DELAY:.6g} {step:.4g} uic"
        body = circuit_for(solver, True) + state + "\n" + control(tran, *writes)
        for stale in (folder / outputs, folder / f"{name}.ic"):
            stale.unlink(missing_ok=True)
        run(folder, name, deck(self.corner, title, body, netlist=netlist, shunt=False))
        return delayed(read_wrdata(folder / outputs), START_DELAY)

    def operating_point(self, folder, name, title, circuit_for, netlist, holds):
        """The first solver setting whose op analysis converges and that operating point as .ic lines, or None."""
        for solver in SOLVERS:
            path = folder / f"{name}_op.ic"
            path.unlink(missing_ok=True)
            body = circuit_for(solver, False) + holds + control("op", f"wrnodev {path.name}")
            try:
                run(folder, f"{name}_op", deck(self.corner, f"{title}, operating point", body, netlist=netlist,
                                               shunt=False))
            except SimulationError:
                if not start_failed(folder / f"{name}_op.log"):
                    raise
                with self.lock:
                    self.fallbacks.append(name)
                continue
            if not path.is_file():
                raise SimulationError(f"{name}: the op analysis wrote no operating point")
            lines = [line for line in path.read_text().splitlines() if line.startswith(".ic")]
            if not lines or any(not np.isfinite(ic_value(line)) for line in lines):
                raise SimulationError(f"{name}: the operating point in {path} holds values that are not numbers")
            return solver, lines
        return None


def start_failed(log):
    """Whether the log of a failed deck shows a failed start rather than a failure of the run itself."""
    if not log.is_file():
        return False
    text = log.read_text(errors="replace")
    return START_FAILED.search(text) is not None and RUN_FAILED.search(text) is None


def ring_holds(start):
    """Sources that hold the ring nodes at their start values during the op analysis, so that the stages'
    inner nodes agree with them when the transient begins."""
    lines = []
    for node in RING_NODES:
        hit = re.search(rf"v\({node}\)\s*=\s*(\S+)", start, re.I)
        if hit:
            value = ic_value(hit.group(1))
            if not np.isfinite(value):
                raise SimulationError(f"can't read the start value of {node} in {hit.group(0)!r}")
            lines.append(f"Vhold_{node} {node} 0 dc {value:.9g}")
    return "".join(line + "\n" for line in lines)


def mean_holds(cells_text, vdd):
    """Sources that hold the duty loop's means at mid-rail during an op analysis, or nothing for a converter
    without the loop.

    With the ring held, the outputs are static and the loop has nothing to settle to, and with the loop closed
    the op analysis fails at tt with every solver setting (it converges in 4 s with the means held). The
    transient then starts from these means and holds them in its own operating point, so its loop is open there
    too.
    """
    if not re.search(r"(?im)^Ravgp\s", subckt_text(cells_text, "s2d")):
        return ""
    return "".join(f"Vhold_{node.split('.')[-1]} {node} 0 dc {vdd / 2:.6g}\n" for node in MEANS)


def delayed(wave, delay):
    """The waveforms from delay on, with time moved back by delay."""
    kept = wave["time"] >= delay * (1 - 1e-9)
    if np.count_nonzero(kept) < 2:
        raise SimulationError(f"the waveforms end before {delay:g} s")
    moved = {name: values[kept] for name, values in wave.items()}
    moved["time"] = np.maximum(moved["time"] - delay, 0.0)
    return moved


def ic_node(line):
    hit = re.match(r"\.ic\s+v\(([^)]+)\)", line.strip(), re.I)
    if not hit:
        raise SimulationError(f"can't read the state line {line!r}")
    return hit.group(1).lower()


def ic_value(line):
    try:
        return float(line.split("=")[-1])
    except ValueError:
        return float("nan")


def run_all(jobs):
    """Call every job, WORKERS at a time, and return their results in order; the first failure is raised."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


# Toh-McNeill on ideal sines

SINE_CASES = {
    "nominal": {},
    "phase_plus": dict(zip(("R1", "R2"), tm.split(1.0, MISMATCH))),
    "phase_minus": dict(zip(("R1", "R2"), tm.split(1.0, -MISMATCH))),
    "amplitude_plus": dict(zip(("R3", "R4"), tm.split(1.0, MISMATCH))),
    "amplitude_minus": dict(zip(("R3", "R4"), tm.split(1.0, -MISMATCH))),
}


def sine_body(corner, s2d_text, case, solver, divider=True):
    """One converter on ideal sines through the ring's impedance, its outputs and divider tap loaded."""
    vdc = corner.vdd / 2
    f = SINE_FREQUENCY
    return variant(s2d_text, f"s2d_{case}", SINE_CASES[case]) + f"""
{solver}
Vdd vdd 0 dc {corner.vdd}

* ideal ring through its output impedance
Vs1 s1 0 sin({vdc} {SINE_AMPLITUDE} {f:.6g} 0 0 0)
Vs2 s2 0 sin({vdc} {SINE_AMPLITUDE} {f:.6g} 0 0 120)
Vs3 s3 0 sin({vdc} {SINE_AMPLITUDE} {f:.6g} 0 0 -120)
Vsdc sdc 0 dc {vdc}
Rs1 s1 p1 {RING_OHMS:g}
Rs2 s2 p2 {RING_OHMS:g}
Rs3 s3 p3 {RING_OHMS:g}
Rsdc sdc vdc {RING_OHMS:g}

Xbias vdd 0 vdd iconv ibias
Xs2d vdd 0 p1 p2 p3 vdc iconv outp outn div_in s2d_{case}

* loads
Cp outp 0 {{{LOAD}*cscale}}
Cn outn 0 {{{LOAD}*cscale}}
""" + (DIVIDER_LOAD.format(low="0") if divider else "")


def fit_window(wave, name, start, periods):
    t = wave["time"]
    inside = (t >= start) & (t <= start + (periods + 0.01) / SINE_FREQUENCY)
    return tm.fit_tone(t[inside], wave[name][inside], SINE_FREQUENCY)


def sine_runs(corner, runner, cells_path, cells_text):
    s2d_text = subckt_text(cells_text, "s2d")
    period = 1.0 / SINE_FREQUENCY
    step = period / 200
    stop = (SINE_SETTLE + SINE_PERIODS + 0.5) * period

    def job(case):
        def circuit(solver, divider):
            return sine_body(corner, s2d_text, case, solver, divider)
        writes = [f"wrdata sine_{case}.txt v(xs2d.vp) v(xs2d.vn) v(outp) v(outn)"]
        return lambda: runner.waves(f"sine_{case}", f"converter on ideal three-phase sines, {case}", circuit, "",
                                    step, stop, writes, cells_path, f"sine_{case}.txt", first="op",
                                    delay=START_DELAY)[0]

    waves = run_all([job(case) for case in SINE_CASES])
    return dict(zip(SINE_CASES, waves)), interpolator_ohms(s2d_text, corner.rscale)


def toh_mcneill_figures(waves, r):
    """The converter's pair against the relations of Toh and McNeill, from one wave a case."""
    period = 1.0 / SINE_FREQUENCY
    start = SINE_SETTLE * period
    for case in SINE_CASES:
        names = ("time", "v(xs2d.vp)", "v(xs2d.vn)") + (("v(outp)", "v(outn)") if case == "nominal" else ())
        missing = [name for name in names if name not in waves.get(case, {})]
        if missing:
            raise SimulationError(f"sine case {case} lacks {', '.join(missing)}")
    fits = {}
    for case, wave in waves.items():
        for side in ("vp", "vn"):
            fits[case, side] = fit_window(wave, f"v(xs2d.{side})", start, SINE_PERIODS)

    # nominal pair
    wave = waves["nominal"]
    t = wave["time"]
    inside = (t >= start) & (t <= start + SINE_PERIODS * period)
    vp, vn = wave["v(xs2d.vp)"], wave["v(xs2d.vn)"]
    common = (vp[inside] + vn[inside]) / 2
    _, differential, _ = tm.fit_tone(t[inside], vp[inside] - vn[inside], SINE_FREQUENCY)
    opposition = tm.wrap(fits["nominal", "vp"][2] - fits["nominal", "vn"][2] - np.pi)
    duty, _ = measure.duty_cycle(t, wave["v(outp)"], wave["v(outn)"], start)

    # mismatch slopes against the relations, each resistor in series with the ring's impedance
    def lag(case):
        return tm.wrap(fits["nominal", "vp"][2] - fits[case, "vp"][2])

    def gain(case):
        return fits[case, "vn"][1] / fits["nominal", "vn"][1] - 1

    phase_slope = (lag("phase_plus") - lag("phase_minus")) / (2 * MISMATCH)
    amplitude_slope = (gain("amplitude_plus") - gain("amplitude_minus")) / (2 * MISMATCH)
    plus, minus = tm.loaded_mismatch(MISMATCH, r, RING_OHMS), tm.loaded_mismatch(-MISMATCH, r, RING_OHMS)
    phase_predicted = (tm.phase_error(plus) - tm.phase_error(minus)) / (2 * MISMATCH)
    amplitude_predicted = (tm.amplitude_error(plus) - tm.amplitude_error(minus)) / (2 * MISMATCH)

    return {
        "conv_cm_ripple_mv": 1e3 * np.ptp(common),
        "conv_amp_ratio": differential / SINE_AMPLITUDE,
        "conv_vp_amp_ratio": 2 * fits["nominal", "vp"][1] / SINE_AMPLITUDE,
        "conv_vn_amp_ratio": 2 * fits["nominal", "vn"][1] / SINE_AMPLITUDE,
        "conv_pn_phase_deg": np.degrees(opposition),
        "conv_phase_slope_ratio": phase_slope / phase_predicted,
        "conv_amp_slope_ratio": amplitude_slope / amplitude_predicted,
        "conv_sine_duty_pct": duty,
    }


def toh_mcneill(corner, runner, cells_path, cells_text):
    waves, r = sine_runs(corner, runner, cells_path, cells_text)
    print(f"# interpolator R = {r:g} ohm, ring impedance {RING_OHMS:g} ohm, A = {SINE_AMPLITUDE} V at "
          f"{SINE_FREQUENCY / 1e9:g} GHz, mismatch +-{MISMATCH:g}, one case a deck", flush=True)
    for name, value in toh_mcneill_figures(waves, r).items():
        print_figure(name, value)


# code search

def dac_code(frequency_of, target, low_code, high_code, low, high, tolerance=SEARCH_TOLERANCE,
             refinements=REFINEMENTS):
    """The DAC code whose frequency is within tolerance of target, by false position inside a bracket.

    frequency_of(code) gives Hz; low and high are its values at low_code and high_code, which bracket target.
    Returns (code, frequency). Raises Unreachable when no code in the bracket comes within tolerance.
    """
    tried = {low_code: low, high_code: high}
    for _ in range(refinements):
        best = min(tried, key=lambda c: abs(tried[c] / target - 1))
        if abs(tried[best] / target - 1) <= tolerance:
            return best, tried[best]
        if high_code - low_code <= 1:
            break
        code = low_code + (target - low) / (high - low) * (high_code - low_code)
        code = int(min(max(round(code), low_code + 1), high_code - 1))
        tried[code] = frequency_of(code)
        if tried[code] < target:
            low_code, low = code, tried[code]
        else:
            high_code, high = code, tried[code]
    best = min(tried, key=lambda c: abs(tried[c] / target - 1))
    if abs(tried[best] / target - 1) <= tolerance:
        return best, tried[best]
    raise Unreachable(f"{target / 1e9:g} GHz: the nearest DAC code {best} gives {tried[best] / 1e9:.4g} GHz")


def band_at_mid(frequency_of, target, bands=BANDS, mid=DAC_MID):
    """The band whose mid-DAC frequency is nearest target, by bisection; frequency falls as the band rises."""
    low, high = 0, bands - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency_of(middle, mid) > target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda b: abs(np.log(frequency_of(b, mid) / target)))


def codes_in_range(frequency_of, target, bands=BANDS, top=DAC_TOP, mid=DAC_MID, tolerance=SEARCH_TOLERANCE):
    """(band, dac, frequency) in one range, or ("above" or "below", None, None) when the range can't reach.

    frequency_of(band, dac) gives Hz. From the band nearest at mid DAC we run the DAC end on the target's side,
    and step one band toward the target while that end falls short of it.
    """
    band = band_at_mid(frequency_of, target, bands, mid)
    direction = 0
    while 0 <= band < bands:
        middle = frequency_of(band, mid)
        if abs(middle / target - 1) <= tolerance:
            return band, mid, middle
        end = top if target > middle else 0
        edge = frequency_of(band, end)
        if (edge - middle) * (end - mid) <= 0:
            raise SimulationError(f"band {band}: the DAC does not raise the frequency ({middle:.6g} Hz at code "
                                  f"{mid}, {edge:.6g} Hz at code {end})")
        if min(middle, edge) <= target <= max(middle, edge):
            if end == top:
                code, frequency = dac_code(lambda c: frequency_of(band, c), target, mid, top, middle, edge,
                                           tolerance)
            else:
                code, frequency = dac_code(lambda c: frequency_of(band, c), target, 0, mid, edge, middle,
                                           tolerance)
            return band, code, frequency
        step = -1 if target > edge else 1
        if direction and step != direction:
            raise Unreachable(f"{target / 1e9:g} GHz falls in the gap between bands {band} and {band - step}")
        direction = step
        band += step
    return ("above" if direction < 0 else "below"), None, None


def search_codes(frequency_of, target, ranges=RANGES, nominal=RANGE_NOMINAL, bands=BANDS, top=DAC_TOP,
                 mid=DAC_MID, tolerance=SEARCH_TOLERANCE):
    """(range, band, dac, frequency) for target, never clamped: a target that no code reaches raises Unreachable.

    frequency_of(range, band, dac) gives Hz, and rises with the range and the DAC code and falls with the band.
    The search starts at the nominal range and moves toward the target when a range can't reach it.
    """
    range_code, direction = nominal, 0
    while 0 <= range_code < ranges:
        band, code, frequency = codes_in_range(lambda b, c: frequency_of(range_code, b, c), target, bands, top,
                                               mid, tolerance)
        if code is not None:
            return range_code, band, code, frequency
        step = 1 if band == "above" else -1
        if direction and step != direction:
            raise Unreachable(f"{target / 1e9:g} GHz falls between ranges {range_code - step} and {range_code}")
        direction = step
        range_code += step
    if direction > 0:
        reach = frequency_of(ranges - 1, 0, top)
        raise Unreachable(f"{target / 1e9:g} GHz is beyond the highest range, whose top code runs "
                          f"{reach / 1e9:.4g} GHz")
    reach = frequency_of(0, bands - 1, 0)
    raise Unreachable(f"{target / 1e9:g} GHz is beyond the lowest range, whose bottom code runs {reach / 1e9:.4g} GHz")


# ring, bias, DAC, converter and their loads

def code_nets(range_code, band, dac):
    def bits(value, width):
        return [f"code_{(value >> i) & 1}" for i in range(width)]
    return bits(range_code, 2), bits(band, 4), bits(dac, 7)


def ring_body(corner, codes, solver, divider=True):
    """The ring with its bias and DAC, loaded as in the core: converter, the three samplers with their active-low
    clock held high (in reset) as between reference pulses, and the divider's first cell. Codes come from two kit
    inverters."""
    ranges, band, dac = code_nets(*codes)
    return f"""{solver}

* supplies
Vdd vdd 0 dc {corner.vdd}
Vs2d vdd_s2d 0 dc {corner.vdd}

* static codes
Vlevel_high level_high 0 dc {corner.vdd}
Vlevel_low level_low 0 dc 0
Xcode_0 0 vdd level_high code_0 {DRIVER}
Xcode_1 0 vdd level_low code_1 {DRIVER}
Cw_code_0 code_0 0 {{cwire}}
Cw_code_1 code_1 0 {{cwire}}

Xbias vdd 0 iref iconv ibias
Xdac vdd 0 iref {' '.join(ranges)} {' '.join(dac)} itune idac
Xring vdd 0 p1 p2 p3 {' '.join(band)} itune code_0 code_0 code_0 vdc ring
Xs2d vdd_s2d 0 p1 p2 p3 vdc iconv outp outn div_in s2d

* ring loads as in the core
XsampA vdd 0 vdd p3 p1 bb sampler
XsampB vdd 0 vdd p2 p1 rot sampler
XsampD vdd 0 vdd p3 p2 spare sampler

* converter loads
Cp outp 0 {{{LOAD}*cscale}}
Cn outn 0 {{{LOAD}*cscale}}
""" + (DIVIDER_LOAD.format(low="code_0") if divider else "")


def ring_waves(corner, runner, name, codes, stop, step, netlist, start=None, keep_state=False):
    """A transient from start (.ic lines of a saved state), or without one from a kick (p1 low, p2 high, p3 low),
    optionally saving the end state."""
    first = "held" if start else "op"
    start = start or f".ic v(p1)=0 v(p2)={corner.vdd} v(p3)=0"
    writes = [f"wrdata {name}.txt v(p1) v(p2) v(p3) v(outp) v(outn) i(vs2d)"]
    if keep_state:
        writes.append(f"wrnodev {name}.ic")

    def circuit(solver, divider):
        return ring_body(corner, codes, solver, divider)

    title = "converter on the ring, range {}, band {}, DAC {}".format(*codes)
    return runner.waves(name, title, circuit, start, step, stop, writes, netlist, f"{name}.txt", first=first)


def ring_rises(wave, settle):
    t = wave["time"]
    kept = t >= settle
    return measure.difference_crossings(t[kept], wave["v(p1)"][kept], wave["v(p3)"][kept], "rise")


def crossing_count(wave, settle):
    return ring_rises(wave, settle).size


def ring_frequency(wave, settle):
    rises = ring_rises(wave, settle)
    if rises.size < 3:
        raise SimulationError(f"the ring made {rises.size} crossings after {settle:g} s")
    return (rises.size - 1) / (rises[-1] - rises[0])


class SearchCache:
    """Free-running frequency of each code, run once however many searches ask for it."""

    def __init__(self, corner, runner, netlist):
        self.corner, self.runner, self.netlist = corner, runner, netlist
        self.results = {}
        self.lock = threading.Lock()

    def __call__(self, range_code, band, dac):
        key = (range_code, band, dac)
        with self.lock:
            entry = self.results.get(key)
            if entry is None:
                entry = self.results[key] = {"done": threading.Event()}
                owner = True
            else:
                owner = False
        if owner:
            try:
                name = "search_r{}_b{}_d{}".format(*key)
                wave, state = ring_waves(self.corner, self.runner, name, key, SEARCH_STOP, SEARCH_STEP,
                                         self.netlist, keep_state=True)
                if crossing_count(wave, SEARCH_SETTLE) < 3:
                    name += "_long"
                    wave, state = ring_waves(self.corner, self.runner, name, key, SEARCH_LONG_STOP, SEARCH_STEP,
                                             self.netlist, keep_state=True)
                entry["value"] = ring_frequency(wave, SEARCH_SETTLE)
                entry["state"] = saved_state(state, name)
            except SimulationError as failure:
                entry["error"] = failure
            finally:
                entry["done"].set()
        entry["done"].wait()
        if "error" in entry:
            raise entry["error"]
        return entry["value"]

    def per_code(self, range_code, band):
        """Hz a DAC code in one band, from the two codes furthest apart that the search ran there, with a run at
        the far end of the DAC if it ran only one."""
        codes = sorted(dac for (r, b, dac), entry in self.results.items()
                       if (r, b) == (range_code, band) and "value" in entry)
        if not codes:
            raise SimulationError(f"the search ran no code at range {range_code}, band {band}")
        if len(codes) == 1:
            self(range_code, band, 0 if codes[0] >= DAC_MID else DAC_TOP)
            return self.per_code(range_code, band)
        low, high = codes[0], codes[-1]
        return (self.results[range_code, band, high]["value"] - self.results[range_code, band, low]["value"]) / (
            high - low)

    def state(self, codes):
        """The end state of the search run at codes, less the bias nodes."""
        entry = self.results.get(tuple(codes))
        if entry is None or "state" not in entry:
            raise SimulationError("no search run at range {}, band {}, DAC {}".format(*codes))
        return entry["state"]


# duty

def saved_state(text, name, free=FREE_NODES):
    """The .ic lines of a saved state, less the nodes that free matches (by default the bias nodes, which each
    seed's own operating point sets)."""
    if not text:
        raise SimulationError(f"missing saved state of {name}")
    lines = [line for line in text.splitlines()
             if line.startswith(".ic") and not (free is not None and free.search(line))]
    if not any("v(p1)" in line for line in lines):
        raise SimulationError(f"saved state of {name} holds no ring node")
    if any("nan" in line.split("=")[-1].lower() for line in lines):
        raise SimulationError(f"saved state of {name} holds values that are not numbers")
    return "\n".join(lines)


def balanced(state, vdd):
    """A saved state with the duty loop's nodes freed and its means at mid-rail, where a 50% duty holds them."""
    if not any(f"v({node})" in state.lower() for node in MEANS):
        return state
    lines = [line for line in state.splitlines() if not DUTY_LOOP_NODES.search(line)]
    return "\n".join(lines + [".ic " + " ".join(f"v({node})={vdd / 2:.6g}" for node in MEANS)])


def duty_of(wave, period, settle):
    t = wave["time"]
    duty, _ = measure.duty_cycle(t, wave["v(outp)"], wave["v(outn)"], settle * period)
    return duty


def duty_extremes(samples):
    """Lowest and highest duty over every target's seeds; every target must hold samples."""
    if not samples or any(len(values) == 0 for values in samples.values()):
        raise SimulationError("a target has no duty samples")
    every = np.concatenate([np.asarray(values, dtype=float) for values in samples.values()])
    return measure.worst(every, "min"), measure.worst(every, "max")


def nominal_codes(run_at, target, codes, per_code, tolerance=NOMINAL_TOLERANCE, steps=NOMINAL_STEPS):
    """The nominal run nearest target and its codes, moving the DAC code by per_code() Hz a code while the run
    misses target by more than tolerance, at most steps times. run_at(code) gives (frequency, ...)."""
    code = codes[2]
    tried = {}
    for _ in range(steps):
        tried[code] = run_at(code)
        frequency = tried[code][0]
        if abs(frequency / target - 1) <= tolerance:
            break
        following = int(round(code + (target - frequency) / per_code()))
        following = min(max(following, 0), DAC_TOP)
        if following in tried:
            break
        code = following
    best = min(tried, key=lambda c: abs(tried[c][0] / target - 1))
    return tried[best], codes[:2] + (best,)


def nominal_run(corner, runner, netlist, tag, codes, target, start):
    """The sample without mismatch, from the end of the search run at its codes."""
    period = 1.0 / target
    wave, state = ring_waves(corner, runner, f"nominal_{tag}", codes, NOMINAL_PERIODS * period,
                             period / STEPS_PER_CYCLE, netlist, start, keep_state=True)
    t = wave["time"]
    frequency = ring_frequency(wave, NOMINAL_PERIODS / 2 * period)
    period = 1.0 / frequency
    duty = duty_of(wave, period, NOMINAL_PERIODS / 2)
    tail = t >= NOMINAL_PERIODS / 2 * period
    rises = measure.crossings(t[tail], wave["v(outp)"][tail], corner.vdd / 2, "rise")
    if rises.size < 2:
        raise SimulationError(f"outp of the nominal run for {target / 1e9:g} GHz crosses mid-rail {rises.size} "
                              "times rising in its second half")
    power = measure.mean_power_mw(t, wave["i(vs2d)"], corner.vdd, rises[0], rises[-1])
    return frequency, duty, power, saved_state(state, f"nominal_{tag}"), output_swing(wave, t[tail][0])


def output_swing(wave, start):
    """The smaller of outp's and outn's peak-to-peak swing from start on, in volts."""
    kept = wave["time"] >= start
    if np.count_nonzero(kept) < 2:
        raise SimulationError(f"no output points after {start:g} s")
    return float(min(np.ptp(wave["v(outp)"][kept]), np.ptp(wave["v(outn)"][kept])))


def duty_runs(corner, runner, cells_path, cells_text):
    frequency_of = SearchCache(corner, runner, cells_path)

    def search(target):
        def job():
            try:
                return search_codes(frequency_of, target)
            except Unreachable as failure:
                return failure
        return job

    found = run_all([search(target) for target, _ in TARGETS])
    codes, unreached = {}, []
    for (target, tag), result in zip(TARGETS, found):
        if isinstance(result, Unreachable):
            print(f"# {target / 1e9:g} GHz: {result}", flush=True)
            unreached.append(str(result))
            continue
        range_code, band, dac, frequency = result
        codes[tag] = (range_code, band, dac)
        print(f"# {target / 1e9:g} GHz: range {range_code}, band {band}, DAC {dac}, search run "
              f"{frequency / 1e9:.4g} GHz", flush=True)
    print(f"# code search: {len(frequency_of.results)} runs", flush=True)
    reached = [(target, tag) for target, tag in TARGETS if tag in codes]

    # nominal sample, long enough to settle and hand its state to the seeds
    def settled(target, tag):
        def job():
            result, codes[tag] = nominal_codes(
                lambda code: nominal_run(corner, runner, cells_path, f"{tag}_d{code}", codes[tag][:2] + (code,),
                                         target, balanced(frequency_of.state(codes[tag]), corner.vdd)),
                target, codes[tag], lambda: frequency_of.per_code(*codes[tag][:2]))
            return result
        return job

    nominal = dict(zip([tag for _, tag in reached], run_all([settled(target, tag) for target, tag in reached])))
    for target, tag in list(reached):
        frequency, duty, _, _, swing = nominal[tag]
        print(f"# nominal {tag}: {frequency / 1e9:.4g} GHz, duty {duty:.3f}%", flush=True)
        print_figure(f"conv_freq_{tag}_ghz", frequency / 1e9)
        print_figure(f"conv_swing_{tag}_mv", 1e3 * swing)
        for name, value in zip(("range", "band", "dac"), codes[tag]):
            print_figure(f"conv_{name}_{tag}", value)
        if abs(frequency / target - 1) > NOMINAL_TOLERANCE:
            unreached.append(f"the nominal run for {target / 1e9:g} GHz ran at {frequency / 1e9:.4g} GHz")
            reached.remove((target, tag))

    # mismatch seeds, every device and the converter's resistors
    def seed_job(seed, target, tag):
        def job():
            netlist = corner.dir / f"cells_seed{seed}.spice"
            period = 1.0 / nominal[tag][0]
            wave, _ = ring_waves(corner, runner, f"seed{seed}_{tag}", codes[tag], SEED_PERIODS * period,
                                 period / SEED_STEPS_PER_CYCLE, str(netlist), nominal[tag][3])
            return seed_sample(wave, period)
        return job

    for seed in SEEDS:
        (corner.dir / f"cells_seed{seed}.spice").write_text(
            apply_mismatch(cells_text, seed, resistors=MISMATCHED_RESISTORS, in_subckts=("s2d",)))
    jobs = [seed_job(seed, target, tag) for seed in SEEDS for target, tag in reached]
    results = iter(run_all(jobs))
    samples = {tag: [] for _, tag in reached}
    spread = {tag: [] for _, tag in reached}
    misses = []
    for seed in SEEDS:
        words = []
        for _, tag in reached:
            duty, frequency, miss = next(results)
            spread[tag].append(frequency)
            if miss:
                misses.append(f"seed {seed} at {tag}: {miss}")
                words.append(f"{tag} no duty")
            else:
                samples[tag].append(duty)
                words.append(f"{tag} {duty:.3f}% at {frequency / 1e9:.4g} GHz")
        print(f"# seed {seed}: " + ", ".join(words), flush=True)

    for _, tag in reached:
        print(f"# seeds at {tag}: {min(spread[tag]) / 1e9:.4g} to {max(spread[tag]) / 1e9:.4g} GHz", flush=True)
        print_figure(f"conv_duty_nominal_{tag}_pct", nominal[tag][1])
    if runner.fallbacks:
        decks = sorted(set(runner.fallbacks))
        print(f"# {len(decks)} decks needed a fallback, {len(runner.fallbacks)} failed starts in all: "
              f"{' '.join(decks)}", flush=True)
    print_figure("conv_seeds", len(SEEDS))
    if POWER_TAG in nominal:
        print_figure("conv_power_mw", nominal[POWER_TAG][2])
    for _, tag in reached:
        if len(samples[tag]) > 1:
            print_figure(f"conv_duty_sigma_{tag}_pct", float(np.std(samples[tag], ddof=1)))
            print(f"# duty at {tag}: {min(samples[tag]):.3f} to {max(samples[tag]):.3f}% over "
                  f"{len(samples[tag])} samples", flush=True)
    if unreached or misses:
        raise SimulationError("no duty figure: " + "; ".join(unreached + misses))
    lowest, highest = duty_extremes(samples)
    print_figure("duty_min_pct", lowest)
    print_figure("duty_max_pct", highest)


def seed_sample(wave, period):
    """(duty, ring frequency, None) of one mismatch sample, or (None, frequency, reason) when its output has no
    regular period to take a duty cycle over."""
    frequency = ring_frequency(wave, SEED_SETTLE * period)
    try:
        return duty_of(wave, period, SEED_SETTLE), frequency, None
    except measure.MeasurementError as failure:
        return None, frequency, str(failure)


def main():
    started = time.monotonic()
    corner = Corner()
    corner.dir.mkdir(parents=True, exist_ok=True)
    cells_text = bench_cells(corner)
    cells_path = corner.dir / "conv_cells.spice"
    cells_path.write_text(cells_text)
    runner = Runner(corner, holds=mean_holds(cells_text, corner.vdd))
    print(f"# {WORKERS} ngspice runs at a time", flush=True)

    try:
        toh_mcneill(corner, runner, str(cells_path), cells_text)
        duty_runs(corner, runner, str(cells_path), cells_text)
    finally:
        print(f"# ngspice CPU time: {simulator_minutes():.1f} min", flush=True)
    print_figure("bench_minutes", (time.monotonic() - started) / 60)
    print_figure("bench_cpu_minutes", simulator_minutes())
    return 0


def simulator_minutes():
    """CPU minutes of the ngspice runs so far, user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60
