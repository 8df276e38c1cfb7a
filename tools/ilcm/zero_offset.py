"""The detector's zero under threshold mismatch of the samplers, the pulse path and the ring."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench_ring as ring
from .spice import SimulationError, apply_mismatch, control, deck, read_wrdata, run

# Cells whose every device gets a threshold shift, and the interpolator resistors that get 0.5%. Each cell draws
# from its own stream of the seed, so a device added to one cell leaves the other cells' samples as they were.
DRAWN_CELLS = ("sampler", "injpulse", "refbuf", "ring")
INTERPOLATOR_CELL = "s2d"
INTERPOLATOR_RESISTORS = ("R1", "R2", "R3", "R4")

STRENGTH = 7

# Seed search: a bracket about the nominal zero, halved in the same session until it is under the resolution.
# The offsets' sigma is under 1 ps, so 3 ps either side holds over three sigma, and the first bracket's ends are
# not run: halvings that all read the same way put the zero outside it. Such a seed is searched once more over
# WIDENED, whose ends are run, and then fails.
BRACKET = 3e-12
WIDENED = 9e-12
RESOLUTION = 0.1e-12
# A seed's pulses are aimed with the nominal pulse delay, so they land off their aims by the seed's own delay. The
# runs of one seed may land this far apart against their aims before the session counts as broken.
LANDING_SCATTER = 0.3e-12

# ngspice's meas places the anchor up to a few tenths of a ps from our reading of the same free run. The pulses are
# aimed from it and its offset cancels in the mean landing, so the check only catches a wrong crossing.
ANCHOR_TOLERANCE = 1e-12

DECISION_PROBES = "v(p1) v(p3) v(g_all) v(bb) v(xsampa.op) v(xsampa.on)"
ANCHOR_MARK = "ZERO_ANCHOR"


def split_cells(netlist_text):
    """The netlist as a list of (subcircuit name or None, text) chunks, in order."""
    chunks, lines, current = [], [], None
    for line in netlist_text.splitlines():
        words = line.split()
        low = [word.lower() for word in words[:2]]
        if low[:1] == [".subckt"] and len(words) > 1:
            if lines:
                chunks.append((None, "\n".join(lines)))
            lines, current = [line], words[1].lower()
            continue
        lines.append(line)
        if low[:1] == [".ends"] and current is not None:
            chunks.append((current, "\n".join(lines)))
            lines, current = [], None
    if current is not None:
        raise SimulationError(f"subcircuit {current} has no .ends")
    if lines:
        chunks.append((None, "\n".join(lines)))
    return chunks


def drawn_resistors(text, seed, names=INTERPOLATOR_RESISTORS):
    """The named resistors of one subcircuit, each scaled by 1 + N(0, 0.5%), its devices left as they are."""
    drawn = apply_mismatch(text, seed, resistors=names, in_subckts=None, thresholds=False)
    missing = [name for name in names
               if not re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{.*\)\*[\d.]+\}}", drawn)]
    if missing:
        raise SimulationError(f"the interpolator lacks {', '.join(missing)}")
    return drawn.rstrip("\n")


def drawn_cells(netlist_text, seed):
    """The cells with a fixed-seed sample: delvtrand on every device of DRAWN_CELLS, 0.5% on R1-R4 of s2d."""
    out, seen = [], set()
    for name, text in split_cells(netlist_text):
        if name in DRAWN_CELLS:
            text = apply_mismatch(text, [seed, DRAWN_CELLS.index(name)], resistors=(), in_subckts=()).rstrip("\n")
            if "delvtrand" not in text:
                raise SimulationError(f"subcircuit {name} has no device to draw")
        elif name == INTERPOLATOR_CELL:
            text = drawn_resistors(text, [seed, len(DRAWN_CELLS)])
        if name:
            seen.add(name)
        out.append(text)
    missing = set(DRAWN_CELLS) | {INTERPOLATOR_CELL}
    missing -= seen
    if missing:
        raise SimulationError(f"the netlist has no subcircuit {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def rounds_for(width, resolution=RESOLUTION):
    """Halvings that take a bracket of width under resolution."""
    if not (width > 0 and resolution > 0):
        raise SimulationError(f"a bracket of {width} s cannot be searched to {resolution} s")
    return max(0, int(np.ceil(np.log2(width / resolution))))


def bracket_side(low_decision, high_decision):
    """Where the zero lies against a bracket from the decisions at its two ends.

    0 inside (bb reads 0 at the low end and 1 at the high end), -1 below it (1 at both), +1 above it (0 at both).
    bb reading 1 below and 0 above is no zero at all, and fails.
    """
    if low_decision not in (0, 1) or high_decision not in (0, 1):
        raise SimulationError(f"bracket ends read {low_decision} and {high_decision}, not bits")
    if (low_decision, high_decision) == (0, 1):
        return 0
    if (low_decision, high_decision) == (1, 1):
        return -1
    if (low_decision, high_decision) == (0, 0):
        return 1
    raise SimulationError("bb reads late at the bracket's low end and early at its high end")


def read_anchor(log):
    """The seed's own first free crossing after the pulse time, as its session echoed it."""
    hits = re.findall(rf"^{ANCHOR_MARK}\s+(\S+)\s*$", log, re.M)
    if len(hits) != 1:
        raise SimulationError(f"the session echoed {len(hits)} anchors, not one")
    try:
        value = float(hits[0])
    except ValueError:
        raise SimulationError(f"garbled anchor: {hits[0]}")
    if not np.isfinite(value) or value <= 0:
        raise SimulationError(f"the anchor is {value}")
    return value


def worst_offset(offsets):
    """The offset of largest magnitude, with its sign."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise SimulationError("no offsets, or an offset that is not a number, to take the worst from")
    return float(offsets[np.argmax(np.abs(offsets))])


def phase_error(skew, offsets):
    """|zero - null| plus the worst |offset|: the settled error of the loop with its worst mismatch sample."""
    if not np.isfinite(skew):
        raise SimulationError(f"the zero minus the null is {skew}")
    return abs(float(skew)) + abs(worst_offset(offsets))


def seed_lines(corner, setting, timing, centre, half_width, name, ends=True):
    """Control lines of one seed: a free run, then the bracket's ends (where asked) and its halvings, each a pulse
    run.

    The bisection runs inside ngspice, so its state is kept in shell variables, which outlive the plot of each
    run. A pulse is aimed from the seed's own first free crossing after PTC_PULSE_AT and the nominal pulse delay.
    """
    vdd = corner.vdd
    range_code, band, code = setting
    step = 1.0 / ring.TARGET_HZ / ring.STEPS_PER_PERIOD
    stop = timing["anchor"] + ring.ZERO_AFTER
    delay = timing["delay"]
    middle = vdd / 2
    late = stop + 1e-9

    lines = ring.code_levels(corner, band, code, strength=STRENGTH, enable=1, range_code=range_code)
    lines += [f"alter @vref[pulse] = [ 0 {vdd} {late:.6g} 20p 20p 1 2 ]",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              f"wrdata {name}_free.txt v(p1) v(p3)",
              "let lower = v(p1) - v(p3)",
              f"meas tran anchor_free when lower=0 rise=1 td={ring.PTC_PULSE_AT:.6g}",
              'set anchor = "$&anchor_free"',
              f"echo {ANCHOR_MARK} $anchor",
              f"set low = {centre - half_width:.6e}",
              f"set high = {centre + half_width:.6e}"]

    def pulse(aim, wave):
        return [f"let edge = $anchor - ({aim}) - ({delay:.6e})",
                f"alter @vref[pulse] = [ 0 {vdd} $&edge 20p 20p 1 2 ]",
                f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                f"wrdata {wave} {DECISION_PROBES}",
                "let bit = v(bb)[length(v(bb)) - 1]"]

    halvings = []
    for k in range(rounds_for(2 * half_width)):
        halvings += ["let aim = ($low + $high) / 2", 'set aim = "$&aim"']
        halvings += pulse("$aim", f"{name}_r{k}.txt")
        halvings += [f"if bit > {middle:.6g}", "set high = $aim", "else", "set low = $aim", "end"]
    if not ends:
        return lines + halvings

    # halvings only when the ends hold the zero
    lines += pulse("$low", f"{name}_low.txt") + ['set bit_low = "$&bit"']
    lines += pulse("$high", f"{name}_high.txt") + ['set bit_high = "$&bit"']
    return lines + [f"if $bit_high - $bit_low > {middle:.6g}"] + halvings + ["end"]


def seed_waves(folder, name, rounds, ends=True):
    """The decision runs that a seed's session wrote: the two ends where asked, then whichever halvings ran."""
    folder = Path(folder)
    waves = [read_wrdata(folder / f"{name}_low.txt"), read_wrdata(folder / f"{name}_high.txt")] if ends else []
    for k in range(rounds):
        path = folder / f"{name}_r{k}.txt"
        if not path.is_file():
            break
        waves.append(read_wrdata(path))
    return waves


def seed_result(folder, name, log, centre, half_width, vdd, ends=True):
    """(side, zero) from the files and log of one seed's session: side as bracket_side gives it, and zero (s) only
    when side is 0. Every decision is read again from its waveform, so a latch that did not decide fails here.
    Without the ends, halvings that all read 1 put the zero below the bracket and all 0 above it."""
    folder = Path(folder)
    free = ring.lower_crossings(read_wrdata(folder / f"{name}_free.txt"))
    anchor = read_anchor(log)
    after = free[free >= ring.PTC_PULSE_AT]
    if after.size == 0 or abs(after[0] - anchor) > ANCHOR_TOLERANCE:
        raise SimulationError(f"{name}: the session's anchor at {anchor * 1e9:.6f} ns is not the free run's first "
                              f"crossing after the pulse time")

    rounds = rounds_for(2 * half_width)
    landed, decisions = [], []
    for wave in seed_waves(folder, name, rounds, ends):
        pulse_at, _ = ring.pulse_centre(wave, vdd)
        kept = wave["time"] > pulse_at - 0.1e-9
        latch = np.maximum(wave["v(xsampa.op)"][kept], wave["v(xsampa.on)"][kept])
        decisions.append(ring.decision_bit(wave["v(bb)"][-1], latch.max(), vdd))
        landed.append(ring.pulse_error(free, pulse_at, centre))
    low, high = centre - half_width, centre + half_width
    if not ends:
        if len(landed) != rounds:
            raise SimulationError(f"{name}: {len(landed)} of {rounds} halvings ran")
        if len(set(decisions)) == 1:
            return (-1 if decisions[0] else 1), None
        return 0, aimed_zero(bisection_aims(low, high, decisions)[2:], landed, decisions, name)
    side = bracket_side(decisions[0], decisions[1])
    if side:
        return side, None
    if len(landed) != rounds + 2:
        raise SimulationError(f"{name}: {len(landed) - 2} of {rounds} halvings ran")
    return 0, aimed_zero(bisection_aims(low, high, decisions[2:]), landed, decisions, name)


def bisection_aims(low, high, halvings):
    """The errors that the session aimed at: its two ends, then each halving as the decisions before it chose."""
    aims = [low, high]
    for bit in halvings:
        aims.append(0.5 * (low + high))
        if bit:
            high = aims[-1]
        else:
            low = aims[-1]
    return aims


def aimed_zero(aims, landed, decisions, name="seed"):
    """The zero from a bisection in aimed errors, moved by the mean of where the pulses landed against their aims.

    The pulse centre is read between time steps, so single landings scatter by several hundredths of a ps while the
    aims are exact. The mean offset of all the runs carries the seed's own pulse delay.
    """
    aims, landed = np.asarray(aims, dtype=float), np.asarray(landed, dtype=float)
    if aims.shape != landed.shape or not np.all(np.isfinite(landed)):
        raise SimulationError(f"{name}: {aims.size} aims for {landed.size} landed pulses, or a gap")
    below, above = ring.zero_bracket(aims, decisions)
    if above - below > RESOLUTION * (1 + 1e-6):
        raise SimulationError(f"{name}: the aimed bracket is {(above - below) * 1e12:.3f} ps wide")
    misses = landed - aims
    if np.ptp(misses) > LANDING_SCATTER:
        raise SimulationError(f"{name}: the pulses landed {np.ptp(misses) * 1e12:.3f} ps apart against their aims")
    return 0.5 * (below + above) + float(np.mean(misses))


def seed_search(corner, include, netlist, setting, timing, centre, half_width, name, ends=True):
    """One seed's session over centre +- half_width, and its result as seed_result gives it."""
    body = ring.bench_body(corner, include)
    body += "Bg_all g_all 0 v = max(max(v(g0), v(g1)), v(g2))\n"
    body += f".ic v(p1)=0 v(p2)={corner.vdd} v(p3)=0\n"
    body += control(*seed_lines(corner, setting, timing, centre, half_width, name, ends))
    log = run(corner, name, deck(corner, "detector zero under mismatch", body, netlist=netlist))
    return seed_result(corner.dir, name, log, centre, half_width, corner.vdd, ends)


def seed_zero(corner, include, setting, timing, nominal, seed):
    """The zero of one seed, widened once if it lies outside the first bracket."""
    netlist = corner.dir / f"cells_zero_seed{seed}.spice"
    netlist.write_text(drawn_cells(Path(corner.netlist).read_text(), seed))
    for half_width, ends in ((BRACKET, False), (WIDENED, True)):
        name = f"zoff_seed{seed}_{round(half_width * 1e12)}ps"
        side, zero = seed_search(corner, include, str(netlist), setting, timing, nominal, half_width, name, ends)
        if side == 0:
            print(f"# zero offset seed {seed}: {(zero - nominal) * 1e12:+.3f} ps", flush=True)
            return zero
        print(f"# zero offset seed {seed}: outside +-{half_width * 1e12:.0f} ps, "
              f"{'below' if side < 0 else 'above'} it", flush=True)
    raise SimulationError(f"seed {seed}: the zero lies more than {WIDENED * 1e12:.0f} ps "
                          f"{'below' if side < 0 else 'above'} the nominal zero")


def zero_offsets(corner, include, setting, seeds, workers=2):
    """The nominal zero of sampler A and each seed's zero minus it (s), at setting, strength 7, pulse present.

    Both are e = free crossing - pulse centre, each seed with its own free-running crossings. The nominal search
    is the ring bench's own, over T/8 either side of the pulse centre, since the null lies within a few ps of it.
    """
    seeds = list(seeds)
    if not seeds:
        raise SimulationError("no seeds for the zero's mismatch run")
    timing = ring.free_timing(corner, include, setting, prefix="zoff_")
    nominal, _ = ring.detector_zero(corner, include, setting, timing, 0.0, "_offset")
    with ThreadPoolExecutor(workers) as pool:
        zeros = list(pool.map(lambda seed: seed_zero(corner, include, setting, timing, nominal, seed), seeds))
    return nominal, [zero - nominal for zero in zeros]
