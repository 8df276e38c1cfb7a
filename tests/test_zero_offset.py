import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ilcm.bench_ring import PTC_PULSE_AT
from ilcm.spice import SimulationError
from ilcm.zero_offset import (BRACKET, LANDING_SCATTER, RESOLUTION, WIDENED, aimed_zero, bisection_aims,
                              bracket_side, drawn_cells, phase_error, read_anchor, rounds_for, seed_result,
                              worst_offset)

VDD = 0.7
PERIOD = 1 / 6.0e9
PHASE = 0.02e-9
ANCHOR = PHASE + 5 * PERIOD
WIDTH = 25e-12
NOMINAL = 4.0e-12


# synthetic session: the ring's lower crossings at PHASE + k T, one pulse a run, bb late past the true zero

def ring_nodes(t):
    swing = 0.3 * np.sin(2 * np.pi * (t - PHASE) / PERIOD)
    return 0.35 + swing, 0.35 - swing


def write_wave(path, t, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + [columns[name] for name in columns])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def pulse_run(path, error, zero, landing=0.0, late_high=True, latch=VDD):
    """One decision run aimed at error; its pulse lands landing later than aimed."""
    t = np.arange(0, 1.1e-9, 0.5e-12)
    p1, p3 = ring_nodes(t)
    centre = ANCHOR - error + landing
    gate = np.interp(t, [0, centre - WIDTH / 2 - 2e-12, centre - WIDTH / 2, centre + WIDTH / 2,
                         centre + WIDTH / 2 + 2e-12, 2e-9], [0, 0, VDD, VDD, 0, 0])
    landed = ANCHOR - centre
    late = landed > zero
    bit = late if late_high else not late
    bb = np.where(t > centre + 0.1e-9, VDD if bit else 0.0, 0.0)
    op = np.where(t > centre, latch, 0.0)
    write_wave(path, t, {"v(p1)": p1, "v(p3)": p3, "v(g_all)": gate, "v(bb)": bb, "v(xsampa.op)": op,
                         "v(xsampa.on)": np.zeros_like(t)})
    return bit


def session(folder, name, zero, half_width=BRACKET, centre=NOMINAL, scatter=0.0, **options):
    """The files and log of one seed's session, its bisection run as the deck's control block runs it. Each run
    lands scatter later or earlier than the last, in turn."""
    t = np.arange(0, 1.1e-9, 0.5e-12)
    p1, p3 = ring_nodes(t)
    write_wave(folder / f"{name}_free.txt", t, {"v(p1)": p1, "v(p3)": p3})
    low, high = centre - half_width, centre + half_width
    landing = options.pop("landing", 0.0)
    if options.pop("ends", True):
        bit_low = pulse_run(folder / f"{name}_low.txt", low, zero, landing + scatter, **options)
        bit_high = pulse_run(folder / f"{name}_high.txt", high, zero, landing - scatter, **options)
    else:
        bit_low, bit_high = False, True
    if bit_high and not bit_low:
        for k in range(rounds_for(2 * half_width)):
            aim = 0.5 * (low + high)
            if pulse_run(folder / f"{name}_r{k}.txt", aim, zero, landing + scatter * (-1) ** k, **options):
                high = aim
            else:
                low = aim
    return f"ngspice log\nZERO_ANCHOR {ANCHOR:.5E}\nILCM_RUN_DONE\n"


# seed result

@pytest.mark.parametrize("zero", [NOMINAL + 0.37e-12, NOMINAL - 1.9e-12, NOMINAL + 2.95e-12])
def test_a_seed_finds_its_known_zero(tmp_path, zero):
    log = session(tmp_path, "s", zero)
    side, found = seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD)
    assert side == 0
    assert found == pytest.approx(zero, abs=RESOLUTION / 2 + 0.01e-12)


def test_a_late_landing_pulse_is_read_where_it_landed(tmp_path):
    zero = NOMINAL + 0.6e-12
    log = session(tmp_path, "s", zero, landing=0.4e-12)
    side, found = seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD)
    assert side == 0
    assert found == pytest.approx(zero, abs=RESOLUTION / 2 + 0.06e-12)


def test_scattered_landings_are_averaged(tmp_path):
    zero = NOMINAL - 0.83e-12
    log = session(tmp_path, "s", zero, scatter=0.09e-12)
    side, found = seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD)
    assert side == 0
    assert found == pytest.approx(zero, abs=RESOLUTION / 2 + 0.09e-12)


def test_landings_scattered_past_the_limit_fail(tmp_path):
    log = session(tmp_path, "s", NOMINAL, scatter=0.6 * LANDING_SCATTER)
    with pytest.raises(SimulationError, match="landed"):
        seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD)


@pytest.mark.parametrize("zero, side", [(NOMINAL + 4e-12, 1), (NOMINAL - 4e-12, -1)])
def test_a_zero_outside_the_bracket_gives_its_side(tmp_path, zero, side):
    log = session(tmp_path, "s", zero)
    assert seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD) == (side, None)


def test_the_widened_bracket_finds_a_far_zero(tmp_path):
    zero = NOMINAL + 7.2e-12
    log = session(tmp_path, "w", zero, half_width=WIDENED)
    side, found = seed_result(tmp_path, "w", log, NOMINAL, WIDENED, VDD)
    assert side == 0
    assert found == pytest.approx(zero, abs=RESOLUTION / 2 + 0.01e-12)


def test_a_detector_of_the_wrong_sign_fails(tmp_path):
    log = session(tmp_path, "s", NOMINAL, late_high=False)
    with pytest.raises(SimulationError, match="late at the bracket's low end"):
        seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD)


def test_a_latch_that_did_not_decide_fails(tmp_path):
    log = session(tmp_path, "s", NOMINAL, latch=0.3)
    with pytest.raises(SimulationError, match="did not decide"):
        seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD)


@pytest.mark.parametrize("lost", ["s_high.txt", "s_free.txt", "s_r3.txt"])
def test_a_missing_run_fails(tmp_path, lost):
    log = session(tmp_path, "s", NOMINAL + 0.2e-12)
    (tmp_path / lost).unlink()
    with pytest.raises(SimulationError):
        seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD)


def test_a_garbled_run_fails(tmp_path):
    log = session(tmp_path, "s", NOMINAL + 0.2e-12)
    path = tmp_path / "s_r0.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="garbled"):
        seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD)


def test_an_anchor_a_little_off_the_free_run_cancels_in_the_landing(tmp_path):
    zero = NOMINAL + 0.5e-12
    session(tmp_path, "s", zero, landing=-0.16e-12)
    log = f"ZERO_ANCHOR {ANCHOR - 0.16e-12:.6E}\n"
    side, found = seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD)
    assert side == 0
    assert found == pytest.approx(zero, abs=RESOLUTION / 2 + 0.01e-12)


def test_an_anchor_on_another_crossing_fails(tmp_path):
    session(tmp_path, "s", NOMINAL)
    log = f"ZERO_ANCHOR {ANCHOR + PERIOD:.5E}\n"
    with pytest.raises(SimulationError, match="anchor"):
        seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD)


# first bracket, its ends not run

@pytest.mark.parametrize("zero", [NOMINAL + 0.37e-12, NOMINAL - 1.9e-12, NOMINAL + 2.85e-12, NOMINAL - 2.85e-12])
def test_a_seed_without_the_ends_finds_its_known_zero(tmp_path, zero):
    log = session(tmp_path, "s", zero, ends=False)
    assert not (tmp_path / "s_low.txt").exists()
    side, found = seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD, ends=False)
    assert side == 0
    assert found == pytest.approx(zero, abs=RESOLUTION / 2 + 0.01e-12)


def test_without_the_ends_scattered_landings_are_still_averaged(tmp_path):
    zero = NOMINAL + 1.21e-12
    log = session(tmp_path, "s", zero, scatter=0.09e-12, ends=False)
    side, found = seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD, ends=False)
    assert side == 0
    assert found == pytest.approx(zero, abs=RESOLUTION / 2 + 0.09e-12)


# within the last halving of an end, the zero is searched again over the widened bracket
@pytest.mark.parametrize("zero, side", [(NOMINAL + 4e-12, 1), (NOMINAL - 4e-12, -1), (NOMINAL + 2.95e-12, 1),
                                        (NOMINAL - 2.95e-12, -1)])
def test_halvings_that_all_read_alike_put_the_zero_outside(tmp_path, zero, side):
    log = session(tmp_path, "s", zero, ends=False)
    assert seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD, ends=False) == (side, None)


def test_without_the_ends_a_missing_halving_fails(tmp_path):
    log = session(tmp_path, "s", NOMINAL + 0.2e-12, ends=False)
    (tmp_path / f"s_r{rounds_for(2 * BRACKET) - 1}.txt").unlink()
    with pytest.raises(SimulationError, match="halvings ran"):
        seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD, ends=False)


def test_without_the_ends_a_latch_that_did_not_decide_fails(tmp_path):
    log = session(tmp_path, "s", NOMINAL, latch=0.3, ends=False)
    with pytest.raises(SimulationError, match="did not decide"):
        seed_result(tmp_path, "s", log, NOMINAL, BRACKET, VDD, ends=False)


# pure parts

def test_bisection_aims_follow_the_decisions():
    aims = bisection_aims(-4.0, 4.0, [1, 0, 1])
    assert aims == [-4.0, 4.0, 0.0, -2.0, -1.0]


def test_aimed_zero_is_the_middle_of_the_last_bracket_moved_by_the_mean_miss():
    aims = [-3.0e-12, 3.0e-12, 0.0, 1.5e-12, 0.75e-12, 0.375e-12, 0.1875e-12, 0.28125e-12]
    decisions = [0, 1, 0, 1, 1, 1, 0, 0]
    landed = [aim + 0.2e-12 + (0.01e-12 if k % 2 else -0.01e-12) for k, aim in enumerate(aims)]
    assert aimed_zero(aims, landed, decisions) == pytest.approx(0.328125e-12 + 0.2e-12, abs=1e-18)


def test_aimed_zero_refuses_a_wide_bracket_or_a_gap():
    with pytest.raises(SimulationError, match="aimed bracket"):
        aimed_zero([-3e-12, 3e-12, 0.0], [-3e-12, 3e-12, 0.0], [0, 1, 1])
    with pytest.raises(SimulationError):
        aimed_zero([-3e-12, 3e-12], [-3e-12, np.nan], [0, 1])

def test_rounds_take_the_bracket_under_the_resolution():
    assert rounds_for(2 * BRACKET) == 6
    assert 2 * BRACKET / 2 ** rounds_for(2 * BRACKET) <= RESOLUTION < 2 * BRACKET / 2 ** 5
    assert rounds_for(2 * WIDENED) == 8
    assert rounds_for(0.05e-12) == 0


@pytest.mark.parametrize("width, resolution", [(0.0, RESOLUTION), (-1e-12, RESOLUTION), (1e-12, 0.0)])
def test_rounds_refuse_an_empty_bracket(width, resolution):
    with pytest.raises(SimulationError):
        rounds_for(width, resolution)


@pytest.mark.parametrize("low, high, side", [(0, 1, 0), (1, 1, -1), (0, 0, 1)])
def test_bracket_side(low, high, side):
    assert bracket_side(low, high) == side


@pytest.mark.parametrize("low, high", [(1, 0), (2, 1), (0, None)])
def test_bracket_side_refuses_no_zero_or_no_bit(low, high):
    with pytest.raises(SimulationError):
        bracket_side(low, high)


def test_anchor_is_read_from_the_log():
    assert read_anchor("x\nZERO_ANCHOR 8.53333E-10\ny\n") == pytest.approx(8.53333e-10)


@pytest.mark.parametrize("log", ["no anchor here\n", "ZERO_ANCHOR $&anchor_free\n", "ZERO_ANCHOR nan\n",
                                 "ZERO_ANCHOR 1e-10\nZERO_ANCHOR 2e-10\n", "ZERO_ANCHOR -1e-10\n"])
def test_a_missing_or_garbled_anchor_fails(log):
    with pytest.raises(SimulationError):
        read_anchor(log)


@pytest.mark.parametrize("offsets", [[0.3e-12, -1.2e-12, 0.9e-12], [0.9e-12, -1.2e-12, 0.3e-12],
                                     [-1.2e-12, 0.9e-12, 0.3e-12]])
def test_worst_offset_is_the_largest_magnitude_with_its_sign(offsets):
    assert worst_offset(offsets) == -1.2e-12


@pytest.mark.parametrize("offsets", [[0.5e-12, 0.7e-12], [0.7e-12, 0.5e-12]])
def test_worst_offset_of_two_in_either_order(offsets):
    assert worst_offset(offsets) == 0.7e-12


@pytest.mark.parametrize("offsets", [[], [0.1e-12, np.nan], [[0.1e-12]]])
def test_worst_offset_refuses_missing_or_garbled_offsets(offsets):
    with pytest.raises(SimulationError):
        worst_offset(offsets)


@pytest.mark.parametrize("skew", [-2.0e-12, 2.0e-12])
def test_phase_error_adds_the_magnitudes(skew):
    assert phase_error(skew, [0.4e-12, -1.1e-12]) == pytest.approx(3.1e-12, abs=1e-18)
    assert phase_error(skew, [-1.1e-12, 0.4e-12]) == pytest.approx(3.1e-12, abs=1e-18)


def test_phase_error_refuses_a_missing_skew():
    with pytest.raises(SimulationError):
        phase_error(np.nan, [0.1e-12])


# mismatched cells

DEVICE = "l=20n nfin={n} asej=1e-15 adej=1e-15 psej=1e-7 pdej=1e-7"
CELLS = {
    "ring": ["Nr1 p1 p3 vss vss nmos_lvt " + DEVICE.format(n=4), "Nr2 p1 p3 vdd vdd pmos_lvt " + DEVICE.format(n=16)],
    "sampler": ["Ns1 dp inp tail vdd pmos_lvt " + DEVICE.format(n=4) + " $ input pair"],
    "injpulse": ["Ni1 d1 ref vss vss nmos_lvt " + DEVICE.format(n=4)],
    "refbuf": ["Nb1 r1 ref_in vss vss nmos_lvt " + DEVICE.format(n=4)],
    "s2d": ["Nc1 a b vss vss nmos_lvt " + DEVICE.format(n=4), "R1 p1 vp {5k*rscale}", "R2 p3 vp {5k*rscale}",
            "R3 p2 vn {5k*rscale}", "R4 mean vn {5k*rscale}", "Rmean1 p1 mean {40k*rscale}"],
    "idac": ["Nd1 a b vss vss nmos_lvt " + DEVICE.format(n=4)],
}


def netlist(cells=CELLS):
    return "\n".join(f".subckt {name} vdd vss\n" + "\n".join(lines) + f"\n.ends {name}" for name, lines in cells.items())


def shifts(text, device):
    return float(re.search(rf"^{device} .*delvtrand=(\S+)", text, re.M).group(1))


def scale(text, resistor):
    return float(re.search(rf"^{resistor} .*\*([0-9.]+)\}}", text, re.M).group(1))


def test_every_device_of_the_drawn_cells_and_no_other_gets_a_shift():
    text = drawn_cells(netlist(), 3)
    for device in ("Nr1", "Nr2", "Ns1", "Ni1", "Nb1"):
        assert re.search(rf"^{device} .*delvtrand=", text, re.M), device
    for device in ("Nc1", "Nd1"):
        assert "delvtrand" not in re.search(rf"^{device} .*$", text, re.M).group(0)
    assert re.search(r"^Ns1 .*delvtrand=\S+ \$ input pair$", text, re.M)


def test_shifts_and_resistors_have_their_sigma():
    seeds = range(400)
    four = np.array([shifts(drawn_cells(netlist(), seed), "Nr1") for seed in seeds])
    sixteen = np.array([shifts(drawn_cells(netlist(), seed), "Nr2") for seed in seeds])
    resistor = np.array([scale(drawn_cells(netlist(), seed), "R2") for seed in seeds])
    assert np.std(four) == pytest.approx(0.010, rel=0.12)
    assert np.std(sixteen) == pytest.approx(0.005, rel=0.12)
    assert np.std(resistor - 1) == pytest.approx(0.005, rel=0.12)


def test_only_the_interpolator_resistors_move():
    text = drawn_cells(netlist(), 5)
    for resistor in ("R1", "R2", "R3", "R4"):
        assert re.search(rf"^{resistor} \S+ \S+ \{{\(5k\*rscale\)\*[0-9.]+\}}$", text, re.M), resistor
    assert re.search(r"^Rmean1 p1 mean \{40k\*rscale\}$", text, re.M)


def test_a_seed_is_fixed_and_seeds_differ():
    assert drawn_cells(netlist(), 7) == drawn_cells(netlist(), 7)
    assert shifts(drawn_cells(netlist(), 7), "Ns1") != shifts(drawn_cells(netlist(), 8), "Ns1")


def test_a_device_added_to_one_cell_leaves_the_others_alone():
    grown = dict(CELLS, ring=CELLS["ring"] + ["Nr3 p2 p1 vss vss nmos_lvt " + DEVICE.format(n=2)])
    before, after = drawn_cells(netlist(), 11), drawn_cells(netlist(grown), 11)
    for device in ("Ns1", "Ni1", "Nb1"):
        assert shifts(before, device) == shifts(after, device)
    assert scale(before, "R3") == scale(after, "R3")


@pytest.mark.parametrize("lost", ["sampler", "ring", "s2d"])
def test_a_netlist_without_a_drawn_cell_fails(lost):
    cells = {name: lines for name, lines in CELLS.items() if name != lost}
    with pytest.raises(SimulationError, match=lost):
        drawn_cells(netlist(cells), 1)


def test_an_interpolator_without_its_resistors_fails():
    cells = dict(CELLS, s2d=[line for line in CELLS["s2d"] if not line.startswith("R4")])
    with pytest.raises(SimulationError, match="R4"):
        drawn_cells(netlist(cells), 1)


def test_an_unterminated_cell_fails():
    with pytest.raises(SimulationError, match=".ends"):
        drawn_cells(netlist() + "\n.subckt sampler vdd vss\nNx a b c d nmos_lvt nfin=2", 1)


@pytest.mark.parametrize("first", ["ilcm.zero_offset", "ilcm.bench_ring"])
def test_either_module_imports_first(first):
    tools = Path(__file__).resolve().parents[1] / "tools"
    code = f"import sys; sys.path.insert(0, {str(tools)!r}); import {first}; import ilcm.bench_ring, ilcm.zero_offset"
    subprocess.run([sys.executable, "-c", code], check=True)


def test_interpolator_without_its_four_resistors_fails():
    from ilcm import zero_offset
    from ilcm.spice import SimulationError

    with pytest.raises(SimulationError, match="lacks R2, R3, R4"):
        zero_offset.drawn_resistors(".subckt s2d a b\nR1 a b {1k*rscale}\n.ends", [1, 4])


def test_interpolator_resistors_drawn_alone():
    from ilcm import zero_offset

    text = ".subckt s2d a b\nN1 a b 0 0 nmos_lvt l=20n nfin=4\n" + "".join(
        f"R{k} a b {{5k*rscale}}\n" for k in range(1, 5)) + ".ends"
    drawn = zero_offset.drawn_resistors(text, [3, 4])
    assert "delvtrand" not in drawn
    assert drawn.count(")*") == 4
    assert drawn == zero_offset.drawn_resistors(text, [3, 4])
    assert drawn != zero_offset.drawn_resistors(text, [4, 4])


def test_a_session_without_the_ends_runs_only_the_free_run_and_the_halvings():
    from types import SimpleNamespace

    from ilcm.zero_offset import seed_lines

    corner = SimpleNamespace(vdd=VDD, name="tt", process="tt")
    timing = {"anchor": ANCHOR, "delay": 30e-12}
    lines = "\n".join(seed_lines(corner, (2, 7, 64), timing, NOMINAL, BRACKET, "s", ends=False))
    assert "s_low.txt" not in lines and "s_high.txt" not in lines and "bit_high" not in lines
    assert lines.count("wrdata s_r") == rounds_for(2 * BRACKET)
    assert len(re.findall(r"(?m)^tran ", lines)) == rounds_for(2 * BRACKET) + 1
    with_ends = "\n".join(seed_lines(corner, (2, 7, 64), timing, NOMINAL, BRACKET, "s"))
    assert len(re.findall(r"(?m)^tran ", with_ends)) == rounds_for(2 * BRACKET) + 3 and "if $bit_high" in with_ends
