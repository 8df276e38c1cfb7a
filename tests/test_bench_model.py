"""The model's fit, its parameter file, its runs and the figures taken from them, on known answers."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from ilcm import model_fit, model_run, model_step  # noqa: E402
from ilcm.spice import SimulationError  # noqa: E402

REF_HZ = 250e6
T_REF = 1 / REF_HZ
PHASES = np.array([-0.5, -0.25, -0.125, -0.0625, 0.0, 0.0625, 0.125, 0.25, 0.5])


# synthetic ring: f = k_band * i, 6% a band, i = base(range) + 0.11 uA a code

def synthetic_currents():
    return np.array([[base + 0.11 * code for code in range(128)] for base in (60.0, 75.0, 90.0, 105.0)])


def synthetic_curves():
    curves = np.zeros((16, 4))
    for band in range(16):
        curves[band, 1] = 9.0e9 / 1.06 ** band / 140.0
    return curves


def synthetic_ptc(early=0.30, late=0.35, period=1 / 6e9):
    moves = np.where(PHASES > 0, late * PHASES * period, early * PHASES * period)
    moves = np.clip(moves, -early * 0.125 * period, late * 0.125 * period)
    return {7: (PHASES.copy(), moves)}


SCALARS = {"ref_hz": REF_HZ, "sampler_offset_s": 0.0, "sample_skew_s": 0.0, "rot_early": 1 / 6, "rot_late": 1 / 3,
           "settle_s": 0.0}


def write_synthetic(path, curves=None, ptc=None):
    return model_fit.write_parameters(path, "synthetic ring for the model tests", SCALARS,
                                      synthetic_curves() if curves is None else curves, synthetic_currents(),
                                      synthetic_ptc() if ptc is None else ptc)


# fit

def test_fit_curves_recovers_a_known_cubic():
    truth = np.array([1.0e9, 4.0e7, 1.0e5, -200.0])
    points = [(band, i, np.polynomial.polynomial.polyval(i, truth)) for band in range(16)
              for i in (50.0, 70.0, 90.0, 110.0, 130.0, 150.0)]
    curves = model_fit.fit_curves(points)
    for band in (0, 15):
        assert np.polynomial.polynomial.polyval(100.0, curves[band]) == pytest.approx(
            np.polynomial.polynomial.polyval(100.0, truth), rel=1e-9)
    assert model_fit.fit_residual(curves, points) < 1e-9


def test_fit_curves_catches_a_factor_of_two():
    points = [(band, i, 5e7 * i) for band in range(16) for i in (50.0, 80.0, 110.0, 140.0, 170.0)]
    curves = model_fit.fit_curves(points)
    assert np.polynomial.polynomial.polyval(100.0, curves[3]) == pytest.approx(5e9, rel=1e-6)
    doubled = [(band, i, 2 * f) for band, i, f in points]
    assert model_fit.fit_residual(curves, doubled) == pytest.approx(0.5, rel=1e-6)


def test_fit_residual_reads_one_point_off_by_one_percent():
    points = [(band, i, 5e7 * i) for band in range(16) for i in (50.0, 80.0, 110.0, 140.0, 170.0)]
    curves = model_fit.fit_curves(points)
    off = list(points)
    off[7] = (off[7][0], off[7][1], off[7][2] * 1.01)
    assert model_fit.fit_residual(curves, off) == pytest.approx(0.01 / 1.01, rel=1e-3)


def test_fit_curves_refuses_a_falling_curve():
    points = [(band, i, 1.5e10 - 5e7 * i) for band in range(16) for i in (50.0, 80.0, 110.0, 140.0, 170.0)]
    with pytest.raises(SimulationError, match="does not rise"):
        model_fit.fit_curves(points)


def test_fit_curves_refuses_too_few_or_garbled_points():
    few = [(band, i, 5e7 * i) for band in range(16) for i in (50.0, 80.0, 110.0)]
    with pytest.raises(SimulationError, match="needs"):
        model_fit.fit_curves(few)
    bad = [(band, i, 5e7 * i) for band in range(16) for i in (50.0, 80.0, 110.0, 140.0)]
    bad[3] = (0, 140.0, float("nan"))
    with pytest.raises(SimulationError):
        model_fit.fit_curves(bad)


def test_flat_ranges_names_the_codes_a_range_adds_nothing():
    currents = synthetic_currents()
    assert model_fit.flat_ranges(currents) == {}
    currents[1, :10] = currents[0, :10]
    currents[3, 100:] = currents[2, 100:] - 0.5
    flat = model_fit.flat_ranges(currents)
    assert flat == {1: list(range(10)), 3: list(range(100, 128))}
    assert model_fit.code_spans(flat[1] + [40, 42, 43]) == "0-9, 40, 42-43"
    with pytest.raises(SimulationError):
        model_fit.flat_ranges(currents[:3])


def test_parameter_file_keeps_ranges_that_do_not_rise(tmp_path):
    # the circuit as measured at ss, where the coarse range barely moves the current
    currents = synthetic_currents()
    currents[1] = currents[0] + 0.01
    currents[3] = currents[2]
    parameters = model_fit.write_parameters(tmp_path / "p.txt", "flat ranges", SCALARS, synthetic_curves(),
                                            currents, synthetic_ptc())
    assert model_fit.frequency(parameters, 3, 5, 64) == model_fit.frequency(parameters, 2, 5, 64)


def test_ptc_table_sorts_normalises_and_wraps():
    period = 1 / 6e9
    errors = PHASES[::-1] * period
    moves = 3e-12 * np.sin(2 * np.pi * PHASES[::-1])
    phases, sorted_moves = model_fit.ptc_table(errors, moves, period)
    # +1/2 and -1/2 are one point; the ends repeat one period away
    inside = PHASES[:-1]
    assert np.allclose(phases[1:-1], inside)
    assert phases[0] == pytest.approx(inside[-1] - 1) and phases[-1] == pytest.approx(inside[0] + 1)
    assert np.allclose(sorted_moves[1:-1], 3e-12 * np.sin(2 * np.pi * inside), atol=1e-20)
    half, _ = model_fit.ptc_table(errors, moves, 2 * period)
    assert np.allclose(half[1:-1], np.sort(PHASES / 2))


def test_ptc_table_wraps_and_merges_points():
    period = 1e-10
    phases, moves = model_fit.ptc_table(np.array([0.6, 0.0, 0.2, 0.2005]) * period,
                                        [1e-12, 0.0, 2e-12, 4e-12], period)
    assert np.allclose(phases[1:-1], [-0.4, 0.0, 0.20025])
    assert np.allclose(moves[1:-1], [1e-12, 0.0, 3e-12])


def test_ptc_table_refuses_bad_input():
    with pytest.raises(SimulationError):
        model_fit.ptc_table([0.0, 1e-12], [0.0, 1e-13], 1e-10)
    with pytest.raises(SimulationError, match="distinct"):
        model_fit.ptc_table([0.0, 1e-14, 1e-12], [0.0, 1e-13, 2e-13], 1e-10)
    with pytest.raises(SimulationError):
        model_fit.ptc_table([0.0, 1e-12, 2e-12], [0.0, 1e-13], 1e-10)
    with pytest.raises(SimulationError):
        model_fit.ptc_table([0.0, 1e-12, 2e-12], [0.0, 1e-13, 2e-13], 0.0)
    with pytest.raises(SimulationError):
        model_fit.ptc_table([0.0, float("nan"), 2e-12], [0.0, 1e-13, 2e-13], 1e-10)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    written = write_synthetic(tmp_path / "p.txt")
    assert written["scalars"]["ref_hz"] == REF_HZ
    expected = 9.0e9 / 1.06 ** 3 / 140.0 * (90.0 + 0.11 * 40)
    assert model_fit.frequency(written, 2, 3, 40) == pytest.approx(expected, rel=1e-8)
    assert np.allclose(written["ptc"][7][1], synthetic_ptc()[7][1], rtol=1e-7, atol=1e-20)


def test_parameter_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        model_fit.read_parameters(tmp_path / "none.txt")
    path = tmp_path / "p.txt"
    write_synthetic(path)
    lines = path.read_text().splitlines()

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:8] + ["curve 3 1.0 two 3.0 4.0"] + lines[9:]) + "\n")
    with pytest.raises(SimulationError, match="garbled"):
        model_fit.read_parameters(garbled)

    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if not line.startswith("curve 15 ")) + "\n")
    with pytest.raises(SimulationError, match="incomplete"):
        model_fit.read_parameters(short)

    unknown = tmp_path / "unknown.txt"
    unknown.write_text("\n".join(lines + ["gain 3"]) + "\n")
    with pytest.raises(SimulationError, match="garbled"):
        model_fit.read_parameters(unknown)


def test_setting_for_finds_the_known_code(tmp_path):
    parameters = write_synthetic(tmp_path / "p.txt")
    band, code = model_fit.setting_for(parameters, 6.0e9)
    assert abs(model_fit.frequency(parameters, 2, band, code) / 6.0e9 - 1) < 0.001
    assert 12 <= code <= 115
    with pytest.raises(SimulationError, match="no band"):
        model_fit.setting_for(parameters, 20e9)


def test_drift_of_a_fast_ring_is_early():
    # A ring 0.1% fast at N = 24 brings its crossing 4 ps early each reference cycle.
    d = model_fit.drift_per_cycle(24 * REF_HZ * 1.001, 24, REF_HZ)
    assert d == pytest.approx(T_REF * 0.001 / 1.001, rel=1e-9)
    assert d > 0
    assert model_fit.drift_per_cycle(24 * REF_HZ * 0.999, 24, REF_HZ) < 0


def test_ilo_bandwidth_known_answer():
    assert model_fit.ilo_bandwidth_hz(0.47, REF_HZ) == pytest.approx(-math.log(0.53) * REF_HZ / (2 * math.pi))
    with pytest.raises(SimulationError):
        model_fit.ilo_bandwidth_hz(1.2, REF_HZ)


# figures from the model's records

def exponential_step(tau, start=40, cycles=600, move=-2.0, dither=0.0):
    times = np.arange(cycles) * T_REF
    step_time = times[start - 1]
    values = 81.0 + dither * (-1) ** np.arange(cycles)
    after = times >= times[start]
    values[after] += move * (1 - np.exp(-(times[after] - step_time) / tau))
    return times, values, start, step_time


@pytest.mark.parametrize("move", [-2.0, 0.5])
def test_settling_tau_known_answer_both_signs(move):
    times, values, start, step_time = exponential_step(80e-9, move=move)
    assert model_run.settling_tau(times, values, start, step_time) == pytest.approx(80e-9, rel=0.03)
    times, values, start, step_time = exponential_step(160e-9, move=move)
    assert model_run.settling_tau(times, values, start, step_time) == pytest.approx(160e-9, rel=0.03)


def test_settling_tau_with_dither_reads_the_mean():
    times, values, start, step_time = exponential_step(80e-9, dither=0.06)
    assert model_run.settling_tau(times, values, start, step_time) == pytest.approx(80e-9, rel=0.1)


def test_settling_tau_refuses_bad_records():
    times, values, start, step_time = exponential_step(80e-9)
    with pytest.raises(SimulationError, match="moved nothing"):
        model_run.settling_tau(times, np.full_like(values, 81.0), start, step_time)
    with pytest.raises(SimulationError, match="too short"):
        model_run.settling_tau(times[:100], values[:100], start, step_time)
    garbled = values.copy()
    garbled[50] = np.nan
    with pytest.raises(SimulationError):
        model_run.settling_tau(times, garbled, start, step_time)


def test_bandwidth_known_answer():
    assert model_run.bandwidth_hz(80e-9) == pytest.approx(1.98944e6, rel=1e-5)
    with pytest.raises(SimulationError):
        model_run.bandwidth_hz(0.0)


def test_lock_time_parse():
    assert model_run.lock_time("x\nlock at 7.250000 us\nmodel run done\n") == pytest.approx(7.25e-6)
    with pytest.raises(SimulationError, match="did not lock"):
        model_run.lock_time("no lock in 5000 cycles\nmodel run done\n")
    with pytest.raises(SimulationError):
        model_run.lock_time("model run done\n")


def test_read_record_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        model_run.read_record(tmp_path / "none.txt")
    good = "-1 1e-9 2e-12 64 64.5 1 4 1\n0 5e-9 1e-12 64 64.5 1 4 1\n"
    (tmp_path / "good.txt").write_text(good)
    data = model_run.read_record(tmp_path / "good.txt")
    assert list(data["cycle"]) == [-1, 0] and data["error_s"][1] == pytest.approx(1e-12)
    (tmp_path / "bad.txt").write_text(good + "1 9e-9 x 64 64.5 1 4 1\n")
    with pytest.raises(SimulationError, match="garbled"):
        model_run.read_record(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text(good + "1 9e-9 64 64.5 1 4 1\n")
    with pytest.raises(SimulationError, match="garbled"):
        model_run.read_record(tmp_path / "short.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SimulationError, match="empty"):
        model_run.read_record(tmp_path / "empty.txt")


def test_model_error_is_the_worse_sign_in_both_orders():
    assert model_step.model_error_pct([10e-9, 9e-9], [10e-9, 12e-9]) == pytest.approx(25.0)
    assert model_step.model_error_pct([9e-9, 10e-9], [12e-9, 10e-9]) == pytest.approx(25.0)
    assert model_step.model_error_pct([12e-9], [10e-9]) == pytest.approx(20.0)
    with pytest.raises(SimulationError):
        model_step.model_error_pct([10e-9], [0.0])
    with pytest.raises(SimulationError):
        model_step.model_error_pct([10e-9, 1e-9], [10e-9])


# the model itself, alone in Icarus

def run_ring_only(tmp_path, parameters, **plusargs):
    vvp = tmp_path / "ring_only.vvp"
    if not vvp.is_file():
        subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_ring_only", "-o", str(vvp),
                        str(ROOT / "model" / "ilcm_model.sv"), str(ROOT / "model" / "tb_ring_only.sv")],
                       check=True, capture_output=True)
    trace = tmp_path / "trace.txt"
    args = ["vvp", "-N", str(vvp), f"+model_parameters={parameters}", f"+model_trace={trace}"]
    args += [f"+{name}={value}" for name, value in plusargs.items()]
    done = subprocess.run(args, capture_output=True, text=True)
    rows = np.loadtxt(trace, comments="#") if trace.is_file() and trace.stat().st_size > 60 else None
    return done, rows


def ring_at(parameters, factor):
    """Band, code and the offset that puts the ring at factor x 24 f_ref."""
    band, code = model_fit.setting_for(parameters, 24 * REF_HZ)
    return band, code, factor * 24 * REF_HZ - model_fit.frequency(parameters, 2, band, code)


def test_model_fast_ring_drifts_early(tmp_path):
    parameters = write_synthetic(tmp_path / "p.txt")
    band, code, offset = ring_at(parameters, 1.001)
    done, rows = run_ring_only(tmp_path, tmp_path / "p.txt", band=band, dac=code, offset_hz=offset, cycles=6)
    assert done.returncode == 0, done.stdout
    errors = rows[:, 2]
    steps = np.diff(errors[2:])
    assert np.allclose(steps, -T_REF * 0.001 / 1.001, rtol=1e-4)
    band, code, offset = ring_at(parameters, 0.999)
    done, rows = run_ring_only(tmp_path, tmp_path / "p.txt", band=band, dac=code, offset_hz=offset, cycles=6)
    assert np.all(np.diff(rows[2:, 2]) > 3.9e-12)


def test_model_injection_follows_the_recursion(tmp_path):
    # e[k+1] = e[k] - PTC(e[k]) - d, with the synthetic PTC (slope 0.35 on the late side) and d from the ring.
    parameters = write_synthetic(tmp_path / "p.txt")
    band, code, offset = ring_at(parameters, 1.0002)
    done, rows = run_ring_only(tmp_path, tmp_path / "p.txt", band=band, dac=code, offset_hz=offset, inject=1,
                               start_error="20e-12", cycles=8)
    assert done.returncode == 0, done.stdout
    f = 24 * REF_HZ * 1.0002
    d = model_fit.drift_per_cycle(f, 24, REF_HZ)
    errors, corrections = rows[2:, 2], rows[2:, 3]
    assert errors[0] == pytest.approx(20e-12, abs=1e-16)
    phases, moves = synthetic_ptc()[7]
    for k in range(len(errors) - 1):
        expected = np.interp(errors[k] * f, phases, moves)
        assert corrections[k] == pytest.approx(expected, rel=1e-6, abs=1e-18)
        assert errors[k + 1] == pytest.approx(errors[k] - corrections[k] - d, abs=1e-16)
    assert errors[1] < errors[0]


def test_model_divider_counts_n_ring_periods(tmp_path):
    parameters = write_synthetic(tmp_path / "p.txt")
    band, code, offset = ring_at(parameters, 1.0)
    path = tmp_path / "divider.txt"
    done, _ = run_ring_only(tmp_path, tmp_path / "p.txt", band=band, dac=code, offset_hz=offset, n=21,
                            divider=path, cycles=10)
    assert done.returncode == 0
    edges = np.loadtxt(path)
    assert np.allclose(np.diff(edges[2:]), 21 / (24 * REF_HZ), rtol=1e-6)


def test_model_refuses_missing_or_garbled_parameters(tmp_path):
    done, _ = run_ring_only(tmp_path, tmp_path / "none.txt")
    assert done.returncode != 0 and "MODEL ERROR" in done.stdout
    write_synthetic(tmp_path / "p.txt")
    lines = (tmp_path / "p.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(line for line in lines if not line.startswith("current 1 7 ")))
    done, _ = run_ring_only(tmp_path, tmp_path / "short.txt")
    assert done.returncode != 0 and "DAC currents" in done.stdout
    (tmp_path / "bad.txt").write_text("\n".join(lines + ["curve 3 1.0"]))
    done, _ = run_ring_only(tmp_path, tmp_path / "bad.txt")
    assert done.returncode != 0 and "bad line" in done.stdout


# the model around the real logic

def test_phase_steps_recover_both_ways(tmp_path):
    write_synthetic(tmp_path / "p.txt")
    errors = model_step.step_errors(tmp_path / "p.txt", 20e-12, tmp_path)
    before, step = model_step.CYCLES_BEFORE, model_step.CYCLES_STEP
    assert errors.size == before + 2 * step + 1
    assert errors[0] == pytest.approx(0.0, abs=0.5e-12)
    # the +20 ps reference step makes the ring 20 ps early against it, and the way back 20 ps late
    assert errors[before] - errors[before - 1] == pytest.approx(-20e-12, abs=6e-12)
    assert errors[before + step] - errors[before + step - 1] == pytest.approx(20e-12, abs=6e-12)
    # a negative step starts its own run, late
    falling = model_step.step_errors(tmp_path / "p.txt", -20e-12, tmp_path)
    assert falling[before] - falling[before - 1] == pytest.approx(20e-12, abs=6e-12)
    rising, falling = model_step.step_taus(tmp_path / "p.txt", 20e-12, tmp_path)
    assert 0 < rising < 40e-9 and 0 < falling < 40e-9


def test_phase_step_run_is_laid_out_as_runs_b_and_c():
    from ilcm import bench_loop
    assert model_step.CYCLES_BEFORE == bench_loop.CYCLES_LOCK
    assert model_step.CYCLES_STEP == bench_loop.CYCLES_STEP
    assert model_step.START_ERROR == 0.0


def test_settling_run_pulls_a_late_start_to_the_null(tmp_path):
    write_synthetic(tmp_path / "p.txt")
    errors = model_step.settling_errors(tmp_path / "p.txt", 20, 30e-12, tmp_path)
    assert errors.size == 21
    assert errors[0] == pytest.approx(30e-12, abs=0.5e-12)
    assert abs(errors[-1]) < 5e-12


def test_settling_run_sees_the_strapped_fraction(tmp_path):
    # Half an LSB of fraction moves the ring's drift, so the error record must move with it.
    write_synthetic(tmp_path / "p.txt")
    parameters = model_fit.read_parameters(tmp_path / "p.txt")
    band, code = model_fit.setting_for(parameters, 24 * REF_HZ)
    base = model_step.settling_errors(tmp_path / "p.txt", 6, 0.0, tmp_path, setting=(2, band, code))
    half = model_step.settling_errors(tmp_path / "p.txt", 6, 0.0, tmp_path, setting=(2, band, code), fraction=128)
    assert not np.allclose(base, half, atol=0.05e-12)


def test_phase_step_starts_settled_at_the_strap(tmp_path):
    # A starver RC of 50 ns would leave the ring running off the reset codes, several LSB away, for tens of
    # cycles; strapped at a code far from them, the error must still move no more than the pull allows.
    model_fit.write_parameters(tmp_path / "p.txt", "slow starver", {**SCALARS, "settle_s": 50e-9},
                               synthetic_curves(), synthetic_currents(), synthetic_ptc())
    parameters = model_fit.read_parameters(tmp_path / "p.txt")
    band, code = model_fit.setting_for(parameters, 24 * REF_HZ)
    errors = model_step.step_errors(tmp_path / "p.txt", 20e-12, tmp_path, setting=(2, band, code))
    assert np.all(np.abs(np.diff(errors[:model_step.CYCLES_BEFORE])) < 8e-12)
    rising, falling = model_step.step_taus(tmp_path / "p.txt", 20e-12, tmp_path, setting=(2, band, code))
    assert 0 < rising < 40e-9 and 0 < falling < 40e-9


# settling of the ring after a DAC step

def ring_after_step(tau, f0=6.0e9, step=0.03, step_at=3e-9, stop=123e-9, dt=2e-12):
    t = np.arange(0, stop, dt)
    f = np.full_like(t, f0)
    after = t > step_at
    if tau > 0:
        f[after] += f0 * step * (1 - np.exp(-(t[after] - step_at) / tau))
    else:
        f[after] += f0 * step
    phase = np.concatenate([[0.0], np.cumsum(f[:-1] * dt)])
    return t, np.sin(2 * np.pi * phase), np.sin(2 * np.pi * phase - 2 * np.pi / 3)


@pytest.mark.parametrize("tau", [10e-9, 25e-9])
def test_frequency_settling_known_answer(tau):
    from ilcm import bench_model
    t, p1, p3 = ring_after_step(tau)
    assert bench_model.frequency_settling(t, p1, p3, 3e-9) == pytest.approx(tau, rel=0.05)


def test_frequency_settling_of_an_immediate_step_is_zero_and_a_fall_fails():
    from ilcm import bench_model
    t, p1, p3 = ring_after_step(0.0)
    assert bench_model.frequency_settling(t, p1, p3, 3e-9) == 0.0
    t, p1, p3 = ring_after_step(10e-9, step=-0.03)
    with pytest.raises(SimulationError, match="did not speed"):
        bench_model.frequency_settling(t, p1, p3, 3e-9)


def test_best_setting_moves_to_the_range_that_reaches(tmp_path):
    parameters = write_synthetic(tmp_path / "p.txt")
    assert model_fit.best_setting(parameters, 6.0e9)[0] == 2
    range_code, band, code = model_fit.best_setting(parameters, 7.3e9)
    assert range_code == 3
    assert abs(model_fit.frequency(parameters, 3, band, code) / 7.3e9 - 1) < 0.001
    with pytest.raises(SimulationError):
        model_fit.setting_for(parameters, 7.3e9, 2)
    band, code = model_fit.setting_for(parameters, 7.3e9, 2, tolerance=None)
    assert (band, code) == (0, 127)
    with pytest.raises(SimulationError, match="no range"):
        model_fit.best_setting(parameters, 20e9)


def test_slips_counts_wraps_of_the_error():
    period = 1 / 6e9
    errors = np.array([0.0, -20e-12, -50e-12, -80e-12, 80e-12, 60e-12, 30e-12, 0.0])
    assert model_run.slips(errors, period) == 1
    assert model_run.slips(errors[:4], period) == 0
    assert model_run.slips(-errors, period) == 1
    with pytest.raises(SimulationError):
        model_run.slips([0.0], period)


# local fit of one band

def local_rows(band=7):
    # f = 3 GHz + 20 MHz/uA at the band, over the currents of the five tuning points
    return [(band, current, 3.0e9 + 20e6 * current) for current in (20.0, 60.0, 100.0, 140.0, 180.0)]


def test_local_curves_fit_the_band_and_step_the_others():
    from ilcm.bench_model import BAND_STEP, local_curves

    curves = local_curves(local_rows(), 7)
    at = lambda band, current: np.polynomial.polynomial.polyval(current, curves[band])
    assert at(7, 100.0) == pytest.approx(5.0e9, rel=1e-9)
    assert at(6, 100.0) == pytest.approx(5.0e9 * BAND_STEP, rel=1e-9)
    assert at(9, 100.0) == pytest.approx(5.0e9 / BAND_STEP ** 2, rel=1e-9)


def test_local_parameters_scale_to_the_settled_core(tmp_path, capsys):
    from types import SimpleNamespace

    from ilcm.bench_model import write_local

    currents = np.tile(np.linspace(20.0, 180.0, model_fit.CODES), (model_fit.RANGES, 1))
    local = {"setting": (2, 7, 64), "rows": local_rows(), "currents": currents, "settle": 20e-9, "skew": 1e-12,
             "ptc": {7: model_fit.ptc_table([-50e-12, 0.0, 50e-12], [-5e-12, 0.0, 5e-12], 166e-12)}}
    corner = SimpleNamespace(name="tt", process="tt", vdd=0.7, temp=27)
    base = model_fit.frequency({"curve": local_curves_of(local), "current": currents}, 2, 7, 64)
    path = write_local(corner, tmp_path / "p.txt", local, [(64, 1.002 * base)])
    fitted = model_fit.read_parameters(path)
    assert model_fit.frequency(fitted, 2, 7, 64) == pytest.approx(1.002 * base, rel=1e-7)
    assert "model_tuning_scale = 1.002" in capsys.readouterr().out
    assert sorted(fitted["ptc"]) == [7]


def local_curves_of(local):
    from ilcm.bench_model import local_curves

    return local_curves(local["rows"], local["setting"][1])


def test_local_curves_refuse_a_band_too_few_points():
    from ilcm.bench_model import local_curves

    with pytest.raises(SimulationError):
        local_curves(local_rows()[:3], 7)


def test_a_late_sample_parks_the_model_late(tmp_path):
    # The decision's zero sits skew after the null, so the settled error moves late by about the skew.
    parks = []
    for skew in (0.0, 4e-12):
        path = tmp_path / f"p{skew * 1e12:g}.txt"
        model_fit.write_parameters(path, "skewed sample", {**SCALARS, "sample_skew_s": skew}, synthetic_curves(),
                                   synthetic_currents(), synthetic_ptc())
        errors = model_step.settling_errors(path, 60, 0.0, tmp_path / f"run{skew * 1e12:g}")
        parks.append(float(np.mean(errors[-30:])))
    assert 2e-12 < parks[1] - parks[0] < 6e-12


# sampler A's zero, searched by the bench itself

def skew_case(zero, null=-2e-12, period=1 / 6e9, runs=11):
    """sample_skew on a transfer whose null is at null and a search that finds zero; returns the skew, the runs
    and what the search was handed."""
    from ilcm import bench_model

    errors = np.array([-20e-12, 0.0, 20e-12]) + null
    moves = 0.3 * (errors - null)
    handed = {}

    def search(corner, include, setting, timing, located_null, tag):
        handed.update(setting=setting, null=located_null, timing=timing)
        return zero, runs

    skew, count = bench_model.sample_skew(None, "", (2, 7, 60), {"period": period}, {7: (errors, moves)}, 7,
                                          search=search)
    return skew, count, handed


def test_sample_skew_is_the_searched_zero_and_prints_it_against_the_null(capsys):
    skew, runs, handed = skew_case(zero=1.5e-12, null=-2e-12)
    assert skew == pytest.approx(1.5e-12)
    assert runs == 11
    assert handed["null"] == pytest.approx(-2e-12)
    assert handed["setting"] == (2, 7, 60)
    out = capsys.readouterr().out
    assert "model_null_ps = -2" in out
    assert "model_detector_zero_ps = 3.5" in out


def test_sample_skew_keeps_the_sign_of_a_zero_before_the_null(capsys):
    skew, _, _ = skew_case(zero=-5e-12, null=-2e-12)
    assert skew == pytest.approx(-5e-12)
    assert "model_detector_zero_ps = -3" in capsys.readouterr().out


@pytest.mark.parametrize("zero", [float("nan"), 40e-12, -40e-12])
def test_sample_skew_refuses_a_zero_out_of_reach(zero):
    with pytest.raises(SimulationError):
        skew_case(zero=zero)


def test_the_model_reads_no_committed_zero():
    from ilcm import bench_model

    assert not (ROOT / "model" / "detector_zero.txt").exists()
    source = Path(bench_model.__file__).read_text()
    assert "detector_zero.txt" not in source


def test_step_pulls_read_the_first_pull_of_each_step_in_both_orders():
    up = np.array([1e-12, 1e-12, 1e-12, 21e-12, 15e-12, 10e-12])
    down = np.array([1e-12, 1e-12, 1e-12, -19e-12, -9e-12, -4e-12])
    assert model_step.step_pulls((up, down)) == pytest.approx((0.3, 0.5))
    assert model_step.step_pulls((down, up)) == pytest.approx((0.5, 0.3))
    with pytest.raises(SimulationError):
        model_step.step_pulls((up[:3], down))


def test_quick_first_skips_gmin_stepping_and_falls_back_once(capsys):
    from ilcm.bench_model import QUICK_START, quick_first

    seen = []

    def deck(corner, include, value, failing=0):
        seen.append(include)
        if len(seen) <= failing:
            raise SimulationError("timestep too small")
        return value

    assert quick_first(deck, None, ".include cells", 3) == 3
    assert seen == [".include cells" + QUICK_START]
    assert "gminsteps=0" in QUICK_START
    seen.clear()
    assert quick_first(deck, None, ".include cells", 4, failing=1) == 4
    assert seen == [".include cells" + QUICK_START, ".include cells"]
    assert "run again with it" in capsys.readouterr().out
    seen.clear()
    with pytest.raises(SimulationError):
        quick_first(deck, None, ".include cells", 5, failing=2)
