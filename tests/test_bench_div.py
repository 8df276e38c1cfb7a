import numpy as np
import pytest

import math
import types

from ilcm import bench_div
from ilcm.bench_div import (COUNTED_PERIODS, STARTUP_PERIODS, count_periods, highest_counting, kit_cells,
                             ring_frequency, transients)
from ilcm.spice import SimulationError

VDD = 0.7
PERIOD = 200e-12
EDGE = 20e-12
DELAY = 30e-12
STEP = 1e-12

# Output cycles of divided() that end before 1.5 output periods, for N = 20 to 28.
STARTUP_CYCLES = 2


def record(n, output_periods=STARTUP_PERIODS + COUNTED_PERIODS + 1):
    # ngspice ends a transient exactly on its stop time, so the grid does too
    stop = output_periods * n * PERIOD
    return np.linspace(0.0, stop, int(round(stop / STEP)) + 1)


def clock(t, rises):
    """Rail-to-rail clock with 20 ps edges, mid-swing exactly at each rise, falling halfway to the next."""
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0:
        return np.zeros_like(t)
    gaps = np.append(np.diff(rises), rises[-1] - rises[-2] if rises.size > 1 else PERIOD)
    times, values = [t[0]], [0.0]
    for rise, gap in zip(rises, gaps):
        fall = rise + gap / 2
        times += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    times.append(max(t[-1], times[-1] + STEP))
    values.append(values[-1])
    return np.interp(t, times, values)


def input_rises(t):
    return np.arange(PERIOD / 4, t[-1] - EDGE, PERIOD)


def divided(t, cycles, first=3):
    """Output rises a gate delay after the input rises picked by a list of cycle lengths."""
    ins = input_rises(t)
    picks = first + np.concatenate([[0], np.cumsum(cycles)])
    picks = picks[picks < ins.size]
    return clock(t, ins[picks] + DELAY)


def regular(t, n, ratio=None):
    ratio = n if ratio is None else ratio
    return [ratio] * int(t[-1] / (ratio * PERIOD) + 2)


# counting

@pytest.mark.parametrize("n", [20, 28])
def test_a_good_divider_counts_n_every_period(n):
    t = record(n)
    fin = clock(t, input_rises(t))
    counts, wrong = count_periods(t, fin, divided(t, regular(t, n)), n, PERIOD, VDD)
    assert counts.tolist() == [n] * COUNTED_PERIODS
    assert wrong == 0


@pytest.mark.parametrize("n, ratio", [(20, 21), (28, 27), (20, 10), (28, 56)])
def test_a_divider_on_the_wrong_ratio_misses_every_period(n, ratio):
    t = record(n)
    fin = clock(t, input_rises(t))
    counts, wrong = count_periods(t, fin, divided(t, regular(t, n, ratio)), n, PERIOD, VDD)
    assert counts.size > 0
    assert set(counts.tolist()) == {ratio}
    assert wrong >= COUNTED_PERIODS


@pytest.mark.parametrize("n", [20, 28])
@pytest.mark.parametrize("which", [0, COUNTED_PERIODS - 1])
@pytest.mark.parametrize("slip", [1, -1])
def test_one_wrong_period_is_one_miss(n, which, slip):
    t = record(n)
    fin = clock(t, input_rises(t))
    cycles = regular(t, n)
    cycles[STARTUP_CYCLES + which] += slip
    counts, wrong = count_periods(t, fin, divided(t, cycles), n, PERIOD, VDD)
    expected = [n] * COUNTED_PERIODS
    expected[which] = n + slip
    assert counts.tolist()[:COUNTED_PERIODS] == expected
    assert wrong == 1


def test_a_missing_output_edge_is_a_miss():
    n = 20
    t = record(n)
    fin = clock(t, input_rises(t))
    cycles = regular(t, n)
    cycles[STARTUP_CYCLES] += cycles.pop(STARTUP_CYCLES + 1)
    counts, wrong = count_periods(t, fin, divided(t, cycles), n, PERIOD, VDD)
    assert 2 * n in counts.tolist()
    assert wrong >= 1


def test_an_output_that_stops_counts_the_lost_periods():
    n = 24
    t = record(n)
    fin = clock(t, input_rises(t))
    # start-up edges, then two edges one period apart, then nothing
    counts, wrong = count_periods(t, fin, divided(t, [n] * (STARTUP_CYCLES + 1)), n, PERIOD, VDD)
    assert counts.tolist() == [n]
    assert wrong == COUNTED_PERIODS - 1


def test_a_dead_output_misses_every_period():
    n = 24
    t = record(n)
    fin = clock(t, input_rises(t))
    counts, wrong = count_periods(t, fin, np.zeros_like(t), n, PERIOD, VDD)
    assert counts.size == 0
    assert wrong == COUNTED_PERIODS


def test_start_up_periods_are_not_counted():
    n = 20
    t = record(n)
    fin = clock(t, input_rises(t))
    # a runt of 5 cycles, then an odd 13, all before 1.5 output periods
    cycles = [5, 13] + regular(t, n)
    counts, wrong = count_periods(t, fin, divided(t, cycles), n, PERIOD, VDD)
    assert counts.tolist() == [n] * COUNTED_PERIODS
    assert wrong == 0


def test_a_swapped_input_and_output_is_caught():
    n = 20
    t = record(n)
    fin = clock(t, input_rises(t))
    div = divided(t, regular(t, n))
    _, wrong = count_periods(t, div, fin, n, PERIOD, VDD)
    assert wrong > 0


# bad records

def test_an_input_that_does_not_toggle_raises():
    n = 20
    t = record(n)
    with pytest.raises(SimulationError):
        count_periods(t, np.zeros_like(t), divided(t, regular(t, n)), n, PERIOD, VDD)


def test_a_garbled_output_raises():
    n = 20
    t = record(n)
    fin = clock(t, input_rises(t))
    div = divided(t, regular(t, n))
    div[len(div) // 2] = np.nan
    with pytest.raises(SimulationError):
        count_periods(t, fin, div, n, PERIOD, VDD)


def test_traces_of_unequal_length_raise():
    n = 20
    t = record(n)
    fin = clock(t, input_rises(t))
    div = divided(t, regular(t, n))
    with pytest.raises(SimulationError):
        count_periods(t, fin, div[:-10], n, PERIOD, VDD)


def test_a_record_too_short_to_count_is_not_a_pass():
    n = 20
    t = record(n, output_periods=3.0)
    fin = clock(t, input_rises(t))
    try:
        _, wrong = count_periods(t, fin, np.zeros_like(t), n, PERIOD, VDD)
    except SimulationError:
        return
    assert wrong > 0


# kit cells as schematics

def test_kit_cells_merge_the_extracted_nets():
    text = kit_cells(["INVx1_ASAP7_75t_L"])
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "INVx1_ASAP7_75t_L", "VSS", "VDD", "A", "Y"]
    assert lines[-1] == ".ends INVx1_ASAP7_75t_L"
    devices = {line.split()[0]: line.split() for line in lines[1:-1]}
    assert set(devices) == {"NM0", "NM1"}
    assert devices["NM0"][1:5] == ["Y", "A", "VSS", "VSS"]
    assert devices["NM1"][1:5] == ["Y", "A", "VDD", "VDD"]
    assert "nmos_lvt" in devices["NM0"] and "pmos_lvt" in devices["NM1"]
    assert not any(word.lower().startswith("w=") for line in lines for word in line.split())


def test_kit_cells_raise_on_an_unknown_cell():
    with pytest.raises(SimulationError):
        kit_cells(["nokit_INVx1"])


# fastest ring

RING_STEP = 1e-12
SETTLE = 1e-9


def ring(frequency, stop=2e-9, start_frequency=None, stop_at=None):
    """Three-phase ring nodes around 0.35 V; the frequency may start elsewhere and move to its own by 0.5 ns."""
    t = np.arange(0.0, stop + RING_STEP / 2, RING_STEP)
    start_frequency = frequency if start_frequency is None else start_frequency
    f = np.where(t < 0.5e-9, start_frequency + (frequency - start_frequency) * t / 0.5e-9, frequency)
    phase = 2 * np.pi * np.cumsum(f) * RING_STEP
    amplitude = np.ones_like(t) if stop_at is None else (t < stop_at).astype(float)
    p1 = 0.35 + 0.3 * amplitude * np.sin(phase)
    p3 = 0.35 + 0.3 * amplitude * np.sin(phase - 2 * np.pi / 3)
    return t, p1, p3


@pytest.mark.parametrize("frequency", [9.0e9, 16.5e9])
def test_ring_frequency_known(frequency):
    t, p1, p3 = ring(frequency)
    assert ring_frequency(t, p1, p3, SETTLE) == pytest.approx(frequency, rel=1e-3)


@pytest.mark.parametrize("start, final", [(6.0e9, 12.0e9), (12.0e9, 6.0e9)])
def test_ring_frequency_skips_the_start(start, final):
    t, p1, p3 = ring(final, start_frequency=start)
    assert ring_frequency(t, p1, p3, SETTLE) == pytest.approx(final, rel=1e-3)


def test_ring_frequency_does_not_depend_on_which_node_leads():
    t, p1, p3 = ring(10.0e9)
    assert ring_frequency(t, p3, p1, SETTLE) == pytest.approx(10.0e9, rel=1e-3)


def test_a_ring_still_moving_is_refused():
    t = np.arange(0.0, 2e-9, RING_STEP)
    f = 8.0e9 + 2.0e9 * t / 2e-9
    phase = 2 * np.pi * np.cumsum(f) * RING_STEP
    with pytest.raises(SimulationError):
        ring_frequency(t, 0.35 + 0.3 * np.sin(phase), 0.35 + 0.3 * np.sin(phase - 2 * np.pi / 3), SETTLE)


def test_a_ring_that_stops_is_refused():
    t, p1, p3 = ring(9.0e9, stop_at=1.3e-9)
    with pytest.raises(SimulationError):
        ring_frequency(t, p1, p3, SETTLE)


def test_a_ring_record_that_ends_before_settling_is_refused():
    t, p1, p3 = ring(9.0e9, stop=0.9e-9)
    with pytest.raises(SimulationError):
        ring_frequency(t, p1, p3, SETTLE)


def test_a_garbled_ring_record_is_refused():
    t, p1, p3 = ring(9.0e9)
    p1[100] = np.nan
    with pytest.raises(SimulationError):
        ring_frequency(t, p1, p3, SETTLE)
    t, p1, p3 = ring(9.0e9)
    with pytest.raises(SimulationError):
        ring_frequency(t, p1[:-5], p3, SETTLE)


# highest counting frequency

def divider_counting_to(fmax):
    probes = []

    def counts_at(frequency):
        probes.append(frequency)
        return frequency <= fmax

    return counts_at, probes


@pytest.mark.parametrize("fmax", [14.0e9, 27.0e9])
def test_the_search_brackets_the_highest_counting_frequency(fmax):
    counts_at, probes = divider_counting_to(fmax)
    low, high = highest_counting(counts_at, 11.0e9, ratio=1.3, splits=2)
    assert low <= fmax < high
    assert high / low == pytest.approx(1.3 ** 0.25, rel=1e-9)
    assert low in probes and high in probes


def test_the_search_from_a_bracket_stays_inside_it():
    counts_at, probes = divider_counting_to(8.0e9)
    low, high = highest_counting(counts_at, 5.0e9, 11.0e9, splits=3)
    assert low <= 8.0e9 < high
    assert all(5.0e9 < probe < 11.0e9 for probe in probes)
    assert high / low == pytest.approx((11.0 / 5.0) ** (1 / 8), rel=1e-9)


def test_a_divider_that_never_misses_stops_at_the_ceiling():
    counts_at, probes = divider_counting_to(math.inf)
    low, high = highest_counting(counts_at, 10.0e9, ratio=1.3, ceiling=30.0e9)
    assert high is None
    assert low == pytest.approx(10.0e9 * 1.3 ** 4)
    assert max(probes) <= 30.0e9


def test_a_divider_that_misses_at_the_first_probe_keeps_the_start():
    counts_at, _ = divider_counting_to(10.5e9)
    low, high = highest_counting(counts_at, 10.0e9, ratio=1.3, splits=0)
    assert (low, high) == (10.0e9, 13.0e9)


@pytest.mark.parametrize("low, high", [(11.0e9, 5.0e9), (0.0, None), (5.0e9, 5.0e9)])
def test_a_bad_bracket_raises(low, high):
    counts_at, _ = divider_counting_to(8.0e9)
    with pytest.raises(ValueError):
        highest_counting(counts_at, low, high)


# reruns of a stopped transient

STOP = 1e-9


def fake_session(tmp_path, monkeypatch, ends, log="", fail_again=False):
    """A stand-in for ngspice: each session writes its records, ending where ends says, and its log."""
    sessions = []

    def fake_run(corner, name, text, **_):
        sessions.append((name, text))
        (tmp_path / f"{name}.log").write_text(log if name == "div_test" else "")
        files = [line.split()[1] for line in text.splitlines() if line.startswith("wrdata")]
        again = name != "div_test"
        for file in files:
            end = STOP if again else ends[file]
            if again and fail_again:
                raise bench_div.SimulationError("stopped again")
            if end is None:
                continue
            t = np.linspace(0.0, end, 11)
            (tmp_path / file).write_text("time v(fin)\n" + "\n".join(f"{x:.9e} 0.1" for x in t) + "\n")
        if log and not again:
            raise bench_div.SimulationError("timestep")
        return log

    monkeypatch.setattr(bench_div, "run", fake_run)
    monkeypatch.setattr(bench_div, "deck", lambda corner, title, body, **_: body)
    return types.SimpleNamespace(dir=tmp_path), sessions


def cases(names):
    return [([f"alter vnp0 dc = {k}"], STOP, name, "v(fin)") for k, name in enumerate(names)]


def test_complete_records_need_no_rerun(tmp_path, monkeypatch):
    corner, sessions = fake_session(tmp_path, monkeypatch, {"a.txt": STOP, "b.txt": STOP})
    waves = transients(corner, "div_test", "test", "", cases(["a.txt", "b.txt"]), 4e-12)
    assert set(waves) == {"a.txt", "b.txt"}
    assert len(sessions) == 1


@pytest.mark.parametrize("short", ["a.txt", "b.txt"])
def test_only_the_stopped_case_is_run_again_at_one_ps(tmp_path, monkeypatch, short):
    ends = {"a.txt": STOP, "b.txt": STOP, short: STOP / 3}
    corner, sessions = fake_session(tmp_path, monkeypatch, ends, log="Timestep too small; trouble with node edge")
    waves = transients(corner, "div_test", "test", "", cases(["a.txt", "b.txt"]), 4e-12)
    assert waves[short]["time"][-1] == pytest.approx(STOP)
    assert len(sessions) == 2
    rerun = sessions[1][1]
    assert f"wrdata {short}" in rerun and rerun.count("wrdata") == 1
    assert "tran 1e-12" in rerun
    assert f"alter vnp0 dc = {['a.txt', 'b.txt'].index(short)}" in rerun


def test_a_missing_record_is_run_again(tmp_path, monkeypatch):
    corner, sessions = fake_session(tmp_path, monkeypatch, {"a.txt": None}, log="Timestep too small")
    waves = transients(corner, "div_test", "test", "", cases(["a.txt"]), 4e-12)
    assert waves["a.txt"]["time"][-1] == pytest.approx(STOP)
    assert len(sessions) == 2


def test_another_failure_is_not_rerun(tmp_path, monkeypatch):
    corner, _ = fake_session(tmp_path, monkeypatch, {"a.txt": STOP / 2}, log="Error: unknown subckt")
    with pytest.raises(bench_div.SimulationError):
        transients(corner, "div_test", "test", "", cases(["a.txt"]), 4e-12)


def test_a_second_stop_fails(tmp_path, monkeypatch):
    corner, _ = fake_session(tmp_path, monkeypatch, {"a.txt": STOP / 2}, log="Timestep too small", fail_again=True)
    with pytest.raises(bench_div.SimulationError):
        transients(corner, "div_test", "test", "", cases(["a.txt"]), 4e-12)


def test_a_stale_record_is_not_taken(tmp_path, monkeypatch):
    (tmp_path / "a.txt").write_text("time v(fin)\n0 0.1\n1e-9 0.1\n")
    corner, sessions = fake_session(tmp_path, monkeypatch, {"a.txt": None}, log="Timestep too small")
    transients(corner, "div_test", "test", "", cases(["a.txt"]), 4e-12)
    assert len(sessions) == 2
