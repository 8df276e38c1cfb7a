"""Closed loop on transistors with the logic co-simulated: preset codes, run A, steps B and C."""

import math
import subprocess
from pathlib import Path

import numpy as np

from . import measure
from .spice import ROOT, Corner, SimulationError, control, deck, kit_cells, print_figure, read_wrdata, run

N = 24
F_REF = 250e6
T_REF = 1.0 / F_REF
F_TARGET = N * F_REF

CYCLES_A = 40
CYCLES_STEP = 12
STEP = 20e-12
START_ERROR = 30e-12
# Five fast edges take the logic out of reset and load the strapped codes; pulses start at FIRST_EDGE.
PREAMBLE = (0.3e-9, 0.8e-9, 1.3e-9, 1.8e-9, 2.3e-9)
FIRST_EDGE = 4.3e-9
SETTLE_FREE = 3.0e-9
BAND_GUESS = 7
DAC_MARGIN = 12
PRESET_STEPS = 3
SAMPLER_SEEDS = 30
LOCK_LIMIT = 10e-12
SETTLED_MIN = 25
TSTEP = "3p"

KIT_CELLS = ["INVx1_ASAP7_75t_L"]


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

PROBES = ("v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.samp) v(xcore.g2) v(outp) v(outn) v(div) v(bb) "
          "v(rot) v(ref) v(en_logic) i(vsupply) " + " ".join(f"v(nd{i})" for i in range(7)))


def supply(corner):
    return (f"Vsupply vdd 0 {corner.vdd}\n"
            "Vground vss 0 0\n")


def logic(corner, vvp, band, dac, inject=True):
    """The controller through d_cosim, strapped into TRACK. Each code bit leaves it inverted, so the core's
    own kit inverter restores it; with inject=False the enable is held off at the core's input instead."""
    low, high = 0.4 * corner.vdd, 0.6 * corner.vdd
    outputs = ["b3", "b2", "b1", "b0", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "en", "s2", "s1", "s0",
               "p3", "p2", "p1", "p0", "lock"]
    lines = [
        f"Vrst rst_src 0 PWL(0 0 0.2n 0 0.22n {corner.vdd})",
        "Alogic_in [ref rst_src div bb rot] [dclk drst ddiv dbb drot] logic_in",
        f".model logic_in adc_bridge in_low={low:.4f} in_high={high:.4f} rise_delay=1p fall_delay=1p",
        "Alogic [dclk drst ddiv dbb drot] [" + " ".join(f"l_{name}" for name in outputs) + "] ilcm",
        f'.model ilcm d_cosim simulation="ivlng" delay=1p sim_args=["{vvp}" "+strap_track=1" '
        f'"+strap_band={band}" "+strap_dac={dac}"]',
        ".model logic_not d_inverter rise_delay=1p fall_delay=1p",
        f".model logic_out dac_bridge out_low=0 out_high={corner.vdd} out_undef={corner.vdd / 2} "
        "t_rise=15p t_fall=15p",
    ]
    # The range bits are held at range 2 (the base current alone) from bench sources, inverted like the rest.
    lines.append(f"Vnr0 nr0_src 0 {corner.vdd}\nRnr0 nr0_src nr0 1k\nVnr1 nr1_src 0 0\nRnr1 nr1_src nr1 1k")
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


def bias_filter_point(corner):
    """The DC level of the bias low-pass, from an operating point of the bias generator alone."""
    body = (supply(corner)
            + "Xbias vdd vss iref iconv ibias\nVref_load vdd iref 0\nVconv_load vdd iconv 0\n"
            + control("op", "print v(xbias.gf)"))
    log = run(corner, "bias_point", deck(corner, "ilcm bias operating point", body))
    for line in log.splitlines():
        if line.strip().startswith("v(xbias.gf)"):
            return float(line.split("=")[1])
    raise SimulationError("no bias low-pass level in the operating point")


def initial_state(corner, filter_level):
    # The whole core has no DC solution that ngspice finds (the divider's state is free with its clock
    # held), so the run starts from zero with uic. The bias low-pass (about 400 ns) starts at its DC level
    # and the ring from a defined state, so that the free run and the loop run share its phase until the
    # first pulse.
    return (f".ic v(xcore.xbias.gf)={filter_level:.6f} "
            f"v(xcore.p1)=0 v(xcore.p2)={corner.vdd} v(xcore.p3)=0\n")


def loop_run(corner, vvp, band, dac, pwl, tstop, inject, tag):
    body = (supply(corner)
            + logic(corner, vvp, band, dac, inject)
            + CORE_INSTANCE + LOADS
            + reference_source(pwl)
            + initial_state(corner, corner.filter_level)
            + ".option method=trap\n"
            + control(f"tran {TSTEP} {tstop:.6e} uic", f"wrdata {tag}.dat {PROBES}"))
    title = f"ilcm loop {tag}: band {band} dac {dac}, injection {'on' if inject else 'held off'}"
    run(corner, tag, deck(corner, title, core_includes(corner) + body))
    return read_wrdata(corner.dir / f"{tag}.dat")



def wrap(delay, period):
    return (delay + period / 2) % period - period / 2


def rises(wave, name, corner):
    return measure.crossings(wave["time"], wave[name], corner.vdd / 2, "rise")


def sample_instants(wave, corner, aperture):
    return rises(wave, "v(xcore.samp)", corner) + aperture


def reference_edges(count, shifts):
    """Edges of the reference: the preamble, then count regular edges; shifts are (cycle, delay) pairs."""
    regular = [FIRST_EDGE + k * T_REF + sum(d for start, d in shifts if k >= start) for k in range(count)]
    return np.array(list(PREAMBLE) + regular)


def pwl_from_edges(edges):
    edge = 20e-12
    points = ["0 0"]
    gaps = np.append(np.diff(edges), T_REF)
    for rise, gap in zip(edges, gaps):
        fall = rise + gap / 2
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + edge:.6e} 0"]
    return " ".join(points)


def free_run(corner, vvp, band, dac):
    """The core with injection held off through one whole reference period: the ring's mean frequency,
    and the crossings and sample instants that the loop run will see before its first pulse.

    The samplers' input pairs load the ring harder while their clock is high, so its frequency is
    taken over exactly one reference period.
    """
    edges = reference_edges(2, ())
    wave = loop_run(corner, vvp, band, dac, pwl_from_edges(edges), edges[-1] + 0.35e-9, False,
                    f"free_b{band}_d{dac}")
    crossings = measure.difference_crossings(wave["time"], wave["v(xcore.p1)"], wave["v(xcore.p3)"], "rise")
    if crossings[crossings > SETTLE_FREE].size < 5:
        raise SimulationError(f"the ring did not oscillate at band {band}, dac {dac}")
    start, stop = edges[-2], edges[-1]
    phase = np.interp([start, stop], crossings, np.arange(crossings.size))
    frequency = (phase[1] - phase[0]) / (stop - start)
    return wave, frequency


def preset_codes(corner, vvp):
    """Band and DAC code nearest N f_ref, from free runs of the core at this corner.

    Two codes bracket the band, then secant steps on the ring's own curve settle the code, because
    the ring is not linear in the DAC code.
    """
    band, tried = BAND_GUESS, {}
    for _ in range(6):
        low = free_run(corner, vvp, band, 32)[1]
        high = free_run(corner, vvp, band, 96)[1]
        tried[band] = (low, high)
        per_code = (high - low) / 64
        if per_code <= 0:
            raise SimulationError(f"the DAC does not speed the ring up at band {band}")
        code = 32 + (F_TARGET - low) / per_code
        if DAC_MARGIN <= code <= 127 - DAC_MARGIN:
            break
        # Jump by the band steps the miss needs (about 6% a band), at least one.
        middle = 0.5 * (low + high)
        jump = int(round(math.log(middle / F_TARGET) / math.log(1.06)))
        jump = jump or (1 if code < DAC_MARGIN else -1)
        if band + jump not in range(16) or band + jump in tried:
            raise SimulationError(f"no band reaches {F_TARGET / 1e9:.3f} GHz with DAC margin: {tried}")
        band += jump
    else:
        raise SimulationError(f"no band reaches {F_TARGET / 1e9:.3f} GHz with DAC margin: {tried}")

    points = {32: low, 96: high}
    for _ in range(PRESET_STEPS):
        dac = int(round(code))
        if dac not in points:
            points[dac] = free_run(corner, vvp, band, dac)[1]
        near = sorted(points, key=lambda c: abs(c - dac))[:2]
        per_code = (points[near[0]] - points[near[1]]) / (near[0] - near[1])
        code = dac + (F_TARGET - points[dac]) / per_code
        if abs(code - dac) < 0.5:
            break
    return band, int(round(code)), per_code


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
        raise SimulationError("the phase step did not recover")
    k = below[0]
    if k == 0:
        return 0.0
    fraction = (left[k - 1] - math.exp(-1)) / (left[k - 1] - left[k])
    return (k - 1 + fraction) * T_REF


def main():
    from .sampler_offset import aperture_ps, offsets_mv

    corner = Corner()
    corner.filter_level = bias_filter_point(corner)
    vvp = build_logic(corner)
    band, dac, per_code = preset_codes(corner, vvp)
    print_figure("preset_band", band)
    print_figure("preset_dac", dac)
    aperture = aperture_ps(corner) * 1e-12

    # Align the reference so that the first pulse meets the ring 30 ps late.
    free, frequency = free_run(corner, vvp, band, dac)
    print_figure("free_ghz", frequency / 1e9)
    enable = measure.crossings(free["time"], free["v(en_logic)"], corner.vdd / 2, "rise")
    if enable.size == 0 or enable[0] > FIRST_EDGE - 0.5e-9:
        raise SimulationError("the logic did not enable injection before the first regular edge")
    samples = sample_instants(free, corner, aperture)
    sample = samples[np.argmin(np.abs(samples - FIRST_EDGE))]
    error = measure.phase_errors(free["time"], free["v(xcore.p1)"], free["v(xcore.p3)"], [sample])[0]
    shift = wrap(error - START_ERROR, 1.0 / frequency)

    count = CYCLES_A + 2 * CYCLES_STEP + 1
    shifts = [(0, shift), (CYCLES_A, STEP), (CYCLES_A + CYCLES_STEP, -STEP)]
    edges = reference_edges(count, shifts)
    wave = loop_run(corner, vvp, band, dac, pwl_from_edges(edges), edges[-1] + 0.3e-9, True, "loop")
    evaluate(corner, wave, edges[len(PREAMBLE):], aperture, offsets_mv)
    return 0


def dac_codes(wave, instants, corner):
    """DAC code at each instant, read back from the inverted bits that the logic sends to the core."""
    code = np.zeros(len(instants), dtype=int)
    for i in range(7):
        level = np.interp(instants, wave["time"], wave[f"v(nd{i})"])
        code += (level < corner.vdd / 2).astype(int) << i
    return code


def evaluate(corner, wave, edges, aperture, offsets_mv):
    t = wave["time"]
    p1, p3 = wave["v(xcore.p1)"], wave["v(xcore.p3)"]
    samples = sample_instants(wave, corner, aperture)
    samples = np.array([samples[np.argmin(np.abs(samples - edge))] for edge in edges])
    period = 1.0 / F_TARGET
    errors = measure.extrapolated_phase_errors(t, p1, p3, samples, guard=0.6 * period)
    pulled = measure.phase_errors(t, p1, p3, samples[:-1])
    codes = dac_codes(wave, samples, corner)
    np.savetxt(corner.dir / "loop_errors.csv",
               np.column_stack([np.arange(errors.size), errors * 1e12, codes]),
               delimiter=",", header="cycle,error_ps,dac", comments="", fmt=["%d", "%.4f", "%d"])

    # run A: the first 40 cycles
    a_samples = samples[: CYCLES_A + 1]
    outputs = measure.difference_crossings(t, wave["v(outp)"], wave["v(outn)"], "rise")
    held = measure.held_cycles(a_samples, outputs, N, errors[:CYCLES_A], LOCK_LIMIT)
    print_figure("held_cycles", held)
    settled = slice(CYCLES_A - SETTLED_MIN, CYCLES_A)
    mean_error = float(np.mean(errors[settled]))
    print_figure("mean_err_ps", mean_error * 1e12)
    print_figure("mean_err_pulled_ps", float(np.mean(pulled[settled])) * 1e12)

    # sampler offset as time, from the slew of p3 - p1 at the sample
    slew = np.array([abs(np.interp(s + 1e-12, t, p3 - p1) - np.interp(s - 1e-12, t, p3 - p1)) / 2e-12
                     for s in a_samples[settled]])
    offsets = np.array(offsets_mv(corner, range(SAMPLER_SEEDS))) * 1e-3
    worst_offset = float(np.max(np.abs(offsets)) / np.mean(slew))
    print_figure("sampler_offset_worst_ps", worst_offset * 1e12)
    print_figure("phase_err_ps", (abs(mean_error) + worst_offset) * 1e12)

    start, end = a_samples[CYCLES_A - SETTLED_MIN], a_samples[CYCLES_A]
    window = (t >= start) & (t <= end)
    differential = (wave["v(outp)"] - wave["v(outn)"])[window]
    print_figure("spur_dbc", measure.spur_dbc(t[window], differential, F_TARGET, F_REF))
    tone, offset = measure.inband_tone_dbc(t[window], differential, F_TARGET, F_REF)
    print_figure("inband_tone_dbc", tone)
    print_figure("inband_tone_offset_mhz", offset / 1e6)
    print_figure("power_mw", measure.mean_power_mw(t, wave["i(vsupply)"], corner.vdd, start, end))

    # runs B and C: reference steps of +20 ps and -20 ps from lock
    print_figure("tau_step_pos_ns", step_time_constant(errors, CYCLES_A, CYCLES_A + CYCLES_STEP) * 1e9)
    print_figure("tau_step_neg_ns", step_time_constant(errors, CYCLES_A + CYCLES_STEP, None) * 1e9)

    # Where the ring sits against the injection null: the standing correction of each pulse, seen on the
    # crossing after it, over the pulse's own pull (beta from the first cycle of each step).
    corrections = pulse_corrections(t, p1, p3, a_samples[settled], period)
    betas = [1 - (errors[k + 1] - mean_error) / (errors[k] - mean_error)
             for k in (CYCLES_A, CYCLES_A + CYCLES_STEP)]
    beta = float(np.mean(betas))
    print_figure("beta_loop", beta)
    standing = float(np.mean(corrections))
    print_figure("pulse_correction_ps", standing * 1e12)
    print_figure("null_err_ps", standing / beta * 1e12)


def pulse_corrections(t, p1, p3, samples, period):
    """How far each pulse moved the ring: the first crossing a period after the sample, against the
    crossing predicted from before the pulse. Positive means the ring was pulled earlier."""
    before = measure.extrapolated_phase_errors(t, p1, p3, samples, guard=0.6 * period)
    after = measure.phase_errors(t, p1, p3, samples + period)
    return before - after
