"""Sampler offset over fixed mismatch seeds, and the sample instant against the injection pulse."""

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    __package__ = "ilcm"

from . import spice  # noqa: E402
from .measure import crossings, difference_crossings  # noqa: E402

# Sampler A sees p3 falling and p1 rising through the ring's lower crossing at 0.17 V and 25 mV/ps
# (ring schematic at tt, free-running at 6.7 GHz in band 6 with 50 uA into itune).
COMMON_MODE = 0.17
SLEW = 25e9
SOURCE_R = 200.0
NODE_C = 20e-15

# Offset search: each decision steps the input against itself, by a step that shrinks every cycle.
# The clock stays high long enough for a decision from a few uV, and the input settles before the next.
# The rest between decisions is long enough for the latch to clear at ss: at 200 ps a period, decisions at ss
# remembered the one before by more than 5 mV.
CLOCK_DELAY = 40e-12
CLOCK_PERIOD = 400e-12
CLOCK_HIGH = 95e-12
SEARCH_CYCLES = 13
FIRST_STEP = 0.024
SHRINK = 0.55
UPDATE_START = 150e-12
UPDATE_WIDTH = 20e-12
STEP = "1p"
# Decisions a few hundred uV apart can disagree through kickback memory (0.36 mV on seed 9 at tt); the
# offset is then the middle of the two. 0.5 mV is 0.02 ps at the ring's 25 mV/ps, and more fails the run.
HYSTERESIS_LIMIT = 0.5e-3

# Timing run: the ramp is clamped at +-RAMP_HALF_WIDTH from its crossing, as the ring's swing is.
REF_EDGE = 50e-12
RAMP_HALF_WIDTH = 20e-12
TIMING_END = 350e-12
SEGMENT_LOADS = (2, 4, 8)

BENCH_INVERTER = """
.subckt bench_inverter vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=3.12e-7 pdej=3.12e-7
Np y a vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=3.12e-7 pdej=3.12e-7
.ends bench_inverter
"""


def _inputs(vcm, points):
    """Differential PWL of (time, inp - inn) points around vcm, through the ring node's impedance."""
    plus = " ".join(f"{t:.6g} {vcm + d / 2:.6g}" for t, d in points)
    minus = " ".join(f"{t:.6g} {vcm - d / 2:.6g}" for t, d in points)
    return (
        f"Vp sp 0 pwl({plus})\n"
        f"Vn sn 0 pwl({minus})\n"
        f"Rp sp inp {{{SOURCE_R:g}*rscale}}\n"
        f"Rn sn inn {{{SOURCE_R:g}*rscale}}\n"
        f"Cp inp 0 {{{NODE_C:g}*cscale}}\n"
        f"Cn inn 0 {{{NODE_C:g}*cscale}}\n"
    )


def _search_offset(corner, netlist, name, vcm):
    """Offset of one sampler by successive approximation inside one transient.

    The bench's integrator moves inp - inn down after a 1 and up after a 0, only while the clock is
    low, so the input is still during each decision. Its reach is FIRST_STEP / (1 - SHRINK).
    """
    t_end = CLOCK_DELAY + SEARCH_CYCLES * CLOCK_PERIOD
    # The first decision is taken at exactly zero input and may not resolve, so it steps nothing. Stepping on it
    # once gave the search a reach of 53 mV on one side and 5.4 mV on the other (seed 0 at ss).
    first_update = CLOCK_DELAY + CLOCK_PERIOD + UPDATE_START
    rate = FIRST_STEP / UPDATE_WIDTH
    decay = np.log(1 / SHRINK) / CLOCK_PERIOD
    level = corner.vdd / 2
    body = (
        "Vdd vdd 0 {vdd}\n"
        f"Vck ck_src 0 pulse(0 {{vdd}} {CLOCK_DELAY:.6g} 20p 20p {CLOCK_HIGH:.6g} {CLOCK_PERIOD:.6g})\n"
        "Rck ck_src ck_in {1k*rscale}\n"
        "Xclock vdd 0 ck_in clk refbuf\n"
        "Xclockb vdd 0 clk clkb bench_inverter\n"
        f"Vupdate update 0 pulse(0 1 {first_update:.6g} 1p 1p {UPDATE_WIDTH:.6g} {CLOCK_PERIOD:.6g})\n"
        f"Bstep 0 diff I = 1e-12 * {rate:.6g} * exp(-{decay:.6g} * (time - {first_update:.6g})) * v(update)"
        f" * tanh(40 * ({level:.6g} - v(q)))\n"
        "Cstep diff 0 1p\n"
        "Rstep diff 0 1e9\n"
        f"Bp sp 0 V = {vcm:.6g} + v(diff) / 2\n"
        f"Bn sn 0 V = {vcm:.6g} - v(diff) / 2\n"
        f"Rp sp inp {{{SOURCE_R:g}*rscale}}\n"
        f"Rn sn inn {{{SOURCE_R:g}*rscale}}\n"
        f"Cp inp 0 {{{NODE_C:g}*cscale}}\n"
        f"Cn inn 0 {{{NODE_C:g}*cscale}}\n"
        "Xsampler vdd 0 clkb inp inn q sampler\n"
        "Xload vdd 0 q q_load bench_inverter\n"
        + BENCH_INVERTER
        + ".option method=trap\n"
        + spice.control(f"tran {STEP} {t_end:.6g}", f"wrdata {name}.txt v(clk) v(q) v(diff)")
    )
    spice.run(corner, name, spice.deck(corner, f"sampler offset search {name}", body, netlist=netlist))
    wave = spice.read_wrdata(corner.dir / f"{name}.txt")
    t, clk = wave["time"], wave["v(clk)"]
    rises = crossings(t, clk, level, "rise")
    falls = crossings(t, clk, level, "fall")
    if len(falls) == 0:
        raise spice.SimulationError(f"{name}: the clock never fell")
    rises = rises[rises < falls[-1]]
    falls = np.array([falls[falls > r][0] for r in rises])
    if len(rises) < SEARCH_CYCLES - 1:
        raise spice.SimulationError(f"{name}: only {len(rises)} decisions")
    # The first decision is taken at exactly zero input and may not resolve, so it is left out.
    diff = np.interp(rises, t, wave["v(diff)"])[1:]
    decision = (np.interp(falls, t, wave["v(q)"]) > level)[1:]
    if decision.all() or not decision.any():
        raise spice.SimulationError(f"{name}: every decision was {int(decision[0])}, offset beyond the search")
    below, above = diff[~decision].max(), diff[decision].min()
    if below - above > HYSTERESIS_LIMIT:
        raise spice.SimulationError(
            f"{name}: a 0 at {below * 1e3:.3f} mV lies above a 1 at {above * 1e3:.3f} mV")
    return 0.5 * (below + above)


def _mismatched_netlist(corner, seed):
    """The corner's cells with mismatch on every device of the sampler.

    Only the sampler is drawn, so that a seed gives the same sample whatever the other cells hold
    (the draws are taken in netlist order, and a device added to any cell ahead of the sampler would
    otherwise shift them all). Inline comments are cut from device lines first, because a delvtrand
    written after a '$' would be read as part of the comment and the device would keep its nominal
    threshold.
    """
    before, sampler, after, inside = [], [], [], False
    for line in Path(corner.netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "sampler"]:
            inside = True
        if inside:
            if spice.DEVICE_LINE.match(line):
                line = line.split("$", 1)[0].rstrip()
            sampler.append(line)
            inside = words[:2] != [".ends", "sampler"]
        else:
            (after if sampler else before).append(line)
    if not sampler:
        raise spice.SimulationError("no sampler subcircuit in the cells")
    drawn = spice.apply_mismatch("\n".join(sampler) + "\n", seed, in_subckts=())
    path = corner.dir / f"cells_seed{seed}.spice"
    path.write_text("\n".join(before) + "\n" + drawn + "\n".join(after) + "\n")
    return str(path)


def offsets_mv(corner, seeds, vcm=COMMON_MODE):
    """Input-referred offset (mV, signed: q flips to 1 when inp - inn exceeds it) for each seed."""
    return [_search_offset(corner, _mismatched_netlist(corner, seed), f"sampler_offset_seed{seed}", vcm) * 1e3
            for seed in seeds]


def _timing_run(corner, name, crossing, vcm):
    """ref_in edge through refbuf and injpulse; a p3 - p1 ramp that crosses zero at the source at crossing."""
    t_end = TIMING_END
    ramp = [(0, RAMP_HALF_WIDTH * SLEW), (crossing - RAMP_HALF_WIDTH, RAMP_HALF_WIDTH * SLEW),
            (crossing + RAMP_HALF_WIDTH, -RAMP_HALF_WIDTH * SLEW), (t_end, -RAMP_HALF_WIDTH * SLEW)]
    loads = "".join(
        f"Nload{k} near g{k} far 0 nmos_lvt l=20n nfin={n} asej={n * 6.75e-16:.4g} adej={n * 6.75e-16:.4g} "
        f"psej={n * 1.04e-7:.4g} pdej={n * 1.04e-7:.4g}\n"
        for k, n in enumerate(SEGMENT_LOADS)
    )
    body = (
        "Vdd vdd 0 {vdd}\n"
        f"Vref ref_src 0 pwl(0 0 {REF_EDGE:.6g} 0 {REF_EDGE + 20e-12:.6g} {{vdd}})\n"
        "Rref ref_src ref_in {1k*rscale}\n"
        "Xrefbuf vdd 0 ref_in ref refbuf\n"
        "Vlow low 0 0\n"
        "Xen vdd 0 low en bench_inverter\n"
        "Xs0 vdd 0 low s0 bench_inverter\n"
        "Xs1 vdd 0 low s1 bench_inverter\n"
        "Xs2 vdd 0 low s2 bench_inverter\n"
        "Xpulse vdd 0 ref en s0 s1 s2 sampb g0 g1 g2 injpulse\n"
        f"Vnear near 0 {vcm + 0.05:.6g}\n"
        f"Vfar far 0 {vcm - 0.05:.6g}\n"
        + loads
        + _inputs(vcm, ramp)
        + "Xsampler vdd 0 sampb inp inn q sampler\n"
        "Xload vdd 0 q q_load bench_inverter\n"
        f"Vhigh p2 0 {vcm + 0.3:.6g}\n"
        "Xsecond vdd 0 sampb p2 inn rot sampler\n"
        "Xload2 vdd 0 rot rot_load bench_inverter\n"
        + BENCH_INVERTER
        + ".option method=trap\n"
        + spice.control(
            f"tran {STEP} {t_end:.6g}",
            f"wrdata {name}.txt v(ref_in) v(sampb) v(g0) v(g1) v(g2) v(inp) v(inn) v(q)",
        )
    )
    spice.run(corner, name, spice.deck(corner, f"sampler timing {name}", body))
    return spice.read_wrdata(corner.dir / f"{name}.txt")


def timing(corner, vcm=COMMON_MODE, resolution=0.05e-12):
    """Pulse widths, the ref_in-to-pulse-centre delay, the aperture and the sample-to-centre skew (s).

    The sample instant is the input crossing at the sampler's pins at which its decision flips,
    found by bisection on the ramp's timing.
    """
    level = corner.vdd / 2

    def decide(crossing):
        wave = _timing_run(corner, "sampler_timing", crossing, vcm)
        t = wave["time"]
        pin = difference_crossings(t, wave["v(inp)"], wave["v(inn)"], "fall")
        if len(pin) != 1:
            raise spice.SimulationError(f"timing run: {len(pin)} input crossings")
        return wave["v(q)"][-1] > level, pin[0], wave

    low, high = REF_EDGE, REF_EDGE + 120e-12
    early, _, _ = decide(low)
    late, _, _ = decide(high)
    if early or not late:
        raise spice.SimulationError("timing run: the decision does not move from 0 to 1 across the ramp window")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decide(middle)[0]:
            high = middle
        else:
            low = middle
    _, sample_instant, wave = decide(high)

    t = wave["time"]
    ref_in = crossings(t, wave["v(ref_in)"], level, "rise")
    samp = crossings(t, wave["v(sampb)"], level, "fall")
    if len(ref_in) != 1 or len(samp) != 1:
        raise spice.SimulationError(f"timing run: {len(ref_in)} ref_in and {len(samp)} falling sampb edges")
    figures = {"aperture": sample_instant - samp[0]}
    centres = []
    for k in range(len(SEGMENT_LOADS)):
        rise = crossings(t, wave[f"v(g{k})"], level, "rise")
        fall = crossings(t, wave[f"v(g{k})"], level, "fall")
        if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
            raise spice.SimulationError(f"timing run: g{k} is not one pulse")
        centre = 0.5 * (rise[0] + fall[0])
        centres.append(centre)
        figures[f"width_g{k}"] = fall[0] - rise[0]
        figures[f"delay_g{k}"] = centre - ref_in[0]
        figures[f"skew_g{k}"] = sample_instant - centre
    figures["delay"] = float(np.mean(centres)) - ref_in[0]
    figures["skew"] = sample_instant - float(np.mean(centres))
    return figures


def aperture_ps(corner, vcm=COMMON_MODE):
    """Delay from the falling sampb edge to the sampler's sample instant, in ps."""
    return timing(corner, vcm)["aperture"] * 1e12


def main():
    corner = spice.Corner()
    seeds = range(1, 31)
    for name, value in timing(corner).items():
        spice.print_figure(f"sampler_{name}_ps", value * 1e12)
    offsets = np.array(offsets_mv(corner, seeds))
    spice.print_figure("sampler_offset_sigma_mv", float(np.std(offsets, ddof=1)))
    spice.print_figure("sampler_offset_mean_mv", float(np.mean(offsets)))
    spice.print_figure("sampler_offset_worst_mv", float(np.max(np.abs(offsets))))
    spice.print_figure("sampler_offset_worst_ps", float(np.max(np.abs(offsets))) / (SLEW * 1e-12 * 1e3))


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as failure:
        print(f"sampler_offset: {failure}", file=sys.stderr)
        sys.exit(1)
