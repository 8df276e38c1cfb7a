"""Divider chain: counts for N = 20..28 at 5.0 GHz and at the fastest ring +10%, power at 6.0 GHz."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure
from .spice import ROOT, Corner, SimulationError, control, deck, print_figure, read_wrdata, run

N_VALUES = range(20, 29)
F_LOW = 5.0e9
F_POWER = 6.0e9
N_POWER = 24

# The band search can reach the ring's fastest setting, so the divider must count there with 10% to spare.
TOP_MARGIN = 1.10
TOP_RANGE = 3
TOP_BAND = 0
TOP_CODE = 127

# The ring is measured without its converter and sampler loads. Those only slow it (by 1.6% at tt on the
# first ring, scratch run), so the frequency driven here bounds the core's from above.
RING_STEP = 1e-12
RING_STOP = 2.0e-9
RING_SETTLE = 1.0e-9
RING_MIN_PERIODS = 5
RING_DRIFT = 0.01

# The highest counting frequency is searched at N = 21. In a scratch run at ss, N = 21 and 25 (p0 = 1,
# p1 = 0) missed at 17 GHz while 23 and 27 still counted.
FMAX_N = 21
FMAX_RATIO = 1.3
FMAX_SPLITS = 2
FMAX_CEILING = 3.0

# The chain is deterministic from any state within 1.4 output periods (checked on a logic model of the
# cells from random states), so counting starts after 1.5.
STARTUP_PERIODS = 1.5
COUNTED_PERIODS = 2

# 25 steps a cycle, never over 4 ps. At 8 ps (5 GHz) ngspice stopped on "timestep too small" at the source
# node, and 4 ps is the step that the 5 and 6 GHz runs have always used.
STEPS_PER_CYCLE = 25
MAX_STEP = 4e-12
RETRY_STEP = 1e-12
EDGE = 20e-12

KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_L.sp"
KIT_CELLS = ("INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L")


def kit_cells(names, netlist=KIT_NETLIST):
    """The named kit cells as schematics: their transistors, named for the OSDI models, with each extracted
    net merged back into one node.

    The extracted networks hold sub-ohm resistors, which stopped slow-input runs with "timestep too small".
    """
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    parts = {}
    for part in re.split(r"(?im)^\.subckt\s+", text)[1:]:
        parts[part.split(None, 1)[0].lower()] = part.split("\n.ends", 1)[0].splitlines()
    out = []
    for name in names:
        lines = parts.get(name.lower())
        if not lines:
            raise SimulationError(f"the kit netlist {netlist} has no cell {name}")
        net = {}
        for line in lines:
            words = line.split("$")[0].split()
            if words and words[0].lower().startswith("x_pm_"):
                for node in words[3:-1]:
                    net[node.lower()] = words[2]
        out.append(".subckt " + lines[0])
        devices = 0
        for line in lines[1:]:
            words = line.split("$")[0].split()
            if words and re.match(r"[mM]\S", words[0]):
                nodes = [net.get(node.lower(), node) for node in words[1:5]]
                values = [w for w in words[5:] if not w.lower().startswith("w=")]
                out.append(" ".join(["N" + words[0], *nodes, *values]))
                devices += 1
        if not devices:
            raise SimulationError(f"the kit cell {name} has no transistors")
        out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def bench_body(corner, frequency, program):
    """Divider on its own supply, clocked through a copy of the converter's divider tap, div loaded by a
    kit inverter."""
    period = 1.0 / frequency
    edge = min(EDGE, period / 4)
    bits = "\n".join(
        f"Vnp{k} np{k} 0 dc {0 if (program >> k) & 1 else corner.vdd}\n"
        f"Xp{k} 0 vdrv np{k} p{k} INVx1_ASAP7_75t_L\n"
        f"Cw_p{k} p{k} 0 {{cwire}}"
        for k in range(4)
    )
    return f"""
.include {ROOT / 'spice' / 'divider.sp'}
.include {corner.dir / 'kit_cells.sp'}
.option method=trap

* supplies
Vdiv vdd 0 dc {corner.vdd}
Vdrv vdrv 0 dc {corner.vdd}

* input, 20 ps edges (a quarter period above 12.5 GHz) through a source impedance and a kit inverter pair
Vin src 0 pulse(0 {corner.vdd} {period / 4:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})
Rsrc src edge 1k
Csrc edge 0 {{1f*cscale}}
Xin1 0 vdrv edge fin_c INVx1_ASAP7_75t_L
Xin2 0 vdrv fin_c fin_b INVx2_ASAP7_75t_L
Cw_fin_c fin_c 0 {{cwire}}
Cw_fin_b fin_b 0 {{cwire}}

* the converter's divider tap, its input loaded like firstp there
* Without the second buffer's gates on fin_b, the 5 GHz run at ff stopped on "timestep too small" at the
* source node.
Nload_buf2n 0 fin_b 0 0 nmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=1.248e-06 pdej=1.248e-06 $ as Nbuf2pn in s2d
Nload_buf2p vdrv fin_b vdrv vdrv pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as Nbuf2pp in s2d
Ntapn fin fin_b 0 0 nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as the tap in s2d
Ntapp fin fin_b vdrv vdrv pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=3.12e-07 pdej=3.12e-07 $ as the tap in s2d
Cw_fin fin 0 {{cwire}}

* program bits through kit inverters
{bits}

Xdut vdd 0 fin p0 p1 p2 p3 div divider

* logic clock input
Xload 0 vdrv div div_b INVx2_ASAP7_75t_L
Cw_div_b div_b 0 {{cwire}}
"""


def count_periods(t, fin, div, n, period, vdd):
    """Output periods after start-up, and how many of them do not hold exactly n input rising edges."""
    level = vdd / 2
    ins = measure.crossings(t, fin, level, "rise")
    outs = measure.crossings(t, div, level, "rise")
    start = STARTUP_PERIODS * n * period
    outs = outs[outs >= start]
    # ngspice may end a hair before the stop time it was given, so a near-whole count is whole
    expected = int(np.floor((t[-1] - start) / (n * period) + 1e-3)) - 1
    if ins.size < 2:
        raise SimulationError(f"the input did not toggle (N = {n})")
    if expected < COUNTED_PERIODS:
        raise SimulationError(f"the record holds {expected} output periods after start-up, too few to count (N = {n})")
    counts = np.diff(np.searchsorted(ins, outs)) if outs.size >= 2 else np.array([], dtype=int)
    wrong = int(np.count_nonzero(counts != n)) + max(0, expected - counts.size)
    return counts, wrong


def transients(corner, name, title, body, cases, step):
    """Run cases [(setup lines, stop, file, vectors)] in one session and read each record.

    At ff the kit devices can stop a 4 ps run on "timestep too small" at an input edge. A case that stopped so is
    run again alone at 1 ps; any other failure, or a second stop, fails the bench.
    """
    lines = []
    for setup, stop, file, vectors in cases:
        (corner.dir / file).unlink(missing_ok=True)
        lines += [*setup, f"tran {step:.4g} {stop:.9g} 0 {step:.4g}", f"wrdata {file} {vectors}", "destroy all"]
    try:
        run(corner, name, deck(corner, title, body + control(*lines)))
    except SimulationError:
        if "timestep too small" not in (corner.dir / f"{name}.log").read_text(errors="replace").lower():
            raise
    waves = {}
    for index, (setup, stop, file, vectors) in enumerate(cases):
        try:
            wave = read_wrdata(corner.dir / file)
            if wave["time"][-1] >= stop * (1 - 1e-6):
                waves[file] = wave
                continue
        except SimulationError:
            pass
        print(f"# {file} stopped early at {step * 1e12:.3g} ps steps; run again at {RETRY_STEP * 1e12:.3g} ps", flush=True)
        again = [*setup, f"tran {RETRY_STEP:.4g} {stop:.9g} 0 {RETRY_STEP:.4g}", f"wrdata {file} {vectors}"]
        run(corner, f"{name}_again{index}", deck(corner, title, body + control(*again)))
        waves[file] = read_wrdata(corner.dir / file)
    return waves


def sweep(corner, frequency, tag, n_values=N_VALUES):
    """One ngspice session at one frequency, every N in turn; returns the miscounts and the counts seen."""
    period = 1.0 / frequency
    cases = []
    for n in n_values:
        program = n - 16
        stop = (STARTUP_PERIODS + COUNTED_PERIODS + 1) * n * period
        setup = [f"alter vnp{k} dc = {0 if (program >> k) & 1 else corner.vdd}" for k in range(4)]
        cases.append((setup, stop, f"{tag}_n{n}.txt", "v(fin) v(div)"))
    body = bench_body(corner, frequency, n_values[0] - 16)
    waves = transients(corner, f"div_{tag}", f"divider counts at {frequency / 1e9:g} GHz", body, cases,
                       min(period / STEPS_PER_CYCLE, MAX_STEP))
    total, seen = 0, {}
    for n in n_values:
        wave = waves[f"{tag}_n{n}.txt"]
        counts, wrong = count_periods(wave["time"], wave["v(fin)"], wave["v(div)"], n, period, corner.vdd)
        total += wrong
        seen[n] = counts
    return total, seen


# fastest ring

def ring_frequency(t, p1, p3, settle):
    """Ring frequency from the lower crossings (p1 rising through p3) after settle.

    A ring that stops, or whose period still moves by more than 1% across the window, is refused.
    """
    edges = measure.difference_crossings(t, p1, p3, "rise")
    if t[-1] <= settle:
        raise SimulationError(f"the ring record ends before {settle * 1e9:g} ns")
    edges = edges[edges >= settle]
    if edges.size < RING_MIN_PERIODS + 1:
        raise SimulationError(f"the ring made {max(edges.size - 1, 0)} periods after {settle * 1e9:g} ns, "
                              f"under {RING_MIN_PERIODS}")
    periods = np.diff(edges)
    half = periods.size // 2
    drift = abs(np.mean(periods[half:]) - np.mean(periods[:half])) / np.mean(periods)
    if drift > RING_DRIFT:
        raise SimulationError(f"the ring period moved {100 * drift:.2f}% across the window; it has not settled")
    return 1.0 / float(np.mean(periods))


def ring_body(corner, range_code, band, dac):
    """Bias, DAC and ring at one setting with injection off; each code bit through a kit inverter."""
    vdd = corner.vdd
    levels = {f"b{i}": (band >> i) & 1 for i in range(4)}
    levels.update({f"r{i}": (range_code >> i) & 1 for i in range(2)})
    levels.update({f"d{i}": (dac >> i) & 1 for i in range(7)})
    levels.update({f"g{i}": 0 for i in range(3)})
    drivers = "\n".join(
        f"Vlevel_{name} level_{name} 0 dc {0 if bit else vdd}\n"
        f"Xdrive_{name} 0 vdd level_{name} {name} INVx1_ASAP7_75t_L\n"
        f"Cw_{name} {name} 0 {{cwire}}"
        for name, bit in levels.items()
    )
    return f"""
.include {corner.dir / 'kit_cells.sp'}
.option method=trap

Vdd vdd 0 dc {vdd}

* codes (a level of 0 V asserts the bit)
{drivers}

Xbias vdd 0 iref iconv ibias
Xdac vdd 0 iref r0 r1 d0 d1 d2 d3 d4 d5 d6 itune idac
Xring vdd 0 p1 p2 p3 b0 b1 b2 b3 itune g0 g1 g2 vdc ring

* the converter's bias diode on iconv
Nload_conv iconv iconv vdd vdd pmos_lvt l=40n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=1.248e-06 pdej=1.248e-06 $ as Nbias in s2d

.ic v(p1)=0 v(p2)={vdd} v(p3)=0
"""


def ring_top(corner):
    """The free-running ring at the fastest setting the band search can pick, in Hz."""
    netlist = Path(corner.netlist).read_text().lower()
    for cell in ("ring", "ibias", "idac"):
        if f".subckt {cell} " not in netlist:
            raise SimulationError(f"the cell netlist has no {cell}; the bench needs ring, ibias and idac")
    lines = [f"tran {RING_STEP:.4g} {RING_STOP:.4g} 0 {RING_STEP:.4g}", "wrdata ring_top.txt v(p1) v(p3)"]
    body = ring_body(corner, TOP_RANGE, TOP_BAND, TOP_CODE)
    title = f"fastest ring: range {TOP_RANGE}, band {TOP_BAND}, DAC {TOP_CODE}, injection off"
    run(corner, "ring_top", deck(corner, title, body + control(*lines)))
    wave = read_wrdata(corner.dir / "ring_top.txt")
    return ring_frequency(wave["time"], wave["v(p1)"], wave["v(p3)"], RING_SETTLE)


# highest counting frequency

def highest_counting(counts_at, low, high=None, ratio=FMAX_RATIO, splits=FMAX_SPLITS, ceiling=None):
    """The highest frequency seen to count, between low (known to count) and high (known to miss).

    Without high, probes climb from low by ratio until one misses or ceiling is passed. The bracket is then
    split in log frequency. Returns the highest counting frequency and the lowest missing one (None when
    nothing up to ceiling missed).
    """
    if not low > 0 or (high is not None and not high > low) or not ratio > 1:
        raise ValueError(f"bad search: low {low}, high {high}, ratio {ratio}")
    while high is None:
        probe = low * ratio
        if ceiling is not None and probe > ceiling:
            return low, None
        if counts_at(probe):
            low = probe
        else:
            high = probe
    for _ in range(splits):
        probe = math.sqrt(low * high)
        if counts_at(probe):
            low = probe
        else:
            high = probe
    return low, high


def fmax_probe(corner):
    probes = []

    def counts_at(frequency):
        wrong, seen = sweep(corner, frequency, f"fmax{len(probes)}", [FMAX_N])
        probes.append(frequency)
        print(f"# fmax probe {frequency / 1e9:.3f} GHz N = {FMAX_N}: counts {seen[FMAX_N].tolist()}", flush=True)
        return wrong == 0

    return counts_at


def power(corner):
    """Divider supply power at 6.0 GHz, N = 24, over whole output periods after start-up, in uW."""
    period = 1.0 / F_POWER
    step = min(period / STEPS_PER_CYCLE, MAX_STEP)
    output = N_POWER * period
    stop = (STARTUP_PERIODS + COUNTED_PERIODS + 1) * output
    body = bench_body(corner, F_POWER, N_POWER - 16)
    cases = [([], stop, "power.txt", "v(fin) v(div) i(vdiv)")]
    wave = transients(corner, "div_power", "divider power at 6 GHz, N = 24", body, cases, step)["power.txt"]
    counts, wrong = count_periods(wave["time"], wave["v(fin)"], wave["v(div)"], N_POWER, period, corner.vdd)
    print(f"# power run at {F_POWER / 1e9:g} GHz N = {N_POWER}: counts {counts.tolist()}", flush=True)
    start = STARTUP_PERIODS * output
    used = 1e3 * measure.mean_power_mw(wave["time"], wave["i(vdiv)"], corner.vdd, start, start + COUNTED_PERIODS * output)
    return used, wrong


def main():
    corner = Corner()
    corner.dir.mkdir(parents=True, exist_ok=True)
    (corner.dir / "kit_cells.sp").write_text(kit_cells(KIT_CELLS))

    ring = ring_top(corner)
    top = TOP_MARGIN * ring
    print_figure("f_ring_top_ghz", ring / 1e9)
    print_figure("f_top_ghz", top / 1e9)

    # the two sweeps and the power run go side by side, each in decks of its own
    with ThreadPoolExecutor(3) as pool:
        sweeps = {tag: (frequency, pool.submit(sweep, corner, frequency, tag))
                  for frequency, tag in ((F_LOW, "low"), (top, "top"))}
        powered = pool.submit(power, corner)
        miscounts = {}
        passed = {}
        for tag, (frequency, done) in sweeps.items():
            wrong, seen = done.result()
            for n, counts in seen.items():
                print(f"# {frequency / 1e9:.4g} GHz N = {n}: counts {counts.tolist()}", flush=True)
            miscounts[tag] = wrong
            passed[tag] = seen[FMAX_N].tolist() == [FMAX_N] * COUNTED_PERIODS

        # A miscount in the power run counts too, so that a wrong divider shows as a figure and never as a crash.
        used, wrong = powered.result()
    print_figure("miscounts_low", miscounts["low"])
    print_figure("miscounts_top", miscounts["top"])
    print_figure("miscounts", miscounts["low"] + miscounts["top"] + wrong)
    print_figure("div_power_uw", used)

    if passed["top"]:
        fmax, missed = highest_counting(fmax_probe(corner), top, ceiling=FMAX_CEILING * top)
    elif passed["low"]:
        fmax, missed = highest_counting(fmax_probe(corner), F_LOW, top)
    else:
        fmax, missed = 0.0, F_LOW
    print(f"# N = {FMAX_N} counts at {fmax / 1e9:.4g} GHz and "
          + (f"misses at {missed / 1e9:.4g} GHz" if missed else "was not seen to miss"), flush=True)
    print_figure("fmax_count_ghz", fmax / 1e9)
    return 0
