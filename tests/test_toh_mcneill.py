import numpy as np
import pytest

from ilcm import toh_mcneill as tm
from ilcm.toh_mcneill import ToneError

F = 6e9
OMEGA = 2 * np.pi * F
VDC = 0.35
A = 0.25
R = 10e3


def record(periods=8, points=4000):
    return np.linspace(0.0, periods / F, points)


def network(e_phase=0.0, e_amplitude=0.0, r_source=0.0):
    t = record()
    p1, p2, p3 = tm.ring_phases(t, VDC, A, OMEGA)
    r1, r2 = tm.split(R, e_phase)
    r3, r4 = tm.split(R, e_amplitude)
    vp, vn = tm.interpolate(p1, p2, p3, VDC, r1 + r_source, r2 + r_source, r3 + r_source, r4 + r_source)
    return t, vp, vn


# ideal network

def test_equal_resistors_give_the_ideal_pair():
    t, vp, vn = network()
    ideal_p, ideal_n = tm.ideal_outputs(t, VDC, A, OMEGA)
    assert np.max(np.abs(vp - ideal_p)) < 1e-12
    assert np.max(np.abs(vn - ideal_n)) < 1e-12


def test_common_mode_is_constant_and_amplitude_is_half():
    t, vp, vn = network()
    assert np.ptp((vp + vn) / 2) < 1e-12
    offset, amplitude, phase = tm.fit_tone(t, vp, F)
    assert offset == pytest.approx(VDC, abs=1e-9)
    assert amplitude == pytest.approx(A / 2, rel=1e-4)
    assert phase == pytest.approx(-np.pi / 3, abs=1e-6)
    _, amplitude_n, phase_n = tm.fit_tone(t, vn, F)
    assert amplitude_n == pytest.approx(A / 2, rel=1e-4)
    assert tm.wrap(phase_n - phase) == pytest.approx(np.pi, abs=1e-6)


def test_ring_phase_order():
    t = np.array([0.25 / F])
    p1, p2, p3 = tm.ring_phases(t, VDC, A, OMEGA)
    # p2 leads p1 by a third of a period, so a quarter period in it is past its peak
    assert p1[0] == pytest.approx(VDC + A)
    assert p2[0] == pytest.approx(VDC + A * np.sin(np.pi / 2 + 2 * np.pi / 3))
    assert p3[0] == pytest.approx(VDC + A * np.sin(np.pi / 2 - 2 * np.pi / 3))


# published figures: 2% gives about 1 degree and 1%

def test_two_percent_gives_one_degree():
    assert np.degrees(tm.phase_error(0.02)) == pytest.approx(0.9924, abs=1e-3)
    assert np.degrees(tm.phase_error(-0.02)) == pytest.approx(-0.9924, abs=1e-3)


def test_two_percent_gives_one_percent_amplitude():
    assert tm.amplitude_error(0.02) == pytest.approx(-0.01, abs=1e-12)
    assert tm.amplitude_error(-0.02) == pytest.approx(0.01, abs=1e-12)


# relations against the network itself

@pytest.mark.parametrize("e", [0.02, -0.02, 0.05])
def test_phase_relation_matches_the_network(e):
    t, vp_ideal, _ = network()
    _, vp, _ = network(e_phase=e)
    lag = tm.wrap(tm.fit_tone(t, vp_ideal, F)[2] - tm.fit_tone(t, vp, F)[2])
    assert lag == pytest.approx(tm.phase_error_exact(e), rel=1e-6)
    assert lag == pytest.approx(tm.phase_error(e), rel=abs(e))


@pytest.mark.parametrize("e", [0.02, -0.02, 0.05])
def test_amplitude_relation_matches_the_network(e):
    t, _, vn_ideal = network()
    _, _, vn = network(e_amplitude=e)
    ratio = tm.fit_tone(t, vn, F)[1] / tm.fit_tone(t, vn_ideal, F)[1]
    assert ratio - 1 == pytest.approx(tm.amplitude_error(e), rel=1e-6)


def test_phase_mismatch_leaves_vn_and_amplitude_mismatch_leaves_vp():
    t, vp_ideal, vn_ideal = network()
    _, vp, vn = network(e_phase=0.04)
    assert np.max(np.abs(vn - vn_ideal)) < 1e-12
    _, vp, vn = network(e_amplitude=0.04)
    assert np.max(np.abs(vp - vp_ideal)) < 1e-12


def test_source_resistance_dilutes_the_mismatch():
    r_source = 2e3
    e = 0.04
    assert tm.loaded_mismatch(e, R, r_source) == pytest.approx(e * 10 / 12)
    pair = [x + r_source for x in tm.split(R, e)]
    assert tm.mismatch(*pair) == pytest.approx(tm.loaded_mismatch(e, R, r_source), rel=1e-12)

    t, vp_ideal, vn_ideal = network(r_source=r_source)
    _, vp, _ = network(e_phase=e, r_source=r_source)
    lag = tm.wrap(tm.fit_tone(t, vp_ideal, F)[2] - tm.fit_tone(t, vp, F)[2])
    assert lag == pytest.approx(tm.phase_error_exact(tm.loaded_mismatch(e, R, r_source)), rel=1e-6)
    _, _, vn = network(e_amplitude=e, r_source=r_source)
    ratio = tm.fit_tone(t, vn, F)[1] / tm.fit_tone(t, vn_ideal, F)[1]
    assert ratio - 1 == pytest.approx(tm.amplitude_error(tm.loaded_mismatch(e, R, r_source)), rel=1e-6)


def test_split_and_mismatch_are_inverse():
    r_a, r_b = tm.split(R, 0.03)
    assert (r_a + r_b) / 2 == pytest.approx(R)
    assert tm.mismatch(r_a, r_b) == pytest.approx(0.03)
    assert tm.mismatch(r_b, r_a) == pytest.approx(-0.03)


# tone fit

def test_fit_tone_known_answer_with_harmonics():
    t = np.linspace(0.0, 5 / F, 3001)
    x = OMEGA * t
    v = 0.3 + 0.1 * np.sin(x + 0.7) + 0.02 * np.sin(2 * x + 0.3) + 0.01 * np.cos(3 * x)
    offset, amplitude, phase = tm.fit_tone(t, v, F)
    assert offset == pytest.approx(0.3, abs=1e-6)
    assert amplitude == pytest.approx(0.1, rel=1e-5)
    assert phase == pytest.approx(0.7, abs=1e-5)


def test_fit_tone_on_a_nonuniform_grid():
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate([[0.0, 6 / F], rng.uniform(0.0, 6 / F, 5000)]))
    v = 0.2 * np.sin(OMEGA * t - 1.1)
    offset, amplitude, phase = tm.fit_tone(t, v, F)
    assert amplitude == pytest.approx(0.2, rel=1e-3)
    assert phase == pytest.approx(-1.1, abs=1e-3)


def test_wrap():
    assert tm.wrap(3 * np.pi / 2) == pytest.approx(-np.pi / 2)
    assert tm.wrap(-3 * np.pi / 2) == pytest.approx(np.pi / 2)
    assert tm.wrap(0.1) == pytest.approx(0.1)


@pytest.mark.parametrize(
    "t, v, frequency",
    [
        (np.linspace(0, 1 / F, 100), np.zeros(100), F),
        (np.linspace(0, 4 / F, 100), np.zeros(99), F),
        (np.linspace(0, 4 / F, 100), np.full(100, np.nan), F),
        (np.linspace(4 / F, 0, 100), np.zeros(100), F),
        (np.linspace(0, 4 / F, 100), np.zeros(100), 0.0),
        (np.zeros(3), np.zeros(3), F),
    ],
    ids=["one-period", "shape", "nan", "backwards", "zero-frequency", "too-short"],
)
def test_fit_tone_refuses_bad_records(t, v, frequency):
    with pytest.raises(ToneError):
        tm.fit_tone(t, v, frequency)
