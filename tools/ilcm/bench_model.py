"""Model bench: the ring's tuning, DAC currents and phase transfer on transistors, the fit, and the model run."""

import numpy as np

from . import bench_ring, measure, model_fit, model_run
from .bench_div import kit_cells
from .spice import Corner, SimulationError, control, deck, print_figure, read_wrdata, run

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

# DAC step for the settling of the tuning current: the step, and the time steps after it. 12000 steps are 36-54 ns
# at the 6 GHz band, about eight time constants of the DAC's reference line, which now sets the settling.
SETTLE_STEP_AT = 3e-9
SETTLE_STEPS = 12000

LOCK_CYCLES = 5000
START_PHASES = 8
TRACK_CYCLES = 1200
STEP_SIGNS = (1, -1)


def guess(range_code, band, code):
    nominal = RANGE_SPEED[range_code] * 9.0e9 / BAND_STEP ** band
    return SLOWEST * nominal, FASTEST * nominal


def tuning_points(corner, include, bands=range(bench_ring.BANDS)):
    """Free-running frequency at each band and tuning point, in one session: (band, range, code, Hz)."""
    points = [(range_code, band, code) for band in bands for range_code, code in TUNING_POINTS]
    frequency, _ = bench_ring.tuning_session(corner, include, "model_tune", points, guess)
    return [(band, range_code, code, frequency[range_code, band, code]) for range_code, band, code in points]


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
    return frequency_settling(wave["time"], wave["v(p1)"], wave["v(p3)"], SETTLE_STEP_AT)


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


def fit(corner, include):
    points = tuning_points(corner, include)
    currents = tuning_currents(corner, include)
    rows = [(band, currents[range_code, code], hz) for band, range_code, code, hz in points]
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

    settle = settling(corner, include, (range_code, band, code))
    print_figure("model_settle_ns", settle * 1e9)

    ptc, period, _ = bench_ring.phase_transfer(corner, include, (range_code, band, code))
    tables = {strength: model_fit.ptc_table(errors, moves, period) for strength, (errors, moves) in ptc.items()}
    # Sampler B sees p2 above p1 from a third of a period before the lower crossing to a sixth after it, for
    # three equal phases. The samplers are taken as ideal at the pulse centre.
    scalars = {"ref_hz": REF_HZ, "sampler_offset_s": 0.0, "sample_skew_s": 0.0, "rot_early": 1 / 6,
               "rot_late": 1 / 3, "settle_s": settle}
    title = (f"model parameters fitted by tools/ilcm/bench_model.py at corner {corner.name or corner.process} "
             f"({corner.process}, {corner.vdd} V, {corner.temp} C), schematic")
    path = corner.dir / "model_parameters.txt"
    model_fit.write_parameters(path, title, scalars, curves, currents, tables)
    return path, (range_code, band, code)


def fit_local(corner, include, setting, strength):
    """The block runs behind a model of one setting: the tuning of its band, the DAC current of every range, the
    settling after a DAC step and the phase transfer at one strength."""
    band = setting[1]
    points = tuning_points(corner, include, bands=[band])
    currents = tuning_currents(corner, include)
    rows = [(band, currents[range_code, code], hz) for _, range_code, code, hz in points]
    settle = settling(corner, include, setting)
    ptc, period, _ = bench_ring.phase_transfer(corner, include, setting, strengths=(strength,))
    return {"setting": tuple(setting), "rows": rows, "currents": currents, "settle": settle,
            "ptc": {s: model_fit.ptc_table(errors, moves, period) for s, (errors, moves) in ptc.items()}}


def local_curves(rows, band):
    """Tuning curves from one band's points. The other bands are that band moved by the nominal band step, so
    that the table is whole; a run strapped at the band never reads them."""
    others = [(other, current, hz * BAND_STEP ** (band - other))
              for other in range(bench_ring.BANDS) for _, current, hz in rows]
    return model_fit.fit_curves(others)


def write_local(corner, path, local, measured=(), skew=0.0):
    """The parameter file of a local fit. measured holds (code, Hz) pairs of the settled core at the fit's
    range and band; when given, the curves are scaled to their mean ratio, and the scale is printed. skew is the
    sample instant against the injection null (s, positive when the sample comes after it)."""
    range_code, band, _ = local["setting"]
    curves = local_curves(local["rows"], band)
    print_figure("model_fit_err_pct", 100 * model_fit.fit_residual(curves, local["rows"]))
    probe = {"curve": curves, "current": local["currents"]}
    if measured:
        scale = float(np.mean([hz / model_fit.frequency(probe, range_code, band, code) for code, hz in measured]))
        print_figure("model_tuning_scale", scale)
        curves = curves * scale
    scalars = {"ref_hz": REF_HZ, "sampler_offset_s": 0.0, "sample_skew_s": skew, "rot_early": 1 / 6,
               "rot_late": 1 / 3, "settle_s": local["settle"]}
    title = (f"model parameters of range {range_code} band {band}, fitted at corner {corner.name or corner.process} "
             f"({corner.process}, {corner.vdd} V, {corner.temp} C), schematic")
    model_fit.write_parameters(path, title, scalars, curves, local["currents"], local["ptc"])
    return path


def model_figures(corner, parameters, setting, rtl=model_run.RTL_SOURCES):
    """Tracking bandwidth and reset to lock on the model with the real logic.

    A model run that fails raises. A run that ends but gives no figure (a step after which the ring slips, a
    start that never locks) leaves its figure out with a line saying why, so that signoff fails that row as
    not measured and still judges the others.
    """
    range_code, band, code = setting
    vvp = model_run.build(corner.dir / "model_build", rtl)
    folder = corner.dir

    # free-running frequency steps of 2 and 0.5 LSB, both signs, the worse (wider) bandwidth kept
    for name, lsb in (("track_bw_mhz", 2.0), ("track_bw_half_lsb_mhz", 0.5)):
        bandwidths, missing = [], []
        for sign in STEP_SIGNS:
            way = "up" if sign > 0 else "down"
            record = folder / f"model_track_{lsb:g}_{way}.txt"
            model_run.run(vvp, parameters, "track_step", record, strap_range=range_code, strap_band=band,
                          strap_dac=code, step_lsb=sign * lsb, cycles=TRACK_CYCLES)
            data = model_run.read_record(record)
            start = int(np.flatnonzero(data["cycle"] == 0)[0])
            slipped = model_run.slips(data["error_s"][start:], 1 / TARGET_HZ)
            unlocked = int(np.sum(data["lock"][start:] == 0))
            try:
                tau = model_run.settling_tau(data["time_s"], data["accumulator"], start, data["time_s"][start - 1])
            except SimulationError as failure:
                missing.append(f"{lsb:g}-LSB step {way}: {failure}")
                continue
            print(f"# {lsb:g}-LSB step {way}: tau {tau * 1e9:.2f} ns, {slipped} slips, {unlocked} of "
                  f"{data['lock'].size - start} cycles after it without lock", flush=True)
            # A step that slips is not tracked, so it gives no bandwidth.
            if slipped:
                missing.append(f"the ring slipped {slipped} times after the {lsb:g}-LSB step {way}")
            else:
                bandwidths.append(model_run.bandwidth_hz(tau))
        if missing:
            print(f"# no {name}: {'; '.join(missing)}", flush=True)
        else:
            print_figure(name, max(bandwidths) / 1e6)

    # reset to lock, N = 24, ILCM mode, the worst of the ring's starting phases
    times, missing = [], []
    for k in range(START_PHASES):
        start = (k / START_PHASES - 0.5) / TARGET_HZ
        record = folder / f"model_lock_{k}.txt"
        text = model_run.run(vvp, parameters, "lock_time", record, n=N, cycles=LOCK_CYCLES, start_error_s=start)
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
    corner = Corner()
    (corner.dir / "kit_cells.sp").write_text(kit_cells([bench_ring.DRIVER]))
    include = f".include {corner.dir / 'kit_cells.sp'}"
    parameters, setting = fit(corner, include)
    model_figures(corner, parameters, setting)
    return 0
