import numpy as np
import pytest

from ilcm.bench_loop import (CYCLES_STEP, FIRST_EDGE, PREAMBLE, T_REF, code_bits, code_for, code_sources, dac_codes,
                             cycle_record, fraction_code, fraction_for, frequency_over, next_setting, pulse_corrections,
                             ring_bias_devices, sample_instants, step_pull, trailing_within, pwl_from_edges,
                             reference_edges, step_time_constant, wrap, StepNotRecovered)
from ilcm.spice import SimulationError

VDD = 0.7
RING = 1 / 6.0e9


class FakeCorner:
    vdd = VDD
    uic = False

    def __init__(self, folder=None):
        self.dir = folder


# wrap

@pytest.mark.parametrize("delay, wrapped", [
    (0.3, 0.3), (-0.3, -0.3), (0.7, -0.3), (-0.7, 0.3), (1.3, 0.3), (-1.3, -0.3), (2.0, 0.0), (0.5, -0.5),
])
def test_wrap_folds_into_half_a_period_either_side(delay, wrapped):
    assert wrap(delay * RING, RING) == pytest.approx(wrapped * RING, abs=1e-18)


# reference edges

def test_reference_edges_are_the_preamble_then_regular_edges():
    edges = reference_edges(4, ())
    assert edges[: len(PREAMBLE)].tolist() == list(PREAMBLE)
    assert edges[len(PREAMBLE):] == pytest.approx(FIRST_EDGE + T_REF * np.arange(4), abs=1e-18)


def test_shifts_apply_from_their_own_cycle_on():
    edges = reference_edges(7, [(0, 13e-12), (3, 20e-12), (5, -20e-12)])[len(PREAMBLE):]
    offsets = [13, 13, 13, 33, 33, 13, 13]
    expected = FIRST_EDGE + T_REF * np.arange(7) + 1e-12 * np.array(offsets)
    assert edges == pytest.approx(expected, abs=1e-18)


def test_the_shift_order_does_not_matter():
    shifts = [(0, -40e-12), (2, 20e-12), (4, -20e-12)]
    assert reference_edges(6, shifts) == pytest.approx(reference_edges(6, shifts[::-1]), abs=1e-18)


def test_the_preamble_is_never_shifted():
    edges = reference_edges(3, [(0, 50e-12)])
    assert edges[: len(PREAMBLE)].tolist() == list(PREAMBLE)


def test_a_later_first_edge_takes_the_preamble_along():
    later = FIRST_EDGE + 20e-9
    edges = reference_edges(2, [(0, 50e-12)], later)
    assert edges[: len(PREAMBLE)] == pytest.approx(np.array(PREAMBLE) + 20e-9, abs=1e-18)
    assert edges[len(PREAMBLE)] - edges[len(PREAMBLE) - 1] == pytest.approx(FIRST_EDGE - PREAMBLE[-1] + 50e-12)


# reference PWL

def pwl_points(text):
    words = text.split()
    assert len(words) % 2 == 0
    times = np.array([float(w) for w in words[0::2]])
    values = [w for w in words[1::2]]
    return times, values


def test_pwl_times_rise_throughout():
    edges = reference_edges(20, [(0, -60e-12), (8, 20e-12), (14, -20e-12)])
    times, values = pwl_points(pwl_from_edges(edges))
    assert times[0] == 0.0
    assert np.all(np.diff(times) > 0)
    assert set(values) == {"0", "{vdd}"}


def test_pwl_rises_at_each_edge_and_falls_halfway_to_the_next():
    edges = reference_edges(3, [(1, 20e-12)])
    times, values = pwl_points(pwl_from_edges(edges))
    # after the start point, four corners a cycle: low, high, high, low
    corners = times[1:].reshape(-1, 4)
    assert values[1:] == ["0", "{vdd}", "{vdd}", "0"] * len(edges)
    assert corners[:, 0] == pytest.approx(edges, abs=1e-18)
    assert corners[:, 1] - corners[:, 0] == pytest.approx(np.full(len(edges), 20e-12), abs=1e-18)
    gaps = np.append(np.diff(edges), T_REF)
    assert corners[:, 2] == pytest.approx(edges + gaps / 2, abs=1e-18)
    assert corners[:, 3] - corners[:, 2] == pytest.approx(np.full(len(edges), 20e-12), abs=1e-18)


def test_pwl_mid_swing_sits_10_ps_after_each_edge():
    edges = reference_edges(5, [(2, 20e-12)])
    times, values = pwl_points(pwl_from_edges(edges))
    level = np.array([0.0 if v == "0" else VDD for v in values])
    t = np.linspace(0.0, times[-1], 200001)
    wave = np.interp(t, times, level)
    above = wave >= VDD / 2
    index = np.flatnonzero(~above[:-1] & above[1:])
    rises = t[index] + (VDD / 2 - wave[index]) * (t[index + 1] - t[index]) / (wave[index + 1] - wave[index])
    assert rises == pytest.approx(edges + 10e-12, abs=1e-15)


# step time constant

def step_track(tau, cycles, size=20e-12, lock=3e-12, before=5):
    k = np.arange(cycles)
    return np.concatenate([np.full(before, lock), lock + size * np.exp(-k / tau)])


@pytest.mark.parametrize("tau", [1.0, 2.0, 2.5, 4.0])
@pytest.mark.parametrize("size", [20e-12, -20e-12])
def test_step_time_constant_of_a_known_decay(tau, size):
    errors = step_track(tau, 40, size)
    assert step_time_constant(errors, 5, None) == pytest.approx(tau * T_REF, rel=0.03)


def test_step_time_constant_reads_only_its_own_window():
    # a +20 ps step with tau 2, then a -20 ps step with tau 4, as runs B and C
    first = step_track(2.0, 30, 20e-12, before=0)
    second = first[-1] - 20e-12 * np.exp(-np.arange(40) / 4.0)
    errors = np.concatenate([np.full(5, 3e-12), first, second])
    assert step_time_constant(errors, 5, 35) == pytest.approx(2.0 * T_REF, rel=0.03)
    assert step_time_constant(errors, 35, None) == pytest.approx(4.0 * T_REF, rel=0.03)


def test_step_time_constant_is_a_time_not_a_cycle_count():
    assert step_time_constant(step_track(2.0, 40), 5, None) == pytest.approx(8e-9, rel=0.03)


def test_step_time_constant_raises_without_a_step():
    with pytest.raises(SimulationError):
        step_time_constant(np.full(20, 3e-12), 5, None)


def test_step_that_slips_is_told_apart():
    # the error runs away after the step instead of decaying
    errors = np.concatenate([np.full(5, 3e-12), 3e-12 + 20e-12 * (1 + 0.2 * np.arange(12))])
    with pytest.raises(StepNotRecovered):
        step_time_constant(errors, 5, None)


def test_step_time_constant_raises_on_a_garbled_track():
    errors = step_track(2.0, 20)
    errors[-1] = np.nan
    with pytest.raises(SimulationError):
        step_time_constant(errors, 5, None)


def test_step_time_constant_refuses_an_error_that_runs_away():
    errors = np.concatenate([np.zeros(5), 20e-12 * np.exp(np.arange(CYCLES_STEP) / 4.0)])
    with pytest.raises(SimulationError):
        step_time_constant(errors, 5, None)


def test_step_time_constant_in_a_window_too_short_to_settle():
    errors = step_track(6.0, CYCLES_STEP)
    try:
        tau = step_time_constant(errors, 5, None)
    except SimulationError:
        return
    assert tau == pytest.approx(6.0 * T_REF, rel=0.1)


# DAC codes read back

def code_wave(codes, changes, stop=40e-9, inverted=True, edge=15e-12):
    """Bit lines nd0..nd6 carrying codes[k] from changes[k] on; the logic sends each bit inverted."""
    t = np.linspace(0.0, stop, 4001)
    wave = {"time": t}
    for i in range(7):
        times, values = [0.0], []
        for k, code in enumerate(codes):
            bit = (code >> i) & 1
            level = (1 - bit if inverted else bit) * VDD
            if k:
                times += [changes[k] - edge / 2, changes[k] + edge / 2]
                values.append(values[-1])
            values.append(level)
        times.append(stop)
        values.append(values[-1])
        wave[f"v(nd{i})"] = np.interp(t, times, values)
    return wave


def test_dac_codes_decode_the_inverted_bits():
    wave = code_wave([0b1011001, 0b0100110, 127, 0], [0.0, 10e-9, 20e-9, 30e-9])
    instants = [5e-9, 15e-9, 25e-9, 35e-9]
    assert dac_codes(wave, instants, FakeCorner()).tolist() == [0b1011001, 0b0100110, 127, 0]


def test_dac_codes_catch_a_swapped_polarity():
    wave = code_wave([0b1011001, 37], [0.0, 10e-9], inverted=False)
    assert dac_codes(wave, [5e-9, 15e-9], FakeCorner()).tolist() == [127 - 0b1011001, 127 - 37]


def test_dac_codes_follow_each_instant_either_side_of_a_change():
    wave = code_wave([64, 63], [0.0, 10e-9])
    assert dac_codes(wave, [9.9e-9, 10.1e-9], FakeCorner()).tolist() == [64, 63]


def test_dac_codes_raise_on_a_missing_bit():
    wave = code_wave([5], [0.0])
    del wave["v(nd3)"]
    with pytest.raises(KeyError):
        dac_codes(wave, [5e-9], FakeCorner())


# pulse corrections on a three-phase ring

def ring(jumps, stop, ramp=20e-12, step=0.5e-12):
    """Three sine phases 120 degrees apart; each jump (instant, advance) moves the ring earlier by advance
    over a ramp, so its crossings after the jump come that much sooner."""
    t = np.arange(0.0, stop, step)
    advance = np.zeros_like(t)
    for instant, size in jumps:
        advance += size * np.clip((t - instant) / ramp, 0.0, 1.0)
    phase = 2 * np.pi * (t + advance) / RING
    p1, p2, p3 = (0.35 + 0.3 * np.sin(phase - 2 * np.pi * k / 3) for k in range(3))
    return t, p1, p2, p3


def crossing(m):
    # p1 rises through p3 at a ring phase of 30 degrees
    return (m + 1 / 12) * RING


def samples_and_jumps(advances, error=4e-12, spacing=24):
    samples = np.array([crossing(10 + spacing * k) - error for k in range(len(advances))])
    jumps = [(s + RING / 4, a) for s, a in zip(samples, advances)]
    return samples, jumps


def test_pulse_corrections_read_each_jump_with_its_sign():
    advances = [3e-12, -2e-12, 0.0, 5e-12, -4.5e-12]
    samples, jumps = samples_and_jumps(advances)
    t, p1, _, p3 = ring(jumps, samples[-1] + 3 * RING)
    corrections = pulse_corrections(t, p1, p3, samples, RING)
    assert corrections == pytest.approx(advances, abs=0.02e-12)


def test_pulse_corrections_of_a_free_ring_are_zero_at_any_error():
    for error in (-30e-12, 0.0, 25e-12):
        samples, _ = samples_and_jumps([0.0] * 3, error=error)
        t, p1, _, p3 = ring([], samples[-1] + 3 * RING)
        assert pulse_corrections(t, p1, p3, samples, RING) == pytest.approx(np.zeros(3), abs=0.02e-12)


def test_pulse_corrections_need_history_before_the_first_sample():
    t, p1, _, p3 = ring([], 20 * RING)
    with pytest.raises(SimulationError):
        pulse_corrections(t, p1, p3, np.array([crossing(2)]), RING)


def test_pulse_corrections_need_a_crossing_after_the_last_sample():
    t, p1, _, p3 = ring([], 20 * RING)
    with pytest.raises(SimulationError):
        pulse_corrections(t, p1, p3, np.array([crossing(19)]), RING)


def test_pulse_corrections_refuse_a_garbled_phase():
    samples, jumps = samples_and_jumps([3e-12])
    t, p1, _, p3 = ring(jumps, samples[-1] + 3 * RING)
    p1[len(p1) // 3] = np.nan
    with pytest.raises(SimulationError):
        pulse_corrections(t, p1, p3, samples, RING)


# code bits and bench sources

def test_code_bits_spell_out_every_input():
    values = code_bits(3, 0b1010, 0b1100101, enable=1, strength=5, n=24)
    assert [values[f"b{i}"] for i in range(4)] == [0, 1, 0, 1]
    assert [values[f"r{i}"] for i in range(2)] == [1, 1]
    assert [values[f"d{i}"] for i in range(7)] == [1, 0, 1, 0, 0, 1, 1]
    assert [values[f"s{i}"] for i in range(3)] == [1, 0, 1]
    assert [values[f"p{i}"] for i in range(4)] == [0, 0, 0, 1]
    assert values["en"] == 1
    assert len(values) == 4 + 2 + 7 + 3 + 4 + 1


def test_code_sources_invert_each_bit_as_the_logic_does():
    text = code_sources(FakeCorner(), {"b0": 1, "d6": 0})
    assert "Vnb0 nb0_src 0 0.0\n" in text
    assert f"Vnd6 nd6_src 0 {VDD}\n" in text
    assert "Rnb0 nb0_src nb0 1k\n" in text


# preset search steps

def test_code_for_interpolates_between_the_two_codes():
    code, per_code = code_for(6.0e9, 5.8e9, 6.12e9)
    assert per_code == pytest.approx(5e6)
    assert code == pytest.approx(72.0)


def test_code_for_refuses_a_dac_that_slows_the_ring():
    code, _ = code_for(6.0e9, 6.12e9, 5.8e9)
    assert code is None


def test_a_slow_band_steps_to_a_faster_one():
    # about 12% slow: two bands up in speed, so two band codes down
    assert next_setting(2, 7, 5.2e9, 5.4e9, 180.0, {}) == (2, 5)


def test_a_fast_band_steps_to_a_slower_one():
    assert next_setting(2, 7, 6.4e9, 6.7e9, -40.0, {}) == (2, 9)


def test_a_near_miss_still_moves_one_band():
    assert next_setting(2, 7, 5.90e9, 5.95e9, 120.0, {}) == (2, 6)
    assert next_setting(2, 7, 6.05e9, 6.10e9, 5.0, {}) == (2, 8)


def test_past_band_0_the_search_takes_the_next_range_up():
    setting = next_setting(2, 0, 5.2e9, 5.4e9, 180.0, {})
    assert setting[0] == 3


def test_past_band_15_the_search_takes_the_next_range_down():
    setting = next_setting(1, 15, 6.4e9, 6.7e9, -40.0, {})
    assert setting[0] == 0


def test_no_range_left_ends_the_search():
    assert next_setting(3, 0, 5.2e9, 5.4e9, 180.0, {}) is None
    assert next_setting(0, 15, 6.4e9, 6.7e9, -40.0, {}) is None


def test_a_setting_already_tried_ends_the_search():
    assert next_setting(2, 7, 5.90e9, 5.95e9, 120.0, {(2, 6): (6.0, 6.1)}) is None


# the ring's bias devices for the operating point

RING_TEXT = """* cells
.subckt ring vdd vss p1 p2 p3 b0 b1 b2 b3 itune g0 g1 g2 vdc
Nbias itune itune vss vss nmos_lvt l=80n nfin=28 $ diode
Nmirror vbp vbn vss vss nmos_lvt l=80n nfin=14
Npbias vbp vbp vdd vdd pmos_lvt l=80n nfin=36
Rfn itune vbn {80k*rscale}
Cfn vbn vss {250f*cscale}
Nns1 xn1 vbn vss vss nmos_lvt l=40n nfin=288
Cfix1 p1 vss {12f*cscale}
.ends ring
.subckt other vdd vss itune
Nbias itune itune vss vss nmos_lvt l=80n nfin=2
.ends other
"""


class NetlistCorner:
    def __init__(self, path):
        self.netlist = str(path)


def test_ring_bias_devices_take_only_the_bias_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(RING_TEXT)
    lines = ring_bias_devices(NetlistCorner(path)).splitlines()
    assert [line.split()[0] for line in lines] == ["Nbias_bench", "Nmirror_bench", "Npbias_bench", "Rfn_bench",
                                                   "Cfn_bench"]
    assert lines[0].split()[1:5] == ["itune", "itune", "vss", "vss"]
    assert lines[1].split()[1:5] == ["ring_vbp", "ring_vbn", "vss", "vss"]
    assert "$" not in " ".join(lines)


def test_ring_bias_devices_refuse_a_ring_without_them(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ring vdd vss p1\nCfix1 p1 vss 1f\n.ends ring\n")
    with pytest.raises(SimulationError):
        ring_bias_devices(NetlistCorner(path))


# free-running frequency over a window, and the sample instants

def test_frequency_over_a_window_of_a_three_phase_ring():
    t, p1, _, p3 = ring([], 40 * RING)
    wave = {"time": t, "v(xcore.p1)": p1, "v(xcore.p3)": p3}
    assert frequency_over(wave, 5.3 * RING, 29.9 * RING) == pytest.approx(1 / RING, rel=1e-4)


def test_frequency_over_sees_a_ring_that_slips_in_the_window():
    # a ring pulled 5 ps later inside the window reads slower by 5 ps over the window
    t, p1, _, p3 = ring([(20 * RING, -5e-12)], 40 * RING)
    wave = {"time": t, "v(xcore.p1)": p1, "v(xcore.p3)": p3}
    window = 24 * RING
    expected = (window / RING - 5e-12 / RING) / window
    assert frequency_over(wave, 10 * RING, 10 * RING + window) == pytest.approx(expected, rel=2e-4)


def test_frequency_over_refuses_a_window_outside_the_crossings():
    t, p1, _, p3 = ring([], 10 * RING)
    wave = {"time": t, "v(xcore.p1)": p1, "v(xcore.p3)": p3}
    with pytest.raises(SimulationError):
        frequency_over(wave, 0.0, 9.5 * RING)


def test_sample_instants_follow_the_falling_clock_edge():
    t = np.arange(0.0, 1e-9, 0.5e-12)
    falls = [200e-12, 600e-12]
    sampb = np.full_like(t, VDD)
    for fall in falls:
        sampb = np.minimum(sampb, np.clip(VDD * (np.abs(t - fall - 60e-12) - 60e-12) / 10e-12 + VDD / 2, 0, VDD))
    wave = {"time": t, "v(xcore.sampb)": sampb}
    assert sample_instants(wave, FakeCorner(), 16e-12) == pytest.approx([216e-12, 616e-12], abs=0.05e-12)


# per-cycle record: the error against the null

def pulse_train(t, centres, width=25e-12, edge=8e-12):
    """A gate line with one pulse of width (at mid-swing) centred on each centre."""
    v = np.zeros_like(t)
    for centre in centres:
        rise, fall = centre - width / 2, centre + width / 2
        v = np.maximum(v, np.clip(np.minimum(t - rise, fall - t) / edge + 0.5, 0.0, 1.0) * VDD)
    return v


def cycle_wave(errors, null, spacing=24, delay=60e-12):
    """A free ring with each pulse placed so that its crossing minus the pulse centre minus null is errors[k]."""
    centres = np.array([crossing(10 + spacing * k) - e - null for k, e in enumerate(errors)])
    edges = centres - delay
    t, p1, _, p3 = ring([], centres[-1] + 3 * RING)
    wave = {"time": t, "v(xcore.p1)": p1, "v(xcore.p3)": p3, "v(xcore.g2)": pulse_train(t, centres),
            "v(xcore.sampb)": VDD - pulse_train(t, centres - 10e-12, width=100e-12)}
    wave.update({f"v(nd{i})": np.full_like(t, (1 - ((37 >> i) & 1)) * VDD) for i in range(7)})
    return wave, edges


@pytest.mark.parametrize("null", [0.0, 0.7e-12, -1.3e-12])
def test_cycle_record_reads_the_error_against_the_null(null):
    errors = np.array([12e-12, -3e-12, 0.5e-12, -20e-12])
    wave, edges = cycle_wave(errors, null)
    _, samples, measured, codes = cycle_record(FakeCorner(), wave, edges, {"null": null}, 16e-12)
    assert measured == pytest.approx(errors, abs=0.05e-12)
    assert codes.tolist() == [37] * 4
    # sampb falls 60 ps before each pulse centre, at the edge, and the sample is an aperture later
    assert samples == pytest.approx(edges + 16e-12, abs=0.1e-12)


def test_cycle_record_refuses_a_missing_pulse():
    wave, edges = cycle_wave(np.array([1e-12, 2e-12, 3e-12]), 0.0)
    wave["v(xcore.g2)"][wave["time"] > edges[1]] = 0.0
    with pytest.raises(SimulationError):
        cycle_record(FakeCorner(), wave, edges, {"null": 0.0}, 16e-12)


# reset release against the preamble

@pytest.mark.parametrize("uic", [False, True])
def test_reset_lets_go_just_before_the_preamble(uic, tmp_path):
    from types import SimpleNamespace

    from ilcm.bench_loop import first_edge, logic

    corner = SimpleNamespace(vdd=VDD, uic=uic, dir=tmp_path)
    text = logic(corner, tmp_path / "cosim" / "x.vvp", 2, 7, 64)
    line = next(line for line in text.splitlines() if line.startswith("Vrst"))
    points = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()]
    release = points[-2]
    preamble = reference_edges(1, (), first_edge(corner))[0]
    assert 0 < preamble - release < 0.2e-9


# saved settle state

def test_saved_state_keeps_the_core_and_its_outputs(tmp_path):
    from ilcm.bench_loop import read_state

    path = tmp_path / "settle.ic"
    path.write_text("* Intermediate Transient Solution\n"
                    ".ic v(vdd) = 0.7\n.ic v(nd0_src) = 0\n.ic v(outp) = 0.01\n"
                    ".ic v(xcore.xring.vbn) = 0.405\n.ic v(xcore.p1) = 0.3\n")
    assert read_state(path) == {"outp": 0.01, "xcore.xring.vbn": 0.405, "xcore.p1": 0.3}


@pytest.mark.parametrize("text", ["", ".ic v(xcore.itune) = 0.4\n", ".ic v(xcore.xring.vbn) = nan\n"])
def test_saved_state_without_the_ring_or_with_junk_fails(tmp_path, text):
    from ilcm.bench_loop import read_state

    path = tmp_path / "settle.ic"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_state(path)


def test_missing_saved_state_fails(tmp_path):
    from ilcm.bench_loop import read_state

    with pytest.raises(SimulationError):
        read_state(tmp_path / "none.ic")


# preset fraction

def test_fraction_for_interpolates_between_adjacent_codes():
    assert fraction_for(6.0e9, 5.99e9, 6.03e9) == pytest.approx(0.25)
    # target above the upper code reads past one LSB, so the search moves on
    assert fraction_for(6.0e9, 5.95e9, 5.97e9) == pytest.approx(2.5)
    assert fraction_for(6.0e9, 6.02e9, 6.04e9) == pytest.approx(-1.0)


@pytest.mark.parametrize("low, high", [(6.03e9, 5.99e9), (6.0e9, 6.0e9), (float("nan"), 6.0e9)])
def test_fraction_for_refuses_codes_that_do_not_speed_the_ring_up(low, high):
    with pytest.raises(SimulationError):
        fraction_for(6.0e9, low, high)


@pytest.mark.parametrize("fraction, code", [(0.0, 0), (0.25, 64), (0.5, 128), (0.999, 255), (1.2, 255), (-0.1, 0)])
def test_fraction_code_in_256ths_held_inside_one_code(fraction, code):
    assert fraction_code(fraction) == code


def test_the_logic_straps_the_fraction_and_writes_no_gain(tmp_path):
    from types import SimpleNamespace

    from ilcm.bench_loop import logic

    text = logic(SimpleNamespace(vdd=VDD, uic=False, dir=tmp_path), tmp_path / "cosim" / "x.vvp", 2, 7, 64,
                 fraction=77)
    assert '"+strap_fraction=77"' in text and '"+strap_dac=64"' in text
    assert "+gain=" not in text


# split run: lock held on the model and the first pull of a step

def test_trailing_within_counts_back_from_the_end():
    errors = np.array([30, 20, 12, 9, -4, 2, 11, 3, -2, 1]) * 1e-12
    assert trailing_within(errors, 10e-12) == 3
    assert trailing_within(errors[:6], 10e-12) == 3
    assert trailing_within(errors[3:6], 10e-12) == 3
    assert trailing_within(np.array([12e-12, -15e-12]), 10e-12) == 0


@pytest.mark.parametrize("errors", [np.array([]), np.array([1e-12, np.nan])])
def test_trailing_within_refuses_an_empty_or_garbled_record(errors):
    with pytest.raises(SimulationError):
        trailing_within(errors, 10e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_pull_reads_the_share_taken_out_by_the_first_pulse(sign):
    # 20 ps step on a 1 ps baseline, the first pulse takes out 35% of it
    errors = 1e-12 + sign * 1e-12 * np.array([0, 0, 0, 20, 13, 8.45, 5.5])
    errors[:3] = 1e-12
    assert step_pull(errors, 3) == pytest.approx(0.35, rel=1e-9)


def test_step_pull_is_negative_for_a_pulse_that_pushes_the_wrong_way():
    errors = np.array([0, 0, 0, -20, -27, -30]) * 1e-12
    assert step_pull(errors, 3) == pytest.approx(-0.35, rel=1e-9)


def test_step_pull_refuses_a_record_without_a_step_or_too_short():
    with pytest.raises(SimulationError):
        step_pull(np.zeros(8), 3)
    with pytest.raises(SimulationError):
        step_pull(np.array([0, 0, 0, 20e-12]), 3)


def test_model_runs_write_the_local_fit_and_run_a_and_both_steps(tmp_path):
    from types import SimpleNamespace

    from ilcm import model_fit
    from ilcm.bench_loop import CYCLES_A, model_runs

    currents = np.tile(np.linspace(20.0, 180.0, model_fit.CODES), (model_fit.RANGES, 1))
    rows = [(7, current, 4.0e9 + 20e6 * current) for current in (20.0, 60.0, 100.0, 140.0, 180.0)]
    phases = np.linspace(-0.5, 0.5, 9)
    local = {"setting": (2, 7, 64), "rows": rows, "currents": currents, "settle": 10e-9, "skew": 3e-12,
             "ptc": {7: model_fit.ptc_table(phases * RING, 0.3 * RING * np.sin(2 * np.pi * phases) / 6, RING)}}
    corner = SimpleNamespace(dir=tmp_path, name="tt", process="tt", vdd=VDD, temp=27)
    measured = [(64, 6.0e9), (65, 6.0e9 + 20e6 * (currents[2, 65] - currents[2, 64]))]
    settling, taus, pulls = model_runs(corner, local, (2, 7, 64), 0, measured)
    assert settling.size == CYCLES_A + 1
    # the transfer's slope is 0.31 at the null and its chord about 0.28 at 20 ps
    assert len(pulls) == 2 and all(0.15 < pull < 0.45 for pull in pulls)
    assert settling[0] == pytest.approx(30e-12, abs=0.5e-12)
    assert taus is None or len(taus) == 2
    fitted = model_fit.read_parameters(tmp_path / "model" / "model_parameters.txt")
    assert fitted["scalars"]["sample_skew_s"] == pytest.approx(3e-12)


# the logic's vvp file from the run folder

def test_the_vvp_is_reached_from_the_run_folder_by_a_relative_path(tmp_path):
    from ilcm.bench_loop import vvp_argument

    run = tmp_path / "Project With Caps" / "build" / "loop_tt"
    vvp = run / "cosim" / "ilcm_cosim.vvp"
    vvp.parent.mkdir(parents=True)
    vvp.write_text("")
    assert vvp_argument(vvp, run) == "cosim/ilcm_cosim.vvp"
    step = run / "step_pos"
    step.mkdir()
    argument = vvp_argument(vvp, step)
    assert argument == "../cosim/ilcm_cosim.vvp"
    assert (step / argument).resolve() == vvp.resolve()


def test_a_vvp_path_with_capitals_below_the_run_folder_fails(tmp_path):
    from ilcm.bench_loop import vvp_argument

    with pytest.raises(SimulationError):
        vvp_argument(tmp_path / "Cosim" / "ilcm_cosim.vvp", tmp_path)


def test_the_logic_names_the_vvp_relative_to_its_corner_folder(tmp_path):
    from ilcm.bench_loop import logic

    run = tmp_path / "Caps" / "loop_tt"
    text = logic(FakeCorner(run / "step_neg"), run / "cosim" / "ilcm_cosim.vvp", 2, 7, 64)
    model = next(line for line in text.splitlines() if line.startswith(".model ilcm"))
    assert 'sim_args=["../cosim/ilcm_cosim.vvp" ' in model
    assert str(tmp_path) not in text


# sampler A's zero on the core

def latch_wave(edge, bit, peak=VDD, stop=2e-9):
    t = np.arange(0.0, stop, 0.5e-12)
    regenerated = np.clip((t - edge - 100e-12) / 20e-12, 0.0, 1.0) * peak
    quiet = np.zeros_like(t)
    plus, minus = (regenerated, quiet) if bit else (quiet, regenerated)
    bb = np.where(t > edge + 150e-12, VDD * bit, VDD * (1 - bit))
    return {"time": t, "v(bb)": bb, "v(xcore.xsampa.op)": plus, "v(xcore.xsampa.on)": minus}


@pytest.mark.parametrize("bit", [0, 1])
def test_zero_decision_reads_bb_once_the_latch_has_set(bit):
    from ilcm.bench_loop import zero_decision

    assert zero_decision(latch_wave(1.0e-9, bit), 1.0e-9, VDD) == bit


def test_zero_decision_refuses_a_latch_that_never_set():
    from ilcm.bench_loop import zero_decision

    with pytest.raises(SimulationError):
        zero_decision(latch_wave(1.0e-9, 1, peak=0.3), 1.0e-9, VDD)


def test_zero_decision_refuses_a_latch_that_set_before_the_edge_only():
    from ilcm.bench_loop import zero_decision

    wave = latch_wave(1.0e-9, 1)
    with pytest.raises(SimulationError):
        zero_decision(wave, 2.5e-9, VDD)


@pytest.mark.parametrize("missing", ["v(bb)", "v(xcore.xsampa.on)"])
def test_zero_decision_refuses_a_run_without_bb_or_the_latch(missing):
    from ilcm.bench_loop import zero_decision

    wave = latch_wave(1.0e-9, 1)
    del wave[missing]
    with pytest.raises(SimulationError):
        zero_decision(wave, 1.0e-9, VDD)


def fake_core(monkeypatch, zero, delay=60e-12, late_is=1):
    """source_session stood in by a core whose sampler A reads late (bb = late_is) for e above zero. The free
    crossings sit every ring period; e is the crossing minus the pulse centre, placed delay after the edge."""
    from ilcm import bench_loop

    free = np.arange(1, 40) * RING
    anchor = free[12]
    calls = []

    def session(corner, tag, codes, runs, stop, period, after=(), probes=""):
        (name, values, edge), = runs
        calls.append((codes, values["en"], probes, stop))
        centre = edge + delay
        wave = latch_wave(edge, late_is if anchor - centre > zero else 1 - late_is, stop=stop)
        t = wave["time"]
        wave["v(xcore.g2)"] = pulse_train(t, [centre])
        return {name: wave}

    monkeypatch.setattr(bench_loop, "source_session", session)
    null = {"null": 0.8e-12, "free": free, "anchor": anchor, "delay": delay, "period": RING}
    return null, calls


@pytest.mark.parametrize("zero", [3.71e-12, -2.45e-12])
def test_core_zero_finds_a_known_zero_from_the_null_runs_timing(monkeypatch, zero):
    from ilcm.bench_loop import core_zero

    null, calls = fake_core(monkeypatch, zero)
    found, runs = core_zero(FakeCorner(), (2, 7, 64), null)
    assert found == pytest.approx(zero, abs=0.1e-12)
    assert runs == len(calls) and 3 <= runs <= 14
    # every run injects at the preset codes and probes bb and the latch
    assert {call[:3] for call in calls} == {((2, 7, 64), 1, "v(bb) v(xcore.xsampa.op) v(xcore.xsampa.on)")}


def test_core_zero_refuses_a_sampler_that_reads_the_wrong_way(monkeypatch):
    from ilcm.bench_loop import core_zero

    null, _ = fake_core(monkeypatch, 3.71e-12, late_is=0)
    with pytest.raises(SimulationError):
        core_zero(FakeCorner(), (2, 7, 64), null)


# the pull at the zero and the fraction that holds the ring there

TRANSFER_ERRORS = np.array([-4e-12, 0.0, 4e-12, 8e-12, 12e-12])
TRANSFER_MOVES = np.array([-1.2e-12, -0.2e-12, 0.8e-12, 1.6e-12, 2.0e-12])


def test_pull_at_interpolates_the_transfer_in_any_order():
    from ilcm.bench_loop import pull_at

    assert pull_at(TRANSFER_ERRORS, TRANSFER_MOVES, 2e-12) == pytest.approx(0.3e-12)
    order = [3, 0, 4, 2, 1]
    assert pull_at(TRANSFER_ERRORS[order], TRANSFER_MOVES[order], 10e-12) == pytest.approx(1.8e-12)
    assert pull_at(TRANSFER_ERRORS, TRANSFER_MOVES, -2e-12) == pytest.approx(-0.7e-12)


@pytest.mark.parametrize("error", [-5e-12, 13e-12, float("nan")])
def test_pull_at_refuses_an_error_outside_the_transfer(error):
    from ilcm.bench_loop import pull_at

    with pytest.raises(SimulationError):
        pull_at(TRANSFER_ERRORS, TRANSFER_MOVES, error)


@pytest.mark.parametrize("errors, moves", [
    (TRANSFER_ERRORS, TRANSFER_MOVES[:4]),
    (TRANSFER_ERRORS[:1], TRANSFER_MOVES[:1]),
    (np.array([0.0, 4e-12, 4e-12]), np.array([0.0, 1e-12, 2e-12])),
    (TRANSFER_ERRORS, np.array([-1e-12, np.nan, 1e-12, 2e-12, 3e-12])),
])
def test_pull_at_refuses_a_garbled_transfer(errors, moves):
    from ilcm.bench_loop import pull_at

    with pytest.raises(SimulationError):
        pull_at(errors, moves, 2e-12)


@pytest.mark.parametrize("pull", [1.1e-12, -0.6e-12, 0.0])
def test_held_frequency_drifts_by_minus_the_pull(pull):
    from ilcm.bench_loop import F_TARGET, held_frequency

    free = held_frequency(pull)
    drift = T_REF * (free - F_TARGET) / free
    assert drift == pytest.approx(-pull, abs=1e-18)
    # a pulse that pulls a late ring earlier is balanced by a ring that runs slow
    assert np.sign(F_TARGET - free) == np.sign(pull)


def test_held_frequency_of_a_known_pull():
    from ilcm.bench_loop import F_TARGET, held_frequency

    assert held_frequency(1e-12) == pytest.approx(F_TARGET / 1.00025, rel=1e-12)
    assert F_TARGET - held_frequency(1e-12) == pytest.approx(1.4996e6, rel=1e-3)


@pytest.mark.parametrize("pull", [float("nan"), 3e-9])
def test_held_frequency_refuses_a_pull_that_is_not_one(pull):
    from ilcm.bench_loop import held_frequency

    with pytest.raises(SimulationError):
        held_frequency(pull)


def linear_ring(monkeypatch, lsb=5.4e6, at_64=6.0e9):
    from ilcm import bench_loop

    asked = []

    def free(corner, points):
        asked.extend(points)
        return [at_64 + lsb * (code - 64) for _, _, code in points]

    monkeypatch.setattr(bench_loop, "free_frequencies", free)
    return asked


def test_held_preset_straps_the_fraction_inside_the_preset_code(monkeypatch):
    from ilcm.bench_loop import held_preset

    asked = linear_ring(monkeypatch)
    measured = [(64, 6.0e9), (65, 6.0054e9)]
    codes, strap, offset = held_preset(None, (2, 7, 64), measured, 6.0e9 + 0.25 * 5.4e6)
    assert codes == (2, 7, 64) and strap == 64 and offset == pytest.approx(0.0, abs=1e-9)
    assert asked == []


def test_held_preset_moves_down_a_code_for_a_slower_target(monkeypatch):
    from ilcm.bench_loop import held_preset

    asked = linear_ring(monkeypatch)
    measured = [(64, 6.0e9), (65, 6.0054e9)]
    codes, strap, offset = held_preset(None, (2, 7, 64), measured, 6.0e9 - 0.3 * 5.4e6)
    assert codes == (2, 7, 63) and strap == round(0.7 * 256)
    assert abs(offset) < 0.5 / 256
    assert asked == [(2, 7, 63)]


def test_held_preset_fails_where_no_code_reaches_the_target(monkeypatch):
    from ilcm.bench_loop import held_preset

    linear_ring(monkeypatch)
    with pytest.raises(SimulationError):
        held_preset(None, (2, 7, 64), [(64, 6.0e9), (65, 6.0054e9)], 6.5e9)


# phase error from the zero and its mismatch seeds, and run L's mean against the zero

def test_phase_error_adds_the_zero_and_the_worst_offset():
    from ilcm.bench_loop import phase_error

    worst, phase = phase_error(3.71e-12, [0.2e-12, -0.6e-12, 0.4e-12], range(3))
    assert worst == pytest.approx(-0.6e-12)
    assert phase == pytest.approx(4.31e-12)


@pytest.mark.parametrize("offsets, worst", [([0.9e-12, -0.3e-12], 0.9e-12), ([-0.3e-12, 0.9e-12], 0.9e-12),
                                            ([-0.9e-12, 0.3e-12], -0.9e-12), ([0.3e-12, -0.9e-12], -0.9e-12)])
def test_phase_error_picks_the_worst_offset_in_either_order(offsets, worst):
    from ilcm.bench_loop import phase_error

    found, phase = phase_error(-2.45e-12, offsets, range(2))
    assert found == pytest.approx(worst)
    assert phase == pytest.approx(2.45e-12 + 0.9e-12)


@pytest.mark.parametrize("zero, offsets, seeds", [
    (3e-12, [], range(30)),
    (3e-12, [0.1e-12] * 29, range(30)),
    (3e-12, [0.1e-12, float("nan")], range(2)),
    (float("nan"), [0.1e-12, 0.2e-12], range(2)),
])
def test_phase_error_refuses_missing_or_garbled_offsets(zero, offsets, seeds):
    from ilcm.bench_loop import phase_error

    with pytest.raises(SimulationError):
        phase_error(zero, offsets, seeds)


def test_held_from_zero_reads_the_mean_against_the_null_less_the_zero():
    from ilcm.bench_loop import CYCLES_HELD, held_from_zero

    errors = np.linspace(3.0e-12, 4.0e-12, CYCLES_HELD)
    mean, from_zero = held_from_zero(errors, 3.71e-12)
    assert mean == pytest.approx(3.5e-12)
    assert from_zero == pytest.approx(-0.21e-12)


@pytest.mark.parametrize("errors, zero", [(np.zeros(9), 0.0), (np.full(10, np.nan), 0.0), (np.zeros(10), np.nan)])
def test_held_from_zero_refuses_a_short_or_garbled_record(errors, zero):
    from ilcm.bench_loop import held_from_zero

    with pytest.raises(SimulationError):
        held_from_zero(errors, zero)


def test_zero_mismatch_asks_for_thirty_seeds_on_the_ring_decks_include(tmp_path, monkeypatch):
    import sys
    import types

    from ilcm import bench_loop

    seen = {}

    def zero_offsets(corner, include, setting, seeds, workers=2):
        seen.update(folder=corner.dir, include=include, setting=setting, seeds=list(seeds), workers=workers)
        return 3.7e-12, [0.1e-12] * len(seeds)

    fake = types.ModuleType("ilcm.zero_offset")
    fake.zero_offsets = zero_offsets
    monkeypatch.setitem(sys.modules, "ilcm.zero_offset", fake)
    monkeypatch.setattr(bench_loop, "kit_cell_text", lambda cells: f"* {' '.join(cells)}\n")
    nominal, offsets = bench_loop.zero_mismatch(FakeCorner(tmp_path), (2, 7, 64))
    assert seen["folder"] == tmp_path / "zero_offset"
    assert seen["include"] == f".include {tmp_path / 'zero_offset' / 'kit_cells.sp'}\n.option gminsteps=0"
    assert (tmp_path / "zero_offset" / "kit_cells.sp").read_text() == "* INVx1_ASAP7_75t_L\n"
    assert seen["setting"] == (2, 7, 64) and seen["seeds"] == list(range(30))
    assert 1 <= seen["workers"] <= 2
    assert len(offsets) == 30
