"""Model bench: the ring's tuning, DAC currents and phase transfer on transistors, the fit, and the model run."""

import os
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench_ring, measure, model_fit, model_run
from .bench_div import kit_cells
from .spice import ROOT, Corner, SimulationError, control, deck, print_figure, read_wrdata, run

N = 24
REF_HZ = 250e6
TARGET_HZ = N * REF_HZ
RANGE_NOMINAL = 2

# Tuning points a band: three codes at the nominal range, code 0 at the lowest range and code 127 at the highest,
# so that one curve in the tuning current spans every range.
TUNING_POINTS = ([(RANGE_NOMINAL, code) for code in (0, 64, 127)] + [(0, 0), (3, 127)])

# Rough speed of each range against the nominal one, and how far a corner can take the ring either way: the
# run is long enough for the slowest, and its step is 1/50 of the fastest period.
RANGE_SPEED = (0.5, 0.7, 1.0, 1.1)
SLOWEST = 0.6
FASTEST = 1.4
BAND_STEP = 1.06

# Settled tuning. A tuning point is read one period after its operating-point start, while the starver bias is
# still settling (about 3 ns), so each band's points are scaled by the settled-to-early ratio of a long run from
# the same start, measured at a few bands and interpolated between them.
SETTLED_AT = 4.0e-9
SETTLED_PERIODS = 8
CORRECTION_BANDS = (0, 5, 10, 15)
CORRECTION_CODE = 64

# DAC step for the settling of the tuning current. The baseline is read after the operating-point start has
# settled, and 5000 time steps (15-22 ns at the 6 GHz band) cover the bias's 6 ns after a DAC step with room for
# the final mean.
SETTLE_SKIP = 4e-9
SETTLE_STEP_AT = 6e-9
SETTLE_STEPS = 5000

# The runs after the fit go two at a time. The tuning runs in four sessions side by side with the settled runs
# beside them, and after the fit the transfers, the settling run and the check all go side by side: the fit is the
# bench's longest chain, and in the circuit fault's run, beside only the divider and logic faults, it sets the
# faults' time.
WORKERS = 2
TUNE_SESSIONS = 4
MODEL_NICENESS = 10

# Source stepping alone finds these decks' operating points, as in the ring bench, in a fraction of the time that
# gmin stepping spends failing first. At ff one tuning session needs the gmin steps, so a deck that fails without
# them is run once more with them.
QUICK_START = "\n.option gminsteps=0"

LOCK_CYCLES = 5000
START_PHASES = 8
TRACK_CYCLES = 1200
STEP_SIGNS = (1, -1)

# Small-signal tracking. The ring's random phase noise is an estimate until the budget bench measures it: a walk
# of 0.75 ps rms a reference period, which the injection holds near 1.0 ps rms of phase error.
PHASE_NOISE_S = 0.75e-12
SMALL_STEP_LSB = 0.1
SMALL_SEEDS = 128
SMALL_CYCLES = 600
SMALL_BASELINE = 100
HALF_STEP_LSB = 0.5
RELOCK_STEP_LSB = 2.0
RELOCK_CYCLES = 3000


def quick_first(step, corner, include, *args, **options):
    """step(corner, include, ...) with source stepping alone, and again with gmin stepping if that fails."""
    try:
        return step(corner, include + QUICK_START, *args, **options)
    except SimulationError as failure:
        print(f"# {step.__name__} without gmin stepping: {failure}; run again with it", flush=True)
        return step(corner, include, *args, **options)


def guess(range_code, band, code):
    nominal = RANGE_SPEED[range_code] * 9.0e9 / BAND_STEP ** band
    return SLOWEST * nominal, FASTEST * nominal


def tuning_points(corner, include, bands=range(bench_ring.BANDS), name="model_tune"):
    """Free-running frequency at each band and tuning point, in one session: (band, range, code, Hz)."""
    points = [(range_code, band, code) for band in bands for range_code, code in TUNING_POINTS]
    frequency, _ = bench_ring.tuning_session(corner, include, name, points, guess)
    return [(band, range_code, code, frequency[range_code, band, code]) for range_code, band, code in points]


def settled_runs(corner, include, points, name="model_settled"):
    """Each point's frequency read as a tuning point reads it and again once the bias has settled, from one run
    started at the operating point: {(range, band, code): (early Hz, settled Hz)}."""
    lines, files = [], {}
    for index, (range_code, band, code) in enumerate(points):
        slow, fast = guess(range_code, band, code)
        early_from = bench_ring.TUNING_SETTLE_PERIODS / slow
        early_to = (bench_ring.TUNING_SETTLE_PERIODS + bench_ring.TUNING_PERIODS + 0.6) / slow
        stop = SETTLED_AT + (SETTLED_PERIODS + 0.6) / slow
        step = 1.0 / fast / bench_ring.STEPS_PER_PERIOD
        wave = f"{name}_{index}.txt"
        files[range_code, band, code] = (wave, early_from, early_to)
        lines += bench_ring.code_levels(corner, band, code, range_code=range_code)
        lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {wave} v(p1) v(p3)"]
    # the tuning session's start, so that the early reading is the table's own
    kick = f".ic v(p2)={corner.vdd}\n"
    run(corner, name, deck(corner, "ring frequency early and settled after an operating-point start",
                           bench_ring.bench_body(corner, include) + kick + control(*lines)))
    result = {}
    for point, (wave_name, early_from, early_to) in files.items():
        wave = read_wrdata(corner.dir / wave_name)
        t, p1, p3 = wave["time"], wave["v(p1)"], wave["v(p3)"]
        early = t <= early_to
        result[point] = (bench_ring.free_frequency(t[early], p1[early], p3[early], early_from),
                         bench_ring.free_frequency(t, p1, p3, SETTLED_AT))
    return result


def band_corrections(ratios, bands=range(bench_ring.BANDS)):
    """Settled-to-early ratio at every band, linear in band between the measured ones and held beyond them.
    ratios: {band: ratio}."""
    if len(ratios) < 2:
        raise SimulationError("the tuning correction needs ratios at two bands or more")
    measured = sorted(ratios)
    values = np.array([ratios[band] for band in measured], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(np.abs(values - 1) > 0.05):
        raise SimulationError(f"settled-to-early ratios out of reach: {values}")
    return {band: float(np.interp(band, measured, values)) for band in bands}


def tuning_currents(corner, include):
    """itune in uA at every range and DAC code (RANGES x CODES), from the ring bench's DAC operating point."""
    currents = np.array([bench_ring.dac_sweeps(corner, include, r, ())["nominal"] * 1e6
                         for r in range(model_fit.RANGES)])
    if currents.shape != (model_fit.RANGES, model_fit.CODES) or np.any(currents <= 0):
        raise SimulationError("the DAC operating point gave a tuning current that is missing or not positive")

    # A range that adds no current is the circuit as measured, so the model keeps it and says where.
    for range_code, codes in model_fit.flat_ranges(currents).items():
        print(f"# range {range_code} gives no more current than range {range_code - 1} at codes "
              f"{model_fit.code_spans(codes)}", flush=True)
    return currents


def settling(corner, include, setting, before=32, after=96):
    """Time constant of the ring's frequency after a DAC step from code before to code after (which differ in
    bit 6 only), at the setting's range and band, read from the period-by-period frequency."""
    if before ^ after != 64:
        raise SimulationError("the settling step must change DAC bit 6 alone")
    range_code, band, _ = setting
    vdd = corner.vdd
    step = 1.06 ** band / (FASTEST * RANGE_SPEED[range_code] * 9.0e9) / bench_ring.STEPS_PER_PERIOD
    body = bench_ring.bench_body(corner, include)
    level = f"Vlevel_d6 level_d6 0 dc 0"
    if level not in body:
        raise SimulationError("the ring bench has no level source for DAC bit 6")
    high, low = (vdd, 0.0) if after & 64 else (0.0, vdd)
    body = body.replace(level, f"Vlevel_d6 level_d6 0 pwl(0 {high} {SETTLE_STEP_AT:.4e} {high} "
                               f"{SETTLE_STEP_AT + 20e-12:.4e} {low})")
    lines = [line for line in bench_ring.code_levels(corner, band, before, range_code=range_code)
             if "vlevel_d6 " not in line]
    lines += [f"tran {step:.4g} {SETTLE_STEP_AT + SETTLE_STEPS * step:.4g} 0 {step:.4g}",
              "wrdata model_settle.txt v(p1) v(p3)"]
    kick = f".ic v(p1)=0 v(p2)={vdd} v(p3)=0\n"
    run(corner, "model_settle", deck(corner, "ring frequency after a DAC step", body + kick + control(*lines)))
    wave = read_wrdata(corner.dir / "model_settle.txt")
    return frequency_settling(wave["time"], wave["v(p1)"], wave["v(p3)"], SETTLE_STEP_AT, skip=SETTLE_SKIP)


def frequency_settling(t, p1, p3, step_at, skip=1.0e-9, final_periods=50):
    """Time constant of the period-by-period frequency after a step at step_at, 0 when the first period after
    the step has already made 63% of the move. The frequency must rise."""
    crossings = measure.difference_crossings(t, p1, p3, "rise")
    crossings = crossings[crossings > skip]
    times = 0.5 * (crossings[1:] + crossings[:-1])
    frequency = 1.0 / np.diff(crossings)
    start = int(np.searchsorted(times, step_at))
    if start < 5 or frequency.size < start + final_periods + 2:
        raise SimulationError("too few ring periods around the DAC step")
    baseline = np.mean(frequency[:start - 1])
    final = np.mean(frequency[-final_periods:])
    if final <= baseline:
        raise SimulationError("the DAC step did not speed the ring up")
    if (frequency[start] - baseline) / (final - baseline) >= 1 - np.exp(-1):
        return 0.0
    return model_run.settling_tau(times, frequency, start, step_at, baseline_cycles=start - 1,
                                  final_cycles=final_periods)


def sample_skew(corner, include, setting, timing, ptc, strength=max(bench_ring.STRENGTHS),
                search=bench_ring.detector_zero):
    """Where sampler A's decision flips, as the model's e (crossing - pulse centre): its zero searched on the ring
    bench's deck at the setting with the pulse present, from the null of the phase transfer at the strength in use.
    Returns the zero and the number of zero runs."""
    errors, moves = ptc[strength]
    null = bench_ring.ptc_null(errors, moves)
    zero, runs = search(corner, include, setting, timing, null, "6g")
    period = timing["period"]
    if not (np.isfinite(zero) and abs(zero - null) <= bench_ring.ZERO_SPAN * period):
        raise SimulationError(f"sampler A's zero {zero * 1e12:.2f} ps is not within T/8 of the null "
                              f"{null * 1e12:.2f} ps")
    print_figure("model_null_ps", null * 1e12)
    print_figure("model_detector_zero_ps", (zero - null) * 1e12)
    print_figure("model_detector_zero_runs", runs)
    return zero, runs


def located_transfer(corner, include, setting, strengths=bench_ring.STRENGTHS, timing=None):
    """The phase transfer at the setting, then sampler A's zero from its null at the strongest setting, in one
    worker: (ptc, period, zero, runs)."""
    timing = timing or bench_ring.free_timing(corner, include, setting)
    ptc, period, _ = bench_ring.phase_transfer(corner, include, setting, strengths=strengths, timing=timing)
    zero, runs = sample_skew(corner, include, setting, timing, ptc, max(strengths))
    return ptc, period, zero, runs


def print_inputs(corner, inputs):
    """The block runs the model was fitted from, all of this bench's own run at this corner."""
    print(f"# model inputs, each run by this bench at corner {corner.name or corner.process} "
          f"({corner.process}, {corner.vdd} V, {corner.temp} C):", flush=True)
    for name, source in inputs:
        print(f"#   {name}: {source}", flush=True)


def fit(corner, include):
    corrections = {(RANGE_NOMINAL, band, CORRECTION_CODE) for band in CORRECTION_BANDS}
    bands = list(range(bench_ring.BANDS))
    with ThreadPoolExecutor(TUNE_SESSIONS + 1) as pool:
        parts = [pool.submit(quick_first, tuning_points, corner, include, bands[k::TUNE_SESSIONS],
                             f"model_tune{k}") for k in range(TUNE_SESSIONS)]
        settled = pool.submit(quick_first, settled_runs, corner, include, sorted(corrections))
        currents = quick_first(tuning_currents, corner, include)
        points = sorted((point for part in parts for point in part.result()), key=lambda point: point[0])
        settled = settled.result()

    # settled tuning
    ratios = {}
    for (range_code, band, code), (early, late) in sorted(settled.items()):
        ratios[band] = late / early
        print(f"# settled run at range {range_code}, band {band}, code {code}: {early / 1e9:.5f} GHz one period "
              f"after the start, {late / 1e9:.5f} GHz settled", flush=True)
    scale = band_corrections(ratios)
    print_figure("model_settled_pct_min", 100 * (min(ratios.values()) - 1))
    print_figure("model_settled_pct_max", 100 * (max(ratios.values()) - 1))
    rows = [(band, currents[range_code, code], hz * scale[band]) for band, range_code, code, hz in points]

    curves = model_fit.fit_curves(rows)
    print_figure("model_fit_err_pct", 100 * model_fit.fit_residual(curves, rows))
    nominal = [row for row, point in zip(rows, points) if point[1] == RANGE_NOMINAL]
    print_figure("model_fit_err_nominal_pct", 100 * model_fit.fit_residual(curves, nominal))
    probe = {"curve": curves, "current": currents}
    range_code, band, code = model_fit.best_setting(probe, TARGET_HZ)
    print_figure("model_range_6g", range_code)
    print_figure("model_band_6g", band)
    print_figure("model_dac_6g", code)
    lsb = model_fit.frequency(probe, range_code, band, min(code + 1, 127)) - model_fit.frequency(
        probe, range_code, band, min(code + 1, 127) - 1)
    print_figure("model_lsb_6g_pct", 100 * lsb / TARGET_HZ)

    # The strongest transfer and the zero search from its null run, the weaker transfers, the settling run and the
    # check each in a worker of its own, the transfers from one free-running timing. The setting's own settled run
    # checks the corrected table where the loop runs.
    setting = (range_code, band, code)
    strongest = max(bench_ring.STRENGTHS)
    weaker = tuple(strength for strength in bench_ring.STRENGTHS if strength != strongest)
    timing = quick_first(bench_ring.free_timing, corner, include, setting)
    with ThreadPoolExecutor(4) as pool:
        transfer = pool.submit(quick_first, located_transfer, corner, include, setting, (strongest,), timing)
        weak = pool.submit(quick_first, bench_ring.phase_transfer, corner, include, setting, strengths=weaker,
                           timing=timing, prefix="weak_")
        settle = pool.submit(quick_first, settling, corner, include, setting)
        check = pool.submit(quick_first, settled_runs, corner, include, [setting], name="model_check")
        ptc, period, _ = weak.result()
        strong, _, zero, zero_runs = transfer.result()
        ptc.update(strong)
        settle = settle.result()
        check = check.result()[setting][1]
    print_figure("model_settle_ns", settle * 1e9)
    print_figure("model_settled_err_6g_pct", 100 * (model_fit.frequency(probe, *setting) / check - 1))

    tables = {strength: model_fit.ptc_table(errors, moves, period) for strength, (errors, moves) in ptc.items()}
    # Sampler B sees p2 above p1 from a third of a period before the lower crossing to a sixth after it, for
    # three equal phases.
    scalars = {"ref_hz": REF_HZ, "sampler_offset_s": 0.0, "sample_skew_s": zero,
               "rot_early": 1 / 6, "rot_late": 1 / 3, "settle_s": settle}
    print_inputs(corner, [
        ("tuning", f"{len(points)} free-running points over {len(bands)} bands (decks model_tune0 to "
                   f"model_tune{TUNE_SESSIONS - 1})"),
        ("settled tuning", f"bands {', '.join(map(str, CORRECTION_BANDS))} at code {CORRECTION_CODE} "
                           f"(deck model_settled) and the setting's own check (deck model_check)"),
        ("DAC currents", "itune at every range and code from the DAC's operating point (deck dac_sources, "
                         "once a range)"),
        ("settling", f"DAC step of bit 6 at range {range_code}, band {band} (deck model_settle)"),
        ("phase transfer", f"strengths {', '.join(map(str, sorted(ptc)))} at {len(bench_ring.PHASES)} errors, "
                           f"range {range_code}, band {band}, code {code} (decks free, ptc, weak_ptc)"),
        ("sampler A's zero", f"{zero_runs} pulses at strength {max(bench_ring.STRENGTHS)} from the null "
                             f"(decks zero6g_*)"),
    ])
    title = (f"model parameters fitted by tools/ilcm/bench_model.py at corner {corner.name or corner.process} "
             f"({corner.process}, {corner.vdd} V, {corner.temp} C), schematic")
    path = corner.dir / "model_parameters.txt"
    model_fit.write_parameters(path, title, scalars, curves, currents, tables)
    return path, setting


def fit_local(corner, include, setting, strength):
    """The block runs behind a model of one setting: the tuning of its band, the DAC current of every range, the
    settling after a DAC step, the phase transfer at one strength and sampler A's zero from its null."""
    band = setting[1]
    points = quick_first(tuning_points, corner, include, bands=[band])
    currents = quick_first(tuning_currents, corner, include)
    rows = [(band, currents[range_code, code], hz) for _, range_code, code, hz in points]
    settle = quick_first(settling, corner, include, setting)
    ptc, period, zero, zero_runs = quick_first(located_transfer, corner, include, setting, strengths=(strength,))
    range_code, band, code = setting
    print_inputs(corner, [
        ("tuning", f"{len(points)} free-running points at band {band} (deck model_tune)"),
        ("DAC currents", "itune at every range and code from the DAC's operating point (deck dac_sources, "
                         "once a range)"),
        ("settling", f"DAC step of bit 6 at range {range_code}, band {band} (deck model_settle)"),
        ("phase transfer", f"strength {strength} at {len(bench_ring.PHASES)} errors, range {range_code}, band "
                           f"{band}, code {code} (decks free, ptc)"),
        ("sampler A's zero", f"{zero_runs} pulses at strength {max(bench_ring.STRENGTHS)} from the null "
                             f"(decks zero6g_*)"),
    ])
    return {"setting": tuple(setting), "rows": rows, "currents": currents, "settle": settle, "skew": zero,
            "ptc": {s: model_fit.ptc_table(errors, moves, period) for s, (errors, moves) in ptc.items()}}


def local_curves(rows, band):
    """Tuning curves from one band's points. The other bands are that band moved by the nominal band step, so
    that the table is whole; a run strapped at the band never reads them."""
    others = [(other, current, hz * BAND_STEP ** (band - other))
              for other in range(bench_ring.BANDS) for _, current, hz in rows]
    return model_fit.fit_curves(others)


def write_local(corner, path, local, measured=()):
    """The parameter file of a local fit. measured holds (code, Hz) pairs of the settled core at the fit's
    range and band; when given, the curves are scaled to their mean ratio, and the scale is printed."""
    range_code, band, _ = local["setting"]
    curves = local_curves(local["rows"], band)
    print_figure("model_fit_err_pct", 100 * model_fit.fit_residual(curves, local["rows"]))
    probe = {"curve": curves, "current": local["currents"]}
    if measured:
        scale = float(np.mean([hz / model_fit.frequency(probe, range_code, band, code) for code, hz in measured]))
        print_figure("model_tuning_scale", scale)
        curves = curves * scale
    scalars = {"ref_hz": REF_HZ, "sampler_offset_s": 0.0, "sample_skew_s": local["skew"], "rot_early": 1 / 6,
               "rot_late": 1 / 3, "settle_s": local["settle"]}
    title = (f"model parameters of range {range_code} band {band}, fitted at corner {corner.name or corner.process} "
             f"({corner.process}, {corner.vdd} V, {corner.temp} C), schematic")
    model_fit.write_parameters(path, title, scalars, curves, local["currents"], local["ptc"])
    return path


def step_run(vvp, parameters, record, setting, lsb, cycles, **options):
    range_code, band, code = setting
    model_run.run(vvp, parameters, "track_step", record, strap_range=range_code, strap_band=band, strap_dac=code,
                  step_lsb=lsb, cycles=cycles, **options)
    data = model_run.read_record(record)
    return data, int(np.flatnonzero(data["cycle"] == 0)[0])


def small_signal_runs(pool, vvp, parameters, folder, setting, noise=PHASE_NOISE_S):
    """The seeded small-step runs with the ring's random phase noise on, half of them stepped up and half down,
    queued on the pool: [(sign, future of (record, start))]."""
    runs = []
    for seed in range(1, SMALL_SEEDS + 1):
        sign = STEP_SIGNS[seed % 2]
        record = folder / f"model_small_{noise * 1e15:.0f}fs_{seed}.txt"
        runs.append((sign, pool.submit(step_run, vvp, parameters, record, setting, sign * SMALL_STEP_LSB,
                                       SMALL_CYCLES, step_at=SMALL_BASELINE, phase_noise_s=noise, noise_seed=seed)))
    return runs


def small_signal(runs):
    """Tracking bandwidth from the mean accumulator response to the small frequency steps of small_signal_runs:
    (bandwidth, tau, slips)."""
    records, signs, slipped = [], [], 0
    for sign, run_done in runs:
        data, start = run_done.result()
        slipped += model_run.slips(data["error_s"][start:], 1 / TARGET_HZ)
        records.append(data)
        signs.append(sign)
    times, mean, start = model_run.mean_step_response(records, signs)
    tau = model_run.settling_tau(times, mean, start, times[start - 1], baseline_cycles=64, final_cycles=200)
    return model_run.bandwidth_hz(tau), tau, slipped


def model_figures(corner, parameters, setting, rtl=model_run.RTL_SOURCES, workers=WORKERS):
    """Tracking bandwidth, the step figures beside it and reset to lock, on the model with the real logic.

    Every run is queued first and goes on the workers side by side; the figures are read in order. A model run
    that fails raises. A run that ends but gives no figure (a step after which the ring slips, a start that never
    locks) leaves its figure out with a line saying why, so that signoff fails that row as not measured and still
    judges the others.
    """
    vvp = model_run.build(corner.dir / "model_build", rtl)
    folder = corner.dir
    with ThreadPoolExecutor(workers) as pool:
        small = small_signal_runs(pool, vvp, parameters, folder, setting)
        half = small_signal_runs(pool, vvp, parameters, folder, setting, noise=PHASE_NOISE_S / 2)
        tracks, relocks, locks = {}, {}, []
        for sign in STEP_SIGNS:
            way = "up" if sign > 0 else "down"
            tracks[way] = pool.submit(step_run, vvp, parameters, folder / f"model_track_{HALF_STEP_LSB:g}_{way}.txt",
                                      setting, sign * HALF_STEP_LSB, TRACK_CYCLES)
            relocks[way] = pool.submit(step_run, vvp, parameters,
                                       folder / f"model_relock_{RELOCK_STEP_LSB:g}_{way}.txt", setting,
                                       sign * RELOCK_STEP_LSB, RELOCK_CYCLES)
        for k in range(START_PHASES):
            start = (k / START_PHASES - 0.5) / TARGET_HZ
            locks.append((start, pool.submit(model_run.run, vvp, parameters, "lock_time",
                                             folder / f"model_lock_{k}.txt", n=N, cycles=LOCK_CYCLES,
                                             start_error_s=start)))
        try:
            step_figures(small, half, tracks, relocks)
            lock_figure(locks)
        except BaseException:
            # the runs still queued would only delay the failure
            pool.shutdown(wait=False, cancel_futures=True)
            raise


def step_figures(small, half, tracks, relocks):
    # small-signal bandwidth with the estimated random phase noise, at the reset strength (7, the weakest in use)
    print_figure("model_phase_noise_ps", PHASE_NOISE_S * 1e12)
    try:
        bandwidth, tau, slipped = small_signal(small)
    except SimulationError as failure:
        print(f"# no track_bw_mhz: {failure}", flush=True)
    else:
        print(f"# {SMALL_STEP_LSB:g}-LSB steps with noise: mean tau {tau * 1e9:.2f} ns over {SMALL_SEEDS} runs, "
              f"{slipped} slips", flush=True)
        print_figure("track_bw_mhz", bandwidth / 1e6)
        print_figure("track_bw_slips", slipped)
    try:
        bandwidth, _, _ = small_signal(half)
        print(f"# at half the estimated noise the small-signal bandwidth is {bandwidth / 1e6:.3f} MHz", flush=True)
    except SimulationError as failure:
        print(f"# at half the estimated noise: {failure}", flush=True)

    # noiseless 0.5-LSB steps, both signs, the wider bandwidth kept
    bandwidths, missing = [], []
    for way, run_done in tracks.items():
        data, start = run_done.result()
        slipped = model_run.slips(data["error_s"][start:], 1 / TARGET_HZ)
        try:
            tau = model_run.settling_tau(data["time_s"], data["accumulator"], start, data["time_s"][start - 1])
        except SimulationError as failure:
            missing.append(f"{way}: {failure}")
            continue
        print(f"# {HALF_STEP_LSB:g}-LSB step {way}: tau {tau * 1e9:.2f} ns, {slipped} slips", flush=True)
        if slipped:
            missing.append(f"{way}: the ring slipped {slipped} times")
        else:
            bandwidths.append(model_run.bandwidth_hz(tau))
    if missing:
        print(f"# no track_bw_half_lsb_mhz: {'; '.join(missing)}", flush=True)
    else:
        print_figure("track_bw_half_lsb_mhz", max(bandwidths) / 1e6)

    # noiseless 2-LSB steps: a relock, timed until lock is held again, the slower sign kept
    times, missing = [], []
    for way, run_done in relocks.items():
        data, start = run_done.result()
        slipped = model_run.slips(data["error_s"][start:], 1 / TARGET_HZ)
        left = int(np.sum(data["state"][start:] != data["state"][start - 1]))
        try:
            times.append(model_run.relock_time(data, start))
        except SimulationError as failure:
            missing.append(f"{way}: {failure}")
            continue
        print(f"# {RELOCK_STEP_LSB:g}-LSB step {way}: lock held again after {times[-1] * 1e6:.3f} us, {slipped} "
              f"slips, {left} cycles outside the state it started in", flush=True)
    if missing:
        print(f"# no track_relock_2lsb_us: {'; '.join(missing)}", flush=True)
    else:
        print_figure("track_relock_2lsb_us", max(times) * 1e6)


def lock_figure(locks):
    # reset to lock, N = 24, ILCM mode, the worst of the ring's starting phases
    times, missing = [], []
    for start, run_done in locks:
        text = run_done.result()
        try:
            times.append(model_run.lock_time(text))
        except SimulationError as failure:
            missing.append(f"from {start * 1e12:.1f} ps: {failure}")
            continue
        print(f"# reset to lock from {start * 1e12:.1f} ps: {times[-1] * 1e6:.3f} us", flush=True)
    if missing:
        print(f"# no lock_time_us: {'; '.join(missing)}", flush=True)
    else:
        print_figure("lock_time_us", max(times) * 1e6)


def main():
    # Off the loop bench's chain in the sign-off's spec run, so this bench's side-by-side sessions yield to the
    # benches that hold the loop bench back and to the loop bench itself.
    os.nice(MODEL_NICENESS)
    started = time.monotonic()
    corner = Corner()
    (corner.dir / "kit_cells.sp").write_text(kit_cells([bench_ring.DRIVER]))
    include = f".include {corner.dir / 'kit_cells.sp'}"
    parameters, setting = fit(corner, include)
    print(f"# {(time.monotonic() - started) / 60:.1f} min: fit", flush=True)
    model_figures(corner, parameters, setting)
    print(f"# {(time.monotonic() - started) / 60:.1f} min: model runs", flush=True)
    print_figure("bench_minutes", (time.monotonic() - started) / 60)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figure("bench_cpu_minutes", (used.ru_utime + used.ru_stime) / 60)
    return 0
