"""Fit of the loop model's parameters from block measurements, and the parameter file the model reads."""

import math
from pathlib import Path

import numpy as np

from .spice import SimulationError

RANGES = 4
BANDS = 16
CODES = 128
CURVE_ORDER = 3
STRENGTHS = range(1, 8)
SCALARS = ("ref_hz", "sampler_offset_s", "sample_skew_s", "rot_early", "rot_late", "settle_s")


def fit_curves(points):
    """Frequency against tuning current for each band: a cubic through every measured point of that band.

    points: (band, current in uA, frequency in Hz). A band needs more points than coefficients, and a curve
    that does not rise with current is refused.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3 or not np.all(np.isfinite(points)):
        raise SimulationError("tuning points are not (band, current, frequency) rows of numbers")
    curves = np.zeros((BANDS, CURVE_ORDER + 1))
    for band in range(BANDS):
        rows = points[points[:, 0] == band]
        if rows.shape[0] <= CURVE_ORDER:
            raise SimulationError(f"band {band} has {rows.shape[0]} tuning points, needs {CURVE_ORDER + 1} or more")
        # lowest order first, as the model evaluates it
        curves[band] = np.polyfit(rows[:, 1], rows[:, 2], CURVE_ORDER)[::-1]
        span = np.linspace(rows[:, 1].min(), rows[:, 1].max(), 64)
        if np.any(np.diff(np.polynomial.polynomial.polyval(span, curves[band])) <= 0):
            raise SimulationError(f"band {band}: the fitted frequency does not rise with current")
    return curves


def frequency(parameters, range_code, band, code):
    current = parameters["current"][range_code, code]
    return float(np.polynomial.polynomial.polyval(current, parameters["curve"][band]))


def flat_ranges(currents):
    """Range -> DAC codes at which that range gives no more tuning current than the range below it."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (RANGES, CODES):
        raise SimulationError(f"tuning current table has shape {currents.shape}")
    flat = np.diff(currents, axis=0) <= 0
    return {r + 1: [int(c) for c in np.flatnonzero(flat[r])] for r in range(RANGES - 1) if np.any(flat[r])}


def code_spans(codes):
    """Codes as runs, such as '0-5, 9, 12-14'."""
    spans = []
    for code in sorted(codes):
        if spans and code == spans[-1][1] + 1:
            spans[-1][1] = code
        else:
            spans.append([code, code])
    return ", ".join(f"{a}" if a == b else f"{a}-{b}" for a, b in spans)


def fit_residual(curves, points):
    """Largest relative error of the fitted curves against the measured (band, current, frequency) points."""
    return max(abs(np.polynomial.polynomial.polyval(current, curves[int(band)]) / measured - 1)
               for band, current, measured in points)


def ptc_table(errors, moves, period, merge=0.002):
    """The phase transfer as (e over the period, move in seconds), one period of a periodic curve.

    e is wrapped into [-1/2, 1/2), because a pulse half a period from the crossing can be measured against
    either neighbour. Points closer than merge are averaged, and the ends are repeated one period away, so
    that the model interpolates across the wrap.
    """
    errors = np.asarray(errors, dtype=float)
    moves = np.asarray(moves, dtype=float)
    if errors.shape != moves.shape or errors.size < 3 or not (np.all(np.isfinite(errors))
                                                              and np.all(np.isfinite(moves))):
        raise SimulationError("phase transfer needs three or more finite (error, move) pairs")
    if not period > 0:
        raise SimulationError("phase transfer needs a positive period")
    phases = (errors / period + 0.5) % 1.0 - 0.5
    order = np.argsort(phases)
    phases, moves = phases[order], moves[order]
    groups = [[0]]
    for k in range(1, phases.size):
        if phases[k] - phases[groups[-1][0]] < merge:
            groups[-1].append(k)
        else:
            groups.append([k])
    if phases[-1] - phases[0] > 1 - merge and len(groups) > 1:
        groups[0] = groups[-1] + groups[0]
        groups.pop()
        first = [(phases[k] + (1.0 if phases[k] < 0 else 0.0)) for k in groups[0]]
        phases[groups[0]] = np.mean(first) - (1.0 if np.mean(first) >= 0.5 else 0.0)
    merged = sorted((float(np.mean(phases[g])), float(np.mean(moves[g]))) for g in groups)
    if len(merged) < 3:
        raise SimulationError("phase transfer has fewer than three distinct phases")
    phases = np.array([p for p, _ in merged])
    moves = np.array([m for _, m in merged])
    return (np.concatenate([[phases[-1] - 1.0], phases, [phases[0] + 1.0]]),
            np.concatenate([[moves[-1]], moves, [moves[0]]]))


def write_parameters(path, title, scalars, curves, currents, ptc):
    """The text file that model/ilcm_model.sv reads: one value or one table entry a line.

    scalars: every name of SCALARS; curves: BANDS x 4 (Hz, uA); currents: RANGES x CODES (uA);
    ptc: strength -> (phases, moves).
    """
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise SimulationError(f"model parameters lack {', '.join(missing)}")
    curves = np.asarray(curves, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if curves.shape != (BANDS, CURVE_ORDER + 1) or currents.shape != (RANGES, CODES):
        raise SimulationError(f"model tables have shapes {curves.shape} and {currents.shape}")
    lines = [f"# {title}"]
    lines += [f"{name} {float(scalars[name]):.10e}" for name in SCALARS]
    lines += [f"curve {band} " + " ".join(f"{c:.10e}" for c in curves[band]) for band in range(BANDS)]
    lines += [f"current {r} {code} {currents[r, code]:.8e}" for r in range(RANGES) for code in range(CODES)]
    for strength in sorted(ptc):
        phases, moves = ptc[strength]
        lines += [f"ptc {strength} {k} {phases[k]:.8e} {moves[k]:.8e}" for k in range(len(phases))]
    Path(path).write_text("\n".join(lines) + "\n")
    # read back, so a file the model would refuse never leaves here
    return read_parameters(path)


def read_parameters(path):
    """The parameter file as arrays, checked the way the model checks it."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing model parameter file {path}")
    scalars = {}
    curves = np.full((BANDS, CURVE_ORDER + 1), np.nan)
    currents = np.full((RANGES, CODES), np.nan)
    ptc = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] in SCALARS and len(words) == 2:
                scalars[words[0]] = float(words[1])
            elif words[0] == "curve" and len(words) == CURVE_ORDER + 3:
                curves[int(words[1])] = [float(w) for w in words[2:]]
            elif words[0] == "current" and len(words) == 4:
                currents[int(words[1]), int(words[2])] = float(words[3])
            elif words[0] == "ptc" and len(words) == 5:
                strength, k = int(words[1]), int(words[2])
                table = ptc.setdefault(strength, ([], []))
                if strength not in STRENGTHS or k != len(table[0]):
                    raise ValueError("strength or point out of order")
                table[0].append(float(words[3]))
                table[1].append(float(words[4]))
            else:
                raise ValueError("unknown key or wrong count")
        except (ValueError, IndexError) as bad:
            raise SimulationError(f"{path}:{number}: garbled model parameter line '{line}' ({bad})")
    if "ref_hz" not in scalars or not scalars["ref_hz"] > 1e6:
        raise SimulationError(f"{path}: no reference frequency")
    if not (np.all(np.isfinite(curves)) and np.all(np.isfinite(currents))):
        raise SimulationError(f"{path}: tuning table incomplete")
    if not ptc or any(len(p) < 3 or np.any(np.diff(p) <= 0) for p, _ in ptc.values()):
        raise SimulationError(f"{path}: phase transfer missing or not ascending")
    parameters = {"scalars": {**dict.fromkeys(SCALARS, 0.0), "rot_early": 1 / 6, "rot_late": 1 / 3, **scalars},
                  "curve": curves, "current": currents,
                  "ptc": {s: (np.array(p), np.array(m)) for s, (p, m) in ptc.items()}}
    for r in range(RANGES):
        for band in range(BANDS):
            for code in (0, CODES - 1):
                f = frequency(parameters, r, band, code)
                if not 0.1e9 < f < 50e9:
                    raise SimulationError(f"{path}: f({r}, {band}, {code}) = {f:.4g} Hz")
    return parameters


def setting_for(parameters, target, range_code=2, margin=12, tolerance=0.005):
    """Band and code at one range whose fitted frequency is nearest target, preferring a code away from the DAC
    ends. With tolerance None the nearest is returned however far it is."""
    best = None
    for band in range(BANDS):
        table = [frequency(parameters, range_code, band, code) for code in range(CODES)]
        code = int(np.argmin(np.abs(np.array(table) - target)))
        miss = abs(table[code] / target - 1)
        inside = margin <= code <= CODES - 1 - margin
        key = (tolerance is not None and not inside, miss, abs(code - CODES // 2))
        if best is None or key < best[0]:
            best = (key, band, code)
    if tolerance is not None and best[0][1] > tolerance:
        raise SimulationError(f"no band and code within {100 * tolerance:g}% of {target / 1e9:.3f} GHz "
                              f"at range {range_code}")
    return best[1], best[2]


def best_setting(parameters, target, preferred=2, tolerance=0.005):
    """(range, band, code) for target: the preferred range if it reaches, else the nearest range that does."""
    order = sorted(range(RANGES), key=lambda r: abs(r - preferred))
    for range_code in order:
        try:
            return (range_code, *setting_for(parameters, target, range_code, tolerance=tolerance))
        except SimulationError:
            continue
    raise SimulationError(f"no range, band and code within {100 * tolerance:g}% of {target / 1e9:.3f} GHz")


def drift_per_cycle(f_free, n, ref_hz):
    """d = T_ref (f_free - N f_ref) / f_free: how far the crossing moves early each reference cycle."""
    return (f_free - n * ref_hz) / (f_free * ref_hz)


def ilo_bandwidth_hz(beta, ref_hz):
    if not 0 < beta < 1:
        raise SimulationError(f"phase-transfer slope {beta} outside (0, 1)")
    return -math.log(1 - beta) * ref_hz / (2 * math.pi)
