import re
import numpy as np
import pytest

from ilcm import bench_conv as bc
from ilcm import toh_mcneill as tm
from ilcm.bench_conv import Unreachable
from ilcm.spice import SimulationError

# a ring whose frequency rises 25% a range, falls 6% a band, and rises 1.5 band steps over the DAC
F0 = 4.0e9
RANGE_STEP = 1.25
BAND_RATIO = 1.06
SPAN = 1.5


def ring(range_code, band, dac, span=SPAN, curve=0.0):
    share = dac / bc.DAC_TOP
    share = share + curve * share * (1 - share)
    return F0 * RANGE_STEP ** (range_code - bc.RANGE_NOMINAL) * BAND_RATIO ** (span * share - band)


class Counted:
    def __init__(self, model):
        self.model = model
        self.calls = []

    def __call__(self, *codes):
        self.calls.append(codes)
        return self.model(*codes)


# code search

@pytest.mark.parametrize("target", [3.0e9, 4.0e9, 4.3e9])
def test_reachable_target_in_the_nominal_range(target):
    frequency_of = Counted(ring)
    range_code, band, dac, frequency = bc.search_codes(frequency_of, target)
    assert range_code == bc.RANGE_NOMINAL
    assert frequency == pytest.approx(ring(range_code, band, dac))
    assert abs(frequency / target - 1) <= bc.SEARCH_TOLERANCE
    assert 0 <= dac <= bc.DAC_TOP
    # the code returned is one that was run, so the nominal run can start from its state
    assert (range_code, band, dac) in frequency_of.calls
    assert len(frequency_of.calls) < 12


def test_curved_dac_still_lands_within_tolerance():
    def frequency_of(r, b, d):
        return ring(r, b, d, curve=0.8)
    range_code, band, dac, frequency = bc.search_codes(frequency_of, 3.9e9)
    assert abs(frequency / 3.9e9 - 1) <= bc.SEARCH_TOLERANCE


def test_target_above_the_nominal_range_moves_up_a_range():
    top = ring(bc.RANGE_NOMINAL, 0, bc.DAC_TOP)
    target = top * 1.1
    range_code, band, dac, frequency = bc.search_codes(ring, target)
    assert range_code == bc.RANGE_NOMINAL + 1
    assert abs(frequency / target - 1) <= bc.SEARCH_TOLERANCE


def test_target_below_the_nominal_range_moves_down():
    bottom = ring(bc.RANGE_NOMINAL, bc.BANDS - 1, 0)
    target = bottom * 0.8
    range_code, _, _, frequency = bc.search_codes(ring, target)
    assert range_code < bc.RANGE_NOMINAL
    assert abs(frequency / target - 1) <= bc.SEARCH_TOLERANCE


def test_unreachable_target_fails_instead_of_clamping():
    top = ring(bc.RANGES - 1, 0, bc.DAC_TOP)
    with pytest.raises(Unreachable, match="highest range"):
        bc.search_codes(ring, top * 1.02)
    bottom = ring(0, bc.BANDS - 1, 0)
    with pytest.raises(Unreachable, match="lowest range"):
        bc.search_codes(ring, bottom * 0.98)


def test_one_range_ring_fails_above_its_top_code():
    # As the old bench met at ss: the top code runs 6.23 GHz and 7 GHz is asked for.
    def frequency_of(r, b, d):
        return 6.23e9 * BAND_RATIO ** (SPAN * (d / bc.DAC_TOP - 1) - b)
    assert frequency_of(0, 0, bc.DAC_TOP) == pytest.approx(6.23e9)
    with pytest.raises(Unreachable):
        bc.search_codes(frequency_of, 7.0e9, ranges=1, nominal=0)


def test_gap_between_bands_fails():
    def frequency_of(r, b, d):
        return ring(r, b, d, span=0.5)
    # halfway between the top of band 5 and the bottom of band 4 in the log
    target = np.sqrt(frequency_of(2, 5, bc.DAC_TOP) * frequency_of(2, 4, 0))
    with pytest.raises(Unreachable, match="gap"):
        bc.search_codes(frequency_of, target)


def test_dac_that_does_not_raise_frequency_fails():
    def frequency_of(r, b, d):
        return ring(r, b, bc.DAC_TOP - d)
    with pytest.raises(SimulationError, match="does not raise"):
        bc.search_codes(frequency_of, 4.0e9)


def test_dac_code_on_a_linear_curve():
    def frequency_of(code):
        return 1e9 + 1e7 * code
    code, frequency = bc.dac_code(frequency_of, 1.5e9, 0, 127, 1e9, 1e9 + 127e7, tolerance=1e-4)
    assert code == 50
    assert frequency == pytest.approx(1.5e9)


def test_dac_code_too_coarse_fails():
    # one code is 10% of the frequency, far beyond the tolerance
    def frequency_of(code):
        return 1e9 * (1 + 0.1 * code)
    with pytest.raises(Unreachable, match="nearest DAC code"):
        bc.dac_code(frequency_of, 1.05e9, 0, 1, 1e9, 1.1e9)


def test_band_at_mid_picks_the_nearest_in_log():
    def frequency_of(band, dac):
        return 8e9 * 0.9 ** band
    assert bc.band_at_mid(frequency_of, 8e9 * 0.9 ** 6.4) == 6
    assert bc.band_at_mid(frequency_of, 8e9 * 0.9 ** 6.6) == 7
    assert bc.band_at_mid(frequency_of, 9e9) == 0
    assert bc.band_at_mid(frequency_of, 1e9) == bc.BANDS - 1


def outputs(t, f, duty):
    """A differential pair whose difference is a sine shifted so that it is high for duty of each period."""
    shift = np.sin(np.pi * (duty - 0.5))
    difference = 0.3 * (np.sin(2 * np.pi * f * t) + shift)
    return 0.35 + difference, 0.35 - difference


# Toh-McNeill figures from waves of the ideal network

def sine_waves(source_ohms=bc.RING_OHMS, r=5e3, swap=False, duty=0.5):
    f = bc.SINE_FREQUENCY
    t = np.linspace(0, (bc.SINE_SETTLE + bc.SINE_PERIODS + 0.5) / f, 6000)
    vdc = 0.35
    p1, p2, p3 = tm.ring_phases(t, vdc, bc.SINE_AMPLITUDE, 2 * np.pi * f)
    waves = {}
    for case, scales in bc.SINE_CASES.items():
        if swap and case.startswith("phase"):
            scales = bc.SINE_CASES["phase_minus" if case == "phase_plus" else "phase_plus"]
        values = {name: r * scales.get(name, 1.0) + source_ohms for name in ("R1", "R2", "R3", "R4")}
        vp, vn = tm.interpolate(p1, p2, p3, vdc, values["R1"], values["R2"], values["R3"], values["R4"])
        wave = {"time": t, "v(xs2d.vp)": vp, "v(xs2d.vn)": vn}
        if case == "nominal":
            wave["v(outp)"], wave["v(outn)"] = outputs(t, f, duty)
        waves[case] = wave
    return waves


def test_ideal_network_meets_the_relations():
    figures = bc.toh_mcneill_figures(sine_waves(), 5e3)
    assert figures["conv_cm_ripple_mv"] < 1e-6
    assert figures["conv_amp_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["conv_vp_amp_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["conv_vn_amp_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["conv_pn_phase_deg"] == pytest.approx(0.0, abs=1e-3)
    assert figures["conv_phase_slope_ratio"] == pytest.approx(1.0, abs=2e-3)
    assert figures["conv_amp_slope_ratio"] == pytest.approx(1.0, abs=2e-3)
    assert figures["conv_sine_duty_pct"] == pytest.approx(50.0, abs=0.1)


def test_swapped_phase_cases_give_a_negative_slope():
    figures = bc.toh_mcneill_figures(sine_waves(swap=True), 5e3)
    assert figures["conv_phase_slope_ratio"] == pytest.approx(-1.0, abs=2e-3)


def test_source_impedance_left_out_of_the_prediction_reads_high():
    # the waves carry 300 ohm in series, the prediction is told 0 ohm: the slope reads R / (R + Rs) of it
    waves = sine_waves()
    saved = bc.RING_OHMS
    try:
        bc.RING_OHMS = 0.0
        figures = bc.toh_mcneill_figures(waves, 5e3)
    finally:
        bc.RING_OHMS = saved
    assert figures["conv_phase_slope_ratio"] == pytest.approx(5e3 / 5.3e3, abs=3e-3)


@pytest.mark.parametrize("duty", [0.46, 0.55])
def test_sine_duty_known_answer(duty):
    figures = bc.toh_mcneill_figures(sine_waves(duty=duty), 5e3)
    assert figures["conv_sine_duty_pct"] == pytest.approx(100 * duty, abs=0.1)


def test_missing_case_or_vector_fails():
    waves = sine_waves()
    del waves["amplitude_minus"]
    with pytest.raises(SimulationError, match="amplitude_minus"):
        bc.toh_mcneill_figures(waves, 5e3)
    waves = sine_waves()
    del waves["nominal"]["v(outn)"]
    with pytest.raises(SimulationError, match="outn"):
        bc.toh_mcneill_figures(waves, 5e3)


def test_garbled_sine_wave_fails():
    waves = sine_waves()
    waves["phase_plus"]["v(xs2d.vp)"] = waves["phase_plus"]["v(xs2d.vp)"].copy()
    waves["phase_plus"]["v(xs2d.vp)"][3000] = np.nan
    with pytest.raises(SimulationError):
        bc.toh_mcneill_figures(waves, 5e3)


# ring waves

def ring_wave(f=6e9, duty=0.5, periods=8, points_per_period=200):
    t = np.arange(periods * points_per_period) / (f * points_per_period)
    p1, _, p3 = tm.ring_phases(t, 0.35, 0.3, 2 * np.pi * f)
    outp, outn = outputs(t, f, duty)
    return {"time": t, "v(p1)": p1, "v(p3)": p3, "v(outp)": outp, "v(outn)": outn}


@pytest.mark.parametrize("f", [5e9, 7e9])
def test_ring_frequency_known_answer(f):
    assert bc.ring_frequency(ring_wave(f), 1 / f) == pytest.approx(f, rel=1e-4)


def test_ring_frequency_with_too_few_crossings_fails():
    with pytest.raises(SimulationError, match="crossings"):
        bc.ring_frequency(ring_wave(periods=8), 7 / 6e9)


@pytest.mark.parametrize("duty", [0.47, 0.531])
def test_duty_known_answer(duty):
    assert bc.duty_of(ring_wave(duty=duty), 1 / 6e9, 1.0) == pytest.approx(100 * duty, abs=0.02)


def test_duty_extremes_in_both_orders():
    low_first = {"5g": [47.5, 50.0], "6g": [50.2], "7g": [52.9, 49.0]}
    low_last = {"5g": [52.9, 50.0], "6g": [50.2], "7g": [49.0, 47.5]}
    assert bc.duty_extremes(low_first) == (47.5, 52.9)
    assert bc.duty_extremes(low_last) == (47.5, 52.9)


def test_duty_extremes_refuse_empty_or_garbled():
    with pytest.raises(SimulationError):
        bc.duty_extremes({"5g": [50.0], "6g": []})
    with pytest.raises(SimulationError):
        bc.duty_extremes({})
    with pytest.raises(SimulationError):
        bc.duty_extremes({"5g": [50.0, float("nan")]})


# saved states

def test_saved_state_drops_the_bias_nodes():
    text = ".ic v(p1)=0.1 v(p2)=0.6\n.ic v(itune)=0.3\n.ic v(xbias.gf)=0.2\n.ic v(xs2d.vp)=0.35\n* comment\n"
    state = bc.saved_state(text, "nominal_6g")
    assert "v(p1)" in state and "xs2d.vp" in state
    assert "itune" not in state and "xbias" not in state


@pytest.mark.parametrize("text", [None, "", ".ic v(itune)=0.3\n", "garbage\n", ".ic v(p1) = nan\n",
                                  ".ic v(p1) = 0.1\n.ic v(xs2d.vp) = -nan\n"])
def test_saved_state_missing_or_garbled_fails(text):
    with pytest.raises(SimulationError):
        bc.saved_state(text, "nominal_6g")


# solver fallback

class FakeCorner:
    def __init__(self, folder):
        self.dir = folder
        self.header = str(folder / "header.spice")
        self.netlist = str(folder / "cells.spice")
        self.cwire = "0.15f"


# ngspice 45 at ff, seed 4 at 5 GHz: the held start's operating point converges and its first step does not
FIRST_STEP_LOG = """Warning: singular matrix:  check node n.xdac.noff_e13#t

Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node iconv

Note: Dynamic gmin stepping completed
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

Initial Transient Solution
 Reference value :  0.00000e+00doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "code_0"
tran simulation(s) aborted
Error: incomplete or empty netlist
no simulations run!
"""

# gmin stepping failed on the way to the operating point, and the run failed much later
LATE_LOG = """Warning: Dynamic gmin stepping failed
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
Initial Transient Solution
doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-22: trouble with node "outp"
tran simulation(s) aborted
"""


def fake_run(outcomes, seen, point=".ic v(p1) = 0.35\n.ic v(itune) = 0.3\n"):
    """A stand-in for run(): each deck takes the next outcome, 'ok', 'op' (no operating point), 'step' (no first
    step from the operating point), 'late' (a failure later in the run) or 'other'."""
    def run(folder, name, text):
        seen.append((name, text))
        outcome = outcomes.pop(0)
        if outcome == "op":
            (folder / f"{name}.log").write_text("Warning: source stepping failed\nDC solution failed\n")
            raise SimulationError("ngspice exited 1")
        if outcome in ("step", "late"):
            (folder / f"{name}.log").write_text(FIRST_STEP_LOG if outcome == "step" else LATE_LOG)
            raise SimulationError("'doAnalyses: TRAN:  Timestep too small'")
        if outcome == "other":
            (folder / f"{name}.log").write_text("Error: unknown subckt\n")
            raise SimulationError("unknown subckt")
        if name.endswith("_op"):
            (folder / f"{name}.ic").write_text("* Intermediate Transient Solution\n" + point)
        else:
            # a transient keeps its points from its start time on
            first = float(re.search(r"^tran \S+ \S+ (\S+)", text, re.M).group(1))
            (folder / f"{name}.txt").write_text(
                "time v(p1)\n" + "".join(f"{first + k * 1e-12:.12g} {0.1 * k:g}\n" for k in range(3)))
        return "ILCM_RUN_DONE"
    return run


def circuit(solver, divider):
    return solver + "\n" + ("Xdiv\n" if divider else "")


def waves(runner, start=".ic v(p1)=0 v(p2)=0.7 v(p3)=0"):
    return runner.waves("deck", "title", circuit, start, 1e-12, 2e-12, ["wrdata deck.txt v(p1)"], None,
                        "deck.txt")


def test_runner_holds_the_start_in_the_transient_operating_point(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(bc, "run", fake_run(["ok"], seen))
    runner = bc.Runner(FakeCorner(tmp_path))
    wave, state = waves(runner)
    assert list(wave["v(p1)"]) == [0, 0.1, 0.2]
    assert state is None
    [(name, text)] = seen
    assert name == "deck" and bc.SOLVERS[0] in text and "Xdiv" in text
    assert "tran 1e-12 2e-12 0 1e-12\n" in text and ".ic v(p1)=0 v(p2)=0.7 v(p3)=0" in text
    assert runner.fallbacks == []


def test_runner_moves_to_the_next_solver_on_a_failed_operating_point(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(bc, "run", fake_run(["op", "ok"], seen))
    runner = bc.Runner(FakeCorner(tmp_path))
    waves(runner)
    assert [name for name, _ in seen] == ["deck", "deck"]
    assert bc.SOLVERS[0] in seen[0][1] and bc.SOLVERS[1] in seen[1][1]
    assert runner.fallbacks == ["deck"]


def test_runner_falls_back_on_a_settled_start_from_the_op_analysis(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(bc, "run", fake_run(["op"] * len(bc.SOLVERS) + ["op", "ok", "ok"], seen))
    runner = bc.Runner(FakeCorner(tmp_path))
    wave, _ = waves(runner)
    names = [name for name, _ in seen]
    assert names == ["deck"] * len(bc.SOLVERS) + ["deck_op", "deck_op", "deck"]
    for solver, (_, text) in zip(bc.SOLVERS, seen):
        assert solver in text
    (_, op_text), (_, text) = seen[-2:]
    assert "Xdiv" not in op_text and "\nop\n" in op_text and bc.SOLVERS[1] in op_text
    # the ring nodes are held at their start values while the op analysis runs
    assert "Vhold_p1 p1 0 dc 0\n" in op_text and "Vhold_p2 p2 0 dc 0.7\n" in op_text
    assert "Vhold" not in text and "Xdiv" in text and bc.SOLVERS[1] in text
    # the transient takes its own operating point from the op analysis's nodes, with no uic
    assert "tran 1e-12 2e-12 0 1e-12\n" in text and " uic" not in text
    # the operating point's p1 gives way to the start's, its itune stays
    assert ".ic v(p1) = 0.35" not in text and ".ic v(itune) = 0.3" in text
    assert ".ic v(p1)=0 v(p2)=0.7 v(p3)=0" in text
    assert wave["time"] == pytest.approx([0, 1e-12, 2e-12], abs=1e-18)
    assert runner.fallbacks == ["deck"] * (len(bc.SOLVERS) + 1)


def test_runner_drops_the_delay_of_a_settled_start(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(bc, "run", fake_run(["ok", "ok"], seen))
    runner = bc.Runner(FakeCorner(tmp_path))
    wave, _ = runner.waves("deck", "title", circuit, "", 1e-12, 2e-12, ["wrdata deck.txt v(p1)"], None,
                           "deck.txt", first="op", delay=5e-12)
    (_, text) = seen[-1]
    assert "tran 1e-12 7e-12 5e-12 1e-12\n" in text and " uic" not in text
    assert wave["time"] == pytest.approx([0, 1e-12, 2e-12], abs=1e-18)


def test_runner_falls_back_on_uic_when_the_settled_start_fails(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(bc, "run", fake_run(["op"] * len(bc.SOLVERS) + ["op", "ok", "op", "ok"], seen))
    runner = bc.Runner(FakeCorner(tmp_path))
    wave, _ = waves(runner)
    names = [name for name, _ in seen]
    assert names == ["deck"] * len(bc.SOLVERS) + ["deck_op", "deck_op", "deck", "deck"]
    (_, settled), (_, text) = seen[-2:]
    assert " uic" not in settled
    assert "Vhold" not in text and "Xdiv" in text and bc.SOLVERS[1] in text
    assert f"tran 1e-12 {2e-12 + bc.START_DELAY:.6g} {bc.START_DELAY:.6g} 1e-12 uic" in text
    assert ".ic v(p1) = 0.35" not in text and ".ic v(itune) = 0.3" in text
    assert ".ic v(p1)=0 v(p2)=0.7 v(p3)=0" in text
    # the settling time is dropped
    assert wave["time"] == pytest.approx([0, 1e-12, 2e-12], abs=1e-18)
    assert runner.fallbacks == ["deck"] * (len(bc.SOLVERS) + 2)


def test_runner_raises_other_failures_at_once(tmp_path, monkeypatch):
    for prefix in ([], ["op"] * len(bc.SOLVERS)):
        seen = []
        monkeypatch.setattr(bc, "run", fake_run(prefix + ["other", "ok", "ok"], seen))
        runner = bc.Runner(FakeCorner(tmp_path))
        with pytest.raises(SimulationError, match="unknown subckt"):
            waves(runner)
        assert len(seen) == len(prefix) + 1


def test_runner_falls_back_when_the_first_step_fails(tmp_path, monkeypatch):
    # every held start and the settled start stop at their first step, and the start from zero runs
    seen = []
    outcomes = ["step"] * len(bc.SOLVERS) + ["ok", "step", "ok"]
    monkeypatch.setattr(bc, "run", fake_run(outcomes, seen))
    runner = bc.Runner(FakeCorner(tmp_path))
    wave, _ = waves(runner)
    assert [name for name, _ in seen] == ["deck"] * len(bc.SOLVERS) + ["deck_op", "deck", "deck"]
    for solver, (_, text) in zip(bc.SOLVERS, seen):
        assert solver in text
    assert f"tran 1e-12 {2e-12 + bc.START_DELAY:.6g} {bc.START_DELAY:.6g} 1e-12 uic" in seen[-1][1]
    assert wave["time"] == pytest.approx([0, 1e-12, 2e-12], abs=1e-18)
    assert runner.fallbacks == ["deck"] * (len(bc.SOLVERS) + 1)


def test_runner_raises_a_failure_later_in_the_run(tmp_path, monkeypatch):
    for prefix in ([], ["step"]):
        seen = []
        monkeypatch.setattr(bc, "run", fake_run(prefix + ["late", "ok"], seen))
        runner = bc.Runner(FakeCorner(tmp_path))
        with pytest.raises(SimulationError, match="Timestep too small"):
            waves(runner)
        assert len(seen) == len(prefix) + 1


def test_start_failed_reads_the_failure_not_the_warnings(tmp_path):
    log = tmp_path / "deck.log"
    assert not bc.start_failed(log)
    for text, failed in ((FIRST_STEP_LOG, True), (LATE_LOG, False),
                         ("Warning: source stepping failed\nDC solution failed\n", True),
                         ("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n", False),
                         ("Error: unknown subckt\n", False)):
        log.write_text(text)
        assert bc.start_failed(log) is failed


def test_runner_fails_when_no_solver_converges(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(bc, "run", fake_run(["op"] * (2 * len(bc.SOLVERS)), seen))
    runner = bc.Runner(FakeCorner(tmp_path))
    with pytest.raises(SimulationError, match="no operating point"):
        waves(runner)
    assert len(seen) == 2 * len(bc.SOLVERS)


@pytest.mark.parametrize("point", ["", ".ic v(p1) = nan\n", ".ic v(p1) = -nan\n.ic v(p2) = 0.1\n",
                                   ".ic v(p1) = 0.1\n.ic garbage\n"])
def test_runner_refuses_a_missing_or_garbled_operating_point(tmp_path, monkeypatch, point):
    monkeypatch.setattr(bc, "run", fake_run(["op"] * len(bc.SOLVERS) + ["ok", "ok"], [], point))
    runner = bc.Runner(FakeCorner(tmp_path))
    with pytest.raises(SimulationError):
        waves(runner)


def test_delayed_drops_the_start_and_moves_time_back():
    wave = {"time": np.array([0.0, 1e-9, 1.2e-9, 1.3e-9]), "v(p1)": np.array([9.0, 9.0, 0.1, 0.2])}
    moved = bc.delayed(wave, 1.2e-9)
    assert moved["time"] == pytest.approx([0.0, 0.1e-9], abs=1e-18)
    assert list(moved["v(p1)"]) == [0.1, 0.2]
    with pytest.raises(SimulationError):
        bc.delayed(wave, 2e-9)


def test_ring_holds_read_either_spelling():
    assert bc.ring_holds(".ic v(p1)=0 v(p2)=0.7\n.ic v(p3) = 0.25\n.ic v(xs2d.vp) = 0.3") == (
        "Vhold_p1 p1 0 dc 0\nVhold_p2 p2 0 dc 0.7\nVhold_p3 p3 0 dc 0.25\n")
    assert bc.ring_holds("") == ""
    with pytest.raises(SimulationError):
        bc.ring_holds(".ic v(p1) = garbage")


def test_runner_refuses_a_missing_waveform(tmp_path, monkeypatch):
    def run(folder, name, text):
        return "ILCM_RUN_DONE"
    monkeypatch.setattr(bc, "run", run)
    runner = bc.Runner(FakeCorner(tmp_path))
    with pytest.raises(SimulationError, match="missing waveform"):
        waves(runner)


# cells

def test_missing_leaves_come_from_spice(tmp_path, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ring vdd vss\n.ends ring\n")
    corner = FakeCorner(tmp_path)
    text = bc.bench_cells(corner)
    for leaf in bc.LEAVES:
        assert bc.has_subckt(text, leaf)
    assert bc.has_subckt(text, bc.DRIVER)
    assert "sampler" in capsys.readouterr().out


def test_every_device_of_the_bench_cells_gets_mismatch(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("")
    text = bc.apply_mismatch(bc.bench_cells(FakeCorner(tmp_path)), 3, resistors=bc.MISMATCHED_RESISTORS)
    devices = [line for line in text.splitlines() if line[:1] in "NM" and "nfin" in line.lower()]
    assert devices and all("delvtrand" in line for line in devices)


def test_ring_deck_loads_the_ring_as_the_core_does():
    class Level:
        vdd = 0.7
    body = bc.ring_body(Level(), (2, 5, 77), ".option method=trap")
    assert "tspc23" not in bc.ring_body(Level(), (2, 5, 77), ".option method=trap", divider=False)
    # the samplers' clocks are active low, so all three are held in reset with the clock high
    assert "XsampA vdd 0 vdd p3 p1 bb sampler" in body
    assert "XsampB vdd 0 vdd p2 p1 rot sampler" in body
    assert "XsampD vdd 0 vdd p3 p2 spare sampler" in body
    assert "Xdiv vdd 0 div_in" in body and "tspc23" in body
    # range 2 is r0 = 0, r1 = 1; band 5 is 1010 from b0; DAC 77 is 1011001 from d0
    assert "Xdac vdd 0 iref code_0 code_1 code_1 code_0 code_1 code_1 code_0 code_0 code_1 itune idac" in body
    assert "Xring vdd 0 p1 p2 p3 code_1 code_0 code_1 code_0 itune" in body


def test_seed_sample_with_a_regular_output():
    duty, frequency, miss = bc.seed_sample(ring_wave(f=7e9, duty=0.48, periods=bc.SEED_PERIODS), 1 / 7e9)
    assert duty == pytest.approx(48.0, abs=0.02)
    assert frequency == pytest.approx(7e9, rel=1e-4)
    assert miss is None


def test_balanced_start_frees_the_duty_loop_and_sets_its_means_to_mid_rail():
    state = ".ic v(p1) = 0.1\n.ic v(xs2d.avgp) = 0.7\n.ic v(xs2d.avgn) = 0\n.ic v(xs2d.errp) = 0.2\n.ic v(xs2d.vp) = 0.3"
    lines = bc.balanced(state, 0.7).splitlines()
    assert ".ic v(p1) = 0.1" in lines and ".ic v(xs2d.vp) = 0.3" in lines
    assert not any("avgp) =" in line or "errp" in line or "avgn) =" in line for line in lines)
    assert lines[-1] == ".ic v(xs2d.avgp)=0.35 v(xs2d.avgn)=0.35"
    # a converter without the loop keeps its state
    assert bc.balanced(".ic v(p1) = 0.1", 0.7) == ".ic v(p1) = 0.1"


def test_mean_holds_only_for_a_converter_with_the_duty_loop():
    loop = ".subckt s2d vdd vss outp outn\nRavgp outp avgp 50k\nRavgn outn avgn 50k\n.ends s2d\n"
    assert bc.mean_holds(loop, 0.7) == "Vhold_avgp xs2d.avgp 0 dc 0.35\nVhold_avgn xs2d.avgn 0 dc 0.35\n"
    assert bc.mean_holds(".subckt s2d vdd vss outp outn\nR1 p1 vp 5k\n.ends s2d\n", 0.7) == ""
    with pytest.raises(SimulationError):
        bc.mean_holds("R1 p1 vp 5k\n", 0.7)


def test_runner_holds_the_means_in_the_op_analysis(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(bc, "run", fake_run(["ok", "ok"], seen))
    runner = bc.Runner(FakeCorner(tmp_path), holds="Vhold_avgp xs2d.avgp 0 dc 0.35\n")
    runner.waves("deck", "title", circuit, ".ic v(p1)=0", 1e-12, 2e-12, ["wrdata deck.txt v(p1)"], None,
                 "deck.txt", first="op")
    (_, op_text), (_, text) = seen
    assert "Vhold_avgp xs2d.avgp 0 dc 0.35\n" in op_text and "Vhold_p1 p1 0 dc 0\n" in op_text
    assert "Vhold" not in text


def test_seed_sample_with_a_double_edge_is_a_miss():
    # a runt pulse in every other period, as a starved pair gives
    wave = ring_wave(f=7e9, periods=bc.SEED_PERIODS)
    t = wave["time"]
    runt = (np.mod(7e9 * t, 2.0) > 1.70) & (np.mod(7e9 * t, 2.0) < 1.75)
    wave["v(outp)"] = np.where(runt, 0.7, wave["v(outp)"])
    wave["v(outn)"] = np.where(runt, 0.0, wave["v(outn)"])
    duty, frequency, miss = bc.seed_sample(wave, 1 / 7e9)
    assert duty is None and "period" in miss
    assert frequency == pytest.approx(7e9, rel=1e-4)


def test_search_runs_a_slow_ring_again_for_longer(monkeypatch):
    calls = []

    def ring_waves(corner, runner, name, codes, stop, step, netlist, start=None, keep_state=False):
        calls.append((name, stop))
        wave = ring_wave(f=1.6e9, periods=stop * 1.6e9, points_per_period=100)
        return wave, ".ic v(p1) = 0.1\n.ic v(xs2d.vp) = 0.3\n"

    monkeypatch.setattr(bc, "ring_waves", ring_waves)
    cache = bc.SearchCache(None, None, None)
    assert cache(2, 15, 0) == pytest.approx(1.6e9, rel=1e-3)
    assert calls == [("search_r2_b15_d0", bc.SEARCH_STOP), ("search_r2_b15_d0_long", bc.SEARCH_LONG_STOP)]
    assert cache(2, 15, 0) == pytest.approx(1.6e9, rel=1e-3)
    assert len(calls) == 2
    assert "v(p1)" in cache.state((2, 15, 0))


# the duty runs on a synthetic ring

class Corner:
    def __init__(self, folder):
        self.dir = folder
        self.vdd = 0.7


class Runner:
    fallbacks = []


def synthetic_ring_waves(top_range_factor=1.0, seed_duty=None):
    """A stand-in for ring_waves: sines at the ring model's frequency for the codes, outputs at 50% duty, or at
    seed_duty(seed) for a mismatch sample."""
    def ring_waves(corner, runner, name, codes, stop, step, netlist, start=None, keep_state=False):
        f = ring(*codes) * (top_range_factor if codes[0] == bc.RANGES - 1 else 1.0)
        t = np.arange(0.0, stop, 1 / (f * 100))
        duty = 0.5
        if name.startswith("seed"):
            duty = seed_duty(int(name[4:].split("_")[0]), name.split("_")[1]) / 100
        wave = ring_wave(f=f, duty=duty, periods=t.size / 100, points_per_period=100)
        wave["i(vs2d)"] = np.full(wave["time"].size, -1e-3)
        return wave, ".ic v(p1) = 0.1\n.ic v(xs2d.vp) = 0.3\n"
    return ring_waves


def test_duty_runs_print_the_worst_sample(tmp_path, monkeypatch, capsys):
    # one low sample at 5 GHz and one high at 7 GHz, in other seeds
    def seed_duty(seed, tag):
        return {(2, "5g"): 47.6, (3, "7g"): 52.4}.get((seed, tag), 50.0 + 0.1 * seed)
    monkeypatch.setattr(bc, "ring_waves", synthetic_ring_waves(seed_duty=seed_duty))
    monkeypatch.setattr(bc, "SEEDS", range(1, 5))
    monkeypatch.setattr(bc, "TARGETS", ((3.0e9, "5g"), (3.6e9, "6g"), (4.2e9, "7g")))
    monkeypatch.setattr(bc, "POWER_TAG", "6g")
    bc.duty_runs(Corner(tmp_path), Runner(), "cells.spice", "")
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if not line.startswith("#"))
    assert float(figures["duty_min_pct"]) == pytest.approx(47.6, abs=0.02)
    assert float(figures["duty_max_pct"]) == pytest.approx(52.4, abs=0.02)
    assert "conv_seeds = 4\n" in out
    assert float(figures["conv_freq_7g_ghz"]) == pytest.approx(4.2, rel=bc.SEARCH_TOLERANCE)


def test_seed_runs_are_short_and_the_search_runs_once(tmp_path, monkeypatch, capsys):
    calls = {}
    for seeds in (range(1, 3), range(1, 5)):
        ring_waves = synthetic_ring_waves(seed_duty=lambda seed, tag: 50.0)
        seen = []

        def recording(corner, runner, name, codes, stop, step, *args, **options):
            seen.append((name, stop, step))
            return ring_waves(corner, runner, name, codes, stop, step, *args, **options)
        monkeypatch.setattr(bc, "ring_waves", recording)
        monkeypatch.setattr(bc, "SEEDS", seeds)
        monkeypatch.setattr(bc, "TARGETS", ((3.0e9, "5g"), (3.6e9, "6g"), (4.2e9, "7g")))
        bc.duty_runs(Corner(tmp_path), Runner(), "cells.spice", "")
        calls[len(seeds)] = seen

    # every deck once, and no more search or nominal runs for more seeds
    for seen in calls.values():
        names = [name for name, _, _ in seen]
        assert len(names) == len(set(names))
    assert (sorted(name for name, _, _ in calls[2] if not name.startswith("seed"))
            == sorted(name for name, _, _ in calls[4] if not name.startswith("seed")))

    seed_runs = [(stop, step) for name, stop, step in calls[4] if name.startswith("seed")]
    assert len(seed_runs) == 4 * 3
    for stop, step in seed_runs:
        assert stop / step == pytest.approx(bc.SEED_PERIODS * bc.SEED_STEPS_PER_CYCLE)
    assert bc.SEED_SETTLE + 4 <= bc.SEED_PERIODS


def test_duty_runs_with_an_unreachable_target_print_no_duty(tmp_path, monkeypatch, capsys):
    # the top range runs no faster than range 2, so 4.8 GHz is out of reach
    monkeypatch.setattr(bc, "ring_waves", synthetic_ring_waves(top_range_factor=1 / RANGE_STEP,
                                                               seed_duty=lambda seed, tag: 50.0))
    monkeypatch.setattr(bc, "SEEDS", range(1, 3))
    monkeypatch.setattr(bc, "TARGETS", ((3.0e9, "5g"), (3.6e9, "6g"), (4.8e9, "7g")))
    monkeypatch.setattr(bc, "POWER_TAG", "6g")
    with pytest.raises(SimulationError, match="4.8 GHz is beyond the highest range"):
        bc.duty_runs(Corner(tmp_path), Runner(), "cells.spice", "")
    out = capsys.readouterr().out
    assert "duty_min_pct" not in out and "duty_max_pct" not in out
    # the reachable targets are still measured and printed
    assert "conv_duty_nominal_5g_pct" in out and "conv_freq_6g_ghz" in out


def test_duty_runs_end_with_an_error_when_a_seed_fails(tmp_path, monkeypatch, capsys):
    ring_waves = synthetic_ring_waves(seed_duty=lambda seed, tag: 50.0)

    def failing(corner, runner, name, *args, **options):
        if name == "seed2_5g":
            raise SimulationError("seed2_5g: no operating point with any solver setting")
        return ring_waves(corner, runner, name, *args, **options)
    monkeypatch.setattr(bc, "ring_waves", failing)
    monkeypatch.setattr(bc, "SEEDS", range(1, 4))
    monkeypatch.setattr(bc, "TARGETS", ((3.0e9, "5g"), (3.6e9, "6g"), (4.2e9, "7g")))
    with pytest.raises(SimulationError, match="seed2_5g"):
        bc.duty_runs(Corner(tmp_path), Runner(), "cells.spice", "")
    out = capsys.readouterr().out
    assert "duty_min_pct" not in out and "duty_max_pct" not in out


def test_runner_can_start_from_the_op_analysis_first(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(bc, "run", fake_run(["op"] * len(bc.SOLVERS) + ["ok"], seen))
    runner = bc.Runner(FakeCorner(tmp_path))
    runner.waves("deck", "title", circuit, ".ic v(p1)=0 v(p2)=0.7 v(p3)=0", 1e-12, 2e-12,
                 ["wrdata deck.txt v(p1)"], None, "deck.txt", first="op")
    assert [name for name, _ in seen] == ["deck_op"] * len(bc.SOLVERS) + ["deck"]
    assert "tran 1e-12 2e-12 0 1e-12\n" in seen[-1][1]


# nominal code steps

def test_nominal_code_moves_when_the_run_lands_off_target():
    # the nominal runs land 2.8% below the search, whose slope was 10 MHz a code
    runs = []

    def run_at(code):
        runs.append(code)
        return (4.86e9 + 1e7 * (code - 37), "state")
    result, codes = bc.nominal_codes(run_at, 5.0e9, (1, 15, 37), lambda: 1e7)
    assert runs == [37, 51]
    assert codes == (1, 15, 51)
    assert result[0] == pytest.approx(5.0e9)


def test_nominal_code_on_target_runs_once():
    runs = []
    result, codes = bc.nominal_codes(lambda code: runs.append(code) or (6.01e9,), 6.0e9, (2, 7, 54), None)
    assert runs == [54] and codes == (2, 7, 54)


def test_nominal_code_keeps_the_nearest_when_it_never_lands():
    # half the slope the search saw: each step goes half way, and three steps leave it 0.25% off, then 0.12%
    def run_at(code):
        return (7.0e9 * (1 - 0.02 * 0.5 ** ((code - 80) / 10)),)
    result, codes = bc.nominal_codes(run_at, 7.0e9, (2, 4, 80), lambda: 7e9 * 0.02 / 10, tolerance=1e-4)
    assert codes[2] > 80
    assert abs(result[0] / 7e9 - 1) < 0.02


def test_nominal_code_stops_at_the_dac_end():
    runs = []

    def run_at(code):
        runs.append(code)
        return (6.5e9,)
    result, codes = bc.nominal_codes(run_at, 7.0e9, (2, 0, 120), lambda: 5e6)
    assert runs == [120, 127]
    assert codes == (2, 0, 120)


def test_per_code_runs_the_far_end_when_the_band_has_one_code(monkeypatch):
    def ring_waves(corner, runner, name, codes, stop, step, netlist, start=None, keep_state=False):
        return ring_wave(f=ring(*codes), periods=stop * ring(*codes), points_per_period=100), ".ic v(p1) = 0\n"
    monkeypatch.setattr(bc, "ring_waves", ring_waves)
    cache = bc.SearchCache(None, None, None)
    cache(2, 3, 70)
    assert cache.per_code(2, 3) == pytest.approx((ring(2, 3, 70) - ring(2, 3, 0)) / 70, rel=2e-3)
    assert (2, 3, 0) in cache.results


def test_per_code_from_the_codes_furthest_apart():
    cache = bc.SearchCache(None, None, None)
    for dac, f in ((0, 5.0e9), (64, 5.3e9), (127, 5.7e9)):
        cache.results[2, 7, dac] = {"value": f}
    assert cache.per_code(2, 7) == pytest.approx(0.7e9 / 127)
    with pytest.raises(SimulationError):
        cache.per_code(2, 8)


def test_output_swing_takes_the_smaller_side():
    wave = ring_wave()
    wave["v(outn)"] = 0.35 + 0.5 * (wave["v(outn)"] - 0.35)
    assert bc.output_swing(wave, 1e-10) == pytest.approx(0.3, rel=2e-3)
    wave["v(outp)"], wave["v(outn)"] = wave["v(outn)"], wave["v(outp)"]
    assert bc.output_swing(wave, 1e-10) == pytest.approx(0.3, rel=2e-3)
    with pytest.raises(SimulationError):
        bc.output_swing(wave, 1.0)


def test_nominal_run_with_outputs_short_of_mid_rail_fails(tmp_path, monkeypatch):
    # as the converter gave at ss with too much tail current: outp peaks at 0.21 V, outn at 0.37 V
    def ring_waves(corner, runner, name, codes, stop, step, netlist, start=None, keep_state=False):
        wave = ring_wave(f=6e9, periods=stop * 6e9, points_per_period=100)
        wave["v(outp)"] = 0.105 + 0.35 * (wave["v(outp)"] - 0.35)
        wave["v(outn)"] = 0.185 + 0.6 * (wave["v(outn)"] - 0.35)
        wave["i(vs2d)"] = np.full(wave["time"].size, -1e-3)
        return wave, ".ic v(p1) = 0.1\n"
    monkeypatch.setattr(bc, "ring_waves", ring_waves)
    with pytest.raises(SimulationError, match="mid-rail"):
        bc.nominal_run(Corner(tmp_path), None, None, "6g", (2, 1, 83), 6e9, "")
