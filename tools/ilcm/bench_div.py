"""Divider chain: counts for N = 20..28 at 5.0 GHz and the top band, power at 6.0 GHz."""

import os
import re
from pathlib import Path

import numpy as np

from . import measure
from .spice import ROOT, Corner, SimulationError, control, deck, print_figure, read_wrdata, run

N_VALUES = range(20, 29)
F_LOW = 5.0e9
# stand-in for the top band, above band 0 of the ring at tt
F_TOP = 10.0e9
F_POWER = 6.0e9
N_POWER = 24

# The chain is deterministic from any state within 1.4 output periods (checked on a logic model of the
# cells from random states), so counting starts after 1.5.
STARTUP_PERIODS = 1.5
COUNTED_PERIODS = 4
STEPS_PER_CYCLE = 50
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
    """Divider on its own supply, fed through two kit inverters, div loaded by a kit inverter."""
    period = 1.0 / frequency
    bits = "\n".join(
        f"Vnp{k} np{k} 0 dc {0 if (program >> k) & 1 else corner.vdd}\n"
        f"Xp{k} 0 vdrv np{k} p{k} INVx1_ASAP7_75t_L"
        for k in range(4)
    )
    return f"""
.include {ROOT / 'spice' / 'divider.sp'}
.include {corner.dir / 'kit_cells.sp'}
.option method=trap

* supplies
Vdiv vdd 0 dc {corner.vdd}
Vdrv vdrv 0 dc {corner.vdd}

* input, 20 ps edges through a source impedance and a kit inverter pair
Vin src 0 pulse(0 {corner.vdd} {period / 4:.6g} {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g})
Rsrc src edge 1k
Csrc edge 0 {{1f*cscale}}
Xin1 0 vdrv edge fin_b INVx1_ASAP7_75t_L
Xin2 0 vdrv fin_b fin INVx2_ASAP7_75t_L

* program bits through kit inverters
{bits}

Xdut vdd 0 fin p0 p1 p2 p3 div divider

* logic clock input
Xload 0 vdrv div div_b INVx2_ASAP7_75t_L
"""


MIN_COUNTED = 4


def count_periods(t, fin, div, n, period, vdd):
    """Output periods after start-up, and how many of them do not hold exactly n input rising edges."""
    level = vdd / 2
    ins = measure.crossings(t, fin, level, "rise")
    outs = measure.crossings(t, div, level, "rise")
    start = STARTUP_PERIODS * n * period
    outs = outs[outs >= start]
    expected = int(np.floor((t[-1] - start) / (n * period) + 1e-6)) - 1
    if ins.size < 2:
        raise SimulationError(f"the input did not toggle (N = {n})")
    if expected < MIN_COUNTED:
        raise SimulationError(f"the record holds {expected} output periods after start-up, too few to count (N = {n})")
    counts = np.diff(np.searchsorted(ins, outs)) if outs.size >= 2 else np.array([], dtype=int)
    wrong = int(np.count_nonzero(counts != n)) + max(0, expected - counts.size)
    return counts, wrong


def sweep(corner, frequency, tag, n_values=N_VALUES):
    """One ngspice session at one frequency, every N in turn; returns the miscounts and the counts seen."""
    period = 1.0 / frequency
    step = period / STEPS_PER_CYCLE
    lines = []
    for n in n_values:
        program = n - 16
        stop = (STARTUP_PERIODS + COUNTED_PERIODS + 1) * n * period
        for k in range(4):
            lines.append(f"alter vnp{k} dc = {0 if (program >> k) & 1 else corner.vdd}")
        lines += [
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            f"wrdata {tag}_n{n}.txt v(fin) v(div)",
            "destroy all",
        ]
    body = bench_body(corner, frequency, n_values[0] - 16)
    run(corner, f"div_{tag}", deck(corner, f"divider counts at {frequency / 1e9:g} GHz", body + control(*lines)))
    total, seen = 0, {}
    for n in n_values:
        wave = read_wrdata(corner.dir / f"{tag}_n{n}.txt")
        counts, wrong = count_periods(wave["time"], wave["v(fin)"], wave["v(div)"], n, period, corner.vdd)
        total += wrong
        seen[n] = counts
    return total, seen


def power(corner):
    """Divider supply power at 6.0 GHz, N = 24, over whole output periods after start-up, in uW."""
    period = 1.0 / F_POWER
    step = period / STEPS_PER_CYCLE
    output = N_POWER * period
    stop = (STARTUP_PERIODS + COUNTED_PERIODS + 1) * output
    body = bench_body(corner, F_POWER, N_POWER - 16)
    lines = [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", "wrdata power.txt v(fin) v(div) i(vdiv)"]
    run(corner, "div_power", deck(corner, "divider power at 6 GHz, N = 24", body + control(*lines)))
    wave = read_wrdata(corner.dir / "power.txt")
    counts, wrong = count_periods(wave["time"], wave["v(fin)"], wave["v(div)"], N_POWER, period, corner.vdd)
    print(f"# power run at {F_POWER / 1e9:g} GHz N = {N_POWER}: counts {counts.tolist()}", flush=True)
    start = STARTUP_PERIODS * output
    used = 1e3 * measure.mean_power_mw(wave["time"], wave["i(vdiv)"], corner.vdd, start, start + COUNTED_PERIODS * output)
    return used, wrong


def main():
    corner = Corner()
    corner.dir.mkdir(parents=True, exist_ok=True)
    (corner.dir / "kit_cells.sp").write_text(kit_cells(KIT_CELLS))
    miscounts = 0
    for frequency, tag in ((F_LOW, "low"), (F_TOP, "top")):
        wrong, seen = sweep(corner, frequency, tag)
        for n, counts in seen.items():
            print(f"# {frequency / 1e9:g} GHz N = {n}: counts {counts.tolist()}", flush=True)
        miscounts += wrong
    # A miscount in the power run counts too, so that a wrong divider shows as a figure and never as a crash.
    used, wrong = power(corner)
    miscounts += wrong
    print_figure("div_ftop_ghz", F_TOP / 1e9)
    print_figure("miscounts", miscounts)
    print_figure("div_power_uw", used)
    return 0
