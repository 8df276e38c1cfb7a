"""Interpolator relations of Toh and McNeill for a three-stage ring, and the tone fit that checks them."""

import numpy as np

from .spice import SimulationError

SQRT3 = np.sqrt(3.0)


class ToneError(SimulationError):
    """A waveform that can't be fitted to a tone."""


# ring phases and ideal interpolator

def ring_phases(t, vdc, amplitude, omega):
    """p1, p2, p3 of an ideal ring: equal sines 2 pi / 3 apart, p2 leading p1 and p3 lagging it."""
    x = omega * np.asarray(t, dtype=float)
    p1 = vdc + amplitude * np.sin(x)
    p2 = vdc + amplitude * np.sin(x + 2 * np.pi / 3)
    p3 = vdc + amplitude * np.sin(x - 2 * np.pi / 3)
    return p1, p2, p3


def interpolate(p1, p2, p3, vdc, r1, r2, r3, r4):
    """vp and vn of the resistor network driven by ideal voltages (R1 p1-vp, R2 p3-vp, R3 p2-vn, R4 vdc-vn)."""
    vp = (p1 * r2 + p3 * r1) / (r1 + r2)
    vn = (p2 * r4 + vdc * r3) / (r3 + r4)
    return vp, vn


def ideal_outputs(t, vdc, amplitude, omega):
    """vp = Vdc + (A/2) sin(wt - pi/3) and vn = Vdc - (A/2) sin(wt - pi/3), for equal resistors."""
    x = omega * np.asarray(t, dtype=float) - np.pi / 3
    half = amplitude / 2
    return vdc + half * np.sin(x), vdc - half * np.sin(x)


# mismatch relations

def split(r, e):
    """Resistor pair R(1 + e/2), R(1 - e/2): fractional mismatch e, same mean."""
    return r * (1 + e / 2), r * (1 - e / 2)


def mismatch(r_a, r_b):
    """Fractional mismatch of a pair, (Ra - Rb) over their mean."""
    return 2.0 * (r_a - r_b) / (r_a + r_b)


def phase_error(e):
    """Phase lag of vp in radians for R1 = R(1 + e/2), R2 = R(1 - e/2), to first order."""
    return SQRT3 / 2 * e


def phase_error_exact(e):
    """As phase_error, without the small-angle step: vp gains a quadrature term (sqrt 3 / 4) e A."""
    return np.arctan(SQRT3 / 2 * e)


def amplitude_error(e):
    """Fractional change of vn's amplitude for R3 = R(1 + e/2), R4 = R(1 - e/2); exact for ideal sources.

    A larger R3 takes less of p2, so the amplitude falls.
    """
    return -e / 2


def loaded_mismatch(e, r, r_source):
    """Mismatch seen through a source resistance in series with each resistor of the pair.

    The pair becomes R(1 +- e/2) + Rs, whose fractional mismatch is e R / (R + Rs).
    """
    return e * r / (r + r_source)


# tone fit

def fit_tone(t, v, frequency, harmonics=3):
    """Least-squares fit of v to offset + sum of harmonics over whole periods of frequency.

    Returns (offset, amplitude, phase) of the fundamental, v ~ offset + amplitude sin(2 pi f t + phase).
    The record must hold at least two whole periods.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 8:
        raise ToneError(f"time of shape {t.shape} against signal of shape {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ToneError("non-finite points in the record")
    if np.any(np.diff(t) <= 0):
        raise ToneError("time is not increasing")
    if not frequency > 0:
        raise ToneError(f"frequency must be positive, got {frequency}")
    periods = int(np.floor((t[-1] - t[0]) * frequency * (1 + 1e-9)))
    if periods < 2:
        raise ToneError(f"{periods} whole periods in the record; the fit needs at least 2")

    # uniform grid over whole periods
    points = 64 * periods * harmonics
    grid = t[0] + np.arange(points) * periods / (frequency * points)
    samples = np.interp(grid, t, v)

    x = 2 * np.pi * frequency * grid
    columns = [np.ones_like(x)]
    for k in range(1, harmonics + 1):
        columns += [np.sin(k * x), np.cos(k * x)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    offset, s, c = coefficients[0], coefficients[1], coefficients[2]
    return float(offset), float(np.hypot(s, c)), float(np.arctan2(c, s))


def wrap(phase):
    """Phase folded into (-pi, pi]."""
    return float(np.pi - np.mod(np.pi - phase, 2 * np.pi))
