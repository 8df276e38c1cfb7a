import math

import numpy as np
import pytest

from ilcm import measure
from ilcm.measure import MeasurementError
from ilcm.spice import SimulationError, read_wrdata

VDD = 0.7
STEP = 1e-12
EDGE = 10e-12
FS = 1e-15


def clock(rises, falls, t_end, low=0.0, high=VDD):
    """Trapezoid clock on a 1 ps grid whose mid-swing crossings are exactly at rises and falls."""
    t = np.arange(0.0, t_end, STEP)
    corners = [(r - EDGE / 2, low) for r in rises] + [(r + EDGE / 2, high) for r in rises]
    corners += [(f - EDGE / 2, high) for f in falls] + [(f + EDGE / 2, low) for f in falls]
    corners.sort()
    first = low if min(rises, default=np.inf) < min(falls, default=np.inf) else high
    times = [0.0] + [c[0] for c in corners] + [t_end]
    values = [first] + [c[1] for c in corners] + [corners[-1][1]]
    return t, np.interp(t, times, values)


def regular_clock(period, duty, cycles, offset=50e-12):
    rises = offset + period * np.arange(cycles)
    return clock(rises, rises + duty * period, offset + period * cycles + 30e-12)


# crossings

def test_crossings_find_each_edge_where_it_is():
    rises = [100e-12, 300e-12, 500e-12]
    falls = [180e-12, 420e-12]
    t, v = clock(rises, falls, 600e-12)
    assert measure.crossings(t, v, VDD / 2, "rise") == pytest.approx(rises, abs=FS)
    assert measure.crossings(t, v, VDD / 2, "fall") == pytest.approx(falls, abs=FS)
    assert measure.crossings(t, v, VDD / 2, "both") == pytest.approx(sorted(rises + falls), abs=FS)
    assert measure.crossings(t, v, VDD / 2) == pytest.approx(rises, abs=FS)


def test_crossings_interpolate_off_the_middle_of_an_edge():
    t = np.array([0.0, 10e-12, 20e-12, 30e-12])
    v = np.array([0.0, 0.7, 0.7, 0.0])
    assert measure.crossings(t, v, 0.175, "rise") == pytest.approx([2.5e-12], abs=FS)
    assert measure.crossings(t, v, 0.175, "fall") == pytest.approx([27.5e-12], abs=FS)


def test_crossing_on_a_sample_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert list(measure.crossings(t, v, 0.5, "rise")) == [1.0]
    assert list(measure.crossings(t, v, 0.5, "fall")) == [3.0]


def test_crossings_of_a_flat_signal_are_empty():
    t = np.linspace(0.0, 1e-9, 101)
    assert measure.crossings(t, np.full_like(t, 0.2), 0.35).size == 0


@pytest.mark.parametrize(
    "t, v",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
        ([0.0, np.inf, 2.0], [0.0, 1.0, 0.0]),
        ([0.0], [0.0]),
        ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
    ],
)
def test_crossings_reject_garbled_traces(t, v):
    with pytest.raises(MeasurementError):
        measure.crossings(t, v, 0.5)


def test_crossings_reject_a_level_that_is_not_a_number():
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], np.nan)


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")


def test_measurement_error_stops_a_bench():
    assert issubclass(MeasurementError, SimulationError)


def test_difference_crossings_follow_a_minus_b():
    rises = [100e-12, 300e-12]
    falls = [200e-12]
    t, a = clock(rises, falls, 400e-12)
    b = np.full_like(t, VDD / 2)
    assert measure.difference_crossings(t, a, b, "rise") == pytest.approx(rises, abs=FS)
    assert measure.difference_crossings(t, b, a, "rise") == pytest.approx(falls, abs=FS)
    assert measure.difference_crossings(t, b, a, "fall") == pytest.approx(rises, abs=FS)


def test_difference_crossings_reject_unequal_lengths():
    with pytest.raises(MeasurementError):
        measure.difference_crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], [0.5, 0.5], "rise")


# frequency

def test_frequency_of_a_clock():
    t, v = regular_clock(1 / 6e9, 0.5, 20)
    assert measure.frequency(t, v, VDD / 2) == pytest.approx(6e9, rel=1e-9)


def test_frequency_skips_the_first_periods():
    slow = 50e-12 + 200e-12 * np.arange(4)
    fast = slow[-1] + 160e-12 * np.arange(1, 11)
    rises = np.concatenate([slow, fast])
    t, v = clock(rises, rises + 80e-12, rises[-1] + 200e-12)
    assert measure.frequency(t, v, VDD / 2, skip=3) == pytest.approx(6.25e9, rel=1e-9)
    assert measure.frequency(t, v, VDD / 2, skip=0) == pytest.approx(13 / (rises[-1] - rises[0]), rel=1e-9)
    assert measure.frequency(t, v, VDD / 2, skip=0) < 6.25e9


def test_frequency_needs_a_whole_period():
    t, v = regular_clock(200e-12, 0.5, 3)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, VDD / 2, skip=2)
    with pytest.raises(MeasurementError):
        measure.frequency(t, np.zeros_like(t), VDD / 2)
    with pytest.raises(ValueError):
        measure.frequency(t, v, VDD / 2, skip=-1)


def test_frequency_on_an_ngspice_file(cases):
    wave = read_wrdata(cases / "wrdata_good.txt")
    assert measure.frequency(wave["time"], wave["v(b)"], 0.35) == pytest.approx(1e9, rel=1e-9)


# duty cycle

def test_duty_cycle_of_a_differential_clock():
    t, vp = regular_clock(1 / 6e9, 0.4, 12)
    vn = VDD - vp
    mean, per_cycle = measure.duty_cycle(t, vp, vn)
    assert mean == pytest.approx(40.0, abs=1e-6)
    assert per_cycle.shape == (11,)
    assert per_cycle == pytest.approx(np.full(11, 40.0), abs=1e-6)

    swapped, _ = measure.duty_cycle(t, vn, vp)
    assert swapped == pytest.approx(60.0, abs=1e-6)


def test_duty_cycle_per_period():
    rises = 50e-12 + 200e-12 * np.arange(5)
    highs = np.array([90e-12, 110e-12, 94e-12, 106e-12])
    t, vp = clock(rises, rises[:-1] + highs, rises[-1] + 60e-12)
    mean, per_cycle = measure.duty_cycle(t, vp, np.full_like(t, VDD / 2))
    assert per_cycle == pytest.approx([45.0, 55.0, 47.0, 53.0], abs=1e-6)
    assert mean == pytest.approx(50.0, abs=1e-6)


def test_duty_cycle_mean_weights_each_period_by_its_length():
    rises = np.array([50e-12, 250e-12, 410e-12])
    falls = np.array([150e-12, 298e-12])
    t, vp = clock(rises, falls, 460e-12)
    mean, per_cycle = measure.duty_cycle(t, vp, np.full_like(t, VDD / 2))
    assert per_cycle == pytest.approx([50.0, 30.0], abs=1e-6)
    assert mean == pytest.approx(100 * 148 / 360, abs=1e-6)


def test_duty_cycle_from_t_start():
    rises = 50e-12 + 200e-12 * np.arange(6)
    highs = np.array([40e-12, 160e-12, 100e-12, 100e-12, 100e-12])
    t, vp = clock(rises, rises[:-1] + highs, rises[-1] + 60e-12)
    vn = np.full_like(t, VDD / 2)
    mean, per_cycle = measure.duty_cycle(t, vp, vn, t_start=rises[2])
    assert per_cycle == pytest.approx([50.0, 50.0, 50.0], abs=1e-6)
    assert measure.duty_cycle(t, vp, vn)[1][:2] == pytest.approx([20.0, 80.0], abs=1e-6)


def test_duty_cycle_rejects_a_glitch():
    rises = [50e-12, 150e-12, 180e-12, 250e-12]
    falls = [90e-12, 170e-12, 200e-12]
    t, vp = clock(rises, falls, 300e-12)
    with pytest.raises(MeasurementError):
        measure.duty_cycle(t, vp, np.full_like(t, VDD / 2))


def test_duty_cycle_needs_a_whole_period():
    t, vp = regular_clock(200e-12, 0.5, 1)
    with pytest.raises(MeasurementError):
        measure.duty_cycle(t, vp, np.full_like(t, VDD / 2))
    with pytest.raises(MeasurementError):
        measure.duty_cycle(t, vp, vp)
    t, vp = regular_clock(200e-12, 0.5, 6)
    with pytest.raises(MeasurementError):
        measure.duty_cycle(t, vp, np.full_like(t, VDD / 2), t_start=t[-1] - 250e-12)


# phase error

PERIOD = 1 / 6e9
CROSS = 40e-12


def ring_pair(cycles=12):
    """p1 and p3 of a ring: p1 rises through p3 at CROSS + k PERIOD, falls through it half a period later."""
    t = np.arange(0.0, cycles * PERIOD, 0.5e-12)
    phase = 2 * np.pi * (t - CROSS) / PERIOD
    p1 = 0.35 + 0.25 * np.sin(phase - np.pi / 6)
    p3 = 0.35 + 0.25 * np.sin(phase - 5 * np.pi / 6)
    return t, p1, p3


def p1_p3_rise(k):
    return CROSS + k * PERIOD


def test_phase_error_sign_follows_the_ring():
    t, p1, p3 = ring_pair()
    offsets = np.array([-20e-12, -3e-12, 0.0, 4e-12, 30e-12])
    samples = np.array([p1_p3_rise(k) for k in range(3, 8)]) - offsets
    errors = measure.phase_errors(t, p1, p3, samples)
    assert errors == pytest.approx(offsets, abs=5e-15)


def test_phase_error_never_takes_the_falling_crossing():
    t, p1, p3 = ring_pair()
    falling = p1_p3_rise(4) + PERIOD / 2
    errors = measure.phase_errors(t, p1, p3, [falling + 2e-12, falling - 2e-12])
    assert errors == pytest.approx([PERIOD / 2 - 2e-12, -(PERIOD / 2 - 2e-12)], abs=5e-15)


def test_phase_error_swapped_inputs_take_the_other_crossing():
    t, p1, p3 = ring_pair()
    sample = p1_p3_rise(5) - 3e-12
    assert measure.phase_errors(t, p1, p3, [sample])[0] == pytest.approx(3e-12, abs=5e-15)
    assert measure.phase_errors(t, p3, p1, [sample])[0] == pytest.approx(3e-12 - PERIOD / 2, abs=5e-15)


def test_phase_error_of_one_sample_is_an_array():
    t, p1, p3 = ring_pair()
    errors = measure.phase_errors(t, p1, p3, p1_p3_rise(2) - 1e-12)
    assert errors.shape == (1,)


def test_phase_error_fails_without_a_crossing_around_the_sample():
    t, p1, p3 = ring_pair()
    with pytest.raises(MeasurementError):
        measure.phase_errors(t, p1, p3, [p1_p3_rise(0) - 2e-12])
    with pytest.raises(MeasurementError):
        measure.phase_errors(t, p1, p3, [t[-1] + 1e-9])
    with pytest.raises(MeasurementError):
        measure.phase_errors(t, p1, p1 - 0.1, [t[len(t) // 2]])
    with pytest.raises(MeasurementError):
        measure.phase_errors(t, p1, p3, [])
    with pytest.raises(MeasurementError):
        measure.phase_errors(t, p1, p3, [np.nan])


# reference spur

F_REF = 250e6
F_OUT = 24 * F_REF


def test_spur_of_tones_is_the_larger_sideband_in_amplitude():
    t = np.arange(0.0, 12 / F_REF, 1e-12)
    carrier = 0.3 * np.sin(2 * np.pi * F_OUT * t)
    for near, far in ((0.01, 0.001), (0.001, 0.01)):
        upper = near * 0.3 * np.sin(2 * np.pi * (F_OUT + 2 * F_REF) * t)
        lower = far * 0.3 * np.sin(2 * np.pi * (F_OUT - F_REF) * t)
        assert measure.spur_dbc(t, 0.35 + carrier + upper + lower, F_OUT, F_REF) == pytest.approx(-40.0, abs=0.05)


def test_spur_of_a_phase_modulated_square_clock():
    t = np.arange(0.0, 20 / F_REF, 1e-12)
    beta = 0.02
    phase = 2 * np.pi * F_OUT * t + beta * np.sin(2 * np.pi * F_REF * t)
    v = 0.35 + 0.35 * np.tanh(4 * np.sin(phase))
    assert measure.spur_dbc(t, v, F_OUT, F_REF) == pytest.approx(20 * np.log10(beta / 2), abs=0.1)


def test_spur_counts_harmonics_up_to_the_limit():
    t = np.arange(0.0, 8 / F_REF, 1e-12)
    v = np.sin(2 * np.pi * F_OUT * t) + 0.03 * np.sin(2 * np.pi * (F_OUT + 5 * F_REF) * t)
    v += 0.001 * np.sin(2 * np.pi * (F_OUT - F_REF) * t)
    assert measure.spur_dbc(t, v, F_OUT, F_REF, harmonics=4) == pytest.approx(-60.0, abs=0.05)
    assert measure.spur_dbc(t, v, F_OUT, F_REF, harmonics=5) == pytest.approx(20 * np.log10(0.03), abs=0.05)


def test_spur_on_an_uneven_time_step():
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(0.3e-12, 1.2e-12, size=40000))
    t = t[t < 8 / F_REF]
    v = np.sin(2 * np.pi * F_OUT * t) + 0.01 * np.sin(2 * np.pi * (F_OUT - 3 * F_REF) * t)
    assert measure.spur_dbc(t, v, F_OUT, F_REF, t_start=t[0]) == pytest.approx(-40.0, abs=0.1)


def test_spur_from_t_start():
    t = np.arange(0.0, 12 / F_REF, 1e-12)
    spur = np.where(t < 4 / F_REF, 0.1, 0.001) * np.sin(2 * np.pi * (F_OUT + F_REF) * t)
    v = np.sin(2 * np.pi * F_OUT * t) + spur
    assert measure.spur_dbc(t, v, F_OUT, F_REF, t_start=4 / F_REF) == pytest.approx(-60.0, abs=0.1)
    assert measure.spur_dbc(t, v, F_OUT, F_REF) > -40.0


def test_spur_needs_four_reference_periods():
    t = np.arange(0.0, 3.9 / F_REF, 1e-12)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(t, np.sin(2 * np.pi * F_OUT * t), F_OUT, F_REF)
    t = np.arange(0.0, 8 / F_REF, 1e-12)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(t, np.sin(2 * np.pi * F_OUT * t), F_OUT, F_REF, t_start=5 / F_REF)


def test_spur_fails_without_the_carrier():
    t = np.arange(0.0, 8 / F_REF, 1e-12)
    v = np.sin(2 * np.pi * (F_OUT + 0.3 * F_REF) * t)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(t, v, F_OUT, F_REF)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(t, np.zeros_like(t), F_OUT, F_REF)


# held cycles

N = 24


def locked_edges(counts, t_ref=1 / F_REF):
    ref = t_ref * np.arange(len(counts) + 1)
    out = np.concatenate([start + (np.arange(n) + 0.5) * t_ref / n for start, n in zip(ref, counts)])
    return ref, out


def test_held_cycles_count_back_from_the_last_cycle():
    counts = [24, 25, 24, 23, 24, 24, 24, 24, 24, 24]
    ref, out = locked_edges(counts)
    assert measure.held_cycles(ref, out, N, np.zeros(10)) == 6
    assert measure.held_cycles(ref, out, N, np.zeros(10)) == measure.held_cycles(ref, out, N, np.zeros(10), 10e-12)
    assert measure.held_cycles(ref, out, N, np.zeros(10)[::-1]) == 6


def test_held_cycles_need_a_small_error_of_either_sign():
    ref, out = locked_edges([N] * 10)
    errors = np.full(10, 2e-12)
    assert measure.held_cycles(ref, out, N, errors) == 10
    for bad in (12e-12, -12e-12):
        errors[6] = bad
        assert measure.held_cycles(ref, out, N, errors) == 3
        assert measure.held_cycles(ref, out, N, errors, limit=15e-12) == 10


def test_held_cycles_are_zero_when_the_last_cycle_slips():
    ref, out = locked_edges([N] * 9 + [N + 1])
    assert measure.held_cycles(ref, out, N, np.zeros(10)) == 0
    assert measure.held_cycles(ref, out, N + 1, np.zeros(10)) == 1


def test_held_cycles_count_an_edge_on_a_reference_edge_once():
    ref = np.array([0.0, 1.0, 2.0, 3.0])
    out = np.array([0.0, 0.5, 1.0, 1.5, 2.0, 2.5])
    assert measure.held_cycles(ref, out, 2, np.zeros(3)) == 3


@pytest.mark.parametrize(
    "ref, errors",
    [
        ([0.0, 4e-9, 8e-9], [0.0]),
        ([0.0, 4e-9, 8e-9], [0.0, 0.0, 0.0]),
        ([0.0, 4e-9, 8e-9], [0.0, np.nan]),
        ([0.0], []),
        ([0.0, 8e-9, 4e-9], [0.0, 0.0]),
    ],
)
def test_held_cycles_reject_inconsistent_inputs(ref, errors):
    with pytest.raises(MeasurementError):
        measure.held_cycles(ref, np.linspace(0.0, 8e-9, 49), 24, errors)


# power

def test_power_from_an_ngspice_supply_current(cases):
    wave = read_wrdata(cases / "wrdata_good.txt")
    power = measure.mean_power_mw(wave["time"], wave["i(vdd)"], VDD, 0.2e-9, 1.8e-9)
    assert power == pytest.approx(0.49, rel=1e-9)


def test_power_of_a_flipped_current_fails(cases):
    wave = read_wrdata(cases / "wrdata_good.txt")
    with pytest.raises(MeasurementError):
        measure.mean_power_mw(wave["time"], -wave["i(vdd)"], VDD, 0.2e-9, 1.8e-9)


def test_power_averages_over_the_window_only():
    t = np.linspace(0.0, 10e-9, 11)
    current = -1e-3 * t / 1e-9
    assert measure.mean_power_mw(t, current, VDD, 2e-9, 4e-9) == pytest.approx(2.1, rel=1e-9)
    assert measure.mean_power_mw(t, current, VDD, 2.5e-9, 3.5e-9) == pytest.approx(2.1, rel=1e-9)
    assert measure.mean_power_mw(t, current, VDD, 0.0, 10e-9) == pytest.approx(3.5, rel=1e-9)


def test_power_of_a_switching_current():
    t = np.arange(0.0, 4e-9, 1e-12)
    current = -(2e-3 + 1.5e-3 * np.sin(2 * np.pi * 6e9 * t))
    assert measure.mean_power_mw(t, current, VDD, 1 / 6e9, 19 / 6e9) == pytest.approx(1.4, rel=1e-6)


def test_power_with_a_supply_waveform():
    t = np.linspace(0.0, 1e-9, 3)
    assert measure.mean_power_mw(t, [-1e-3, -1e-3, -1e-3], [0.6, 0.7, 0.8], 0.0, 1e-9) == pytest.approx(0.7)
    with pytest.raises(MeasurementError):
        measure.mean_power_mw(t, [-1e-3, -1e-3, -1e-3], [0.6, 0.7], 0.0, 1e-9)


@pytest.mark.parametrize("start, end", [(-1e-9, 2e-9), (2e-9, 11e-9), (4e-9, 2e-9), (3e-9, 3e-9)])
def test_power_window_must_lie_in_the_record(start, end):
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.mean_power_mw(t, np.full(11, -1e-3), VDD, start, end)


# worst

@pytest.mark.parametrize(
    "values, sense, expected",
    [
        ([1.0, 5.0, 3.0], "max", 5.0),
        ([3.0, 5.0, 1.0], "max", 5.0),
        ([1.0, 5.0, 3.0], "min", 1.0),
        ([3.0, 5.0, 1.0], "min", 1.0),
        ([-7.0, 5.0], "abs", -7.0),
        ([5.0, -7.0], "abs", -7.0),
        ([7.0, -5.0], "abs", 7.0),
        ([-5.0, 7.0], "abs", 7.0),
        ([-2.0, -9.0], "max", -2.0),
        ([-9.0, -2.0], "max", -2.0),
    ],
)
def test_worst_in_both_orders(values, sense, expected):
    assert measure.worst(values, sense) == expected
    assert measure.worst(np.array(values), sense) == expected


def test_worst_defaults_to_max():
    assert measure.worst([48.1, 52.3, 50.0]) == 52.3


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf, 2.0]])
def test_worst_of_missing_values_fails(values):
    with pytest.raises(MeasurementError):
        measure.worst(values)


def test_worst_rejects_an_unknown_sense():
    with pytest.raises(ValueError):
        measure.worst([1.0, 2.0], "mean")


# pre-pulse phase error

def _ring_with_jump(period, offset, jump_at, jump):
    """p1 and p3 of a three-phase ring whose phase jumps by `jump` seconds at jump_at."""
    t = np.arange(0.0, 40 * period, period / 400)
    shift = np.where(t >= jump_at, jump, 0.0)
    phase = 2 * np.pi * (t - offset - shift) / period
    p1 = 0.35 + 0.3 * np.sin(phase)
    p3 = 0.35 + 0.3 * np.sin(phase - 2 * np.pi / 3)
    return t, p1, p3


def test_extrapolated_error_ignores_the_pulse():
    period = 1 / 6e9
    t, p1, p3 = _ring_with_jump(period, 0.0, 30.3 * period, -8e-12)
    rises = measure.difference_crossings(t, p1, p3, "rise")
    target = rises[np.argmin(np.abs(rises - 30.5 * period))]
    sample = target - 5e-12
    pre = measure.extrapolated_phase_errors(t, p1, p3, [sample], guard=0.6 * period)
    post = measure.phase_errors(t, p1, p3, [sample])
    assert pre[0] == pytest.approx(13e-12, abs=0.3e-12)
    assert post[0] == pytest.approx(5e-12, abs=0.3e-12)


@pytest.mark.parametrize("error", [12e-12, -7e-12])
def test_extrapolated_error_sign_follows_the_ring(error):
    period = 1 / 6e9
    t, p1, p3 = _ring_with_jump(period, 0.0, 1.0, 0.0)
    rises = measure.difference_crossings(t, p1, p3, "rise")
    samples = rises[20:25] - error
    got = measure.extrapolated_phase_errors(t, p1, p3, samples, guard=0.6 * period)
    assert got == pytest.approx(np.full(5, error), abs=0.3e-12)


def test_extrapolated_error_needs_history():
    period = 1 / 6e9
    t, p1, p3 = _ring_with_jump(period, 0.0, 1.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.extrapolated_phase_errors(t, p1, p3, [2.2 * period], guard=0.6 * period)


# tones between the carrier and half the reference

def _carrier_with_tone(level_dbc, offset, f0=6e9, periods=25, fref=250e6):
    t = np.arange(0.0, periods / fref, 1 / (200 * f0))
    amplitude = 10 ** (level_dbc / 20)
    v = np.sin(2 * np.pi * f0 * t) + amplitude * np.sin(2 * np.pi * (f0 + offset) * t)
    return t, v


@pytest.mark.parametrize("offset", [62.5e6, -62.5e6, 100e6])
def test_inband_tone_finds_a_quarter_reference_tone(offset):
    t, v = _carrier_with_tone(-35.0, offset)
    level, where = measure.inband_tone_dbc(t, v, 6e9, 250e6)
    assert level == pytest.approx(-35.0, abs=1.6)
    assert where == pytest.approx(abs(offset), abs=10e6)


def test_inband_tone_tells_a_factor_of_two():
    t, v = _carrier_with_tone(-30.0, 62.5e6)
    louder, _ = measure.inband_tone_dbc(t, v, 6e9, 250e6)
    t, v = _carrier_with_tone(-36.0, 62.5e6)
    softer, _ = measure.inband_tone_dbc(t, v, 6e9, 250e6)
    assert louder - softer == pytest.approx(6.0, abs=0.5)


def test_inband_tone_ignores_the_reference_spur():
    t, v = _carrier_with_tone(-20.0, 250e6)
    level, _ = measure.inband_tone_dbc(t, v, 6e9, 250e6)
    assert level < -60.0


def test_inband_tone_picks_the_larger_of_two_in_both_orders():
    f0 = 6e9
    t = np.arange(0.0, 25 / 250e6, 1 / (200 * f0))
    for first, second in [(-30.0, -40.0), (-40.0, -30.0)]:
        v = (np.sin(2 * np.pi * f0 * t) + 10 ** (first / 20) * np.sin(2 * np.pi * (f0 - 50e6) * t)
             + 10 ** (second / 20) * np.sin(2 * np.pi * (f0 + 100e6) * t))
        level, where = measure.inband_tone_dbc(t, v, f0, 250e6)
        assert level == pytest.approx(-30.0, abs=1.6)
        assert where == pytest.approx(50e6 if first > second else 100e6, abs=10e6)


def test_inband_tone_needs_enough_record():
    t, v = _carrier_with_tone(-35.0, 62.5e6, periods=5)
    with pytest.raises(measure.MeasurementError):
        measure.inband_tone_dbc(t, v, 6e9, 250e6)


# pulse centres

def test_pulse_centres_find_each_pulse_after_its_start():
    rises = [200e-12, 4200e-12, 8230e-12]
    falls = [225e-12, 4221e-12, 8258e-12]
    t, v = clock(rises, falls, 9000e-12)
    centres, widths = measure.pulse_centres(t, v, VDD / 2, [150e-12, 4150e-12, 8150e-12], 300e-12)
    assert centres == pytest.approx([212.5e-12, 4210.5e-12, 8244e-12], abs=FS)
    assert widths == pytest.approx([25e-12, 21e-12, 28e-12], abs=FS)


def test_pulse_centres_take_the_rising_edge_not_the_falling_one():
    # a pulse whose fall lands in the next window must not be read as a pulse there
    t, v = clock([100e-12, 600e-12], [420e-12, 640e-12], 1000e-12)
    centres, widths = measure.pulse_centres(t, v, VDD / 2, [400e-12], 300e-12)
    assert centres == pytest.approx([620e-12], abs=FS)
    assert widths == pytest.approx([40e-12], abs=FS)


def test_pulse_centres_refuse_a_missing_pulse():
    t, v = clock([200e-12], [225e-12], 1000e-12)
    with pytest.raises(MeasurementError):
        measure.pulse_centres(t, v, VDD / 2, [150e-12, 600e-12], 300e-12)


def test_pulse_centres_refuse_a_pulse_cut_off_by_the_record():
    t, v = clock([900e-12], [], 1000e-12)
    with pytest.raises(MeasurementError):
        measure.pulse_centres(t, v, VDD / 2, [850e-12], 300e-12)


def test_pulse_centres_refuse_a_garbled_gate():
    t, v = clock([200e-12], [225e-12], 1000e-12)
    v[300] = np.nan
    with pytest.raises(MeasurementError):
        measure.pulse_centres(t, v, VDD / 2, [150e-12], 300e-12)


# stable null of a phase transfer

def ptc(errors, null, early=0.27, late=0.38):
    """A kinked phase transfer with its stable null at null and a different slope on each side."""
    errors = np.asarray(errors)
    return np.where(errors < null, early * (errors - null), late * (errors - null))


def test_stable_null_of_a_kinked_transfer():
    errors = np.array([-4, 0, 4, 8, 12]) * 1e-12
    for null in (2.5e-12, 4.0e-12, 6.1e-12, -1.3e-12):
        moves = ptc(errors, null)
        bracket = np.searchsorted(errors, null)
        # between the two points either side the line joins one point on each slope
        e0, e1 = errors[bracket - 1], errors[bracket]
        m0, m1 = moves[bracket - 1], moves[bracket]
        expected = e0 - m0 * (e1 - e0) / (m1 - m0)
        assert measure.stable_null(errors, moves) == pytest.approx(expected, abs=1e-18)
        assert abs(measure.stable_null(errors, moves) - null) < 0.5e-12


def test_stable_null_on_a_point_is_exact():
    errors = np.array([-4, 0, 4, 8]) * 1e-12
    assert measure.stable_null(errors, 0.3 * (errors - 4e-12)) == pytest.approx(4e-12, abs=1e-18)


def test_stable_null_does_not_depend_on_the_order_of_the_points():
    errors = np.array([12, -4, 8, 0, 4]) * 1e-12
    moves = ptc(errors, 5e-12)
    forward = measure.stable_null(errors, moves)
    backward = measure.stable_null(errors[::-1], moves[::-1])
    assert forward == pytest.approx(backward, abs=1e-18)
    assert forward == pytest.approx(5e-12, abs=0.3e-12)


def test_stable_null_ignores_the_unstable_one():
    # a falling zero (early ring pulled earlier) is the unstable null, never the answer
    errors = np.array([-40, -30, -20, -10, 0, 10]) * 1e-12
    moves = np.array([0.5, -0.5, -3.0, -2.0, 1.0, 3.0]) * 1e-12
    assert measure.stable_null(errors, moves) == pytest.approx(-10e-12 + 2.0 * 10e-12 / 3.0, abs=1e-18)


def test_stable_null_catches_a_swapped_sign():
    errors = np.array([-4, 0, 4, 8]) * 1e-12
    with pytest.raises(MeasurementError):
        measure.stable_null(errors, -0.3 * (errors - 2e-12))


def test_stable_null_refuses_points_that_miss_it():
    errors = np.array([-4, 0, 4]) * 1e-12
    with pytest.raises(MeasurementError):
        measure.stable_null(errors, 0.3 * (errors - 9e-12))


def test_stable_null_refuses_garbled_points():
    errors = np.array([-4, 0, 4, 8]) * 1e-12
    moves = 0.3 * (errors - 2e-12)
    with pytest.raises(MeasurementError):
        measure.stable_null(errors, np.append(moves, 0.0))
    moves[1] = np.nan
    with pytest.raises(MeasurementError):
        measure.stable_null(errors, moves)
    with pytest.raises(MeasurementError):
        measure.stable_null([1e-12, 1e-12], [-1e-12, 1e-12])


# frequency over groups of periods and settling

def two_phases(frequency, t_end, points=200001):
    t = np.linspace(0.0, t_end, points)
    phase = 2 * np.pi * np.cumsum(np.full(t.size, frequency) if np.isscalar(frequency) else frequency) * (t[1] - t[0])
    return t, 0.35 + 0.3 * np.sin(phase), 0.35 + 0.3 * np.sin(phase - 2 * np.pi / 3)


def test_averaged_frequency_of_a_known_ring():
    t, a, b = two_phases(6.0e9, 10e-9)
    times, frequency = measure.averaged_frequency(t, a, b, 4)
    assert frequency == pytest.approx(6.0e9, rel=1e-4)
    assert np.diff(times) == pytest.approx(4 / 6.0e9, rel=1e-4)


def test_averaged_frequency_counts_periods_not_crossings():
    # both directions of crossing counted as periods would read twice the frequency
    t, a, b = two_phases(3.0e9, 10e-9)
    _, frequency = measure.averaged_frequency(t, a, b, 2)
    assert frequency == pytest.approx(3.0e9, rel=1e-4)


def test_averaged_frequency_follows_a_ramp():
    t = np.linspace(0.0, 20e-9, 400001)
    ramp = 5.0e9 + 1.0e9 * t / 20e-9
    t, a, b = two_phases(ramp, 20e-9, t.size)
    times, frequency = measure.averaged_frequency(t, a, b, 4)
    assert frequency == pytest.approx(5.0e9 + 1.0e9 * times / 20e-9, rel=1e-3)


@pytest.mark.parametrize("garble", ["nan", "short", "flat"])
def test_averaged_frequency_refuses_garbled_input(garble):
    t, a, b = two_phases(6.0e9, 10e-9)
    if garble == "nan":
        a[1000] = np.nan
    elif garble == "short":
        t, a, b = t[:12000], a[:12000], b[:12000]
    else:
        a = b.copy()
    with pytest.raises(MeasurementError):
        measure.averaged_frequency(t, a, b, 4)


TAU = 2e-9


def exponential(size=0.01, tau=TAU, final=6.0e9, t_end=40e-9, points=2001):
    times = np.linspace(0.0, t_end, points)
    return times, final * (1 + size * np.exp(-times / tau))


@pytest.mark.parametrize("size", [0.01, -0.01])
def test_settling_of_an_exponential(size):
    times, values = exponential(size)
    settle, final, drift = measure.settling(times, values, 0.0, 8e-9, 5e-4)
    # |size| e^(-t / tau) = 5e-4 at t = tau ln(20)
    assert settle == pytest.approx(TAU * math.log(20), abs=0.03e-9)
    assert final == pytest.approx(6.0e9, rel=1e-6)
    assert abs(drift) < 1e2


def test_settling_scales_with_the_time_constant():
    times, values = exponential(tau=2 * TAU)
    settle, _, _ = measure.settling(times, values, 0.0, 8e-9, 5e-4)
    assert settle == pytest.approx(2 * TAU * math.log(20), abs=0.06e-9)


def test_settling_counts_from_the_start():
    times, values = exponential()
    settle, _, _ = measure.settling(times + 5e-9, values, 5e-9, 8e-9, 5e-4)
    assert settle == pytest.approx(TAU * math.log(20), abs=0.03e-9)


def test_a_record_inside_the_tolerance_settles_at_once():
    times, values = exponential(size=1e-4)
    assert measure.settling(times, values, 0.0, 8e-9, 5e-4)[0] == 0.0


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_reads_the_tail_drift(sign):
    times = np.linspace(0.0, 40e-9, 2001)
    values = 6.0e9 * (1 + sign * 1e5 * times)
    _, final, drift = measure.settling(times, values, 0.0, 8e-9, 5e-4)
    assert drift == pytest.approx(sign * 1e5 / (1 + sign * 1e5 * 36e-9), rel=1e-6)
    assert final == pytest.approx(6.0e9 * (1 + sign * 1e5 * 36e-9), rel=1e-9)


def test_a_late_excursion_sets_the_settling():
    times, values = exponential()
    values[times > 25e-9] *= 1 + 1e-3 * (times[times > 25e-9] < 26e-9)
    settle, _, _ = measure.settling(times, values, 0.0, 8e-9, 5e-4)
    assert settle == pytest.approx(26e-9, abs=0.05e-9)


@pytest.mark.parametrize("garble", ["nan", "shape", "order", "short"])
def test_settling_refuses_garbled_records(garble):
    times, values = exponential()
    if garble == "nan":
        values[10] = np.nan
    elif garble == "shape":
        values = values[:-1]
    elif garble == "order":
        times = times[::-1]
    else:
        times, values = times[:3], values[:3]
    with pytest.raises(MeasurementError):
        measure.settling(times, values, 0.0, 8e-9, 5e-4)
