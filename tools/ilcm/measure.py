"""Edge, period, duty, phase, spur, lock and power measurements on simulated waveforms."""

import numpy as np

from .spice import SimulationError

EDGES = ("rise", "fall", "both")

# Spur floor for a sideband that comes out numerically zero (ideal synthetic tones).
SPUR_FLOOR_DBC = -300.0


class MeasurementError(SimulationError):
    """A figure that can't be measured from the waveform it was given."""


def _trace(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError(f"time must be a 1-D array of at least 2 points, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("time has non-finite points")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    out = [t]
    for signal in signals:
        v = np.asarray(signal, dtype=float)
        if v.shape != t.shape:
            raise MeasurementError(f"signal of shape {v.shape} against time of shape {t.shape}")
        if not np.all(np.isfinite(v)):
            raise MeasurementError("signal has non-finite points")
        out.append(v)
    return out


def _check_edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")


def _crossings(t, v, level, edge):
    above = v >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if edge == "rise":
        index = rising
    elif edge == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated; an empty array when there are none.

    A sample exactly on the level counts as above it, so a crossing is never counted twice.
    """
    _check_edge(edge)
    t, v = _trace(t, v)
    if not np.isfinite(level):
        raise MeasurementError(f"crossing level {level} is not finite")
    return _crossings(t, v, float(level), edge)


def difference_crossings(t, a, b, edge="rise"):
    """Times where a - b crosses zero; edge is the direction of a - b."""
    _check_edge(edge)
    t, a, b = _trace(t, a, b)
    return _crossings(t, a - b, 0.0, edge)


def frequency(t, v, level, skip=0):
    """Mean frequency over whole periods between rising crossings, after the first skip periods."""
    if skip < 0:
        raise ValueError(f"skip must be >= 0, got {skip}")
    rises = crossings(t, v, level, "rise")[skip:]
    if rises.size < 2:
        raise MeasurementError(f"fewer than 2 rising crossings of {level:g} V after skipping {skip} periods")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty_cycle(t, vp, vn, t_start=None):
    """Duty cycle of vp - vn in percent over whole periods from the first rising crossing after t_start.

    Returns (mean, per_cycle). The mean is the total high time over the total time of those periods.
    A period more than 25% away from the median one raises.
    """
    t, vp, vn = _trace(t, vp, vn)
    difference = vp - vn
    rises = _crossings(t, difference, 0.0, "rise")
    falls = _crossings(t, difference, 0.0, "fall")
    if t_start is not None:
        rises = rises[rises >= t_start]
    if rises.size < 2:
        raise MeasurementError("no whole period of the differential signal")

    # Crossings of one threshold alternate, so every period holds exactly one fall. A runt pulse
    # shows up instead as a short period, which is refused rather than read as a duty cycle.
    period = np.diff(rises)
    typical = np.median(period)
    irregular = np.flatnonzero(np.abs(period - typical) > 0.25 * typical)
    if irregular.size:
        first = int(irregular[0])
        raise MeasurementError(
            f"period of {period[first]:.6g} s from {rises[first]:.6g} s against a median of {typical:.6g} s"
        )
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return 100.0 * high.sum() / period.sum(), 100.0 * high / period


def phase_errors(t, p1, p3, sample_times):
    """For each sample instant, the nearest time where p1 rises through p3, minus that instant.

    A late ring gives a positive error. Only p1 - p3 rising counts, never the other crossing.
    Every sample must lie between two such crossings, so the nearest one is never cut off by
    the ends of the record.
    """
    rises = difference_crossings(t, p1, p3, "rise")
    samples = np.atleast_1d(np.asarray(sample_times, dtype=float))
    if samples.ndim != 1 or samples.size == 0:
        raise MeasurementError("no sample instants")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("sample instants have non-finite values")
    if rises.size < 2:
        raise MeasurementError("fewer than 2 crossings of p1 rising through p3")
    outside = (samples < rises[0]) | (samples > rises[-1])
    if np.any(outside):
        first = samples[outside][0]
        raise MeasurementError(
            f"sample at {first:.6g} s is outside the p1-p3 crossings ({rises[0]:.6g} to {rises[-1]:.6g} s)"
        )

    after = np.clip(np.searchsorted(rises, samples), 1, rises.size - 1)
    late = rises[after] - samples
    early = rises[after - 1] - samples
    return np.where(np.abs(early) <= np.abs(late), early, late)


def extrapolated_phase_errors(t, p1, p3, sample_times, guard, history=4):
    """Phase error as the ring would show it without the pulse at each sample instant.

    The crossings of p1 rising through p3 that end more than guard before the sample are the
    free-running ring. Their mean period carries the last of them forward to the crossing
    nearest the sample, and that prediction minus the sample instant is the error. Use a
    guard of about half a ring period plus the lead of the pulse start on the sample.
    """
    if guard <= 0:
        raise ValueError(f"guard must be positive, got {guard}")
    if history < 2:
        raise ValueError(f"history must be at least 2 crossings, got {history}")
    rises = difference_crossings(t, p1, p3, "rise")
    samples = np.atleast_1d(np.asarray(sample_times, dtype=float))
    if samples.ndim != 1 or samples.size == 0:
        raise MeasurementError("no sample instants")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("sample instants have non-finite values")

    errors = []
    for sample in samples:
        before = rises[rises < sample - guard]
        if before.size < history:
            raise MeasurementError(
                f"fewer than {history} crossings of p1 rising through p3 before {sample:.6g} s - guard"
            )
        before = before[-history:]
        period = (before[-1] - before[0]) / (history - 1)
        ahead = np.round((sample - before[-1]) / period)
        errors.append(before[-1] + ahead * period - sample)
    return np.array(errors)


def _spectrum(t, v, f_carrier, f_ref, t_start):
    """Hann-windowed magnitude spectrum over a whole number of reference periods from t_start.

    The record is resampled to a uniform grid near the simulator step (32 to 1000 points a carrier
    period). Returns the spectrum, its resolution, the number of periods and the carrier's
    magnitude; the carrier must be the largest tone within f_ref/2 of f_carrier.
    """
    t, v = _trace(t, v)
    start = t[0] if t_start is None else float(t_start)
    if start < t[0] or start >= t[-1]:
        raise MeasurementError(f"t_start {start:.6g} s is outside the record")
    periods = int(np.floor((t[-1] - start) * f_ref * (1 + 1e-9)))
    if periods < 4:
        raise MeasurementError(f"{periods} reference periods after t_start; the spectrum needs at least 4")

    step = np.clip(np.median(np.diff(t[t >= start])), 1.0 / (1000.0 * f_carrier), 1.0 / (32.0 * f_carrier))
    per_period = int(np.ceil(1.0 / (f_ref * step)))
    points = periods * per_period
    grid = start + np.arange(points) / (per_period * f_ref)
    samples = np.interp(grid, t, v)

    samples = (samples - samples.mean()) * np.hanning(points)
    spectrum = np.abs(np.fft.rfft(samples))
    resolution = f_ref / periods
    near = int(round(f_carrier / resolution))
    carrier = spectrum[near - 1 : near + 2].max()
    span = spectrum[near - periods // 2 : near + periods // 2 + 1]
    if carrier <= 0 or carrier < span.max():
        raise MeasurementError(f"no carrier at {f_carrier:.6g} Hz: the largest tone within f_ref/2 is elsewhere")
    return spectrum, resolution, periods, carrier


def _dbc(ratio):
    return max(20.0 * np.log10(ratio), SPUR_FLOOR_DBC) if ratio > 0 else SPUR_FLOOR_DBC


def spur_dbc(t, v, f_carrier, f_ref, harmonics=4, t_start=None):
    """Largest sideband at f_carrier +- k f_ref (k = 1..harmonics) relative to the carrier, in dBc.

    Each tone is read as the largest bin within one bin of its frequency.
    """
    if f_ref <= 0 or f_carrier <= 0 or harmonics < 1:
        raise ValueError("f_carrier and f_ref must be positive and harmonics at least 1")
    if f_carrier - harmonics * f_ref <= 0:
        raise ValueError(f"lower sideband {harmonics} of {f_carrier:g} Hz is at or below zero")
    spectrum, resolution, _, carrier = _spectrum(t, v, f_carrier, f_ref, t_start)

    def tone(frequency):
        center = int(round(frequency / resolution))
        return spectrum[center - 1 : center + 2].max()

    sidebands = [tone(f_carrier + sign * k * f_ref) for k in range(1, harmonics + 1) for sign in (-1, 1)]
    return _dbc(max(sidebands) / carrier)


def inband_tone_dbc(t, v, f_carrier, f_ref, t_start=None, guard_bins=3):
    """Largest tone between the carrier and half the reference on either side, in dBc, with its offset.

    This is where a limit cycle of the tracking loop or the DAC dither shows (a pattern of four
    reference cycles sits at f_ref/4). Bins within guard_bins of the carrier are its own skirt.
    """
    if f_ref <= 0 or f_carrier <= f_ref:
        raise ValueError("f_carrier must exceed f_ref, and both must be positive")
    spectrum, resolution, periods, carrier = _spectrum(t, v, f_carrier, f_ref, t_start)
    near = int(round(f_carrier / resolution))
    half = periods // 2
    if half <= guard_bins:
        raise MeasurementError(f"{periods} reference periods leave no bins between the carrier skirt and f_ref/2")
    offsets = np.concatenate([np.arange(-half, -guard_bins), np.arange(guard_bins + 1, half + 1)])
    levels = spectrum[near + offsets]
    worst = int(np.argmax(levels))
    return _dbc(levels[worst] / carrier), abs(offsets[worst]) * resolution


def held_cycles(ref_edges, out_edges, n, errors, limit=10e-12):
    """Trailing reference cycles, counted back from the last complete one, that are held in lock.

    Cycle k runs from ref_edges[k] up to (not including) ref_edges[k + 1] and is held when exactly
    n output rising edges fall in it and |errors[k]| < limit.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref_edges.ndim != 1 or ref_edges.size < 2:
        raise MeasurementError("fewer than 2 reference edges: no complete reference cycle")
    if out_edges.ndim != 1:
        raise MeasurementError("output edges must be a 1-D array")
    if errors.shape != (ref_edges.size - 1,):
        raise MeasurementError(
            f"{errors.size} phase errors for {ref_edges.size - 1} reference cycles; give one error a cycle"
        )
    for name, values in (("reference edges", ref_edges), ("output edges", out_edges), ("phase errors", errors)):
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} have non-finite values")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(out_edges) < 0):
        raise MeasurementError("edge times are not increasing")

    counts = np.diff(np.searchsorted(out_edges, ref_edges, side="left"))
    held = (counts == n) & (np.abs(errors) < limit)
    failed = np.flatnonzero(~held)
    return int(held.size if failed.size == 0 else held.size - 1 - failed[-1])


def mean_power_mw(t, i_supply, vdd, t_start, t_end):
    """Mean power delivered by a supply over [t_start, t_end], in mW.

    Pass ngspice's source current as it comes (i(vdd)): it is negative while the source
    delivers power, so the power is -vdd * i. A negative mean means the sign was flipped
    before the call, and that raises.
    """
    t, i_supply = _trace(t, i_supply)
    try:
        voltage = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    except ValueError:
        raise MeasurementError(f"supply voltage of shape {np.shape(vdd)} against time of shape {t.shape}")
    if not np.all(np.isfinite(voltage)):
        raise MeasurementError("supply voltage has non-finite values")
    if not t[0] <= t_start < t_end <= t[-1]:
        raise MeasurementError(
            f"window {t_start:.6g} to {t_end:.6g} s is empty or outside the record ({t[0]:.6g} to {t[-1]:.6g} s)"
        )

    inside = (t > t_start) & (t < t_end)
    times = np.concatenate([[t_start], t[inside], [t_end]])
    power = -voltage * i_supply
    watts = np.interp(times, t, power)
    mean = np.sum(0.5 * (watts[1:] + watts[:-1]) * np.diff(times)) / (t_end - t_start)
    if mean < 0:
        raise MeasurementError(f"supply absorbs {-1e3 * mean:.4g} mW on average: pass i(vdd) as ngspice gives it")
    return 1e3 * mean


def worst(values, sense="max"):
    """The worst of several values: the largest, the smallest, or the one furthest from zero (sign kept)."""
    if sense not in ("max", "min", "abs"):
        raise ValueError(f"sense must be max, min or abs, got {sense!r}")
    array = np.asarray(list(values), dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError("no values to pick the worst from")
    if not np.all(np.isfinite(array)):
        raise MeasurementError("values have non-finite entries")
    if sense == "max":
        return float(array.max())
    if sense == "min":
        return float(array.min())
    return float(array[np.argmax(np.abs(array))])


def pulse_centres(t, gate, level, starts, window):
    """Centre of the first whole pulse of gate that rises within window after each start time.

    Returns (centres, widths). A start with no rising edge in its window, or a pulse that has not
    fallen by the end of the record, raises.
    """
    t, gate = _trace(t, gate)
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    if starts.ndim != 1 or starts.size == 0 or not np.all(np.isfinite(starts)):
        raise MeasurementError("no usable start times for the pulses")
    if not window > 0:
        raise ValueError(f"window must be positive, got {window}")
    rises = _crossings(t, gate, float(level), "rise")
    falls = _crossings(t, gate, float(level), "fall")
    centres, widths = [], []
    for start in starts:
        inside = rises[(rises >= start) & (rises < start + window)]
        if inside.size == 0:
            raise MeasurementError(f"no pulse rises within {window:.3g} s after {start:.6g} s")
        after = falls[falls > inside[0]]
        if after.size == 0:
            raise MeasurementError(f"the pulse rising at {inside[0]:.6g} s never falls")
        centres.append(0.5 * (inside[0] + after[0]))
        widths.append(after[0] - inside[0])
    return np.array(centres), np.array(widths)


def stable_null(errors, moves):
    """Error at which a phase transfer crosses zero with a positive slope, linearly interpolated.

    errors are the pulse positions against the ring (crossing minus pulse), moves the corrections
    they gave (positive pulls the ring earlier). A stable null pulls a late ring earlier and an early
    one later, so the moves must rise through zero. Exactly one such crossing must lie inside the
    points given.
    """
    errors = np.asarray(errors, dtype=float)
    moves = np.asarray(moves, dtype=float)
    if errors.ndim != 1 or errors.shape != moves.shape or errors.size < 2:
        raise MeasurementError("the phase transfer needs at least 2 points of error and move")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(moves))):
        raise MeasurementError("the phase transfer has non-finite points")
    order = np.argsort(errors)
    errors, moves = errors[order], moves[order]
    if np.any(np.diff(errors) <= 0):
        raise MeasurementError("two phase-transfer points at the same error")
    rising = np.flatnonzero((moves[:-1] < 0) & (moves[1:] >= 0))
    if rising.size != 1:
        raise MeasurementError(
            f"{rising.size} stable nulls among errors {errors[0]:.4g} to {errors[-1]:.4g} s; expected exactly one")
    k = int(rising[0])
    return float(errors[k] - moves[k] * (errors[k + 1] - errors[k]) / (moves[k + 1] - moves[k]))


def averaged_frequency(t, a, b, average=4):
    """Frequency of a - b over consecutive groups of average whole periods between its rising crossings.

    Returns (times, frequencies), each time the middle of its group.
    """
    if average < 1:
        raise ValueError(f"average must be at least 1, got {average}")
    edges = difference_crossings(t, a, b, "rise")
    groups = (edges.size - 1) // average
    if groups < 2:
        raise MeasurementError(f"{edges.size} crossings make fewer than 2 groups of {average} periods")
    bounds = edges[:groups * average + 1:average]
    return 0.5 * (bounds[1:] + bounds[:-1]), 1.0 / (np.diff(bounds) / average)


def settling(times, values, start, tail, tolerance):
    """Settling of a record to within a relative tolerance of its final value.

    The final value is the mean over the last tail seconds of the record, and the drift is the slope of a
    straight line through that tail, relative to the final value, per second. Returns (settle, final, drift),
    settle being the time after start from which every value stays inside the tolerance (0 if all do).
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasurementError(f"times of shape {times.shape} against values of shape {values.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("the settling record has non-finite points")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("the settling record's times do not rise")
    if not (tolerance > 0 and tail > 0):
        raise ValueError(f"tolerance and tail must be positive, got {tolerance} and {tail}")
    after = times >= start
    tail_points = times >= times[-1] - tail
    if tail_points.sum() < 3 or np.count_nonzero(after & ~tail_points) < 1:
        raise MeasurementError(f"the record after {start:.4g} s is too short for a tail of {tail:.4g} s")
    final = float(np.mean(values[tail_points]))
    if final == 0:
        raise MeasurementError("the final value is zero")
    drift = float(np.polyfit(times[tail_points], values[tail_points], 1)[0]) / final
    outside = np.flatnonzero(after & (np.abs(values / final - 1) > tolerance))
    if outside.size == 0:
        return 0.0, final, drift
    last = outside[-1]
    if last == times.size - 1:
        return float(times[-1] - start), final, drift
    return float(times[last + 1] - start), final, drift
