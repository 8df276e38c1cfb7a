"""Closed loop on transistors with the logic co-simulated: preset codes, run A, steps B and C."""

import copy
import math
import os
import resource
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench_ring, measure
from .bench_div import kit_cells as kit_cell_text
from .model_step import model_error_pct
from .spice import ROOT, Corner, SimulationError, control, deck, kit_cells, print_figure, read_wrdata, run

N = 24
F_REF = 250e6
T_REF = 1.0 / F_REF
F_TARGET = N * F_REF
STRENGTH = 7
# The transistor runs track at the controller's reset gain, in 1/256 LSB a decision, and write no gain.
RESET_GAIN = 2
FRACTION_BITS = 8
# The preset code and fraction put the ring's free frequency this close to N f_ref, in LSB.
PRESET_LIMIT_LSB = 0.1

# Split run. The settling from a 30 ps error runs on the model fitted here (run A, 40 cycles), and the transistors
# run from the null only: run L holds lock for CYCLES_HELD cycles, and runs B and C each take one 20 ps step
# after CYCLES_LOCK cycles at the null.
CYCLES_A = 40
SETTLED_A = 25
START_ERROR = 30e-12
CYCLES_HELD = 10
CYCLES_LOCK = 3
CYCLES_STEP = 8
STEP = 20e-12
# Five fast edges take the logic out of reset and load the strapped codes; pulses start at FIRST_EDGE.
PREAMBLE = (0.3e-9, 0.8e-9, 1.3e-9, 1.8e-9, 2.3e-9)
FIRST_EDGE = 4.3e-9
SETTLE_FREE = 3.0e-9
# From zero (uic), the tuning current is still settling 25 ns after the start, so pulses start later.
FIRST_EDGE_UIC = 24.3e-9
SETTLE_FREE_UIC = 22.0e-9
RANGE_NOMINAL = 2
RANGES = 4
BANDS = 16
BAND_GUESS = 7
DAC_MARGIN = 12
PRESET_STEPS = 3
ZERO_SEEDS = 30
ENDS_HZ = (5.0e9, 7.0e9)
LOCK_LIMIT = 10e-12
TSTEP = "3p"

# Free runs for the preset search: two reference edges one period apart, after the ring has settled (it is within
# 0.05% of its final frequency about 3 ns after a start from its operating point).
TUNE_EDGE = 5.0e-9
# Where the core finds no operating point, runs start from zero (uic) and the bias core and the bank's
# floating plates settle for tens of ns, so the free runs measure later.
TUNE_EDGE_UIC = 24.0e-9

# Null runs: one reference edge after the ring settles, read after the disturbance dies out.
NULL_EDGE = 1.5e-9
NULL_EDGE_UIC = 24.0e-9
NULL_AFTER = 1.4e-9
NULL_READ = 4
NULL_ERRORS = (-4e-12, 0.0, 4e-12, 8e-12, 12e-12)

# The model's block runs, run A, and runs B and C go side by side; the sampler runs fill in.
WORKERS = int(os.environ.get("ILCM_LOOP_WORKERS", "4"))

# The preset search runs its free runs in pairs, beside the sampler's timing runs.
PRESET_WORKERS = 2
# The seeds, the range's ends and the model's blocks run beside the chain of preset, null, zero and runs L, B and C,
# which sets the bench's time, so their simulations go at a lower priority.
SIDE_NICENESS = 5

# Sampler A's clock (active low), and its latch nodes and output for the zero search.
SAMPLE_CLOCK = "v(xcore.sampb)"
LATCH_PLUS = "v(xcore.xsampa.op)"
LATCH_MINUS = "v(xcore.xsampa.on)"
ZERO_PROBES = f"v(bb) {LATCH_PLUS} {LATCH_MINUS}"

# The zero's mismatch runs share the bench's budget of ngspice runs with the two that go beside them.
ZERO_WORKERS = max(1, WORKERS - 2)

KIT_CELLS = ["INVx1_ASAP7_75t_L"]

# From zero (uic), one free run of this length at the guess codes gives every later run its start state. The
# starver bias settles within 20 ns of a start from zero at ss, the corner that starts there.
START_UIC = 32e-9
STATE_NETS = ("outp", "outn", "div", "bb", "rot", "ref", "ref_in")


def core_includes(corner):
    return (f".include {kit_cells(corner, KIT_CELLS)}\n"
            f".include {ROOT / 'spice' / 'divider.sp'}\n"
            f".include {ROOT / 'spice' / 'core.sp'}\n")


def reference_source(pwl):
    # Real edge through the impedance of an upstream clock buffer.
    return (f"Vref ref_src 0 PWL({pwl})\n"
            "Rref ref_src ref_in 200\n")


CORE_INSTANCE = ("Xcore vdd vss ref_in nb0 nb1 nb2 nb3 nr0 nr1 nd0 nd1 nd2 nd3 nd4 nd5 nd6 nen ns0 ns1 ns2 "
                 "np0 np1 np2 np3 outp outn div bb rot ref core\n")

LOADS = ("Cloadp outp 0 20f\n"
         "Cloadn outn 0 20f\n"
         "Cloaddiv div 0 1f\n")

PROBES = (f"v(xcore.p1) v(xcore.p2) v(xcore.p3) {SAMPLE_CLOCK} v(xcore.g2) v(outp) v(outn) v(div) v(bb) "
          "v(rot) v(ref) v(en_logic) i(vsupply) " + " ".join(f"v(nd{i})" for i in range(7)))


def supply(corner):
    return (f"Vsupply vdd 0 {corner.vdd}\n"
            "Vground vss 0 0\n")


def bits(code, width):
    return [(code >> i) & 1 for i in range(width)]


def code_bits(range_code, band, dac, enable=1, strength=STRENGTH, n=N):
    """Every code input of the core by name, before the inversion that the logic applies."""
    values = {f"b{i}": b for i, b in enumerate(bits(band, 4))}
    values.update({f"r{i}": b for i, b in enumerate(bits(range_code, 2))})
    values.update({f"d{i}": b for i, b in enumerate(bits(dac, 7))})
    values.update({f"s{i}": b for i, b in enumerate(bits(strength, 3))})
    values.update({f"p{i}": b for i, b in enumerate(bits(n - 16, 4))})
    values["en"] = enable
    return values


def code_sources(corner, values):
    """Bench sources for the code inputs, each inverted as the logic sends it, through 1 kOhm."""
    return "".join(f"Vn{name} n{name}_src 0 {0.0 if bit else corner.vdd}\nRn{name} n{name}_src n{name} 1k\n"
                   for name, bit in values.items())


def code_alters(corner, values):
    return [f"alter vn{name} dc={0.0 if bit else corner.vdd}" for name, bit in values.items()]


def logic_has_range():
    """The wrapper drives the range bits once the controller owns them."""
    return "strap_range" in (ROOT / "benches" / "cosim" / "ilcm_cosim.sv").read_text()


def vvp_argument(vvp, folder):
    """The logic's vvp file as d_cosim is to open it: relative to the run folder that ngspice runs in.

    ngspice lower-cases the model's sim_args, so an absolute path through a folder with capitals names a file
    that is not there. Inside the run's own output folder every name is the bench's own, in lower case.
    """
    relative = os.path.relpath(Path(vvp).resolve(), Path(folder).resolve())
    if relative != relative.lower():
        raise SimulationError(f"the logic's vvp file ({relative} from {folder}) has capitals that ngspice would "
                              "lower-case")
    return relative


def logic(corner, vvp, range_code, band, dac, inject=True, fraction=0):
    """The controller through d_cosim, strapped into TRACK. Each code bit leaves it inverted, so the core's
    own kit inverter restores it; with inject=False the enable is held off at the core's input instead."""
    vvp = vvp_argument(vvp, corner.dir)
    low, high = 0.4 * corner.vdd, 0.6 * corner.vdd
    with_range = logic_has_range()
    outputs = (["b3", "b2", "b1", "b0"] + (["r1", "r0"] if with_range else [])
               + ["d6", "d5", "d4", "d3", "d2", "d1", "d0", "en", "s2", "s1", "s0", "p3", "p2", "p1", "p0", "lock"])
    straps = f'"+strap_track=1" "+strap_band={band}" "+strap_dac={dac}" "+strap_fraction={fraction}"'
    if with_range:
        straps += f' "+strap_range={range_code}"'
    # Reset lets go just before the preamble. From zero (uic) the preamble comes 20 ns later, and a controller
    # already running would read those 20 ns without a reference as a lost reference and restart BAND on its
    # return, dropping the strapped TRACK and the injection with it.
    release = 0.2e-9 + first_edge(corner) - FIRST_EDGE
    lines = [
        f"Vrst rst_src 0 PWL(0 0 {release:.4e} 0 {release + 20e-12:.4e} {corner.vdd})",
        "Alogic_in [ref rst_src div bb rot] [dclk drst ddiv dbb drot] logic_in",
        f".model logic_in adc_bridge in_low={low:.4f} in_high={high:.4f} rise_delay=1p fall_delay=1p",
        "Alogic [dclk drst ddiv dbb drot] [" + " ".join(f"l_{name}" for name in outputs) + "] ilcm",
        f'.model ilcm d_cosim simulation="ivlng" delay=1p sim_args=["{vvp}" {straps}]',
        ".model logic_not d_inverter rise_delay=1p fall_delay=1p",
        f".model logic_out dac_bridge out_low=0 out_high={corner.vdd} out_undef={corner.vdd / 2} "
        "t_rise=15p t_fall=15p",
    ]
    if not with_range:
        # Until the controller owns the range, its bits come from bench sources, inverted like the rest.
        values = code_bits(range_code, band, dac)
        lines.append(code_sources(corner, {"r0": values["r0"], "r1": values["r1"]}).rstrip())
    for name in outputs[:-1]:
        if name == "en" and not inject:
            lines.append(f"Vnen nen_src 0 {corner.vdd}\nRnen nen_src nen 1k\nAnot_en l_en nl_en logic_not")
            continue
        lines.append(f"Anot_{name} l_{name} nl_{name} logic_not")
        lines.append(f"Aout_{name} [nl_{name}] [n{name}] logic_out")
    lines.append("Aout_lock [l_lock] [lock] logic_out")
    lines.append("Aprobe_en [l_en] [en_logic] logic_out")
    return "\n".join(lines) + "\n"


def build_logic(corner):
    out = corner.dir / "cosim"
    subprocess.run(["bash", str(ROOT / "benches" / "cosim" / "build.sh"), str(out)], check=True,
                   stdout=subprocess.DEVNULL)
    vvp = out / "ilcm_cosim.vvp"
    if not vvp.is_file():
        raise SimulationError("the controller did not compile")
    return vvp


BIAS_NODES = ("itune", "vbd", "vbn", "vbp", "vbpf")


def ring_bias_devices(corner):
    """The ring's own bias devices (those on itune and the starver gate nets alone), renamed for a bench."""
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
        terminals = words[1:5] if words[0][0].upper() == "N" else words[1:3]
        if set(terminals) <= set(BIAS_NODES) | {"vdd", "vss"} and set(terminals) & set(BIAS_NODES):
            renamed = [node if node in ("vdd", "vss", "itune") else f"ring_{node}" for node in terminals]
            lines.append(" ".join([f"{words[0]}_bench"] + renamed + words[len(terminals) + 1:]))
    if not lines:
        raise SimulationError("no bias devices on itune in the ring")
    return "\n".join(lines) + "\n"


def bias_point(corner, codes):
    """DC levels of every node of the bias generator, the DAC and the ring's bias devices at these codes,
    from an operating point of those alone, named as in the core."""
    values = code_bits(*codes)
    levels = "".join(f"V{name} {name} 0 {corner.vdd if values[name] else 0.0}\n"
                     for name in ("r0", "r1") + tuple(f"d{i}" for i in range(7)))
    body = (supply(corner) + levels
            + "Xbias vdd vss iref iconv ibias\nVconv_load vdd iconv 0\n"
            + "Xdac vdd vss iref r0 r1 d0 d1 d2 d3 d4 d5 d6 itune idac\n"
            + ring_bias_devices(corner))
    # named by its codes, because the preset search runs two of these side by side in one folder
    tag = "bias_point_r{}_b{}_d{}".format(*codes)
    log = run(corner, tag, deck(corner, "ilcm bias operating point", body + control("op", "print all")))
    found = {}
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if len(words) != 2:
            continue
        name = words[0].lower()
        if name.startswith(("xbias.", "xdac.")) or name in ("iref", "itune"):
            net = f"xcore.{name}"
        elif name.startswith("ring_"):
            net = f"xcore.xring.{name[5:]}"
        else:
            continue
        try:
            found[net] = float(words[1])
        except ValueError:
            continue
    needed = {"xcore.xbias.gf", "xcore.itune", "xcore.iref"}
    if not needed <= set(found):
        raise SimulationError(f"the bias operating point lacks {sorted(needed - set(found))}")
    return found


def start_option(corner):
    return " uic" if getattr(corner, "uic", False) else ""


def choose_start(corner):
    """Start every run from an operating point where the core finds one at this corner, else from zero."""
    codes = (RANGE_NOMINAL, BAND_GUESS, 64)
    corner.uic = False
    try:
        source_session(corner, "start_check", codes, [("start_check", code_bits(*codes, enable=0), 1e-6)],
                       0.3e-9, 2e-6)
    except SimulationError as failure:
        if "Transient op failed" not in (corner.dir / "start_check.log").read_text(errors="replace"):
            raise failure
        corner.uic = True
    print_figure("op_start", 0 if corner.uic else 1)


def initial_state(corner, codes):
    # The whole core finds no operating point alone (the divider's state is free with its clock held). With
    # the bias generator, the DAC, the ring's starver bias and the ring's nodes held at their levels for
    # these codes it does at tt, and every run starts from that point. A start from zero with uic left the
    # bias core and the bank's floating plates settling for tens of ns, and the ring ran 0.9% fast at 12 ns.
    # At ss that operating point is not found either (singular matrix), and the runs start from zero.
    # From zero, the supply and the code bits must start at their levels too: a starver filter capacitor
    # returned to vdd otherwise starts with the supply's full step across it and holds the ring off for
    # tens of ns.
    levels = bias_point(corner, codes)
    bits = code_bits(*codes)
    inside = {"p1": "p1c", "p2": "p2c", "p3": "p3c"}
    rail_levels = {}
    for name, bit in bits.items():
        rail_levels[f"n{name}"] = 0.0 if bit else corner.vdd
        rail_levels[f"xcore.{inside.get(name, name)}"] = corner.vdd if bit else 0.0
    rails = " ".join(f"v({net})={value}" for net, value in rail_levels.items())
    state = getattr(corner, "state", None)
    if state:
        # The settled state at its own codes, with the bias nodes moved by what the DC operating point moves
        # between those codes and these.
        moved = {net: value + levels[net] - state["levels"][net] for net, value in state["nodes"].items()
                 if net in levels and net in state["levels"]}
        nodes = {**state["nodes"], **moved, **rail_levels, "vdd": corner.vdd}
        return ".ic " + " ".join(f"v({net})={value:.6g}" for net, value in sorted(nodes.items())) + "\n"
    nodes = " ".join(f"v({net})={value:.6f}" for net, value in sorted(levels.items()))
    return (f".ic {nodes} v(vdd)={corner.vdd} {rails} "
            f"v(xcore.p1)=0 v(xcore.p2)={corner.vdd} v(xcore.p3)=0\n")


def loop_run(corner, vvp, codes, pwl, tstop, inject, tag, fraction=0):
    range_code, band, dac = codes
    body = (supply(corner)
            + logic(corner, vvp, range_code, band, dac, inject, fraction)
            + CORE_INSTANCE + LOADS
            + reference_source(pwl)
            + initial_state(corner, codes)
            + ".option method=trap\n"
            + control(f"tran {TSTEP} {tstop:.6e}{start_option(corner)}", f"wrdata {tag}.dat {PROBES}"))
    title = (f"ilcm loop {tag}: range {range_code} band {band} dac {dac} fraction {fraction}/256, "
             f"injection {'on' if inject else 'held off'}")
    run(corner, tag, deck(corner, title, core_includes(corner) + body))
    return read_wrdata(corner.dir / f"{tag}.dat")


def wrap(delay, period):
    return (delay + period / 2) % period - period / 2


def sample_instants(wave, corner, aperture):
    """The samplers decide an aperture after the falling edge of their active-low clock."""
    return measure.crossings(wave["time"], wave[SAMPLE_CLOCK], corner.vdd / 2, "fall") + aperture


def first_edge(corner):
    return FIRST_EDGE_UIC if corner.uic else FIRST_EDGE


def reference_edges(count, shifts, first=FIRST_EDGE):
    """Edges of the reference: the preamble, then count regular edges; shifts are (cycle, delay) pairs.

    The preamble keeps its distance to the first regular edge, so a later first edge (uic) moves it too:
    a gap of many reference periods after it would read as a lost reference to the logic.
    """
    shift = first - FIRST_EDGE
    preamble = [edge + shift for edge in PREAMBLE] if shift else list(PREAMBLE)
    regular = [first + k * T_REF + sum(d for start, d in shifts if k >= start) for k in range(count)]
    return np.array(list(preamble) + regular)


def pwl_from_edges(edges):
    edge = 20e-12
    points = ["0 0"]
    gaps = np.append(np.diff(edges), T_REF)
    for rise, gap in zip(edges, gaps):
        fall = rise + gap / 2
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + edge:.6e} 0"]
    return " ".join(points)


def frequency_over(wave, start, stop):
    """Mean frequency of the ring between two instants, from its lower crossings around them."""
    crossings = measure.difference_crossings(wave["time"], wave["v(xcore.p1)"], wave["v(xcore.p3)"], "rise")
    if crossings.size < 5 or crossings[0] > start or crossings[-1] < stop:
        raise SimulationError(f"the ring did not oscillate through {start:.3e} to {stop:.3e} s")
    phase = np.interp([start, stop], crossings, np.arange(crossings.size))
    return (phase[1] - phase[0]) / (stop - start)


# core runs from bench sources: the preset search and the null

def source_session(corner, tag, codes, runs, stop, period, after=(), probes=""):
    """Transients of the core with its codes from bench sources, one ngspice session.

    runs: (name, values, first_edge) with values from code_bits, which may differ from codes in the
    enable only, because the initial state is set for codes. The reference rises at first_edge and
    then every period. Returns the waveforms by name.
    """
    values = runs[0][1]
    body = (supply(corner)
            + code_sources(corner, values)
            + CORE_INSTANCE + LOADS
            + f"Vref ref_src 0 pulse(0 {corner.vdd} {runs[0][2]:.6e} 20p 20p {period / 2:.6e} {period:.6e})\n"
            + "Rref ref_src ref_in 200\n"
            + initial_state(corner, codes)
            + ".option method=trap\n")
    lines = []
    for name, values, first_edge in runs:
        lines += code_alters(corner, values)
        lines += [f"alter @vref[pulse] = [ 0 {corner.vdd} {first_edge:.6e} 20p 20p {period / 2:.6e} {period:.6e} ]",
                  f"tran {TSTEP} {stop:.6e}{start_option(corner)}",
                  f"wrdata {name}.dat v(xcore.p1) v(xcore.p2) v(xcore.p3) {SAMPLE_CLOCK} v(xcore.g2) {probes}".rstrip()]
    lines += list(after)
    run(corner, tag, deck(corner, f"ilcm core from bench codes: {tag}", core_includes(corner) + body
                          + control(*lines)))
    return {name: read_wrdata(corner.dir / f"{name}.dat") for name, _, _ in runs}


def free_frequencies(corner, points):
    """Free-running frequency at each (range, band, dac), taken over exactly one reference period.

    The samplers' input pairs load the ring harder while their clock is high, so the reference runs
    and the period holds one sample clock, as in the loop.
    """
    edge = TUNE_EDGE_UIC if corner.uic else TUNE_EDGE

    def one(codes):
        name = "tune_r{}_b{}_d{}".format(*codes)
        wave = source_session(corner, name, codes, [(name, code_bits(*codes, enable=0), edge)],
                              edge + T_REF + 0.35e-9, T_REF)[name]
        return frequency_over(wave, edge, edge + T_REF)

    # two points at a time, each in its own ngspice run
    with ThreadPoolExecutor(max_workers=PRESET_WORKERS) as pool:
        return list(pool.map(one, points))


def read_state(path):
    """Node voltages of a saved transient state (wrnodev), the core's own nets and its outputs only."""
    if not path.is_file():
        raise SimulationError(f"the start-state run wrote no state ({path.name})")
    nodes = {}
    for line in path.read_text().splitlines():
        if not line.startswith(".ic"):
            continue
        net, _, value = line[len(".ic"):].partition("=")
        net = net.strip()[2:-1].lower()
        if net.startswith("xcore.") or net in STATE_NETS:
            nodes[net] = float(value)
    if not any(net.startswith("xcore.xring.") for net in nodes):
        raise SimulationError(f"the saved state {path.name} holds no ring node")
    if not all(np.isfinite(list(nodes.values()))):
        raise SimulationError(f"the saved state {path.name} holds values that are not numbers")
    return nodes


def start_state(corner, codes, stop, tag):
    """Run the core free at codes (injection held off, the reference clocking the samplers as in the loop), keep
    its end state as the start of every later run, and return the ring's frequency over the last reference
    period."""
    name = f"start_r{codes[0]}_b{codes[1]}_d{codes[2]}"
    path = corner.dir / f"{name}.ic"
    path.unlink(missing_ok=True)
    edge = (TUNE_EDGE_UIC if corner.uic else TUNE_EDGE)
    wave = source_session(corner, name, codes, [(name, code_bits(*codes, enable=0), edge)], stop, T_REF,
                          after=[f"wrnodev {path.name}"])[name]
    frequency = frequency_over(wave, stop - T_REF - 0.3e-9, stop - 0.3e-9)
    corner.state = {"nodes": read_state(path), "levels": bias_point(corner, codes)}
    corner.uic = False
    print(f"# {tag}: settled at range {codes[0]}, band {codes[1]}, DAC {codes[2]}: {frequency / 1e9:.5f} GHz",
          flush=True)
    return frequency


def code_for(target, low, high, codes=(32, 96)):
    per_code = (high - low) / (codes[1] - codes[0])
    if not per_code > 0:
        return None, per_code
    return codes[0] + (target - low) / per_code, per_code


def next_setting(range_code, band, low, high, code, tried, step=1.06):
    """The range and band to try after a miss: jump by the band steps that the miss needs (about 6% a
    band), and past the last band move to the next current range, where the bands start over."""
    middle = 0.5 * (low + high)
    jump = int(round(math.log(middle / F_TARGET) / math.log(step))) or (1 if code < DAC_MARGIN else -1)
    band += jump
    if band < 0:
        range_code, band = range_code + 1, BANDS - 1 - BAND_GUESS
    elif band >= BANDS:
        range_code, band = range_code - 1, BAND_GUESS
    if range_code not in range(RANGES) or (range_code, band) in tried:
        return None
    return range_code, band


def preset_codes(corner):
    """Range, band and DAC code nearest N f_ref, from free runs of the core at this corner.

    Codes 32 and 96 bracket each band tried; a miss jumps bands and then ranges. A target that no range
    and band reach with DAC margin fails the run. Secant steps on the ring's own curve then settle the
    code, because the ring is not linear in the DAC code.
    """
    range_code, band, tried = RANGE_NOMINAL, BAND_GUESS, {}
    while True:
        low, high = free_frequencies(corner, [(range_code, band, 32), (range_code, band, 96)])
        tried[range_code, band] = (round(low / 1e9, 4), round(high / 1e9, 4))
        code, per_code = code_for(F_TARGET, low, high)
        if code is None:
            raise SimulationError(f"the DAC does not speed the ring up at range {range_code}, band {band}")
        if DAC_MARGIN <= code <= 127 - DAC_MARGIN:
            break
        setting = next_setting(range_code, band, low, high, code, tried)
        if setting is None:
            raise SimulationError(f"no range and band reach {F_TARGET / 1e9:.3f} GHz with {DAC_MARGIN} codes "
                                  f"of DAC margin (GHz at codes 32 and 96: {tried})")
        range_code, band = setting

    points = {32: low, 96: high}
    for _ in range(PRESET_STEPS):
        dac = int(round(code))
        if dac not in points:
            points[dac] = free_frequencies(corner, [(range_code, band, dac)])[0]
        near = sorted(points, key=lambda c: abs(c - dac))[:2]
        per_code = (points[near[0]] - points[near[1]]) / (near[0] - near[1])
        code = dac + (F_TARGET - points[dac]) / per_code
        if abs(code - dac) < 0.5:
            break
    return (range_code, band, int(round(code))), per_code


def fraction_for(target, low, high):
    """Where target falls between the free frequencies of two adjacent DAC codes, in LSB from the lower code."""
    if not (np.isfinite(low) and np.isfinite(high) and high > low):
        raise SimulationError(f"adjacent DAC codes do not speed the ring up ({low:.6e} to {high:.6e} Hz)")
    return (target - low) / (high - low)


def fraction_code(fraction):
    """The strapped fraction in 1/2^FRACTION_BITS LSB, held inside one code."""
    return int(min(max(round(fraction * 2 ** FRACTION_BITS), 0), 2 ** FRACTION_BITS - 1))


def settled_preset(corner):
    """The preset search: the codes nearest N f_ref, then the code and fraction from free runs at two adjacent
    codes. From zero (uic) every run starts from the end state of one free run at the guess codes, since a run
    from zero would otherwise spend 24 ns coming up.

    Returns the codes, the fraction in 1/256 LSB and the (code, Hz) pairs of the settled ring."""
    if corner.uic:
        start_state(corner, (RANGE_NOMINAL, BAND_GUESS, 64), START_UIC, "start state")
    codes, per_code = preset_codes(corner)

    range_code, band, dac = codes
    measured = {}

    def free_at(*codes):
        wanted = [code for code in codes if code not in measured]
        for code, hz in zip(wanted, free_frequencies(corner, [(range_code, band, code) for code in wanted])):
            measured[code] = hz
            print(f"# settled free run at DAC {code}: {hz / 1e9:.5f} GHz", flush=True)
        return [measured[code] for code in codes]

    for _ in range(PRESET_STEPS):
        # The code's neighbour on the side that the secant step points to is run beside it.
        guess = dac + 1 if dac not in measured or measured[dac] <= F_TARGET else dac - 1
        at_dac, _ = free_at(dac, min(max(guess, 0), 127))
        low = min(max(dac if at_dac <= F_TARGET else dac - 1, 0), 126)
        fraction = fraction_for(F_TARGET, *free_at(low, low + 1))
        dac = low
        if 0 <= fraction < 1:
            break
        dac = min(max(low + int(math.floor(fraction)), 0), 126)
    at_dac, above = free_at(dac, dac + 1)
    lsb = above - at_dac
    strap = fraction_code(fraction)
    offset = (at_dac + lsb * strap / 2 ** FRACTION_BITS - F_TARGET) / lsb
    print_figure("free_settled_ghz", at_dac / 1e9)
    print_figure("lsb_settled_mhz", lsb / 1e6)
    print_figure("preset_fraction_256", strap)
    print_figure("preset_offset_lsb", offset)
    if abs(offset) > PRESET_LIMIT_LSB:
        print(f"# the preset starts {offset:.3f} LSB from N f_ref, past {PRESET_LIMIT_LSB} LSB", flush=True)
    return (range_code, band, dac), strap, sorted(measured.items())


def locate_null(corner, codes):
    """The injection null of the core at these codes: the pulse position against the ring's lower
    crossing at which one pulse leaves the ring's phase where it was.

    Each run holds one reference edge. The free run has injection held off but the same sample
    clock, so the samplers' load on the ring cancels. e is the free crossing minus the pulse centre
    (g2), and the move is how far the pulse pulled the ring earlier once the disturbance has died out.
    Returns the null (s, as e), the phase transfer, the delays of the pulse centre and of the falling sampb
    edge from the reference source's edge, and the free run's crossings, anchor and period for the zero search.
    """
    edge = NULL_EDGE_UIC if corner.uic else NULL_EDGE
    stop = edge + NULL_AFTER
    values_off, values_on = code_bits(*codes, enable=0), code_bits(*codes, enable=1)
    first = source_session(corner, "null_probe", codes, [("null_free", values_off, 2 * stop),
                                                  ("null_at_edge", values_on, edge)], stop, 4 * stop)
    free_wave, probe = first["null_free"], first["null_at_edge"]
    level = corner.vdd / 2
    centre = measure.pulse_centres(probe["time"], probe["v(xcore.g2)"], level, [edge], 0.3e-9)[0][0]
    samp = measure.crossings(probe["time"], probe[SAMPLE_CLOCK], level, "fall")
    samp = samp[samp > edge]
    if samp.size == 0:
        raise SimulationError("no sample clock after the null run's reference edge")
    free = measure.difference_crossings(free_wave["time"], free_wave["v(xcore.p1)"], free_wave["v(xcore.p3)"],
                                        "rise")
    delay = centre - edge
    period = float(np.mean(np.diff(free[(free > edge - 0.6e-9) & (free < edge)])))
    anchor = free[np.searchsorted(free, edge + delay + max(NULL_ERRORS))]

    # The reference run has the sample clock of the middle point with injection held off, so that the
    # samplers' load on the ring, which the free run lacks, is the same in every run.
    middle = anchor - float(np.median(NULL_ERRORS)) - delay
    runs = [("null_samp_only", values_off, middle)]
    runs += [(f"null_e{k}", values_on, anchor - error - delay) for k, error in enumerate(NULL_ERRORS)]
    waves = source_session(corner, "null_ptc", codes, runs, stop, 4 * stop)
    reference = waves["null_samp_only"]
    reference = measure.difference_crossings(reference["time"], reference["v(xcore.p1)"], reference["v(xcore.p3)"],
                                             "rise")
    read = reference[reference > stop - NULL_READ * period - 1e-12][-NULL_READ:]
    if read.size < NULL_READ or read[0] < anchor + 0.3e-9:
        raise SimulationError("the null runs end before the ring has settled after the pulse")
    errors, moves = [], []
    for name, _, edge_k in runs[1:]:
        wave = waves[name]
        centre_k = measure.pulse_centres(wave["time"], wave["v(xcore.g2)"], level, [edge_k], 0.3e-9)[0][0]
        errors.append(free[np.argmin(np.abs(free - centre_k))] - centre_k)
        shifted = measure.difference_crossings(wave["time"], wave["v(xcore.p1)"], wave["v(xcore.p3)"], "rise")
        shift = np.mean([shifted[np.argmin(np.abs(shifted - t))] - t for t in read])
        moves.append(-wrap(shift, period))
    null = measure.stable_null(errors, moves)
    return {"null": null, "errors": np.array(errors), "moves": np.array(moves), "delay": delay,
            "samp_delay": samp[0] - edge, "free": free, "anchor": anchor, "period": period}


# sampler A's zero on the core

def zero_decision(wave, edge, vdd):
    """Sampler A's bb after one reference edge, once its latch has regenerated."""
    missing = [name for name in ("time", "v(bb)", LATCH_PLUS, LATCH_MINUS) if name not in wave]
    if missing:
        raise SimulationError(f"the zero run lacks {missing}")
    kept = wave["time"] > edge
    latch = np.maximum(wave[LATCH_PLUS][kept], wave[LATCH_MINUS][kept])
    if latch.size == 0:
        raise SimulationError("the zero run ends before its reference edge")
    return bench_ring.decision_bit(wave["v(bb)"][-1], latch.max(), vdd)


def core_zero(corner, codes, null):
    """Sampler A's zero on the whole core at these codes with the pulse present, as e (free crossing minus pulse
    centre), searched from null - T/8 to null + T/8 with one reference edge a run. Returns the zero and the
    number of runs."""
    free, anchor, delay, period = null["free"], null["anchor"], null["delay"], null["period"]
    values = code_bits(*codes, enable=1)
    stop = anchor + bench_ring.ZERO_AFTER
    count = [0]

    def decide(error):
        count[0] += 1
        name = f"zero_{count[0]}"
        edge = anchor - error - delay
        wave = source_session(corner, name, codes, [(name, values, edge)], stop, 4 * stop,
                              probes=ZERO_PROBES)[name]
        centre = measure.pulse_centres(wave["time"], wave["v(xcore.g2)"], corner.vdd / 2, [edge], 0.3e-9)[0][0]
        bit = zero_decision(wave, edge, corner.vdd)
        landed = bench_ring.pulse_error(free, centre, error)
        print(f"# zero search: e = {landed * 1e12:.3f} ps, bb = {bit}", flush=True)
        return landed, bit

    span = bench_ring.ZERO_SPAN * period
    return bench_ring.zero_search(decide, null["null"] - span, null["null"] + span, bench_ring.ZERO_RESOLUTION,
                                  bench_ring.ZERO_ROUNDS)


def pull_at(errors, moves, error):
    """The pulse's pull PTC(e) at one error, interpolated on the null runs' transfer (positive pulls the ring
    earlier). An error outside the runs fails rather than extrapolating."""
    errors, moves = np.asarray(errors, dtype=float), np.asarray(moves, dtype=float)
    if errors.shape != moves.shape or errors.size < 2 or not np.all(np.isfinite(errors) & np.isfinite(moves)):
        raise SimulationError("the phase transfer has missing or unequal points")
    order = np.argsort(errors)
    errors, moves = errors[order], moves[order]
    if np.any(np.diff(errors) <= 0):
        raise SimulationError("two phase-transfer points at the same error")
    if not (np.isfinite(error) and errors[0] <= error <= errors[-1]):
        raise SimulationError(f"e = {error * 1e12:.2f} ps lies outside the phase transfer's "
                              f"{errors[0] * 1e12:.2f} to {errors[-1] * 1e12:.2f} ps")
    return float(np.interp(error, errors, moves))


def held_frequency(pull):
    """The free frequency whose drift a reference cycle, d = T_ref (f_free - N f_ref) / f_free, is -pull, so
    that e[k+1] = e[k] - PTC(e) - d holds e where the pulse pulls by pull."""
    if not (np.isfinite(pull) and abs(pull) < T_REF / 2):
        raise SimulationError(f"no held frequency for a pull of {pull!r} s a cycle")
    return F_TARGET / (1 + pull / T_REF)


def held_preset(corner, codes, measured, target):
    """The DAC code and strapped fraction whose mean free frequency is target, on the settled free runs' Hz per
    code, with a free run of each neighbour that has none yet. Returns the codes, fraction in 1/256 and offset
    from target in LSB."""
    range_code, band, dac = codes
    hz = dict(measured)
    for _ in range(PRESET_STEPS):
        wanted = [code for code in (dac, dac + 1) if code not in hz]
        for code, value in zip(wanted, free_frequencies(corner, [(range_code, band, code) for code in wanted])):
            hz[code] = value
            print(f"# settled free run at DAC {code}: {value / 1e9:.5f} GHz", flush=True)
        fraction = fraction_for(target, hz[dac], hz[dac + 1])
        if 0 <= fraction < 1:
            strap = fraction_code(fraction)
            offset = (hz[dac] + (hz[dac + 1] - hz[dac]) * strap / 2 ** FRACTION_BITS - target) / (hz[dac + 1] - hz[dac])
            return (range_code, band, dac), strap, offset
        dac = min(max(dac + int(math.floor(fraction)), 0), 126)
    raise SimulationError(f"no DAC code within {PRESET_STEPS} steps holds the ring at {target / 1e9:.6f} GHz")


def phase_error(zero, offsets, seeds):
    """|zero| plus the worst |offset| of the zero's mismatch seeds, one offset for each seed asked for.
    Returns the worst offset (sign kept) and the phase error, in s."""
    offsets = np.asarray(list(offsets), dtype=float)
    if offsets.ndim != 1 or offsets.size != len(seeds):
        raise SimulationError(f"the zero's mismatch run gave {offsets.size} offsets for {len(seeds)} seeds")
    if not np.isfinite(zero):
        raise SimulationError("the zero is not a number")
    worst = measure.worst(offsets, "abs")
    return worst, abs(zero) + abs(worst)


def zero_include(corner):
    """The kit-cell include that the ring bench builds for its decks."""
    path = corner.dir / "kit_cells.sp"
    path.write_text(kit_cell_text([bench_ring.DRIVER]))
    return f".include {path}\n.option gminsteps=0"


def zero_mismatch(corner, codes):
    """The zero's offsets over the mismatch seeds, on the ring bench's deck at the preset codes."""
    from .zero_offset import zero_offsets

    folder = in_folder(corner, "zero_offset")
    folder.niceness = SIDE_NICENESS
    return zero_offsets(folder, zero_include(folder), codes, range(ZERO_SEEDS), workers=ZERO_WORKERS)


def range_ends(corner, codes):
    """Setting, timing, null and zero on the ring bench's deck at the settings nearest 5.0 and 7.0 GHz, from the
    loop's own range, for the phase error at the range's ends."""
    from .bench_model import BAND_STEP, RANGE_SPEED

    folder = in_folder(corner, "range_ends")
    folder.niceness = SIDE_NICENESS
    include = zero_include(folder)
    preset_range, preset_band, _ = codes

    # the model bench's rough tuning steps, which size each tuning run's length and step
    def estimate(range_code, band):
        return F_TARGET * BAND_STEP ** (preset_band - band) * RANGE_SPEED[range_code] / RANGE_SPEED[preset_range]

    settings = bench_ring.setting_near(folder, include, preset_range, ENDS_HZ, estimate)
    with ThreadPoolExecutor(max_workers=len(ENDS_HZ)) as pool:
        points = {hz: pool.submit(bench_ring.detector_at, folder, include, settings[hz], hz) for hz in ENDS_HZ}
        return {hz: point.result() for hz, point in points.items()}


class StepNotRecovered(SimulationError):
    """A phase step after which the error never fell to 1/e of its first value."""


def step_time_constant(errors, start, stop, baseline_cycles=5):
    """Time for the error after a step to fall to 1/e of its first value, measured against the mean
    error of the cycles just before the step, so that a window too short to settle does not read short."""
    track = np.asarray(errors[start:stop], dtype=float)
    before = np.asarray(errors[max(0, start - baseline_cycles):start], dtype=float)
    if track.size < 2 or before.size == 0 or not np.all(np.isfinite(track)) or not np.all(np.isfinite(before)):
        raise SimulationError("no usable error record around the step")
    baseline = float(np.mean(before))
    initial = track[0] - baseline
    if abs(initial) < 1e-13:
        raise SimulationError("no phase step seen")
    left = (track - baseline) / initial
    below = np.flatnonzero(left <= math.exp(-1))
    if below.size == 0:
        raise StepNotRecovered("the phase step did not recover")
    k = below[0]
    if k == 0:
        return 0.0
    fraction = (left[k - 1] - math.exp(-1)) / (left[k - 1] - left[k])
    return (k - 1 + fraction) * T_REF


def in_folder(corner, name):
    """The corner with its own run folder, for runs that go side by side."""
    other = copy.copy(corner)
    other.dir = corner.dir / name
    other.dir.mkdir(parents=True, exist_ok=True)
    return other


def first_error(corner, vvp, codes, null, fraction=0):
    """Phase error at the first regular edge against the null, from a run of the loop's own deck.

    The logic enables injection during the preamble, so its last edges pulse the ring too; this run keeps
    them, and the crossing at the first regular pulse is extrapolated from the crossings before it.
    """
    first = first_edge(corner)
    edges = reference_edges(1, (), first)
    wave = loop_run(corner, vvp, codes, pwl_from_edges(edges), edges[-1] + 0.5e-9, True, "free", fraction)
    enable = measure.crossings(wave["time"], wave["v(en_logic)"], corner.vdd / 2, "rise")
    if enable.size == 0 or enable[0] > first - 0.5e-9:
        raise SimulationError("the logic did not enable injection before the first regular edge")
    t, p1, p3 = wave["time"], wave["v(xcore.p1)"], wave["v(xcore.p3)"]
    centre = measure.pulse_centres(t, wave["v(xcore.g2)"], corner.vdd / 2, [first], 0.3e-9)[0]
    crossings = measure.difference_crossings(t, p1, p3, "rise")
    settle = SETTLE_FREE_UIC if corner.uic else SETTLE_FREE
    settled = crossings[(crossings > settle) & (crossings < centre[0] - 0.6 / F_TARGET)]
    if settled.size < 4:
        raise SimulationError("the ring did not oscillate before the first regular edge")
    period = float(np.mean(np.diff(settled)))
    error = measure.extrapolated_phase_errors(t, p1, p3, centre, guard=0.6 / F_TARGET)[0]
    return error - null["null"], period


def model_blocks(corner, codes):
    """The block runs behind the model of the step runs, at the preset range and band and this corner."""
    from . import bench_model, bench_ring
    from .bench_div import kit_cells as kit_cell_text

    folder = in_folder(corner, "model")
    folder.niceness = SIDE_NICENESS
    (folder.dir / "kit_cells.sp").write_text(kit_cell_text([bench_ring.DRIVER]))
    return bench_model.fit_local(folder, f".include {folder.dir / 'kit_cells.sp'}", codes, STRENGTH)


def model_runs(corner, local, codes, fraction, measured):
    """Run A and the two step runs on the model fitted from block runs at the preset range and band, strapped at
    the transistor runs' own codes and fraction, with its band's tuning scaled to the settled core and sampler A's
    zero searched on the ring bench's deck at the preset setting. Returns run A's errors, the two step time
    constants and the two first-cycle pulls."""
    from . import bench_model, model_step

    model = in_folder(corner, "model")
    path = bench_model.write_local(model, model.dir / "model_parameters.txt", local, measured)
    options = {"setting": codes, "fraction": fraction}
    settling = model_step.settling_errors(path, CYCLES_A, START_ERROR, model.dir / "runs", **options)
    records = model_step.step_records(path, STEP, folder=model.dir / "runs", **options)
    pulls = model_step.step_pulls(records)
    try:
        taus = model_step.step_taus(path, STEP, records=records)
    except SimulationError as failure:
        print(f"# no model_err_pct: the model's steps: {failure}", flush=True)
        taus = None
    return settling, taus, pulls


def trailing_within(errors, limit):
    """Cycles at the end of a record whose error stays inside limit."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise SimulationError("no usable error record")
    outside = np.flatnonzero(np.abs(errors) >= limit)
    return int(errors.size if outside.size == 0 else errors.size - 1 - outside[-1])


def evaluate_model(errors):
    """Run A on the model: the cycles held at its end, the cycle from which it holds, and the settled mean."""
    errors = np.asarray(errors, dtype=float)
    held = trailing_within(errors, LOCK_LIMIT)
    print_figure("model_held_cycles", held)
    print_figure("model_lock_cycle", errors.size - held)
    print_figure("model_mean_err_ps", float(np.mean(errors[-SETTLED_A:])) * 1e12)


def elapsed(started, step):
    print(f"# {(time.monotonic() - started) / 60:.1f} min: {step}", flush=True)


def main():
    started = time.monotonic()
    try:
        return split_run(started)
    finally:
        print_figure("bench_minutes", (time.monotonic() - started) / 60)
        # the simulators' own CPU time, near what the bench takes on an idle machine
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print_figure("bench_cpu_minutes", (used.ru_utime + used.ru_stime) / 60)


def split_run(started):
    from .sampler_offset import timing

    corner = Corner()
    vvp = build_logic(corner)
    choose_start(corner)
    # the model's blocks, the seeds, the range's ends and runs L, B and C all go side by side
    with ThreadPoolExecutor(max_workers=WORKERS + 2) as pool:
        sampler = in_folder(corner, "sampler")
        sampler_timing = pool.submit(timing, sampler)
        codes, fraction, measured = settled_preset(corner)
        for name, value in zip(("preset_range", "preset_band", "preset_dac"), codes):
            print_figure(name, value)
        print_figure("track_gain_256", RESET_GAIN)
        elapsed(started, "preset")

        # The model needs the band in use only, so its block runs start once the preset is known.
        blocks = pool.submit(model_blocks, corner, codes)
        offsets = pool.submit(zero_mismatch, corner, codes)
        ends = pool.submit(range_ends, corner, codes)

        null = locate_null(corner, codes)
        for error, move in zip(null["errors"], null["moves"]):
            print(f"# null run: e = {error * 1e12:.2f} ps, move = {move * 1e12:.3f} ps", flush=True)
        print_figure("null_ps", null["null"] * 1e12)
        print_figure("pulse_delay_ps", null["delay"] * 1e12)
        aperture = sampler_timing.result()["aperture"]
        print_figure("aperture_ps", aperture * 1e12)
        # sample instant against the null, both from the reference edge of the null run
        skew = null["samp_delay"] + aperture - null["delay"] - null["null"]
        print_figure("null_skew_ps", skew * 1e12)
        elapsed(started, "null")

        zero, zero_runs = core_zero(in_folder(corner, "zero"), codes, null)
        zero_from_null = zero - null["null"]
        print_figure("zero_ps", zero_from_null * 1e12)
        print_figure("zero_runs", zero_runs)
        elapsed(started, "zero")

        # The loop settles where sampler A's decisions balance, so runs L, B and C start there, with the ring
        # strapped slow or fast by exactly the pulse's pull at the zero.
        pull = pull_at(null["errors"], null["moves"], zero)
        print_figure("held_pull_ps", pull * 1e12)
        held_codes, held_fraction, held_offset = held_preset(corner, codes, measured, held_frequency(pull))
        print_figure("held_dac", held_codes[2])
        print_figure("held_fraction_256", held_fraction)
        print_figure("held_offset_lsb", held_offset)

        error, period = first_error(corner, vvp, held_codes, null, held_fraction)
        print_figure("free_ghz", 1e-9 / period)
        first = first_edge(corner)
        at_zero = (0, wrap(error - zero_from_null, period))
        edges = {"held": reference_edges(CYCLES_HELD + 1, [at_zero], first)}
        for sign, name in ((1, "pos"), (-1, "neg")):
            edges[name] = reference_edges(CYCLES_LOCK + CYCLES_STEP + 1, [at_zero, (CYCLES_LOCK, sign * STEP)], first)
        runs = {}
        for name, run_edges in edges.items():
            folder = corner if name == "held" else in_folder(corner, f"step_{name}")
            runs[name] = (folder, pool.submit(loop_run, folder, vvp, held_codes, pwl_from_edges(run_edges),
                                              run_edges[-1] + 0.3e-9, True, f"run_{name}", held_fraction))

        steps = {}
        for name in ("pos", "neg"):
            folder, wave = runs[name]
            steps[name] = evaluate_step(folder, wave.result(), edges[name][len(PREAMBLE):], null, aperture, name)
        elapsed(started, "runs B and C")
        folder, wave = runs["held"]
        evaluate(corner, wave.result(), edges["held"][len(PREAMBLE):], null, aperture, zero_from_null, steps)
        elapsed(started, "run L")

        # phase error: the zero plus its worst offset over the mismatch seeds
        nominal, seed_offsets = offsets.result()
        print_figure("zero_ring_deck_ps", nominal * 1e12)
        worst, phase = phase_error(zero_from_null, seed_offsets, range(ZERO_SEEDS))
        print_figure("zero_seeds", ZERO_SEEDS)
        print_figure("zero_offset_worst_ps", worst * 1e12)
        print_figure("phase_err_ps", phase * 1e12)
        elapsed(started, "zero offsets")

        # the range's ends take the same worst offset, which is measured at 6.0 GHz only
        for hz, (setting, end_timing, end_null, end_zero, runs) in ends.result().items():
            tag = f"{round(hz / 1e9)}g"
            print(f"# detector {tag}: range {setting[0]}, band {setting[1]}, code {setting[2]}, zero "
                  f"{end_zero * 1e12:.2f} ps, null {end_null * 1e12:.2f} ps, {runs} zero runs", flush=True)
            print_figure(f"end_f_ghz_{tag}", 1e-9 / end_timing["period"])
            print_figure(f"end_zero_ps_{tag}", (end_zero - end_null) * 1e12)
            _, end_phase = phase_error(end_zero - end_null, seed_offsets, range(ZERO_SEEDS))
            print_figure(f"phase_err_{tag}_ps", end_phase * 1e12)
        elapsed(started, "range ends")

        # Run A on the model; a step that does not recover, on the transistors or on the model, gives no time
        # constant, and the row then fails as not measured while the transistor rows still stand.
        settling, taus, pulls = model_runs(corner, blocks.result(), held_codes, held_fraction, measured)
        evaluate_model(settling)
        # the model's first pull beside the transistors' beta_pos and beta_neg
        print_figure("beta_model_pos", pulls[0])
        print_figure("beta_model_neg", pulls[1])
        elapsed(started, "model runs")
        if any(step["tau"] is None for step in steps.values()):
            print("# no model_err_pct: a transistor step did not recover", flush=True)
            return 0
        if taus is None:
            return 0
        print_figure("tau_model_pos_ns", taus[0] * 1e9)
        print_figure("tau_model_neg_ns", taus[1] * 1e9)
        print_figure("model_err_pct", model_error_pct(taus, [steps["pos"]["tau"], steps["neg"]["tau"]]))
    return 0


def dac_codes(wave, instants, corner):
    """DAC code at each instant, read back from the inverted bits that the logic sends to the core."""
    code = np.zeros(len(instants), dtype=int)
    for i in range(7):
        level = np.interp(instants, wave["time"], wave[f"v(nd{i})"])
        code += (level < corner.vdd / 2).astype(int) << i
    return code


def cycle_record(corner, wave, edges, null, aperture):
    """Per reference cycle: the pulse centre, the sample instant, the error against the null and the DAC code.

    The error is the ring's lower crossing as it would fall without the pulse, extrapolated from the
    crossings before it, minus the null's position against the pulse centre.
    """
    t, p1, p3 = wave["time"], wave["v(xcore.p1)"], wave["v(xcore.p3)"]
    centres, _ = measure.pulse_centres(t, wave["v(xcore.g2)"], corner.vdd / 2, edges, 0.3e-9)
    samples = sample_instants(wave, corner, aperture)
    samples = np.array([samples[np.argmin(np.abs(samples - centre))] for centre in centres])
    errors = measure.extrapolated_phase_errors(t, p1, p3, centres, guard=0.6 / F_TARGET) - null["null"]
    codes = dac_codes(wave, samples, corner)
    return centres, samples, errors, codes


def write_record(corner, name, errors, codes):
    np.savetxt(corner.dir / name, np.column_stack([np.arange(errors.size), errors * 1e12, codes]),
               delimiter=",", header="cycle,error_ps,dac", comments="", fmt=["%d", "%.4f", "%d"])


def evaluate_step(corner, wave, edges, null, aperture, sign):
    """Run B or C: the time constant of the step and the pulse's own pull (beta) from its first cycle."""
    _, _, errors, codes = cycle_record(corner, wave, edges, null, aperture)
    write_record(corner, f"step_{sign}_errors.csv", errors, codes)
    try:
        tau = step_time_constant(errors, CYCLES_LOCK, None)
        print_figure(f"tau_step_{sign}_ns", tau * 1e9)
    except StepNotRecovered as failure:
        print(f"# no tau_step_{sign}_ns: {failure}", flush=True)
        tau = None
    beta = step_pull(errors, CYCLES_LOCK)
    print_figure(f"beta_{sign}", beta)
    return {"tau": tau, "beta": beta, "errors": errors}


def step_pull(errors, step_at, before=3):
    """The share of the step's error that the first pulse after it takes out, against the cycles before the step.
    Positive when the pulse corrects with the right sign."""
    errors = np.asarray(errors, dtype=float)
    if step_at < 1 or errors.size < step_at + 2 or not np.all(np.isfinite(errors)):
        raise SimulationError("no usable error record around the step")
    baseline = float(np.mean(errors[max(0, step_at - before):step_at]))
    if abs(errors[step_at] - baseline) < 1e-13:
        raise SimulationError("no phase step seen")
    return 1 - (errors[step_at + 1] - baseline) / (errors[step_at] - baseline)


def evaluate(corner, wave, edges, null, aperture, zero, steps):
    """Run L: lock held from sampler A's zero, the mean error against that zero, spur and power over its cycles,
    and the standing correction of its pulses. zero is against the null."""
    t, p1, p3 = wave["time"], wave["v(xcore.p1)"], wave["v(xcore.p3)"]
    centres, samples, errors, codes = cycle_record(corner, wave, edges, null, aperture)
    write_record(corner, "held_errors.csv", errors, codes)
    period = 1.0 / F_TARGET

    outputs = measure.difference_crossings(t, wave["v(outp)"], wave["v(outn)"], "rise")
    held = measure.held_cycles(samples, outputs, N, errors[:CYCLES_HELD], LOCK_LIMIT)
    print_figure("held_cycles", held)
    cycles = slice(0, CYCLES_HELD)
    held_mean, from_zero = held_from_zero(errors[cycles], zero)
    print_figure("held_mean_ps", held_mean * 1e12)
    print_figure("held_from_zero_ps", from_zero * 1e12)
    print_figure("held_from_zero_abs_ps", abs(from_zero) * 1e12)
    at_sample = measure.extrapolated_phase_errors(t, p1, p3, samples[cycles], guard=0.6 * period)
    print_figure("mean_err_sample_ps", float(np.mean(at_sample)) * 1e12)

    start, end = samples[0], samples[CYCLES_HELD]
    window = (t >= start) & (t <= end)
    differential = (wave["v(outp)"] - wave["v(outn)"])[window]
    print_figure("spur_dbc", measure.spur_dbc(t[window], differential, F_TARGET, F_REF))
    tone, offset = measure.inband_tone_dbc(t[window], differential, F_TARGET, F_REF)
    print_figure("inband_tone_dbc", tone)
    print_figure("inband_tone_offset_mhz", offset / 1e6)
    print_figure("power_mw", measure.mean_power_mw(t, wave["i(vsupply)"], corner.vdd, start, end))

    # Where the ring sits against the null, seen from the pulses themselves: the standing correction
    # of each pulse over its own pull.
    corrections = pulse_corrections(t, p1, p3, centres[cycles], period)
    beta = float(np.mean([step["beta"] for step in steps.values()]))
    print_figure("beta_loop", beta)
    standing = float(np.mean(corrections))
    print_figure("pulse_correction_ps", standing * 1e12)
    print_figure("null_err_ps", standing / beta * 1e12)


def held_from_zero(errors, zero):
    """Mean error of the held cycles against the null, and that mean less the zero, in s."""
    errors = np.asarray(errors, dtype=float)
    if errors.size != CYCLES_HELD or not np.all(np.isfinite(errors)) or not np.isfinite(zero):
        raise SimulationError(f"no usable record of {CYCLES_HELD} held cycles and a zero")
    mean = float(np.mean(errors))
    return mean, mean - zero


def pulse_corrections(t, p1, p3, samples, period):
    """How far each pulse moved the ring: the first crossing a period after the sample, against the
    crossing predicted from before the pulse. Positive means the ring was pulled earlier."""
    before = measure.extrapolated_phase_errors(t, p1, p3, samples, guard=0.6 * period)
    after = measure.phase_errors(t, p1, p3, samples + period)
    return before - after
