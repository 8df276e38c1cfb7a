"""Ring bench: tuning over ranges, bands and DAC codes, DAC steps under mismatch, and the phase transfer of one injection."""

import re
import resource
import time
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

# Mismatch seeds of the DAC steps
DAC_SEEDS = tuple(range(1, 11))

# The next stages on the ring, placed as the core places them.
LOAD_CELLS = ("s2d", "sampler")

# Phases of the pulse against the ring, as fractions of its period. Closer near the null for the slopes.
PHASES = (-0.5, -0.25, -0.125, -0.0625, 0.0, 0.0625, 0.125, 0.25, 0.5)

# Tuning runs: a kicked start, then whole periods.
TUNING_SETTLE_PERIODS = 1.0
TUNING_PERIODS = 2
STEPS_PER_PERIOD = 50

# PTC runs: the pulse after the ring settles, the phase read after the disturbance dies out.
PTC_PULSE_AT = 0.7e-9
PTC_AFTER = 0.8e-9
PTC_READ = 4

# Settling runs at the 6 GHz setting: segments of whole periods, each a DAC step after the operating point, and a
# start from zero. A frequency point averages 4 periods, and the final value is the mean over the tail.
SETTLE_TOLERANCE = 5e-4
SETTLE_AVERAGE = 4
SETTLE_PERIODS = 120
SETTLE_TAIL_PERIODS = 48
SETTLE_ZERO_PERIODS = 240
SETTLE_CODES = (32, 96, 104)
SETTLE_SPEED = 1.2
SETTLE_EDGE = 20e-12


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
    lines, files = [], {}
    for index, (range_code, band, code) in enumerate(points):
        # the slowest the ring may run sets the length, the fastest the step
        slow, fast = guess(range_code, band, code)
        period = 1.0 / slow
        stop = (TUNING_SETTLE_PERIODS + TUNING_PERIODS + 0.6) * period
        step = 1.0 / fast / STEPS_PER_PERIOD
        wave = f"{name}_{index}.txt"
        files[range_code, band, code] = (wave, TUNING_SETTLE_PERIODS * period)
        lines += code_levels(corner, band, code, range_code=range_code)
        lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {wave} v(p1) v(p3) i(vring)"]
    # Only p2 is held for the operating point. With all three nodes held against each other, Newton failed at some
    # of the top codes at ff, each of them in a deck of its own too, and at ss the ring started late enough that a
    # window kept only two periods.
    kick = f".ic v(p2)={corner.vdd}\n"
    body = bench_body(corner, include) + kick + control(*lines)
    run(corner, name, deck(corner, "ring tuning over ranges, bands and DAC codes", body))
    frequency, power = {}, {}
    for point, (wave_name, settle) in files.items():
        wave = read_wrdata(corner.dir / wave_name)
        frequency[point] = free_frequency(wave["time"], wave["v(p1)"], wave["v(p3)"], settle)
        kept = wave["time"] >= settle
        power[point] = corner.vdd * float(np.mean(wave["i(vring)"][kept])) * 1e3
    return frequency, power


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
    for i, bit in enumerate(bits(range_code, 2)):
        drivers.append(f"Vlevel_r{i} level_r{i} 0 dc {0.0 if bit else vdd}")
        drivers.append(f"Xdrive_r{i} 0 vdd level_r{i} r{i} {DRIVER}")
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
    """Range, overlap, span, LSB and monotonicity from the tuning grid and the DAC currents."""
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(current))):
        raise SimulationError("a band or DAC code gave no frequency or current (a ring that did not oscillate)")
    codes = np.array(TUNING_CODES)
    curve = np.zeros((BANDS, CODES))
    fits = []
    for band in range(BANDS):
        # the ring's gain df/dI: a quadratic in the DAC current through the five tuned codes
        fit = np.polyfit(current[codes], frequency[band], 2)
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


def ptc_session(corner, include, setting, runs, stop):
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
                  f"wrdata {name}.txt v(p1) v(p3) v(g_all)"]
    kick = f".ic v(p1)=0 v(p2)={vdd} v(p3)=0\n"
    # the three segment gates OR-ed only for reading the pulse; the B-source loads nothing
    probe = "Bg_all g_all 0 v = max(max(v(g0), v(g1)), v(g2))\n"
    body = bench_body(corner, include) + probe + kick + control(*lines)
    run(corner, runs[0][0].split("_")[0], deck(corner, "phase transfer of one injection", body))
    return {name: read_wrdata(corner.dir / f"{name}.txt") for name, _, _ in runs}


def phase_transfer(corner, include, setting):
    """PTC(e) in seconds for each strength: how far one pulse at error e moves the ring forward."""
    stop = PTC_PULSE_AT + PTC_AFTER
    late = stop + 1e-9
    first = ptc_session(corner, include, setting, [("free_none", 7, late), ("free_probe", 7, PTC_PULSE_AT)], stop)
    free = lower_crossings(first["free_none"])
    centre, width = pulse_centre(first["free_probe"], corner.vdd)
    delay = centre - PTC_PULSE_AT
    period = float(np.mean(np.diff(free[free > PTC_PULSE_AT - 4e-10][:4])))
    anchor = free[np.searchsorted(free, PTC_PULSE_AT)]

    runs = []
    for strength in STRENGTHS:
        for k, phase in enumerate(PHASES):
            # e = crossing - pulse centre, so the pulse goes at the crossing minus e
            edge = anchor - phase * period - delay
            runs.append((f"ptc_s{strength}_p{k}", strength, edge))
    waves = ptc_session(corner, include, setting, runs, stop)

    read = free[free > stop - PTC_READ * period - 1e-12][-PTC_READ:]
    ptc = {}
    for strength in STRENGTHS:
        errors, moves = [], []
        for k, phase in enumerate(PHASES):
            wave = waves[f"ptc_s{strength}_p{k}"]
            centre_k, _ = pulse_centre(wave, corner.vdd)
            errors.append(pulse_error(free, centre_k, phase * period))
            shifted = lower_crossings(wave)
            shift = np.mean([shifted[np.argmin(np.abs(shifted - t))] - t for t in read])
            # a shift past half a period is the neighbouring edge
            shift = (shift + period / 2) % period - period / 2
            moves.append(-shift)
        ptc[strength] = (np.array(errors), np.array(moves))
    return ptc, period, width


# settling of the starver bias

def settle_segments(frequencies):
    """Start and stop of each segment of the settling run, SETTLE_PERIODS periods of its own code each."""
    segments, start = [], 0.0
    for frequency in frequencies:
        if not (np.isfinite(frequency) and frequency > 0):
            raise SimulationError(f"no ring frequency to size a settling segment from: {frequency}")
        segments.append((start, start + SETTLE_PERIODS / frequency))
        start = segments[-1][1]
    return segments


def code_pwl(codes, starts, bit, vdd):
    """A level source's pwl that drives DAC bit bit through each code from its start; a driver inverts."""
    levels = [0.0 if (code >> bit) & 1 else vdd for code in codes]
    points = [f"0 {levels[0]}"]
    for start, before, after in zip(starts[1:], levels, levels[1:]):
        points += [f"{start:.6e} {before}", f"{start + SETTLE_EDGE:.6e} {after}"]
    return f"pwl({' '.join(points)})"


def settle_verdict(settle, drift, length):
    """The settling time, or the whole segment when the tail still drifts by a tolerance within one segment."""
    if abs(drift) * length >= SETTLE_TOLERANCE:
        return length
    return settle


def settle_figures(name, wave, start, stop):
    """Settling time and tail drift of the ring's frequency between start and stop."""
    kept = (wave["time"] >= start) & (wave["time"] <= stop)
    times, frequency = measure.averaged_frequency(wave["time"][kept], wave["v(p1)"][kept], wave["v(p3)"][kept],
                                                  SETTLE_AVERAGE)
    period = 1.0 / float(np.median(frequency))
    settle, final, drift = measure.settling(times, frequency, start, SETTLE_TAIL_PERIODS * period, SETTLE_TOLERANCE)
    verdict = settle_verdict(settle, drift, stop - start)
    if verdict != settle:
        print(f"# {name}: the tail drifts {100 * drift * 100e-9:+.4f}% in 100 ns, so it has not settled", flush=True)
    print(f"# {name}: {final / 1e9:.5f} GHz after {settle * 1e9:.2f} ns", flush=True)
    return verdict, final, drift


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
        if len(words) != 2:
            break
        try:
            levels[words[0].lower()] = float(words[1])
        except ValueError:
            raise SimulationError(f"garbled level in the initial solution: {line.strip()}")
    return levels


def upstream_levels(levels):
    """The levels of the bias generator and the DAC: xbias.*, xdac.* and iref."""
    kept = {net: value for net, value in levels.items() if net.startswith(("xbias.", "xdac.")) or net == "iref"}
    if not {"xbias.gf", "iref"} <= set(kept):
        raise SimulationError("the initial solution has no level for xbias.gf or iref")
    return kept


def replica_load():
    """The starver gates of two more ring stages on vbn and vbpf, channels on their rails.

    The replica stages that will run from these nets are not in the ring yet; this stand-in gives the bias
    their gate load in the settling runs.
    """
    lines = []
    for k in (1, 2):
        lines.append(f"Nreplica_n{k} 0 xring.vbn 0 0 nmos_lvt l=40n nfin=288 asej=1.944e-13 adej=1.944e-13 "
                     "psej=2.995e-05 pdej=2.995e-05")
        lines.append(f"Nreplica_p{k} vdd xring.vbpf vdd vdd pmos_lvt l=40n nfin=384 asej=2.592e-13 adej=2.592e-13 "
                     "psej=3.994e-05 pdej=3.994e-05")
    return "\n".join(lines) + "\n"


def settle_runs(corner, include, setting, curve):
    """Ring frequency from the operating point at the setting, then after each DAC step in SETTLE_CODES, and from
    zero with the bias generator and the DAC preset. Returns {name: (settle, final, drift)}."""
    range_code, band, code = setting
    vdd = corner.vdd
    codes = [code, *SETTLE_CODES]
    segments = settle_segments([curve[band, c] for c in codes])
    step = 1.0 / max(curve[band, c] for c in codes) / STEPS_PER_PERIOD / SETTLE_SPEED
    body = bench_body(corner, include) + replica_load()
    for bit in range(7):
        level = f"Vlevel_d{bit} level_d{bit} 0 dc 0"
        if level not in body:
            raise SimulationError(f"the ring bench has no level source for DAC bit {bit}")
        body = body.replace(level, f"Vlevel_d{bit} level_d{bit} 0 {code_pwl(codes, [s for s, _ in segments], bit, vdd)}")
    stop = segments[-1][1]
    lines = [line for line in code_levels(corner, band, code, range_code=range_code) if "vlevel_d" not in line]
    lines += ["op", "print v(itune) v(xring.vbd) v(xring.vbn) v(xring.vbp) v(xring.vbpf)",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", "wrdata settle_op.txt v(p1) v(p3)"]
    kick = f".ic v(p1)=0 v(p2)={vdd} v(p3)=0\n"
    log = run(corner, "settle_op", deck(corner, "ring frequency from its operating point and after DAC steps",
                                        body + kick + control(*lines)))
    # what the starver gates' leakage drops across the filter resistors at the operating point
    print_figure("vbn_drop_uv", 1e6 * (read_printed(log, "v(xring.vbd)") - read_printed(log, "v(xring.vbn)")))
    print_figure("itune_below_vbd_mv", 1e3 * (read_printed(log, "v(xring.vbd)") - read_printed(log, "v(itune)")))
    print_figure("vbpf_drop_uv", 1e6 * (read_printed(log, "v(xring.vbpf)") - read_printed(log, "v(xring.vbp)")))
    wave = read_wrdata(corner.dir / "settle_op.txt")
    results = {"op": settle_figures("op", wave, *segments[0])}
    for (start, end), before, after in zip(segments[1:], codes, codes[1:]):
        results[f"step_{before}_{after}"] = settle_figures(f"step {before} to {after}", wave, start, end)

    # From zero, as the loop bench starts: the bias generator and the DAC at their operating point, and the ring,
    # its starver bias and the loads at 0 V.
    preset = upstream_levels(initial_solution(log))
    body = bench_body(corner, include) + replica_load()
    lines = code_levels(corner, band, code, range_code=range_code)
    stop_zero = SETTLE_ZERO_PERIODS / curve[band, code]
    lines += [f"tran {step:.4g} {stop_zero:.4g} 0 {step:.4g} uic", "wrdata settle_zero.txt v(p1) v(p3)"]
    levels = " ".join(f"v({net})={value:.6g}" for net, value in sorted(preset.items()))
    kick = f".ic {levels} v(p1)=0 v(p2)={vdd} v(p3)=0\n"
    run(corner, "settle_zero", deck(corner, "ring frequency from zero", body + kick + control(*lines)))
    wave = read_wrdata(corner.dir / "settle_zero.txt")
    results["zero"] = settle_figures("zero", wave, 0.0, stop_zero)
    return results


# the bench

def main():
    started = time.monotonic()
    corner = Corner()
    (corner.dir / "kit_cells.sp").write_text(kit_cells([DRIVER]))
    include = f".include {corner.dir / 'kit_cells.sp'}"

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

    # every band and tuning code at the chosen range
    grid_points = [(chosen, band, code) for band in range(BANDS) for code in TUNING_CODES]
    # Band ratios from the two ends, each range's middle band as the anchor, and 30% either way
    upper = (fastest / frequency[RANGES - 1, MIDDLE_BAND, MIDDLE_CODE] / 1.05) ** (1 / MIDDLE_BAND)
    lower = (frequency[0, MIDDLE_BAND, MIDDLE_CODE] / slowest / 1.05) ** (1 / (BANDS - 1 - MIDDLE_BAND))

    def near(range_code, band, code):
        ratio = upper if band < MIDDLE_BAND else lower
        frequency = middle * ratio ** (MIDDLE_BAND - band) * (1 + 0.1 * (code - MIDDLE_CODE) / (CODES - 1))
        return frequency / 1.3, frequency * 1.15

    grid, power = tuning_session(corner, include, "tune", grid_points, near)
    frequency_grid = np.array([[grid[chosen, band, code] for code in TUNING_CODES] for band in range(BANDS)])
    sweeps = dac_sweeps(corner, include, chosen, DAC_SEEDS)
    current = sweeps["nominal"]
    figures = tuning_figures(frequency_grid, current)

    print_figure("fmin_ghz", min(slowest, frequency_grid.min()) / 1e9)
    print_figure("fmax_ghz", max(fastest, frequency_grid.max()) / 1e9)
    print_figure("ftop_ghz", max(fastest, frequency_grid.max()) / 1e9)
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

    ptc, period, width = phase_transfer(corner, include, (chosen, band, code))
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

    settled = settle_runs(corner, include, (chosen, band, code), curve)
    for name, (settle, final, drift) in settled.items():
        print_figure(f"settle_{name}_ns", settle * 1e9)
        print_figure(f"settle_{name}_ghz", final / 1e9)
        print_figure(f"settle_{name}_drift_pct_per_100ns", 100 * drift * 100e-9)
    steps = [settle for name, (settle, _, _) in settled.items() if name.startswith("step_")]
    print_figure("settle_step_ns", 1e9 * measure.worst(steps))
    print_figure("settle_runs", 2)
    print_figure("bench_minutes", (time.monotonic() - started) / 60)
    # the simulators' own CPU time, near what the bench takes on an idle machine
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figure("bench_cpu_minutes", (used.ru_utime + used.ru_stime) / 60)
    return 0
