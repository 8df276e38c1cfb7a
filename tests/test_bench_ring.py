import math

import numpy as np
import pytest

from ilcm.bench_ring import BANDS, CODES, TUNING_CODES, bits, code_levels, pulse_centre, setting_for, tuning_figures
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
