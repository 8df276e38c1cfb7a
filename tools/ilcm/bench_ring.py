"""Ring bench: tuning over ranges, bands and DAC codes, DAC steps under mismatch, and the phase transfer of one injection."""

import os
import re
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure
from .bench_div import kit_cells
from .spice import ROOT, Corner, SimulationError, apply_mismatch, control, deck, print_figure, read_wrdata, run

DRIVER = "INVx1_ASAP7_75t_L"
RANGES = 4
BANDS = 16
CODES = 128
TUNING_CODES = (0, 64, 127)
MIDDLE_BAND = 7
MIDDLE_CODE = 64
TARGET_HZ = 6.0e9
REF_HZ = 250e6
STRENGTHS = (1, 3, 7)

# The whole 16 x 3 tuning table is run, and written to this file, when the variable names it (make ring-table).
# Otherwise the middle code is run only at the bands that the 5, 6 and 7 GHz settings can use.
TABLE_VARIABLE = "RING_TABLE"
# The straight-line code of a target is within 5 codes of the tuned one at tt, so a band whose code lies within
# this many codes of the best band's distance from the middle gets its middle code run as well.
MIDDLE_MARGIN = 16

# Mismatch seeds of the DAC steps
DAC_SEEDS = tuple(range(1, 11))

# The next stages on the ring, placed as the core places them.
LOAD_CELLS = ("s2d", "sampler")

# Phases of the pulse against the ring, as fractions of its period. Closer near the null for the slopes.
PHASES = (-0.5, -0.25, -0.125, -0.0625, 0.0, 0.0625, 0.125, 0.25, 0.5)

# The tuning grid runs the middle code of every band that these reach
DETECTOR_HZ = (5.0e9, 6.0e9, 7.0e9)

# Detector zero: one pulse a run at strength 7, bb read once the latch has set
ZERO_SPAN = 1 / 8
ZERO_RESOLUTION = 0.1e-12
ZERO_ROUNDS = 12
ZERO_AFTER = 0.3e-9
DECISION_PROBES = "v(bb) v(xsampa.op) v(xsampa.on)"
DETECTOR_WORKERS = 3

# Tuning runs: a kicked start, then whole periods.
TUNING_SETTLE_PERIODS = 1.0
TUNING_PERIODS = 2
STEPS_PER_PERIOD = 50

# PTC runs: the pulse after the ring settles, the phase read after the disturbance dies out.
PTC_PULSE_AT = 0.7e-9
PTC_AFTER = 0.8e-9
PTC_READ = 4

# Settling runs at the 6 GHz setting. Each window is a whole number of periods of its own code, the frequency is
# read over groups of SETTLE_AVERAGE periods, and the final value is the mean of the last SETTLE_TAIL_PERIODS.
SETTLE_TOLERANCE = 5e-4
SETTLE_AVERAGE = 4
SETTLE_TAIL_PERIODS = 36
SETTLE_OP_PERIODS = 96
SETTLE_STEP_PERIODS = 144
SETTLE_ZERO_PERIODS = 360
SETTLE_STEPS = (-32,)
SETTLE_EDGE = 20e-12
# The time step allows for a ring this much faster than its tuning curve (a start from zero overshoots).
SETTLE_SPEED = 1.2
# A run whose tail would still move by the tolerance over this time has not settled.
SETTLE_HORIZON = 100e-9


def bits(code, width):
    return [(code >> i) & 1 for i in range(width)]


def load_includes(corner):
    """The load cells that the corner's netlist lacks, from their own schematics."""
    present = Path(corner.netlist).read_text().lower()
    return "\n".join(f".include {ROOT / 'spice' / f'{cell}.sp'}" for cell in LOAD_CELLS
                     if not re.search(rf"(?m)^\.subckt\s+{cell}\s", present))


def divider_clock_load(corner):
    """The clock-input gates of one tspc23 on div_in, each with its channel tied to its own rail.

    A whole cell holds a free state while its clock stands still, and with it the bench's operating point was
    not found at ss. The gates are taken from the cell's own netlist, so the load follows the cell.
    """
    text = Path(corner.netlist).read_text()
    found = re.search(r"(?ims)^\.subckt\s+tspc23\s+(.*?)$(.*?)^\.ends\b", text)
    if not found:
        text = (ROOT / "spice" / "tspc23.sp").read_text()
        found = re.search(r"(?ims)^\.subckt\s+tspc23\s+(.*?)$(.*?)^\.ends\b", text)
    if not found:
        raise SimulationError("no subcircuit tspc23 to take the divider's clock load from")
    ports = found.group(1).split()
    clock = ports[2]
    lines = []
    for line in found.group(2).splitlines():
        words = line.split("$")[0].split()
        if len(words) > 5 and words[0][0] in "Nn" and words[2] == clock:
            rail = "vdd" if "pmos" in words[5] else "0"
            lines.append(" ".join([f"Ndivload_{words[0]}", rail, "div_in", rail, rail, *words[5:]]))
    if not lines:
        raise SimulationError("tspc23 has no device on its clock input")
    return "\n".join(lines)


def bench_body(corner, include):
    """Bias, DAC and ring with the core's own loads; code levels and the reference come from bench sources."""
    vdd = corner.vdd
    band = " ".join(f"b{i}" for i in range(4))
    dac = " ".join(f"d{i}" for i in range(7))
    drivers = []
    for name in [f"b{i}" for i in range(4)] + ["r0", "r1"] + [f"d{i}" for i in range(7)] + ["en", "s0", "s1", "s2"]:
        drivers.append(f"Vlevel_{name} level_{name} 0 dc 0")
        drivers.append(f"Xdrive_{name} 0 vdd level_{name} {name} {DRIVER}")
        drivers.append(f"Cw_{name} {name} 0 {{cwire}}")
    drivers = "\n".join(drivers)
    return f"""{include}
{load_includes(corner)}
.option method=trap

* supplies
Vdd vdd 0 dc {vdd}
Vring vdd vdd_ring dc 0

* code drivers (a kit inverter each, so a level of 0 V asserts the bit)
{drivers}

* reference through a real source impedance
Vref ref_source 0 pulse(0 {vdd} 1 20p 20p 1 2)
Rref ref_source ref_in {{1k*rscale}}

Xbias vdd 0 iref iconv ibias
Xdac vdd 0 iref r0 r1 {dac} itune idac
Xring vdd_ring 0 p1 p2 p3 {band} itune g0 g1 g2 vdc ring
Xrefbuf vdd 0 ref_in ref refbuf
Xpulse vdd 0 ref en s0 s1 s2 samp g0 g1 g2 injpulse

* samplers as the core wires them; the spare one is held in reset (clock high)
XsampA vdd 0 samp p3 p1 bb sampler
XsampB vdd 0 samp p2 p1 rot sampler
XsampD vdd 0 vdd p3 p2 spare sampler

* converter, its outputs loaded as the core's clock tree, and one divider cell on its tap
Xs2d vdd 0 p1 p2 p3 vdc iconv outp outn div_in s2d
Cload_outp outp 0 {{20f*cscale}}
Cload_outn outn 0 {{20f*cscale}}
{divider_clock_load(corner)}
"""


def level_lines(values):
    """alter lines that set each code driver's input; a driver inverts, so bit 1 takes 0 V."""
    return [f"alter vlevel_{name} dc={0.0 if bit else value}" for name, bit, value in values]


def code_levels(corner, band, dac, strength=0, enable=0, range_code=2):
    vdd = corner.vdd
    values = [(f"b{i}", b, vdd) for i, b in enumerate(bits(band, 4))]
    values += [(f"r{i}", b, vdd) for i, b in enumerate(bits(range_code, 2))]
    values += [(f"d{i}", b, vdd) for i, b in enumerate(bits(dac, 7))]
    values += [(f"s{i}", b, vdd) for i, b in enumerate(bits(strength, 3))]
    values.append(("en", enable, vdd))
    return level_lines(values)


# tuning

def free_frequency(t, p1, p3, settle):
    """Mean frequency of the lower p1-p3 crossings after settle; two whole periods at least."""
    kept = t >= settle
    edges = measure.difference_crossings(t[kept], p1[kept], p3[kept], "rise")
    if edges.size < 3:
        raise SimulationError(f"the ring gave {edges.size} crossings after {settle * 1e9:.2f} ns, too few for a frequency")
    return 1.0 / float(np.mean(np.diff(edges)))


def tuning_session(corner, include, name, points, guess):
    """Free-running frequency and ring power at each (range, band, code), all in one session."""
    blocks, ends, files = [], [], {}
    for index, (range_code, band, code) in enumerate(points):
        # the slowest the ring may run sets the length, the fastest the step
        slow, fast = guess(range_code, band, code)
        period = 1.0 / slow
        stop = (TUNING_SETTLE_PERIODS + TUNING_PERIODS + 0.6) * period
        step = 1.0 / fast / STEPS_PER_PERIOD
        wave = f"{name}_{index}.txt"
        files[range_code, band, code] = (wave, TUNING_SETTLE_PERIODS * period)
        ends.append((wave, stop))
        blocks.append(code_levels(corner, band, code, range_code=range_code)
                      + [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {wave} v(p1) v(p3) i(vring)"])
    # Only p2 is held for the operating point. With all three nodes held against each other, Newton failed at some
    # of the top codes at ff, each of them in a deck of its own too, and at ss the ring started late enough that a
    # window kept only two periods.
    kick = f".ic v(p2)={corner.vdd}\n"

    def session(tag, chosen):
        body = bench_body(corner, include) + kick + control(*[line for k in chosen for line in blocks[k]])
        run(corner, tag, deck(corner, "ring tuning over ranges, bands and DAC codes", body))

    try:
        session(name, range(len(blocks)))
    except SimulationError as failed:
        # ngspice starts each operating point from the solution of the run before it, and at ff a point whose
        # operating point is found on its own failed after another one. A point that the session left unwritten or
        # short is run again alone and must pass there.
        again = [k for k, (wave, stop) in enumerate(ends) if not wave_reaches(corner.dir / wave, stop)]
        if not again:
            raise
        print(f"# {name}: {failed}; points {again} run again alone", flush=True)
        for k in again:
            session(f"{name}_{k}_alone", [k])
    frequency, power = {}, {}
    for point, (wave_name, settle) in files.items():
        wave = read_wrdata(corner.dir / wave_name)
        frequency[point] = free_frequency(wave["time"], wave["v(p1)"], wave["v(p3)"], settle)
        kept = wave["time"] >= settle
        power[point] = corner.vdd * float(np.mean(wave["i(vring)"][kept])) * 1e3
    return frequency, power


def wave_reaches(path, stop):
    """Whether a tuning run's waveform file is there and runs to within a step of its stop time."""
    try:
        wave = read_wrdata(path)
    except SimulationError:
        return False
    return wave["time"].size > 1 and wave["time"][-1] >= stop * (1 - 1e-3)


def pick_range(middle):
    """The range whose middle band at the middle code runs nearest the target, in ratio."""
    if sorted(middle) != list(range(RANGES)):
        raise SimulationError(f"range search has ranges {sorted(middle)}, not 0..{RANGES - 1}")
    values = np.array([middle[r] for r in range(RANGES)], dtype=float)
    if not np.all(np.isfinite(values) & (values > 0)):
        raise SimulationError("a range gave no frequency at the middle band")
    return int(np.argmin(np.abs(np.log(values / TARGET_HZ))))


# The DAC's switched sources: three binary bits and 15 thermometer elements of 8 LSB
DAC_SOURCES = [f"Nsrc{i}" for i in range(3)] + [f"Nsrc_e{k}" for k in range(1, 16)]


def source_on(code):
    """Which of DAC_SOURCES a code steers to itune."""
    return [(code >> i) & 1 for i in range(3)] + [int((code >> 3) >= k) for k in range(1, 16)]


def sensed_idac(subckt_text, name):
    """idac renamed, with a 0 V source in the drain of every switched source so that its current can be read."""
    out = []
    for line in subckt_text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            line = " ".join([words[0], name, *words[2:]])
        elif words and words[0] in DAC_SOURCES:
            out.append(f"Vsense_{words[0]} {words[1]}_sensed {words[1]} dc 0")
            line = " ".join([words[0], f"{words[1]}_sensed", *words[2:]])
        out.append(line)
    text = "\n".join(out) + "\n"
    missing = [source for source in DAC_SOURCES if f"Vsense_{source} " not in text]
    if missing:
        raise SimulationError(f"idac has no source {missing[0]}")
    return text


def dac_copies(netlist_text, seeds):
    """Sensed copies of idac: idac_nominal, then idac_seedN with a fixed-seed threshold shift on every device."""
    found = re.search(r"(?ims)^\.subckt\s+idac\s.*?^\.ends\b[^\n]*", netlist_text)
    if not found:
        raise SimulationError("the netlist has no subcircuit idac")
    copies = [sensed_idac(found.group(0), "idac_nominal")]
    for seed in seeds:
        copies.append(sensed_idac(apply_mismatch(found.group(0), seed, resistors=()), f"idac_seed{seed}"))
    return "\n".join(copies)


def dac_sweeps(corner, include, range_code, seeds):
    """itune at every code for the nominal DAC and for each mismatch seed, from one operating point.

    Each copy sits at code 127 with its own bias and its own copy of the ring's bias diode as its load, and the
    current of every switched source is read. A code's itune is the full-scale current less the sources that it
    steers away. A .dc over the codes took 600 Newton iterations a code, and a transient count of the codes
    stopped at code 16.
    """
    vdd = corner.vdd
    (corner.dir / "dac_copies.spice").write_text(dac_copies(Path(corner.netlist).read_text(), seeds))
    drivers = []
    for i in range(7):
        drivers.append(f"Vlevel_d{i} level_d{i} 0 dc 0")
        drivers.append(f"Xdrive_d{i} 0 vdd level_d{i} d{i} {DRIVER}")
        drivers.append(f"Cw_d{i} d{i} 0 {{cwire}}")
    for i, bit in enumerate(bits(range_code, 2)):
        drivers.append(f"Vlevel_r{i} level_r{i} 0 dc {0.0 if bit else vdd}")
        drivers.append(f"Xdrive_r{i} 0 vdd level_r{i} r{i} {DRIVER}")
        drivers.append(f"Cw_r{i} r{i} 0 {{cwire}}")
    dac = " ".join(f"d{i}" for i in range(7))
    names = ["nominal"] + [f"seed{seed}" for seed in seeds]
    blocks = []
    for name in names:
        blocks.append(f"""Xbias_{name} vdd 0 iref_{name} iconv_{name} ibias
Nload_conv_{name} iconv_{name} iconv_{name} vdd vdd pmos_lvt l=40n nfin=12
Xdac_{name} vdd 0 iref_{name} r0 r1 {dac} itune_{name} idac_{name}
Vtotal_{name} itune_{name} load_{name} dc 0
{ring_bias_load(corner, f"load_{name}", f"load_{name}")}""")
    body = f"""{include}
.include {corner.dir / "dac_copies.spice"}

Vdd vdd 0 dc {vdd}
{chr(10).join(drivers)}

{chr(10).join(blocks)}
"""
    lines = ["op"]
    for name in names:
        lines.append(f"print i(vtotal_{name})")
        lines += [f"print i(v.xdac_{name}.vsense_{source.lower()})" for source in DAC_SOURCES]
    log = run(corner, "dac_sources", deck(corner, "DAC sources, nominal and under mismatch", body + control(*lines)))
    currents = {}
    for name in names:
        total = read_printed(log, f"i(vtotal_{name})")
        sources = [read_printed(log, f"i(v.xdac_{name}.vsense_{source.lower()})") for source in DAC_SOURCES]
        currents[name] = code_currents(total, sources)
    return currents


def read_printed(log, name):
    """A value that ngspice printed as 'name = number'."""
    hit = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    if not hit:
        raise SimulationError(f"the log holds no value for {name}")
    try:
        value = float(hit.group(1))
    except ValueError:
        raise SimulationError(f"garbled value for {name}: {hit.group(1)}")
    if not np.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    return value


def code_currents(full_scale, sources):
    """itune at each of the 128 codes from itune at code 127 and the current of each switched source there."""
    sources = np.asarray(sources, dtype=float)
    if sources.shape != (len(DAC_SOURCES),) or not np.all(np.isfinite(sources)) or not np.isfinite(full_scale):
        raise SimulationError(f"{sources.size} source currents for {len(DAC_SOURCES)} sources, or a gap")
    on = np.array([source_on(code) for code in range(CODES)])
    return full_scale - (1 - on) @ sources


RING_BIAS_NETS = ("itune", "vbd", "vbn", "vbp", "vbpf")


def ring_bias_load(corner, suffix, node):
    """The ring's own starving bias (every device of subcircuit ring on its bias nets alone) as a bench load on
    node, its inner nets named with suffix. The DAC then sees the voltage that the ring holds itune at."""
    inside, lines = False, []
    for line in Path(corner.netlist).read_text().splitlines():
        words = line.split("$", 1)[0].split()
        if words[:2] == [".subckt", "ring"]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            break
        if not inside or not words or words[0][0].upper() not in "NRC":
            continue
        count = 4 if words[0][0].upper() == "N" else 2
        terminals = words[1:count + 1]
        if set(terminals) <= set(RING_BIAS_NETS) | {"vdd", "vss"} and set(terminals) & set(RING_BIAS_NETS):
            renamed = [{"vdd": "vdd", "vss": "0", "itune": node}.get(net, f"{net}_{suffix}") for net in terminals]
            lines.append(" ".join([f"{words[0]}_{suffix}", *renamed, *words[count + 1:]]))
    if not any(line.split()[0].lower() == f"nbias_{suffix}".lower() for line in lines):
        raise SimulationError("the ring has no device Nbias to load the DAC with")
    return "\n".join(lines)


def tuning_figures(frequency, current):
    """Range, overlap, span, LSB and monotonicity from the tuning grid and the DAC currents.

    A band whose middle code was not run (NaN there) gets a straight line through its two ends.
    """
    frequency = np.asarray(frequency, dtype=float)
    ends = frequency[:, [0, -1]]
    if not (np.all(np.isfinite(ends)) and np.all(np.isfinite(current))):
        raise SimulationError("a band or DAC code gave no frequency or current (a ring that did not oscillate)")
    codes = np.array(TUNING_CODES)
    curve = np.zeros((BANDS, CODES))
    fits = []
    for band in range(BANDS):
        # the ring's gain df/dI: a quadratic in the DAC current through the tuned codes
        tuned = np.isfinite(frequency[band])
        fit = np.polyfit(current[codes[tuned]], frequency[band, tuned], tuned.sum() - 1)
        fits.append(fit)
        curve[band] = np.polyval(fit, current)
    bottom, top = frequency[:, 0], frequency[:, -1]
    steps = np.log(bottom[:-1] / bottom[1:])
    steps = np.append(steps, steps[-1])
    span = np.log(top / bottom)
    overlap = [(top[b + 1] - bottom[b]) / min(top[b] - bottom[b], top[b + 1] - bottom[b + 1])
               for b in range(BANDS - 1)]
    lsb = (top - bottom) / (CODES - 1)
    dnl = np.diff(curve, axis=1) / lsb[:, None]
    return {
        "fmin_ghz": bottom[-1] / 1e9,
        "fmax_ghz": top[0] / 1e9,
        "overlap_min_pct": 100 * min(overlap),
        "dac_span_bands": float(np.min(span / steps)),
        "dac_dnl_min_lsb": float(dnl.min()),
        "lsb_pct": 100 * lsb / np.sqrt(top * bottom),
        "step_pct": 100 * (np.exp(steps) - 1),
        "curve": curve,
        "fits": fits,
    }


def worst_step(fit, currents):
    """Most negative code step of the ring frequency, in the mean LSB of its own curve, over every current sweep.

    fit is the band's quadratic of frequency in itune; currents holds one 128-code sweep a seed.
    """
    if len(currents) == 0:
        raise SimulationError("no DAC sweep to take the worst step from")
    worst = np.inf
    for current in currents:
        current = np.asarray(current, dtype=float)
        if current.shape != (CODES,) or not np.all(np.isfinite(current)):
            raise SimulationError(f"a DAC sweep of {current.shape} points, or one with gaps, for {CODES} codes")
        curve = np.polyval(fit, current)
        lsb = (curve[-1] - curve[0]) / (CODES - 1)
        worst = min(worst, float(np.min(np.diff(curve)) / lsb))
    return worst


def grid_table(grid, range_code):
    """Band by tuning code, NaN where a point was not run."""
    return np.array([[grid.get((range_code, band, code), np.nan) for code in TUNING_CODES] for band in range(BANDS)])


def middle_bands(bottom, top, current, targets, margin=MIDDLE_MARGIN):
    """The bands whose middle code a setting for one of targets may use.

    A band's code for a target is estimated on a straight line between its ends. Every band that reaches a target
    and whose estimate lies within margin codes of the best one's distance from the middle is kept. For a target
    that no band reaches, the band with the nearest end in ratio is kept.
    """
    bottom, top = np.asarray(bottom, dtype=float), np.asarray(top, dtype=float)
    current = np.asarray(current, dtype=float)
    if bottom.shape != (BANDS,) or top.shape != (BANDS,) or not np.all(np.isfinite(bottom) & np.isfinite(top)):
        raise SimulationError("the ends of the tuning grid have gaps")
    bands = set()
    for target in targets:
        reached = np.flatnonzero((bottom <= target) & (target <= top))
        if reached.size == 0:
            distance = np.minimum(np.abs(np.log(bottom / target)), np.abs(np.log(top / target)))
            bands.add(int(np.argmin(distance)))
            continue
        share = (target - bottom[reached]) / (top[reached] - bottom[reached])
        wanted = current[0] + share * (current[-1] - current[0])
        codes = np.array([np.argmin(np.abs(current - level)) for level in wanted])
        off = np.abs(codes - CODES // 2)
        bands.update(int(band) for band in reached[off <= off.min() + margin])
    return sorted(bands)


def setting_band(curve, target):
    """The band that setting_for, or nearest_setting where no band reaches, gives for target."""
    try:
        return setting_for(curve, target)[0]
    except SimulationError:
        return nearest_setting(curve, target)[0]


def write_table(path, corner, range_code, frequency, figures):
    """The whole tuning table of one corner as a markdown record."""
    name = corner.name or corner.process
    lines = [f"Generated by `make ring-table CORNER={name}` (tools/ilcm/bench_ring.py): the ring's free-running "
             f"frequency at every band and tuning code of range {range_code}, schematic, corner {name} "
             f"({corner.vdd} V, {corner.temp:g} C).",
             "",
             "| band | " + " | ".join(f"code {code} (GHz)" for code in TUNING_CODES)
             + " | LSB (%) | step to the next band (%) |",
             "|---" * (len(TUNING_CODES) + 3) + "|"]
    for band in range(BANDS):
        step = f"{figures['step_pct'][band]:.2f}" if band < BANDS - 1 else ""
        lines.append(f"| {band} | " + " | ".join(f"{value / 1e9:.4f}" for value in frequency[band])
                     + f" | {figures['lsb_pct'][band]:.3f} | {step} |")
    lines += ["",
              "| figure | value |",
              "|---|---|",
              f"| overlap_min_pct | {figures['overlap_min_pct']:.6g} |",
              f"| dac_span_bands | {figures['dac_span_bands']:.6g} |",
              f"| dac_dnl_nominal_lsb | {figures['dac_dnl_min_lsb']:.6g} |"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def setting_for(curve, target):
    """The band that reaches target nearest its middle code, and the code there."""
    best = None
    for band in range(BANDS):
        if curve[band, 0] <= target <= curve[band, -1]:
            code = int(np.argmin(np.abs(curve[band] - target)))
            if best is None or abs(code - CODES // 2) < abs(best[1] - CODES // 2):
                best = (band, code)
    if best is None:
        raise SimulationError(f"no band reaches {target / 1e9:.2f} GHz")
    return best


def nearest_setting(curve, target):
    """Band and code whose frequency lies nearest target in ratio, for a corner where no band reaches it."""
    if not np.all(np.isfinite(curve) & (curve > 0)):
        raise SimulationError("the tuning curve has gaps")
    distance = np.abs(np.log(curve / target))
    band, code = np.unravel_index(int(np.argmin(distance)), curve.shape)
    return int(band), int(code)


# phase transfer

def lower_crossings(wave):
    return measure.difference_crossings(wave["time"], wave["v(p1)"], wave["v(p3)"], "rise")


def pulse_centre(wave, vdd):
    gate = wave["v(g_all)"]
    rise = measure.crossings(wave["time"], gate, vdd / 2, "rise")
    fall = measure.crossings(wave["time"], gate, vdd / 2, "fall")
    if rise.size != 1 or fall.size != 1:
        raise SimulationError(f"expected one injection pulse, saw {rise.size} rising and {fall.size} falling edges")
    return 0.5 * (rise[0] + fall[0]), fall[0] - rise[0]


def pulse_error(crossings, centre, intended):
    """The error e = crossing - pulse centre, at the free crossing nearest the intended error.

    A pulse half a period from the crossing lies as near the next one, and the nearest crossing alone read the
    last point of the transfer as half a period early.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size == 0 or not np.all(np.isfinite(crossings)):
        raise SimulationError("no free-running crossings to take the pulse error from")
    return float(crossings[np.argmin(np.abs(crossings - centre - intended))] - centre)


def ptc_null(errors, moves):
    """The error at which the phase transfer gives no correction: the rising zero crossing nearest e = 0.

    A late ring (e > 0) is pulled forward (move > 0), so a stable null has the transfer rising through zero.
    """
    errors, moves = np.asarray(errors, dtype=float), np.asarray(moves, dtype=float)
    if errors.shape != moves.shape or errors.size < 2 or not np.all(np.isfinite(errors) & np.isfinite(moves)):
        raise SimulationError("the phase transfer has missing or unequal points")
    if np.any(np.diff(errors) <= 0):
        raise SimulationError("the phase transfer's errors do not rise")
    nulls = []
    for k in range(errors.size - 1):
        if moves[k] <= 0 < moves[k + 1] or moves[k] < 0 <= moves[k + 1]:
            nulls.append(errors[k] - moves[k] * (errors[k + 1] - errors[k]) / (moves[k + 1] - moves[k]))
    if not nulls:
        raise SimulationError("the phase transfer never rises through zero: no stable null")
    return min(nulls, key=abs)


def ptc_peaks(errors, moves, null):
    """Largest correction on the early side of the null (as a positive pull back) and on the late side."""
    errors, moves = np.asarray(errors, dtype=float), np.asarray(moves, dtype=float)
    early, late = moves[errors < null], moves[errors > null]
    if early.size == 0 or late.size == 0:
        raise SimulationError("the phase transfer has no point on one side of its null")
    return float(max(0.0, -early.min())), float(max(0.0, late.max()))


def ptc_slopes(errors, moves, null_index):
    """Slopes of the segments on either side of the point at index null_index (the pulse on the crossing)."""
    early = (moves[null_index] - moves[null_index - 1]) / (errors[null_index] - errors[null_index - 1])
    late = (moves[null_index + 1] - moves[null_index]) / (errors[null_index + 1] - errors[null_index])
    return early, late


def ptc_session(corner, include, setting, runs, stop, probes="", tag=None):
    """Transients that differ only in the reference edge time and strength. runs: (name, strength, edge)."""
    vdd = corner.vdd
    range_code, band, code = setting
    lines = code_levels(corner, band, code, strength=7, enable=1, range_code=range_code)
    step = 1.0 / TARGET_HZ / STEPS_PER_PERIOD
    for name, strength, edge in runs:
        lines += [line for line in code_levels(corner, band, code, strength=strength, enable=1)
                  if line.split()[1].startswith("vlevel_s")]
        lines += [f"alter @vref[pulse] = [ 0 {vdd} {edge:.6g} 20p 20p 1 2 ]",
                  f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                  f"wrdata {name}.txt v(p1) v(p3) v(g_all) {probes}".rstrip()]
    kick = f".ic v(p1)=0 v(p2)={vdd} v(p3)=0\n"
    # the three segment gates OR-ed only for reading the pulse; the B-source loads nothing
    probe = "Bg_all g_all 0 v = max(max(v(g0), v(g1)), v(g2))\n"
    body = bench_body(corner, include) + probe + kick + control(*lines)
    run(corner, tag or runs[0][0].split("_")[0], deck(corner, "phase transfer of one injection", body))
    return {name: read_wrdata(corner.dir / f"{name}.txt") for name, _, _ in runs}


def free_timing(corner, include, setting, prefix=""):
    """Free-running crossings at a setting, the ring period, and the delay from the reference edge to the pulse."""
    stop = PTC_PULSE_AT + PTC_AFTER
    late = stop + 1e-9
    first = ptc_session(corner, include, setting, [(f"{prefix}free_none", 7, late),
                                                   (f"{prefix}free_probe", 7, PTC_PULSE_AT)], stop,
                        tag=f"{prefix}free")
    free = lower_crossings(first[f"{prefix}free_none"])
    centre, width = pulse_centre(first[f"{prefix}free_probe"], corner.vdd)
    return {"free": free, "width": width, "delay": centre - PTC_PULSE_AT,
            "period": float(np.mean(np.diff(free[free > PTC_PULSE_AT - 4e-10][:4]))),
            "anchor": free[np.searchsorted(free, PTC_PULSE_AT)]}


def phase_transfer(corner, include, setting, strengths=STRENGTHS, timing=None, prefix=""):
    """PTC(e) in seconds for each strength: how far one pulse at error e moves the ring forward."""
    stop = PTC_PULSE_AT + PTC_AFTER
    timing = timing or free_timing(corner, include, setting, prefix)
    free, width, delay = timing["free"], timing["width"], timing["delay"]
    period, anchor = timing["period"], timing["anchor"]

    runs = []
    for strength in strengths:
        for k, phase in enumerate(PHASES):
            # e = crossing - pulse centre, so the pulse goes at the crossing minus e
            edge = anchor - phase * period - delay
            runs.append((f"{prefix}ptc_s{strength}_p{k}", strength, edge))
    waves = ptc_session(corner, include, setting, runs, stop, tag=f"{prefix}ptc")

    read = free[free > stop - PTC_READ * period - 1e-12][-PTC_READ:]
    ptc = {}
    for strength in strengths:
        errors, moves = [], []
        for k, phase in enumerate(PHASES):
            wave = waves[f"{prefix}ptc_s{strength}_p{k}"]
            centre_k, _ = pulse_centre(wave, corner.vdd)
            errors.append(pulse_error(free, centre_k, phase * period))
            shifted = lower_crossings(wave)
            shift = np.mean([shifted[np.argmin(np.abs(shifted - t))] - t for t in read])
            # a shift past half a period is the neighbouring edge
            shift = (shift + period / 2) % period - period / 2
            moves.append(-shift)
        ptc[strength] = (np.array(errors), np.array(moves))
    return ptc, period, width


# detector zero

def decision_bit(level, latch_peak, vdd):
    """Sampler A's bb as 0 (early) or 1 (late), once its latch has regenerated.

    latch_peak is the higher of the latch nodes op and on after the reference edge. A latch that never reached
    two thirds of the supply made no decision, and bb then still holds the operating point's state.
    """
    level, latch_peak = float(level), float(latch_peak)
    if not (np.isfinite(level) and np.isfinite(latch_peak)):
        raise SimulationError("sampler A's bb or latch is not a number")
    if latch_peak < 2 * vdd / 3:
        raise SimulationError(f"sampler A did not decide: its latch peaked at {latch_peak:.3f} V")
    if level > 2 * vdd / 3:
        return 1
    if level < vdd / 3:
        return 0
    raise SimulationError(f"bb ends at {level:.3f} V, between the logic levels")


def zero_bracket(errors, decisions):
    """The largest error read early (bb = 0) and the smallest read late (bb = 1), as (low, high).

    Sorted by error, the decisions must be a run of 0 followed by a run of 1; anything else is no single zero.
    """
    errors, decisions = np.asarray(errors, dtype=float), np.asarray(decisions)
    if errors.shape != decisions.shape or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise SimulationError("the zero search has missing or unequal points")
    if not np.all(np.isin(decisions, (0, 1))):
        raise SimulationError("a decision of the zero search is neither 0 nor 1")
    order = np.argsort(errors, kind="stable")
    errors, decisions = errors[order], decisions[order]
    if decisions[0] != 0 or decisions[-1] != 1:
        raise SimulationError(f"bb reads {decisions[0]} at e = {errors[0] * 1e12:.2f} ps and {decisions[-1]} at "
                              f"e = {errors[-1] * 1e12:.2f} ps, so there is no zero between them")
    flips = int(np.count_nonzero(np.diff(decisions)))
    if flips != 1:
        marks = ", ".join(f"{e * 1e12:.2f}:{d}" for e, d in zip(errors, decisions))
        raise SimulationError(f"bb flips {flips} times over the zero search, not once (e in ps: bb {marks})")
    k = int(np.flatnonzero(np.diff(decisions))[0])
    return float(errors[k]), float(errors[k + 1])


def zero_search(decide, low, high, resolution, rounds):
    """The error at which bb flips from 0 to 1, as the middle of a bracket no wider than resolution.

    decide(e) runs one pulse aimed at error e and returns the error it landed at and bb. The two ends run first,
    then one pulse a round halves the bracket. Each aim is moved by the mean landing offset so far, so that a
    pulse which lands a little off still falls inside the bracket. Returns the zero and the number of runs.
    """
    if not high > low:
        raise SimulationError("the zero search needs its low end below its high end")
    errors, decisions, misses = [], [], []

    def one(wanted):
        aimed = wanted - (float(np.mean(misses)) if misses else 0.0)
        landed, bit = decide(aimed)
        errors.append(float(landed))
        decisions.append(bit)
        misses.append(float(landed) - aimed)

    one(low)
    one(high)
    for _ in range(rounds):
        below, above = zero_bracket(errors, decisions)
        if above - below <= resolution:
            return 0.5 * (below + above), len(errors)
        one(0.5 * (below + above))
    below, above = zero_bracket(errors, decisions)
    if above - below <= resolution:
        return 0.5 * (below + above), len(errors)
    raise SimulationError(f"the zero search ended after {rounds} rounds with a bracket of "
                          f"{(above - below) * 1e12:.3f} ps, wider than {resolution * 1e12:.2f} ps")


def detector_zero(corner, include, setting, timing, null, tag):
    """Zero of sampler A on the ring bench's deck with the pulse present, searched from null - T/8 to null + T/8."""
    free, delay, period, anchor = timing["free"], timing["delay"], timing["period"], timing["anchor"]
    strength = max(STRENGTHS)
    count = [0]

    def decide(error):
        count[0] += 1
        name = f"zero{tag}_{count[0]}"
        edge = anchor - error - delay
        wave = ptc_session(corner, include, setting, [(name, strength, edge)], anchor + ZERO_AFTER,
                           probes=DECISION_PROBES, tag=name)[name]
        centre, _ = pulse_centre(wave, corner.vdd)
        kept = wave["time"] > edge
        latch = np.maximum(wave["v(xsampa.op)"][kept], wave["v(xsampa.on)"][kept])
        if latch.size == 0:
            raise SimulationError(f"{name}: the run ends before the reference edge")
        bit = decision_bit(wave["v(bb)"][-1], latch.max(), corner.vdd)
        landed = pulse_error(free, centre, error)
        print(f"# zero search {tag}: e = {landed * 1e12:.3f} ps, bb = {bit}", flush=True)
        return landed, bit

    low, high = null - ZERO_SPAN * period, null + ZERO_SPAN * period
    return zero_search(decide, low, high, ZERO_RESOLUTION, ZERO_ROUNDS)


def detector_at(corner, include, setting, hz):
    """Timing, null at the strongest setting and zero at a setting chosen for the frequency hz."""
    tag = f"{round(hz / 1e9)}g"
    try:
        timing = free_timing(corner, include, setting, prefix=f"det{tag}_")
        strongest = max(STRENGTHS)
        transfer, _, _ = phase_transfer(corner, include, setting, strengths=(strongest,), timing=timing,
                                        prefix=f"det{tag}_")
        null = ptc_null(*transfer[strongest])
        zero, runs = detector_zero(corner, include, setting, timing, null, tag)
    except SimulationError as missed:
        raise SimulationError(f"detector at {hz / 1e9:.1f} GHz: {missed}")
    return setting, timing, null, zero, runs


def band_for(bottoms, tops, target):
    """The band whose DAC span holds target nearest its middle in log frequency, and the code there by linear
    interpolation between the span's ends; None where no band holds it."""
    best = None
    for band, (low, high) in enumerate(zip(bottoms, tops)):
        if not (np.isfinite(low) and np.isfinite(high) and high > low):
            raise SimulationError(f"band {band} does not speed up over the DAC ({low:.4g} to {high:.4g} Hz)")
        if low <= target <= high:
            share = np.log(target / low) / np.log(high / low)
            if best is None or abs(share - 0.5) < abs(best[2] - 0.5):
                best = (band, int(round(share * (CODES - 1))), share)
    return None if best is None else best[:2]


def setting_near(corner, include, range_code, targets, estimate=None, name="near"):
    """(range, band, code) on this deck for each target: every band at the DAC's ends at range_code, the band that
    holds the target nearest its middle, then one secant step on the code. A target that no band at range_code
    holds is looked for at the neighbouring ranges, and failing those at the nearest band end. estimate(range,
    band) gives a rough frequency that sets each run's length and step."""
    def guess(rng, band, _code):
        if estimate is None:
            return 2.5e9, 12.0e9
        rough = estimate(rng, band)
        return rough / 1.6, rough * 1.5

    grids = {}

    def ends_at(rng):
        if rng not in grids:
            points = [(rng, band, code) for band in range(BANDS) for code in (0, CODES - 1)]
            grids[rng], _ = tuning_session(corner, include, f"{name}_r{rng}", points, guess)
        grid = grids[rng]
        return ([grid[rng, band, 0] for band in range(BANDS)], [grid[rng, band, CODES - 1] for band in range(BANDS)])

    first = {}
    for target in targets:
        for rng in (range_code, range_code - 1, range_code + 1):
            if rng not in range(RANGES):
                continue
            found = band_for(*ends_at(rng), target)
            if found:
                first[target] = (rng, *found)
                break
        else:
            distance = {(rng, band, code): abs(np.log(hz / target)) for rng, grid in grids.items()
                        for (_, band, code), hz in grid.items()}
            first[target] = min(distance, key=distance.get)
            print(f"# no band reaches {target / 1e9:.2f} GHz; the nearest band end is used", flush=True)

    measured, _ = tuning_session(corner, include, f"{name}_code", sorted(set(first.values())), guess)
    settings = {}
    for target, (rng, band, code) in first.items():
        if code in (0, CODES - 1):
            settings[target] = (rng, band, code)
            continue
        hz = measured[rng, band, code]
        low, high = grids[rng][rng, band, 0], grids[rng][rng, band, CODES - 1]
        # secant on the nearer span end
        end, end_hz = (0, low) if target < hz else (CODES - 1, high)
        step = (np.log(hz) - np.log(end_hz)) / (code - end) if code != end else 0.0
        if step > 0:
            code = int(round(code + (np.log(target) - np.log(hz)) / step))
        settings[target] = (rng, band, int(min(max(code, 0), CODES - 1)))
    return settings


# settling of the starver bias

def settle_codes(code):
    """The DAC codes of the settling run: the 6 GHz code, then each of SETTLE_STEPS in turn."""
    codes = [code]
    for step in SETTLE_STEPS:
        codes.append(int(np.clip(codes[-1] + step, 0, CODES - 1)))
    if any(before == after for before, after in zip(codes, codes[1:])):
        raise SimulationError(f"the settling steps from code {code} do not move the DAC: {codes}")
    return codes


def settle_segments(frequencies, periods):
    """Start and stop of each segment of a settling run, each a number of periods of its own code."""
    if len(frequencies) != len(periods):
        raise SimulationError(f"{len(frequencies)} frequencies for {len(periods)} segments")
    segments, start = [], 0.0
    for frequency, count in zip(frequencies, periods):
        if not (np.isfinite(frequency) and frequency > 0):
            raise SimulationError(f"no ring frequency to size a settling segment from: {frequency}")
        segments.append((start, start + count / frequency))
        start = segments[-1][1]
    return segments


def code_pwl(codes, starts, bit, vdd):
    """A level source's pwl that takes DAC bit bit through each code from its start; a driver inverts."""
    levels = [0.0 if (code >> bit) & 1 else vdd for code in codes]
    points = [f"0 {levels[0]}"]
    for start, before, after in zip(starts[1:], levels, levels[1:]):
        points += [f"{start:.6e} {before}", f"{start + SETTLE_EDGE:.6e} {after}"]
    return f"pwl({' '.join(points)})"


def settle_verdict(settle, drift, length):
    """The settling time and 1, or the window's length and 0 when the ring has not settled inside it.

    The ring has not settled when it still leaves the tolerance at the window's end, or when its tail would move by
    the tolerance within SETTLE_HORIZON. The length is then a lower bound of the settling time.
    """
    if settle >= length or abs(drift) * SETTLE_HORIZON >= SETTLE_TOLERANCE:
        return length, 0
    return settle, 1


def settle_figures(name, wave, start, stop):
    """Settling time, flag, final frequency and tail drift of the ring between start and stop."""
    kept = (wave["time"] >= start) & (wave["time"] <= stop)
    try:
        times, frequency = measure.averaged_frequency(wave["time"][kept], wave["v(p1)"][kept], wave["v(p3)"][kept],
                                                      SETTLE_AVERAGE)
        period = 1.0 / float(np.median(frequency))
        settle, final, drift = measure.settling(times, frequency, start, SETTLE_TAIL_PERIODS * period,
                                                SETTLE_TOLERANCE)
    except measure.MeasurementError as short:
        # A ring that has barely started in its window has not settled in it.
        print(f"# settle {name}: {short}, so it has not settled", flush=True)
        return {"ns": (stop - start) * 1e9, "within": 0, "window_ns": (stop - start) * 1e9}
    figure, within = settle_verdict(settle, drift, stop - start)
    print(f"# settle {name}: {frequency[0] / 1e9:.5f} GHz at first, {final / 1e9:.5f} GHz at the end, inside "
          f"{100 * SETTLE_TOLERANCE:.2f}% of it after {settle * 1e9:.2f} ns, tail drift "
          f"{100 * drift * 100e-9:+.4f}% in 100 ns" + ("" if within else ", not settled"), flush=True)
    return {"ns": figure * 1e9, "within": within, "ghz": final / 1e9, "drift_pct_per_100ns": 100 * drift * 100e-9,
            "window_ns": (stop - start) * 1e9}


def initial_solution(log):
    """Node voltages from the 'Initial Transient Solution' table that ngspice prints in batch mode."""
    at = log.find("Initial Transient Solution")
    if at < 0:
        raise SimulationError("the log holds no initial transient solution")
    lines = log[at:].splitlines()
    rule = next((k + 1 for k, line in enumerate(lines) if line.split()[:2] == ["Node", "Voltage"]), None)
    if rule is None:
        raise SimulationError("the initial transient solution has no table")
    levels = {}
    for line in lines[rule + 1:]:
        words = line.split()
        if not words or set(words[0]) == {"-"}:
            if levels:
                break
            continue
        if len(words) != 2:
            break
        try:
            levels[words[0].lower()] = float(words[1])
        except ValueError:
            raise SimulationError(f"garbled level in the initial solution: {line.strip()}")
    return levels


def upstream_levels(levels):
    """The supplies and the levels of the bias generator and the DAC (xbias.*, xdac.* and iref)."""
    kept = {net: value for net, value in levels.items()
            if net.startswith(("xbias.", "xdac.")) or net in ("iref", "vdd", "vdd_ring")}
    missing = {"xbias.gf", "iref", "vdd", "vdd_ring"} - set(kept)
    if missing:
        raise SimulationError(f"the initial solution has no level for {', '.join(sorted(missing))}")
    return kept


def settle_plan(corner, setting, curve):
    """Codes, segments and time step of the settling runs at a setting."""
    _, band, code = setting
    codes = settle_codes(code)
    periods = [SETTLE_OP_PERIODS] + [SETTLE_STEP_PERIODS] * len(SETTLE_STEPS)
    segments = settle_segments([curve[band, c] for c in codes], periods)
    step = 1.0 / (SETTLE_SPEED * max(curve[band, c] for c in codes)) / STEPS_PER_PERIOD
    return codes, segments, step


def settle_op_deck(corner, include, setting, curve, stop=None):
    """The run from the operating point through the DAC steps; stop cuts it short (no waveform then)."""
    range_code, band, code = setting
    vdd = corner.vdd
    codes, segments, step = settle_plan(corner, setting, curve)
    body = bench_body(corner, include)
    for bit in range(7):
        level = f"Vlevel_d{bit} level_d{bit} 0 dc 0"
        if level not in body:
            raise SimulationError(f"the ring bench has no level source for DAC bit {bit}")
        wave = code_pwl(codes, [start for start, _ in segments], bit, vdd)
        body = body.replace(level, f"Vlevel_d{bit} level_d{bit} 0 {wave}")
    lines = [line for line in code_levels(corner, band, code, range_code=range_code) if "vlevel_d" not in line]
    lines += ["op", "print v(itune) v(xring.vbd) v(xring.vbn) v(xring.vbp) v(xring.vbpf)"]
    if stop is None:
        lines += [f"tran {step:.4g} {segments[-1][1]:.4g} 0 {step:.4g}", "wrdata settle_op.txt v(p1) v(p3)"]
    else:
        lines.append(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
    kick = f".ic v(p1)=0 v(p2)={vdd} v(p3)=0\n"
    return deck(corner, "ring frequency from its operating point and after DAC steps", body + kick + control(*lines))


def settle_op_run(corner, include, setting, curve):
    """Figures of the run from the operating point and of each DAC step after it."""
    codes, segments, _ = settle_plan(corner, setting, curve)
    run(corner, "settle_op", settle_op_deck(corner, include, setting, curve))
    wave = read_wrdata(corner.dir / "settle_op.txt")
    results = {"op": settle_figures("op", wave, *segments[0])}
    for (start, end), before, after in zip(segments[1:], codes, codes[1:]):
        results[f"step_{before}_{after}"] = settle_figures(f"step {before} to {after}", wave, start, end)
    return results


def settle_zero_run(corner, include, setting, curve):
    """Figures of the run from zero, and the log of the short run that gave its preset levels.

    The levels are the op run's own initial solution. A run of that deck cut to two steps prints the same table, so
    the two long runs can go side by side.
    """
    range_code, band, code = setting
    vdd = corner.vdd
    _, _, step = settle_plan(corner, setting, curve)
    log = run(corner, "settle_levels", settle_op_deck(corner, include, setting, curve, stop=2 * step))

    # From zero as the loop bench starts there: the supplies, the bias generator and the DAC at their operating
    # point, the ring, its starver bias and its loads at 0 V. With uic only nodes with a linear capacitor keep a
    # preset (the bias generator's filter node among them), because the devices' charges start from zero.
    preset = upstream_levels(initial_solution(log))
    stop_zero = SETTLE_ZERO_PERIODS / curve[band, code]
    lines = code_levels(corner, band, code, range_code=range_code)
    lines += [f"tran {step:.4g} {stop_zero:.4g} 0 {step:.4g} uic", "wrdata settle_zero.txt v(p1) v(p3)"]
    levels = " ".join(f"v({net})={value:.6g}" for net, value in sorted(preset.items()))
    kick = f".ic {levels} v(p1)=0 v(p2)={vdd} v(p3)=0\n"
    run(corner, "settle_zero", deck(corner, "ring frequency from zero", bench_body(corner, include) + kick
                                    + control(*lines)))
    wave = read_wrdata(corner.dir / "settle_zero.txt")
    return settle_figures("zero", wave, 0.0, stop_zero), log


def settle_runs(corner, include, setting, curve, pool):
    """Ring frequency from its operating point at the setting and after each DAC step, then from zero, as two
    tasks of pool. Returns a function that waits for both, prints the bias levels and gives {name: figures} for op,
    each step and zero."""
    from_zero = pool.submit(settle_zero_run, corner, include, setting, curve)
    from_op = pool.submit(settle_op_run, corner, include, setting, curve)

    def results():
        figures = from_op.result()
        figures["zero"], log = from_zero.result()
        # the starver gates' leakage across the low-pass resistors at the operating point
        print_figure("vbn_drop_uv", 1e6 * (read_printed(log, "v(xring.vbd)") - read_printed(log, "v(xring.vbn)")))
        print_figure("itune_below_vbd_mv", 1e3 * (read_printed(log, "v(xring.vbd)") - read_printed(log, "v(itune)")))
        print_figure("vbpf_drop_uv", 1e6 * (read_printed(log, "v(xring.vbpf)") - read_printed(log, "v(xring.vbp)")))
        return figures

    return results


def print_settling(results):
    """Each run's figures, then the worst step (settle_step_*) and the worst of all three (settle_ns).

    A settling figure whose flag (settle_*_within) is 0 is its window's length, a lower bound of the settling time.
    """
    steps = [figures for name, figures in results.items() if name.startswith("step_")]
    if not steps or "op" not in results or "zero" not in results:
        raise SimulationError(f"settling runs {sorted(results)} lack op, zero or a step")
    for name, figures in results.items():
        for key, value in figures.items():
            print_figure(f"settle_{name}_{key}", value)
    print_figure("settle_step_ns", max(figures["ns"] for figures in steps))
    print_figure("settle_step_within", min(figures["within"] for figures in steps))
    drifts = [figures["drift_pct_per_100ns"] for figures in steps if "drift_pct_per_100ns" in figures]
    if drifts:
        print_figure("settle_step_drift_pct_per_100ns", measure.worst(drifts, "abs"))
    every = [results["op"], results["zero"], *steps]
    print_figure("settle_ns", max(figures["ns"] for figures in every))
    print_figure("settle_within", min(figures["within"] for figures in every))
    print_figure("settle_runs", 2)


# the bench

def main():
    started = time.monotonic()
    corner = Corner()
    (corner.dir / "kit_cells.sp").write_text(kit_cells([DRIVER]))
    # Every operating point of these decks fails both gmin stepping schemes before source stepping finds it, so we
    # go to source stepping at once. It finds the same point (within 30 uV) in a fifth of the time.
    include = f".include {corner.dir / 'kit_cells.sp'}\n.option gminsteps=0"

    # Range search and the two ends, with room for every corner
    def guess(range_code, band, code):
        if band == MIDDLE_BAND:
            return 4.0e9 * 1.1 ** range_code, 7.0e9 * 1.2 ** range_code
        return (2.0e9, 5.0e9) if band == BANDS - 1 else (6.0e9, 15.0e9)

    ends = [(r, MIDDLE_BAND, MIDDLE_CODE) for r in range(RANGES)]
    ends += [(0, BANDS - 1, 0), (RANGES - 1, 0, CODES - 1)]
    frequency, _ = tuning_session(corner, include, "ends", ends, guess)
    chosen = pick_range({r: frequency[r, MIDDLE_BAND, MIDDLE_CODE] for r in range(RANGES)})
    slowest, fastest = frequency[0, BANDS - 1, 0], frequency[RANGES - 1, 0, CODES - 1]
    middle = frequency[chosen, MIDDLE_BAND, MIDDLE_CODE]

    # Band ratios from the two ends, each range's middle band as the anchor, and 30% either way
    upper = (fastest / frequency[RANGES - 1, MIDDLE_BAND, MIDDLE_CODE] / 1.05) ** (1 / MIDDLE_BAND)
    lower = (frequency[0, MIDDLE_BAND, MIDDLE_CODE] / slowest / 1.05) ** (1 / (BANDS - 1 - MIDDLE_BAND))

    def near(range_code, band, code):
        ratio = upper if band < MIDDLE_BAND else lower
        frequency = middle * ratio ** (MIDDLE_BAND - band) * (1 + 0.1 * (code - MIDDLE_CODE) / (CODES - 1))
        return frequency / 1.3, frequency * 1.15

    sweeps = dac_sweeps(corner, include, chosen, DAC_SEEDS)
    current = sweeps["nominal"]

    # every band at both ends of the DAC, then the middle code where a setting can fall (every code for the table)
    table = os.environ.get(TABLE_VARIABLE)
    codes = TUNING_CODES if table else (0, CODES - 1)
    grid_points = [(chosen, band, code) for band in range(BANDS) for code in codes]
    grid, power = tuning_session(corner, include, "tune", grid_points, near)
    if not table:
        bottom = np.array([grid[chosen, band, 0] for band in range(BANDS)])
        top = np.array([grid[chosen, band, CODES - 1] for band in range(BANDS)])
        bands = middle_bands(bottom, top, current, DETECTOR_HZ)
        # a setting that falls on a band still without its middle code gets a second session
        for session in ("tune_middle", "tune_middle2"):
            middles = [(chosen, band, MIDDLE_CODE) for band in bands if (chosen, band, MIDDLE_CODE) not in grid]
            if not middles:
                break
            more, more_power = tuning_session(corner, include, session, middles, near)
            grid.update(more)
            power.update(more_power)
            grid_points += middles
            curve = tuning_figures(grid_table(grid, chosen), current)["curve"]
            bands = sorted({setting_band(curve, hz) for hz in DETECTOR_HZ})
        if any((chosen, band, MIDDLE_CODE) not in grid for band in bands):
            raise SimulationError(f"the settings at bands {bands} still lack a middle code")
    frequency_grid = grid_table(grid, chosen)
    figures = tuning_figures(frequency_grid, current)
    if table:
        write_table(ROOT / table, corner, chosen, frequency_grid, figures)

    print_figure("fmin_ghz", min(slowest, np.nanmin(frequency_grid)) / 1e9)
    print_figure("fmax_ghz", max(fastest, np.nanmax(frequency_grid)) / 1e9)
    print_figure("ftop_ghz", max(fastest, np.nanmax(frequency_grid)) / 1e9)
    for name in ("overlap_min_pct", "dac_span_bands"):
        print_figure(name, figures[name])
    print_figure("dac_dnl_nominal_lsb", figures["dac_dnl_min_lsb"])
    for range_code in range(RANGES):
        print_figure(f"fmid_r{range_code}_ghz", frequency[range_code, MIDDLE_BAND, MIDDLE_CODE] / 1e9)
    print_figure("range_6g", chosen)
    for band in range(BANDS):
        print_figure(f"lsb_pct_b{band}", figures["lsb_pct"][band])
    for band in range(BANDS - 1):
        print_figure(f"band_step_pct_b{band}", figures["step_pct"][band])
    print_figure("lsb_pct_min", figures["lsb_pct"].min())
    print_figure("lsb_pct_max", figures["lsb_pct"].max())

    curve = figures["curve"]
    rows = [(chosen, band, code, curve[band, code] / 1e9) for band in range(BANDS) for code in range(CODES)]
    np.savetxt(corner.dir / "tuning.csv", rows, delimiter=",", header="range,band,dac,f_ghz", comments="",
               fmt=["%d", "%d", "%d", "%.5f"])
    try:
        band, code = setting_for(curve, TARGET_HZ)
        reached = 1
    except SimulationError as missed:
        # Only the range rows fail here. The rest of the bench runs at the nearest band.
        print(f"# {missed}; the phase transfer runs at the nearest band", flush=True)
        band, code = nearest_setting(curve, TARGET_HZ)
        reached = 0
    print_figure("reached_6g", reached)
    print_figure("band_6g", band)
    print_figure("dac_6g", code)
    print_figure("f_6g_ghz", curve[band, code] / 1e9)
    gain = (curve[band, min(code + 8, CODES - 1)] - curve[band, max(code - 8, 0)]) / (
        min(code + 8, CODES - 1) - max(code - 8, 0))
    print_figure("kdco_6g_mhz_per_code", gain / 1e6)
    print_figure("ring_power_6g_mw", float(np.interp(code, TUNING_CODES, [power[chosen, band, c] for c in TUNING_CODES])))
    print_figure("itune_code0_ua", current[0] * 1e6)
    print_figure("itune_code127_ua", current[-1] * 1e6)
    print_figure("tuning_runs", len(ends) + len(grid_points))

    # DAC steps under threshold mismatch, at the band used for 6 GHz
    seeds = [sweeps[f"seed{seed}"] for seed in DAC_SEEDS]
    print_figure("dac_seeds", len(seeds))
    print_figure("dac_dnl_min_lsb", worst_step(figures["fits"][band], seeds))

    # The two settling runs need only the setting, so they run beside the phase transfer and the zero search.
    with ThreadPoolExecutor(DETECTOR_WORKERS) as pool:
        settling = settle_runs(corner, include, (chosen, band, code), curve, pool)
        return transfer_and_zero(corner, include, started, chosen, band, code, pool, settling)


def transfer_and_zero(corner, include, started, chosen, band, code, pool, settling):
    """Phase transfer and detector zero at the 6 GHz setting, then the settling figures that ran beside them."""
    timing = free_timing(corner, include, (chosen, band, code))
    ptc, period, width = phase_transfer(corner, include, (chosen, band, code), timing=timing)
    print_figure("ptc_period_ps", period * 1e12)
    print_figure("pulse_width_ps", width * 1e12)
    centre = PHASES.index(0.0)
    for strength in STRENGTHS:
        errors, moves = ptc[strength]
        for k in range(len(PHASES)):
            print(f"# ptc s{strength} e = {errors[k] * 1e12:.2f} ps, move = {moves[k] * 1e12:.3f} ps", flush=True)
        early, late = ptc_slopes(errors, moves, centre)
        print_figure(f"ptc_slope_early_s{strength}", early)
        print_figure(f"ptc_slope_late_s{strength}", late)
        # The sampler clock and the pulse's own feedthrough move the ring by a few ps wherever the pulse falls,
        # so a weak setting may correct too little to cross zero. Only the strongest setting must have a null.
        try:
            null = ptc_null(errors, moves)
        except SimulationError as missed:
            if strength == max(STRENGTHS):
                raise
            print(f"# ptc s{strength}: {missed}", flush=True)
            continue
        peak_early, peak_late = ptc_peaks(errors, moves, null)
        print_figure(f"null_ps_s{strength}", null * 1e12)
        print_figure(f"ptc_peak_early_ps_s{strength}", peak_early * 1e12)
        print_figure(f"ptc_peak_late_ps_s{strength}", peak_late * 1e12)
        print_figure(f"ptc_offset_ps_s{strength}", 0.5 * (moves[0] + moves[-1]) * 1e12)
    print_figure("ptc_runs", len(STRENGTHS) * len(PHASES) + 2)

    # The row is judged on the steeper side of the null, at the strongest setting.
    errors, moves = ptc[max(STRENGTHS)]
    null = ptc_null(errors, moves)
    peak_early, peak_late = ptc_peaks(errors, moves, null)
    print_figure("null_ps", null * 1e12)
    print_figure("ptc_peak_early_ps", peak_early * 1e12)
    print_figure("ptc_peak_late_ps", peak_late * 1e12)
    beta = max(ptc_slopes(errors, moves, centre))
    if not 0 < beta < 1:
        raise SimulationError(f"phase-transfer slope at the null is {beta:.3f}, outside (0, 1)")
    print_figure("ptc_beta", beta)
    print_figure("ilo_bw_mhz", -np.log(1 - beta) * REF_HZ / (2 * np.pi) / 1e6)

    # Detector zero against the null at 6.0 GHz, both as e = free crossing - pulse centre. Zero minus null is
    # positive when bb flips at a later ring than the null, the sign of the loop bench's null_skew_ps. The range's
    # ends are the loop bench's, beside its mismatch seeds.
    detector_started = time.monotonic()
    point = pool.submit(detector_zero, corner, include, (chosen, band, code), timing, null, "6g")
    zero, zero_runs = point.result()
    detector_minutes = (time.monotonic() - detector_started) / 60
    settled = settling()
    print(f"# detector 6g: range {chosen}, band {band}, code {code}, zero {zero * 1e12:.2f} ps, "
          f"null {null * 1e12:.2f} ps", flush=True)
    print_figure("detector_zero_ps_6g", (zero - null) * 1e12)
    print_figure("detector_zero_runs", zero_runs)
    print_figure("detector_minutes", detector_minutes)

    print_settling(settled)
    print_figure("bench_minutes", (time.monotonic() - started) / 60)
    # the simulators' own CPU time, near what the bench takes on an idle machine
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figure("bench_cpu_minutes", (used.ru_utime + used.ru_stime) / 60)
    return 0
