import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from ilcm.bench_ring import (BANDS, CODES, RANGES, TUNING_CODES, bits, code_levels, free_frequency, load_includes,
                             DAC_SOURCES, code_currents, dac_copies, nearest_setting, sensed_idac, source_on, pick_range, ptc_null, pulse_error, ptc_peaks, ptc_slopes, pulse_centre,
                             setting_for, tuning_figures, worst_step, decision_bit, zero_bracket,
                             zero_search, SETTLE_EDGE, SETTLE_HORIZON,
                             SETTLE_STEPS, SETTLE_TOLERANCE, code_pwl, initial_solution, print_settling,
                             settle_codes, settle_figures, settle_segments, settle_verdict, upstream_levels,
                             ring_bias_load, middle_bands, setting_band, write_table, tuning_session)
from ilcm.spice import SimulationError

VDD = 0.7
CODE = np.arange(CODES)
TUNED = np.array(TUNING_CODES)

# equal-ratio bands: band 0 fastest, 6% a band, the DAC spanning 1.5 band steps
F0 = 8.0e9
RATIO = 1.06
SPAN = 1.5


def dac(glitch_at=None, glitch=0.0, unit=0.5e-6, offset=20e-6):
    """itune of a linear DAC, every code from glitch_at on moved by glitch units."""
    current = offset + unit * CODE
    if glitch_at is not None:
        current = current + glitch * unit * (CODE >= glitch_at)
    return current


def linear_grid(bottom, top, current):
    """Tuning grid whose frequency is linear in itune, from bottom at code 0 to top at code 127."""
    bottom, top = np.asarray(bottom, dtype=float), np.asarray(top, dtype=float)
    share = (current[TUNED] - current[0]) / (current[-1] - current[0])
    return bottom[:, None] + (top - bottom)[:, None] * share[None, :]


def ladder(spans=None):
    bottom = F0 * RATIO ** -np.arange(BANDS)
    spans = np.full(BANDS, SPAN) if spans is None else np.asarray(spans)
    return bottom, bottom * RATIO ** spans


def figures(bottom, top, current=None):
    current = dac() if current is None else current
    return tuning_figures(linear_grid(bottom, top, current), current)


# equal-ratio bands

def test_equal_ratio_bands_give_their_own_figures():
    result = figures(*ladder())
    assert result["fmin_ghz"] == pytest.approx(8.0 * RATIO ** -15, rel=1e-12)
    assert result["fmax_ghz"] == pytest.approx(8.0 * RATIO ** SPAN, rel=1e-12)
    assert result["dac_span_bands"] == pytest.approx(SPAN, rel=1e-9)
    assert result["step_pct"][: BANDS - 1] == pytest.approx(np.full(BANDS - 1, 6.0), rel=1e-9)
    # (q^S - q) / (q^S - 1) with q = 1.06, S = 1.5
    assert result["overlap_min_pct"] == pytest.approx(34.309, abs=1e-3)
    lsb = 100 * (RATIO ** SPAN - 1) / (CODES - 1) / RATIO ** (SPAN / 2)
    assert result["lsb_pct"] == pytest.approx(np.full(BANDS, lsb), rel=1e-9)
    assert result["dac_dnl_min_lsb"] == pytest.approx(1.0, abs=1e-6)


def test_the_curve_passes_through_the_tuned_codes():
    bottom, top = ladder()
    current = dac()
    grid = linear_grid(bottom, top, current)
    curve = tuning_figures(grid, current)["curve"]
    assert curve.shape == (BANDS, CODES)
    assert curve[:, TUNED] == pytest.approx(grid, rel=1e-9)
    assert np.all(np.diff(curve, axis=1) > 0)


def test_range_comes_from_the_slowest_bottom_and_the_fastest_top():
    bottom, top = ladder()
    result = figures(bottom, top)
    assert result["fmin_ghz"] == pytest.approx(bottom[-1] / 1e9)
    assert result["fmax_ghz"] == pytest.approx(top[0] / 1e9)
    assert result["fmin_ghz"] < result["fmax_ghz"]


# overlap by hand

def straight_ladder(tops):
    """Bottoms 200 MHz apart from 8 GHz down, each band 300 MHz wide unless tops says otherwise."""
    bottom = 8.0e9 - 0.2e9 * np.arange(BANDS)
    top = bottom + 0.3e9
    for band, width in tops.items():
        top[band] = bottom[band] + width
    return bottom, top


def test_overlap_of_equal_bands():
    # 100 MHz shared out of 300 MHz
    assert figures(*straight_ladder({}))["overlap_min_pct"] == pytest.approx(100 / 3, rel=1e-9)


@pytest.mark.parametrize("narrow, mild", [(3, 11), (11, 3), (1, 14), (14, 1)])
def test_overlap_picks_the_smallest_pair(narrow, mild):
    # a 250 MHz band shares 50 MHz with the band above it (20%); a 270 MHz one shares 70 MHz (25.9%)
    result = figures(*straight_ladder({narrow: 0.25e9, mild: 0.27e9}))
    assert result["overlap_min_pct"] == pytest.approx(20.0, rel=1e-9)


def test_overlap_is_divided_by_the_narrower_band():
    # band 0 is 400 MHz wide and band 1 is 300 MHz: 100 MHz shared is 33.3% of the narrower
    result = figures(*straight_ladder({0: 0.4e9}))
    assert result["overlap_min_pct"] == pytest.approx(100 / 3, rel=1e-9)


def test_bands_that_do_not_meet_give_a_negative_overlap():
    # band 5 only 150 MHz wide: a 50 MHz gap to band 4 is -33.3% of band 5
    result = figures(*straight_ladder({5: 0.15e9}))
    assert result["overlap_min_pct"] == pytest.approx(-100 / 3, rel=1e-9)


# DAC span

@pytest.mark.parametrize("band", [0, 6, BANDS - 1])
def test_dac_span_picks_the_narrowest_band(band):
    spans = np.full(BANDS, SPAN)
    spans[band] = 1.3
    spans[(band + 9) % BANDS] = 1.4
    assert figures(*ladder(spans))["dac_span_bands"] == pytest.approx(1.3, rel=1e-9)


def test_dac_span_is_counted_in_the_step_below_the_band():
    # band 4 sits 12% above band 5 and spans 9%: three quarters of a step there
    bottom, top = ladder()
    bottom[5:] /= 1.12 / RATIO
    top[5:] /= 1.12 / RATIO
    top[4] = bottom[4] * 1.09
    result = figures(bottom, top)
    assert result["dac_span_bands"] == pytest.approx(math.log(1.09) / math.log(1.12), rel=1e-9)
    assert result["step_pct"][4] == pytest.approx(12.0, rel=1e-9)


# DAC steps

def test_a_non_monotonic_code_step_is_seen_in_lsb():
    # codes 64 up lose 1.5 units: the 63 to 64 step is -0.5 units of a 125.5/127 unit LSB
    result = figures(*ladder(), current=dac(64, -1.5))
    assert result["dac_dnl_min_lsb"] == pytest.approx(-0.5 * 127 / 125.5, rel=1e-6)


@pytest.mark.parametrize("first, second", [(20, 100), (100, 20)])
def test_the_most_negative_step_is_picked_in_either_order(first, second):
    current = dac(first, -1.5) + dac(second, -1.2) - dac()
    # -0.5 and -0.2 units of a (127 - 2.7)/127 unit LSB
    assert figures(*ladder(), current=current)["dac_dnl_min_lsb"] == pytest.approx(-0.5 * 127 / 124.3, rel=1e-6)


def test_a_large_step_is_not_a_negative_one():
    result = figures(*ladder(), current=dac(64, +1.5))
    assert result["dac_dnl_min_lsb"] == pytest.approx(127 / 128.5, rel=1e-6)


def test_a_band_tuned_backwards_fails_the_span():
    # Steps are read in the band's own signed LSB, so a band that slows with itune keeps positive steps
    # and shows up as a negative span instead.
    bottom, top = ladder()
    current = dac()
    grid = linear_grid(bottom, top, current)
    grid[7] = grid[7, ::-1]
    result = tuning_figures(grid, current)
    # band 6 now sits half a step below band 7's bottom: 1.5 / -0.5
    assert result["dac_span_bands"] == pytest.approx(-3.0, rel=1e-9)


# bad grids

def test_a_grid_short_of_a_band_raises():
    bottom, top = ladder()
    current = dac()
    with pytest.raises(IndexError):
        tuning_figures(linear_grid(bottom, top, current)[:-1], current)


def test_a_dac_sweep_short_of_codes_raises():
    bottom, top = ladder()
    current = dac()
    with pytest.raises(IndexError):
        tuning_figures(linear_grid(bottom, top, current), current[:100])


def test_a_band_that_did_not_oscillate_raises():
    bottom, top = ladder()
    current = dac()
    grid = linear_grid(bottom, top, current)
    grid[3, 0] = np.nan
    with pytest.raises(SimulationError):
        tuning_figures(grid, current)


# band and code for a target

def test_setting_for_picks_the_code_nearest_the_middle():
    curve = np.tile(np.linspace(5.0e9, 6.0e9, CODES), (BANDS, 1))
    curve[4] = np.linspace(5.8e9, 6.4e9, CODES)
    curve[9] = np.linspace(5.5e9, 6.1e9, CODES)
    # 6.0 GHz sits at code 42 of band 4, 106 of band 9 and 127 of the others
    assert setting_for(curve, 6.0e9) == (4, 42)


@pytest.mark.parametrize("near, far", [(2, 12), (12, 2)])
def test_setting_for_prefers_the_band_nearer_the_middle_in_either_order(near, far):
    curve = np.tile(np.linspace(3.0e9, 4.0e9, CODES), (BANDS, 1))
    curve[near] = 6.0e9 + (CODE - 70) * 5e6
    curve[far] = 6.0e9 + (CODE - 30) * 5e6
    assert setting_for(curve, 6.0e9) == (near, 70)


def test_setting_for_raises_when_no_band_reaches():
    curve = np.tile(np.linspace(6.5e9, 7.5e9, CODES), (BANDS, 1))
    with pytest.raises(SimulationError):
        setting_for(curve, 6.0e9)


# code levels

class FakeCorner:
    vdd = VDD


def test_bits_are_least_significant_first():
    assert bits(0b1011001, 7) == [1, 0, 0, 1, 1, 0, 1]
    assert bits(5, 4) == [1, 0, 1, 0]


def test_an_asserted_bit_drives_its_inverter_low():
    levels = {}
    for line in code_levels(FakeCorner(), band=0b0101, dac=0b1000001, strength=0b110, enable=1):
        words = line.split()
        assert words[0] == "alter" and words[2].startswith("dc=")
        levels[words[1]] = float(words[2][3:])
    assert [levels[f"vlevel_b{i}"] for i in range(4)] == [0.0, VDD, 0.0, VDD]
    assert [levels[f"vlevel_d{i}"] for i in range(7)] == [0.0] + [VDD] * 5 + [0.0]
    assert [levels[f"vlevel_s{i}"] for i in range(3)] == [VDD, 0.0, 0.0]
    assert levels["vlevel_en"] == 0.0


@pytest.mark.parametrize("range_code, expected", [(0, [VDD, VDD]), (1, [0.0, VDD]), (2, [VDD, 0.0]), (3, [0.0, 0.0])])
def test_range_bits_are_asserted_like_the_others(range_code, expected):
    levels = {line.split()[1]: float(line.split()[2][3:])
              for line in code_levels(FakeCorner(), band=0, dac=0, range_code=range_code)}
    assert [levels["vlevel_r0"], levels["vlevel_r1"]] == expected


# injection pulse

def gate_wave(pulses, stop=1e-9, edge=10e-12):
    t = np.linspace(0.0, stop, 1001)
    times, values = [0.0], [0.0]
    for start, width in pulses:
        times += [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
        values += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    values.append(0.0)
    return {"time": t, "v(g_all)": np.interp(t, times, values)}


def test_pulse_centre_and_width():
    centre, width = pulse_centre(gate_wave([(300e-12, 40e-12)]), VDD)
    assert centre == pytest.approx(320e-12, abs=1e-15)
    assert width == pytest.approx(40e-12, abs=1e-15)


@pytest.mark.parametrize("pulses", [[], [(200e-12, 40e-12), (600e-12, 40e-12)]])
def test_pulse_centre_needs_exactly_one_pulse(pulses):
    with pytest.raises(SimulationError):
        pulse_centre(gate_wave(pulses), VDD)


def test_pulse_centre_refuses_a_garbled_gate():
    wave = gate_wave([(300e-12, 40e-12)])
    wave["v(g_all)"][500] = np.nan
    with pytest.raises(SimulationError):
        pulse_centre(wave, VDD)


# free-running frequency

def test_free_frequency_of_a_known_ring():
    t = np.linspace(0.0, 2e-9, 20001)
    p1 = 0.35 + 0.3 * np.sin(2 * np.pi * 6.0e9 * t)
    p3 = 0.35 + 0.3 * np.sin(2 * np.pi * 6.0e9 * t - 2 * np.pi / 3)
    assert free_frequency(t, p1, p3, 0.5e-9) == pytest.approx(6.0e9, rel=1e-4)


def test_free_frequency_needs_whole_periods():
    t = np.linspace(0.0, 2e-9, 20001)
    p1 = 0.35 + 0.3 * np.sin(2 * np.pi * 1.0e9 * t)
    p3 = 0.35 + 0.3 * np.sin(2 * np.pi * 1.0e9 * t - 2 * np.pi / 3)
    with pytest.raises(SimulationError):
        free_frequency(t, p1, p3, 0.5e-9)


# range search

@pytest.mark.parametrize("low, high", [(5.5e9, 6.8e9), (6.8e9, 5.5e9)])
def test_pick_range_takes_the_nearest_in_ratio(low, high):
    # 5.5 GHz is 8.3% low and 6.8 GHz 13.3% high, so 5.5 GHz wins wherever it sits
    middle = {0: 3.0e9, 1: low, 2: high, 3: 11.0e9}
    assert pick_range(middle) == (1 if low == 5.5e9 else 2)


def test_pick_range_ratio_not_difference():
    # 4.3 GHz is 1.7 GHz away and 7.9 GHz 1.9 GHz away, but 7.9 GHz is the nearer in ratio
    assert pick_range({0: 2.0e9, 1: 4.3e9, 2: 7.9e9, 3: 12.0e9}) == 2


@pytest.mark.parametrize("middle", [{0: 5e9, 1: 6e9, 2: 7e9}, {0: 5e9, 1: np.nan, 2: 7e9, 3: 8e9}])
def test_pick_range_refuses_a_missing_or_garbled_range(middle):
    with pytest.raises(SimulationError):
        pick_range(middle)


def test_there_are_four_ranges():
    assert RANGES == 4


# nearest setting for an unreachable target

@pytest.mark.parametrize("above", [True, False])
def test_nearest_setting_when_no_band_reaches(above):
    band_index = np.arange(BANDS)[:, None]
    if above:
        # every band above 6.0 GHz: band 0's code 0 at 6.2 GHz is the nearest
        curve = np.linspace(6.2e9, 7.0e9, CODES)[None, :] + 0.1e9 * band_index
        expected = (0, 0)
    else:
        # every band below: band 9's top at 5.9 GHz is the nearest
        curve = np.linspace(4.0e9, 5.0e9, CODES)[None, :] + 0.1e9 * np.where(band_index == 9, 9, 0)
        expected = (9, CODES - 1)
    assert nearest_setting(curve, 6.0e9) == expected
    with pytest.raises(SimulationError):
        setting_for(curve, 6.0e9)


def test_nearest_setting_refuses_gaps():
    curve = np.tile(np.linspace(6.5e9, 7.5e9, CODES), (BANDS, 1))
    curve[4, 9] = np.nan
    with pytest.raises(SimulationError):
        nearest_setting(curve, 6.0e9)


# DAC steps over mismatch seeds

def gain_fit():
    # 6 GHz at 100 uA, 1 MHz a uA, no curvature
    return np.array([0.0, 1e6 / 1e-6, 6.0e9 - 100e-6 * 1e6 / 1e-6])


def sweep(glitch_at=None, glitch=0.0):
    return dac(glitch_at, glitch, unit=0.5e-6, offset=80e-6)


def test_worst_step_of_a_clean_sweep_is_one_lsb():
    assert worst_step(gain_fit(), [sweep()]) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_step_is_the_most_negative_over_seeds(order):
    seeds = [sweep(64, -1.5), sweep(40, -1.2)]
    if order:
        seeds.reverse()
    # -0.5 units against a (127 - 1.5)/127 unit LSB, and -0.2 against (127 - 1.2)/127
    assert worst_step(gain_fit(), seeds) == pytest.approx(-0.5 * 127 / 125.5, rel=1e-6)


@pytest.mark.parametrize("bad", [[], [np.arange(100) * 1e-6], [np.full(CODES, np.nan)]])
def test_worst_step_refuses_missing_or_garbled_sweeps(bad):
    with pytest.raises(SimulationError):
        worst_step(gain_fit(), bad)


# phase transfer: null, slopes and peaks

ERRORS = np.array([-40, -20, -10, -5, 0, 5, 10, 20, 40]) * 1e-12


@pytest.mark.parametrize("intended, expected", [(83e-12, 83e-12), (-83e-12, -84e-12)])
def test_pulse_error_takes_the_crossing_on_the_intended_side(intended, expected):
    # the pulse centre at 184 ps lies 84 ps after one crossing and 83 ps before the next
    crossings = np.array([100e-12, 267e-12, 434e-12])
    assert pulse_error(crossings, 184e-12, intended) == pytest.approx(expected)


def test_pulse_error_without_crossings_fails():
    with pytest.raises(SimulationError):
        pulse_error([], 1e-9, 0.0)


def test_null_is_interpolated_where_the_transfer_rises_through_zero():
    # a transfer of slope 0.3 through +2 ps
    moves = 0.3 * (ERRORS - 2e-12)
    assert ptc_null(ERRORS, moves) == pytest.approx(2e-12, abs=1e-18)


@pytest.mark.parametrize("near, far", [(-3, 15), (3, -15)])
def test_null_takes_the_rising_crossing_nearest_zero(near, far):
    # rising through near and through far, falling through zero between them
    errors = np.arange(-40, 41) * 1e-12
    low, high = sorted((near, far))
    knots = [-40, low, low + 3, high - 3, high, 40]
    values = [-5, 0, 4, -4, 0, 5]
    moves = np.interp(errors, np.array(knots) * 1e-12, np.array(values) * 1e-12)
    assert ptc_null(errors, moves) == pytest.approx(near * 1e-12, abs=1e-18)


def test_null_needs_a_rising_crossing():
    with pytest.raises(SimulationError):
        ptc_null(ERRORS, -0.3 * ERRORS)


@pytest.mark.parametrize("errors, moves", [(ERRORS, ERRORS[:-1]), (ERRORS[::-1], 0.3 * ERRORS[::-1]),
                                           (ERRORS, np.where(ERRORS == 0, np.nan, 0.3 * ERRORS))])
def test_null_refuses_a_garbled_transfer(errors, moves):
    with pytest.raises(SimulationError):
        ptc_null(errors, moves)


def test_slopes_either_side_of_the_centre():
    moves = np.where(ERRORS < 0, 0.27 * ERRORS, 0.38 * ERRORS)
    early, late = ptc_slopes(ERRORS, moves, 4)
    assert early == pytest.approx(0.27, rel=1e-9)
    assert late == pytest.approx(0.38, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_peaks_on_each_side(sign):
    # early peak 7 ps, late peak 11 ps; then the same shape mirrored, so the two swap
    moves = np.array([-2, -7, -4, -1.5, 0, 2, 5, 11, 3]) * 1e-12
    if sign < 0:
        moves = -moves[::-1]
    early, late = ptc_peaks(ERRORS, moves, ptc_null(ERRORS, moves))
    assert (early, late) == pytest.approx((7e-12, 11e-12) if sign > 0 else (11e-12, 7e-12), abs=1e-18)


def test_peaks_need_both_sides():
    with pytest.raises(SimulationError):
        ptc_peaks(ERRORS, 0.3 * ERRORS, 50e-12)


# netlists

class NetlistCorner:
    def __init__(self, folder, text):
        self.dir = folder
        self.netlist = str(folder / "cells.spice")
        (folder / "cells.spice").write_text(text)


SOURCE_LINES = "\n".join(f"{name} x_{name} iref vdd vdd pmos_lvt l=80n nfin=96 $ reason" for name in DAC_SOURCES)
CELLS = f""".subckt ring vdd vss a
Nr a a vss vss nmos_lvt l=40n nfin=4 $ reason
.ends ring
.subckt idac vdd vss iref itune
Nref iref iref vdd vdd pmos_lvt l=80n nfin=24 $ reason
{SOURCE_LINES}
.ends idac
.subckt s2d vdd vss c
R1 c vss {{5k*rscale}}
.ends s2d
"""


def test_mismatch_lands_on_the_dac_copies_only():
    text = dac_copies(CELLS, [3, 4])
    for name in ("idac_nominal", "idac_seed3", "idac_seed4"):
        assert text.count(f".subckt {name} ") == 1
    assert ".subckt ring" not in text and ".subckt s2d" not in text
    nominal, seed3, seed4 = text.split(".ends idac")[:3]
    assert "delvtrand" not in nominal
    for copy in (seed3, seed4):
        devices = [line for line in copy.splitlines() if line.startswith("N")]
        assert len(devices) == 1 + len(DAC_SOURCES) and all("delvtrand" in line for line in devices)
        assert devices[0].index("delvtrand") < devices[0].index("$")
    assert seed3.split("\n", 1)[1] != seed4.split("\n", 1)[1]
    assert dac_copies(CELLS, [3, 4]) == text


def test_every_source_gets_a_sense():
    text = sensed_idac(CELLS.split(".subckt idac")[1].join([".subckt idac", ""]).split(".subckt s2d")[0], "idac_x")
    for name in DAC_SOURCES:
        assert f"Vsense_{name} x_{name}_sensed x_{name} dc 0" in text
        assert f"{name} x_{name}_sensed iref vdd vdd" in text


def test_a_dac_without_a_source_fails():
    with pytest.raises(SimulationError):
        dac_copies(CELLS.replace("Nsrc_e7 ", "Nother "), [1])
    with pytest.raises(SimulationError):
        dac_copies(CELLS.split(".subckt idac")[0], [1])


def test_codes_are_three_binary_bits_under_a_thermometer():
    assert source_on(0) == [0] * 18
    assert source_on(127) == [1] * 18
    assert source_on(0b0101011) == [1, 1, 0] + [1] * 5 + [0] * 10
    assert sum(source_on(8)) == 1 and source_on(8)[3] == 1


def test_code_currents_take_off_the_sources_a_code_steers_away():
    # 1, 2 and 4 LSB bits and 8 LSB elements of 0.5 uA an LSB on 80 uA; element 5 is 0.7 uA heavy
    sources = np.array([1, 2, 4] + [8] * 15) * 0.5e-6
    sources[3 + 4] += 0.7e-6
    full = 80e-6 + sources.sum()
    current = code_currents(full, sources)
    expected = 80e-6 + 0.5e-6 * CODE + 0.7e-6 * (CODE >= 40)
    assert current == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("sources", [np.ones(17) * 1e-6, np.where(np.arange(18) == 4, np.nan, 1e-6)])
def test_code_currents_refuse_missing_or_garbled_sources(sources):
    with pytest.raises(SimulationError):
        code_currents(100e-6, sources)


def test_load_cells_come_from_the_netlist_when_there(tmp_path):
    lines = load_includes(NetlistCorner(tmp_path, CELLS)).splitlines()
    assert [line.rsplit("/", 1)[1] for line in lines] == ["sampler.sp"]


# detector zero

def sampler_at(zero, landing=0.0):
    """A sampler that reads late (bb = 1) above zero; every pulse lands landing from where it was aimed."""
    def decide(error):
        landed = error + landing
        return landed, int(landed > zero)
    return decide


@pytest.mark.parametrize("zero", [-9.7e-12, 0.0, 3.85e-12, 14.2e-12])
def test_zero_search_finds_a_known_zero(zero):
    found, runs = zero_search(sampler_at(zero), -18e-12, 18e-12, 0.1e-12, 12)
    assert found == pytest.approx(zero, abs=0.05e-12)
    # 36 ps halved to 0.1 ps takes nine rounds after the two ends
    assert runs <= 11


def test_zero_search_corrects_for_where_the_pulses_land():
    found, _ = zero_search(sampler_at(2.0e-12, landing=0.6e-12), -18e-12, 18e-12, 0.1e-12, 12)
    assert found == pytest.approx(2.0e-12, abs=0.05e-12)


def test_zero_search_fails_without_a_zero_in_its_span():
    with pytest.raises(SimulationError, match="no zero"):
        zero_search(sampler_at(25e-12), -18e-12, 18e-12, 0.1e-12, 12)


def test_zero_search_fails_on_a_swapped_sampler():
    with pytest.raises(SimulationError, match="no zero"):
        zero_search(lambda error: (error, int(error < 1e-12)), -18e-12, 18e-12, 0.1e-12, 12)


def test_zero_search_stops_at_its_round_count():
    # pulses land on a 1 ps grid, so the bracket never closes below 1 ps
    def stuck(error):
        landed = round(error / 1e-12) * 1e-12
        return landed, int(landed > 0.5e-12)
    with pytest.raises(SimulationError, match="rounds"):
        zero_search(stuck, -18e-12, 18e-12, 0.1e-12, 4)


def test_zero_bracket_sorts_first():
    assert zero_bracket([3e-12, -1e-12, 1e-12], [1, 0, 0]) == (1e-12, 3e-12)


@pytest.mark.parametrize("decisions", [[0, 1, 0, 1], [1, 1, 1, 1], [0, 0, 0, 0], [0, 2, 1, 1]])
def test_zero_bracket_refuses_no_flip_or_several(decisions):
    with pytest.raises(SimulationError):
        zero_bracket([0.0, 1e-12, 2e-12, 3e-12], decisions)


def test_zero_bracket_refuses_a_gap():
    with pytest.raises(SimulationError):
        zero_bracket([0.0, np.nan, 2e-12], [0, 1, 1])


def test_decision_bit_reads_both_levels():
    assert decision_bit(0.69, 0.7, VDD) == 1
    assert decision_bit(0.01, 0.7, VDD) == 0


@pytest.mark.parametrize("level, latch", [(0.35, 0.7), (0.69, 0.3), (float("nan"), 0.7)])
def test_decision_bit_refuses_no_decision(level, latch):
    with pytest.raises(SimulationError):
        decision_bit(level, latch, VDD)



def test_settle_codes_stay_on_the_dac():
    codes = settle_codes(5)
    assert min(codes) >= 0 and max(codes) < CODES
    assert all(before != after for before, after in zip(codes, codes[1:]))


def test_settle_segments_hold_whole_periods_of_their_own_code():
    segments = settle_segments([6.0e9, 3.0e9], [120, 60])
    assert segments[0] == pytest.approx((0.0, 120 / 6.0e9))
    assert segments[1][1] - segments[1][0] == pytest.approx(60 / 3.0e9)
    assert segments[1][0] == segments[0][1]


@pytest.mark.parametrize("bad", [0.0, -6e9, float("nan")])
def test_settle_segments_refuse_a_missing_frequency(bad):
    with pytest.raises(SimulationError):
        settle_segments([6.0e9, bad], [120, 120])


def test_code_pwl_moves_only_the_bits_that_change():
    starts = [0.0, 10e-9, 20e-9, 30e-9]
    codes = [64, 32, 96, 104]
    # bit 6: 1, 0, 1, 1, and an asserted bit drives its inverter low
    assert code_pwl(codes, starts, 6, VDD) == (
        f"pwl(0 0.0 1.000000e-08 0.0 {10e-9 + SETTLE_EDGE:.6e} {VDD} 2.000000e-08 {VDD} "
        f"{20e-9 + SETTLE_EDGE:.6e} 0.0 3.000000e-08 0.0 {30e-9 + SETTLE_EDGE:.6e} 0.0)")
    assert code_pwl(codes, starts, 3, VDD).split()[1] == str(VDD)
    assert code_pwl(codes, starts, 3, VDD).split()[-1] == "0.0)"


def test_a_quiet_tail_keeps_its_settling_time():
    drift = 0.5 * SETTLE_TOLERANCE / SETTLE_HORIZON
    assert settle_verdict(2e-9, drift, 20e-9) == (2e-9, 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_drifting_tail_reads_as_the_window_and_unsettled(sign):
    drift = sign * 2 * SETTLE_TOLERANCE / SETTLE_HORIZON
    assert settle_verdict(2e-9, drift, 20e-9) == (20e-9, 0)


def test_a_record_outside_at_its_end_reads_as_unsettled():
    assert settle_verdict(20e-9, 0.0, 20e-9) == (20e-9, 0)


# as ngspice prints it in batch mode
SOLUTION = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
vdd_ring                                   0.7
iref                                  0.557461
xbias.gf                              0.358476
xdac.xe1                                  0.45
xring.vbn                             0.378421
vdd#branch                         -0.00169938

Source  Current
"""


def test_initial_solution_reads_the_table():
    levels = initial_solution("Note: gmin stepping\n" + SOLUTION)
    assert levels["iref"] == 0.557461
    assert levels["xring.vbn"] == 0.378421
    assert len(levels) == 7


def test_upstream_levels_keep_the_supplies_the_bias_generator_and_the_dac():
    assert upstream_levels(initial_solution(SOLUTION)) == {
        "vdd": 0.7, "vdd_ring": 0.7, "iref": 0.557461, "xbias.gf": 0.358476, "xdac.xe1": 0.45}


@pytest.mark.parametrize("log", ["no table here", SOLUTION.replace("0.358476", "0.35x"),
                                 SOLUTION.replace("xbias.gf", "xbias.gm")])
def test_a_missing_or_garbled_solution_fails(log):
    with pytest.raises(SimulationError):
        upstream_levels(initial_solution(log))


def settle_run(ns, within, drift=0.01):
    return {"ns": ns, "within": within, "ghz": 6.0, "drift_pct_per_100ns": drift, "window_ns": 20.0}


def printed_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_settle_ns_is_the_worst_of_the_three(capsys):
    print_settling({"op": settle_run(3.0, 1), "step_83_51": settle_run(20.0, 0, -0.4),
                    "step_51_83": settle_run(6.0, 1, 0.02), "zero": settle_run(12.0, 1)})
    printed = printed_figures(capsys.readouterr().out)
    assert printed["settle_step_ns"] == 20.0
    assert printed["settle_step_within"] == 0
    assert printed["settle_step_drift_pct_per_100ns"] == -0.4
    assert printed["settle_ns"] == 20.0
    assert printed["settle_within"] == 0
    assert printed["settle_op_ns"] == 3.0 and printed["settle_op_within"] == 1
    assert printed["settle_zero_ns"] == 12.0


def test_settled_runs_read_as_settled(capsys):
    print_settling({"op": settle_run(3.0, 1), "step_83_51": settle_run(5.0, 1), "zero": settle_run(12.0, 1)})
    printed = printed_figures(capsys.readouterr().out)
    assert printed["settle_ns"] == 12.0
    assert printed["settle_within"] == 1


def test_settling_without_a_zero_start_fails():
    with pytest.raises(SimulationError):
        print_settling({"op": settle_run(3.0, 1), "step_83_51": settle_run(5.0, 1)})


def ring_wave(frequency, t_end, points=100001):
    time = np.linspace(0.0, t_end, points)
    phase = 2 * np.pi * np.cumsum(frequency(time)) * (time[1] - time[0])
    return {"time": time, "v(p1)": 0.35 + 0.3 * np.sin(phase), "v(p3)": 0.35 + 0.3 * np.sin(phase - 2 * np.pi / 3)}


def test_a_steady_ring_settles_at_once():
    run = settle_figures("op", ring_wave(lambda t: np.full(t.size, 6.0e9), 20e-9), 0.0, 20e-9)
    assert run["ns"] == 0.0 and run["within"] == 1
    assert run["ghz"] == pytest.approx(6.0, rel=1e-4)
    assert abs(run["drift_pct_per_100ns"]) < 0.01


def test_a_ring_still_speeding_up_reads_as_its_window():
    # 1% in 100 ns, twenty times the tolerance
    run = settle_figures("op", ring_wave(lambda t: 6.0e9 * (1 + 1e5 * t), 20e-9), 0.0, 20e-9)
    assert run["ns"] == pytest.approx(20.0) and run["within"] == 0
    assert run["drift_pct_per_100ns"] == pytest.approx(1.0, rel=0.05)


def test_a_ring_that_has_not_started_reads_as_its_window():
    stalled = ring_wave(lambda t: np.full(t.size, 6.0e9), 20e-9)
    stalled["v(p1)"][:] = 0.6
    stalled["v(p3)"][:] = 0.1
    run = settle_figures("zero", stalled, 0.0, 20e-9)
    assert run == {"ns": pytest.approx(20.0), "within": 0, "window_ns": pytest.approx(20.0)}


def test_ring_bias_load_copies_the_bias_devices_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* ring
.subckt ring p1 p2 p3 itune vdd vss
Nbias itune vbd vss vss nmos_lvt l=80n nfin=160 $ diode
Rfn vbd vbn 1k
Nstarve n1 vbn vss vss nmos_lvt l=40n nfin=96
.ends
.subckt other itune vss
Nbias itune itune vss vss nmos_lvt l=80n nfin=4
.ends
""")
    lines = ring_bias_load(SimpleNamespace(netlist=netlist), "a", "load_a").splitlines()
    assert lines == ["Nbias_a load_a vbd_a 0 0 nmos_lvt l=80n nfin=160", "Rfn_a vbd_a vbn_a 1k"]


def test_ring_bias_load_needs_nbias(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring p1 itune vdd vss\nRfn vbd vbn 1k\n.ends\n")
    with pytest.raises(SimulationError):
        ring_bias_load(SimpleNamespace(netlist=netlist), "a", "load_a")


# the CI grid: the middle code only where a setting can fall

def test_a_band_without_its_middle_code_is_a_straight_line():
    bottom, top = ladder()
    current = dac()
    grid = linear_grid(bottom, top, current)
    grid[5, 1] = np.nan
    result = tuning_figures(grid, current)
    assert result["curve"][5, TUNED] == pytest.approx(linear_grid(bottom, top, current)[5], rel=1e-9)
    assert result["overlap_min_pct"] == pytest.approx(figures(bottom, top)["overlap_min_pct"], rel=1e-12)


def test_a_band_without_an_end_still_raises():
    bottom, top = ladder()
    current = dac()
    grid = linear_grid(bottom, top, current)
    grid[5, 1] = np.nan
    grid[5, -1] = np.nan
    with pytest.raises(SimulationError):
        tuning_figures(grid, current)


def test_middle_bands_keep_every_reaching_band_near_the_best():
    bottom, top = ladder()
    target = math.sqrt(bottom[4] * top[5])
    reached = [band for band in range(BANDS) if bottom[band] <= target <= top[band]]
    assert len(reached) >= 2
    assert middle_bands(bottom, top, dac(), [target], margin=CODES) == reached
    assert len(middle_bands(bottom, top, dac(), [target], margin=0)) == 1


def test_middle_bands_take_the_nearest_end_when_no_band_reaches():
    bottom, top = ladder()
    assert middle_bands(bottom, top, dac(), [top[0] * 1.2, bottom[-1] / 1.2]) == [0, BANDS - 1]


@pytest.mark.parametrize("target", [5.0e9, 6.0e9, 7.0e9])
def test_middle_bands_give_the_setting_its_middle_code(target):
    bottom, top = ladder()
    current = dac()
    curve = tuning_figures(linear_grid(bottom, top, current), current)["curve"]
    assert setting_band(curve, target) in middle_bands(bottom, top, current, [target], margin=0)


def test_setting_band_falls_back_to_the_nearest_end():
    bottom, top = ladder()
    current = dac()
    curve = tuning_figures(linear_grid(bottom, top, current), current)["curve"]
    assert setting_band(curve, top[0] * 1.2) == 0


def test_middle_bands_refuse_gaps():
    bottom, top = ladder()
    bottom[3] = np.nan
    with pytest.raises(SimulationError):
        middle_bands(bottom, top, dac(), [6.0e9])


def test_the_table_names_its_maker_and_holds_every_band(tmp_path):
    bottom, top = ladder()
    current = dac()
    grid = linear_grid(bottom, top, current)
    corner = SimpleNamespace(name="tt", process="tt", vdd=0.7, temp=25.0)
    path = tmp_path / "ring_table_tt.md"
    write_table(path, corner, 2, grid, tuning_figures(grid, current))
    lines = path.read_text().splitlines()
    assert lines[0].startswith("Generated by `make ring-table CORNER=tt`")
    rows = [line for line in lines if re.match(r"\| \d+ \|", line)]
    assert len(rows) == BANDS
    assert f"{grid[0, -1] / 1e9:.4f}" in rows[0]


# a tuning point that fails in the session is run again alone

def tuning_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tspc23 vdd vss fin modin p fo modout\n"
                       "Nclk a fin vss vss nmos_lvt l=20n nfin=2\n.ends tspc23\n"
                       + "".join(f".subckt {cell} a\n.ends {cell}\n" for cell in ("s2d", "sampler")))
    return SimpleNamespace(dir=tmp_path, netlist=str(netlist), vdd=VDD, header="header.spice", cwire="0.15f")


def tuning_wave(path, stop, frequency=6.0e9):
    t = np.linspace(0, stop, 2000)
    swing = 0.3 * np.sin(2 * np.pi * frequency * t)
    rows = "\n".join(f"{a:.9e} {0.35 + b:.9e} {0.35 - b:.9e} 1e-3" for a, b in zip(t, swing))
    path.write_text("time v(p1) v(p3) i(vring)\n" + rows + "\n")


def tuning_run(calls, fail_first, short=()):
    def run(corner, name, text):
        calls.append(name)
        for stop, wave in re.findall(r"tran \S+ (\S+) 0 \S+\nwrdata (\S+)", text):
            index = int(wave.split("_")[-1].split(".")[0])
            if len(calls) == 1 and index in fail_first:
                continue
            tuning_wave(corner.dir / wave, float(stop) * (0.5 if len(calls) == 1 and index in short else 1.0))
        if len(calls) == 1 and (fail_first or short):
            raise SimulationError("Transient op failed")
        return ""
    return run


def tuning_guess(range_code, band, code):
    return 5.0e9, 7.0e9


TUNING_POINTS = [(0, band, 0) for band in range(4)]


def test_a_tuning_session_that_passes_runs_once(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr("ilcm.bench_ring.run", tuning_run(calls, ()))
    frequency, _ = tuning_session(tuning_corner(tmp_path), "", "tune", TUNING_POINTS, tuning_guess)
    assert calls == ["tune"]
    assert all(value == pytest.approx(6.0e9, rel=2e-3) for value in frequency.values())


@pytest.mark.parametrize("lost, short", [((2,), ()), ((), (1,)), ((0, 3), (2,))])
def test_a_failed_or_short_point_runs_again_alone(tmp_path, monkeypatch, lost, short):
    calls = []
    monkeypatch.setattr("ilcm.bench_ring.run", tuning_run(calls, lost, short))
    frequency, _ = tuning_session(tuning_corner(tmp_path), "", "tune", TUNING_POINTS, tuning_guess)
    assert calls == ["tune"] + [f"tune_{k}_alone" for k in sorted(set(lost) | set(short))]
    assert len(frequency) == len(TUNING_POINTS)


def test_a_point_that_fails_alone_too_fails_the_bench(tmp_path, monkeypatch):
    calls = []

    def run(corner, name, text):
        calls.append(name)
        raise SimulationError("Transient op failed")

    monkeypatch.setattr("ilcm.bench_ring.run", run)
    with pytest.raises(SimulationError, match="Transient op failed"):
        tuning_session(tuning_corner(tmp_path), "", "tune", TUNING_POINTS, tuning_guess)
    assert calls == ["tune", "tune_0_alone"]


def test_a_failed_session_that_wrote_every_point_still_fails(tmp_path, monkeypatch):
    calls = []

    def run(corner, name, text):
        calls.append(name)
        for stop, wave in re.findall(r"tran \S+ (\S+) 0 \S+\nwrdata (\S+)", text):
            tuning_wave(corner.dir / wave, float(stop))
        raise SimulationError("an error after every run")

    monkeypatch.setattr("ilcm.bench_ring.run", run)
    with pytest.raises(SimulationError, match="after every run"):
        tuning_session(tuning_corner(tmp_path), "", "tune", TUNING_POINTS, tuning_guess)
    assert calls == ["tune"]


# settings at the range's ends

from ilcm.bench_ring import band_for, setting_near


def band_ends(span=SPAN):
    bottoms = [F0 / RATIO ** band for band in range(BANDS)]
    return bottoms, [low * RATIO ** span for low in bottoms]


def test_band_for_picks_the_band_that_holds_the_target_nearest_its_middle():
    bottoms, tops = band_ends()
    target = bottoms[5] * RATIO ** 0.75
    # band 5 holds it at its middle, band 4 near its bottom
    assert band_for(bottoms, tops, target) == (5, round(0.5 * (CODES - 1)))
    target = bottoms[5] * RATIO ** 0.3
    band, code = band_for(bottoms, tops, target)
    assert (band, code) == (5, round(0.2 * (CODES - 1)))


def test_band_for_gives_none_in_a_gap_and_fails_a_band_that_does_not_speed_up():
    bottoms, tops = band_ends(span=0.5)
    assert band_for(bottoms, tops, bottoms[5] * RATIO ** 0.75) is None
    tops[3] = bottoms[3]
    with pytest.raises(SimulationError, match="band 3"):
        band_for(bottoms, tops, 6e9)
    tops[3] = float("nan")
    with pytest.raises(SimulationError, match="band 3"):
        band_for(bottoms, tops, 6e9)


def linear_ring(range_code, band, code):
    """A ring whose bands are RATIO apart, each spanning SPAN steps over the codes, exponentially in the code."""
    return F0 * 1.2 ** (range_code - 2) / RATIO ** band * RATIO ** (SPAN * code / (CODES - 1))


def test_setting_near_lands_on_the_target_code_and_falls_back_to_the_next_range(tmp_path, monkeypatch):
    sessions = []

    def session(corner, include, name, points, guess):
        sessions.append(name)
        return {point: linear_ring(*point) for point in points}, {}

    monkeypatch.setattr("ilcm.bench_ring.tuning_session", session)
    low = linear_ring(2, BANDS - 1, 0)
    settings = setting_near(SimpleNamespace(dir=tmp_path), "", 2, (6.0e9, low / 1.1))
    range_code, band, code = settings[6.0e9]
    assert range_code == 2 and abs(linear_ring(range_code, band, code) / 6.0e9 - 1) < 0.003
    # below range 2's slowest band, the search moves to range 1
    assert settings[low / 1.1][0] == 1
    assert sessions == ["near_r2", "near_r1", "near_code"]


def test_setting_near_sizes_its_runs_from_the_estimate(tmp_path, monkeypatch):
    bounds = []

    def session(corner, include, name, points, guess):
        bounds.extend(guess(*point) for point in points)
        return {point: linear_ring(*point) for point in points}, {}

    monkeypatch.setattr("ilcm.bench_ring.tuning_session", session)
    setting_near(SimpleNamespace(dir=tmp_path), "", 2, (6.0e9,), estimate=lambda rng, band: 6.0e9 / RATIO ** band)
    assert bounds[0] == pytest.approx((6.0e9 / 1.6, 6.0e9 * 1.5))
    assert bounds[2] == pytest.approx((6.0e9 / RATIO / 1.6, 6.0e9 / RATIO * 1.5))
