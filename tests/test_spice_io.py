import re

import numpy as np
import pytest

from ilcm.spice import R_SIGMA, VT_SIGMA_ONE_FIN, SimulationError, apply_mismatch, read_wrdata

SHIFT = re.compile(r"delvtrand=(\S+)")
FACTOR = re.compile(r"\{\((.*)\)\*(\S+)\}")


# waveform files

def test_read_wrdata_of_an_ngspice_file(cases):
    wave = read_wrdata(cases / "wrdata_good.txt")
    assert list(wave) == ["time", "v(b)", "v(c)", "i(vdd)"]
    assert wave["time"].shape == (90,)
    assert wave["time"][0] == 0.0
    assert wave["time"][-1] == pytest.approx(2e-9)
    assert np.all(np.diff(wave["time"]) > 0)
    assert np.all(wave["i(vdd)"] == -7e-4)
    assert wave["v(b)"].max() == pytest.approx(0.7)
    assert wave["v(c)"][0] == 0.0


@pytest.mark.parametrize(
    "name",
    ["wrdata_missing.txt", "wrdata_empty.txt", "wrdata_header_only.txt", "wrdata_truncated.txt", "wrdata_text.txt",
     "wrdata_no_names.txt"],
)
def test_read_wrdata_fails_on_a_bad_file(cases, name):
    with pytest.raises(SimulationError):
        read_wrdata(cases / name)


def test_read_wrdata_fails_on_non_finite_values(cases):
    with pytest.raises(SimulationError):
        read_wrdata(cases / "wrdata_nan.txt")


def test_read_wrdata_fails_on_a_folder(cases):
    with pytest.raises(SimulationError):
        read_wrdata(cases)


# mismatch

def devices(count, nfin, prefix="Nn"):
    return "\n".join(
        f"{prefix}{i} d{i} g{i} vss vss nmos_lvt l=20n nfin={nfin} asej={nfin * 6.75e-16:.4g}" for i in range(count)
    )


def interpolator(subckt="s2d"):
    return (
        f".subckt {subckt} p1 p2 p3 vdc vp vn\n"
        "R1 p1 vp {2k*rscale}\nR2 p3 vp {2k*rscale}\nR3 p2 vn {2k*rscale}\nR4 vdc vn {2k*rscale}\n"
        "R5 vp vn {50k*rscale}\n"
        f".ends {subckt}"
    )


def shifts(text):
    return np.array([float(x) for x in SHIFT.findall(text)])


def factors(text):
    return {line.split()[0]: float(FACTOR.search(line).group(2)) for line in text.splitlines() if FACTOR.search(line)}


def test_mismatch_repeats_with_its_seed():
    netlist = devices(50, 2) + "\n" + interpolator()
    assert apply_mismatch(netlist, 11) == apply_mismatch(netlist, 11)
    assert apply_mismatch(netlist, 11) != apply_mismatch(netlist, 12)
    assert not np.array_equal(shifts(apply_mismatch(netlist, 11)), shifts(apply_mismatch(netlist, 12)))


def test_mismatch_shifts_every_device_once():
    netlist = devices(20, 1) + "\n" + interpolator()
    text = apply_mismatch(netlist, 3)
    assert len(shifts(text)) == 20
    assert shifts(apply_mismatch(text, 4)) == pytest.approx(shifts(text))


def test_mismatch_sigma_falls_as_one_over_root_nfin():
    one = shifts(apply_mismatch(devices(4000, 1), 21))
    four = shifts(apply_mismatch(devices(4000, 4), 21))
    assert np.std(one) == pytest.approx(VT_SIGMA_ONE_FIN, rel=0.07)
    assert np.std(four) == pytest.approx(VT_SIGMA_ONE_FIN / 2, rel=0.07)
    assert abs(np.mean(one)) < 4 * VT_SIGMA_ONE_FIN / np.sqrt(4000)
    assert VT_SIGMA_ONE_FIN == pytest.approx(0.020)


def test_mismatch_moves_r1_to_r4_by_half_a_percent():
    errors = []
    for seed in range(300):
        found = factors(apply_mismatch(interpolator(), seed))
        assert sorted(found) == ["R1", "R2", "R3", "R4"]
        errors += [value - 1 for value in found.values()]
    assert np.std(errors) == pytest.approx(0.005, rel=0.1)
    assert abs(np.mean(errors)) < 4 * 0.005 / np.sqrt(len(errors))
    assert R_SIGMA == pytest.approx(0.005)


def test_mismatch_keeps_the_resistor_value_expression():
    line = next(x for x in apply_mismatch(interpolator(), 5).splitlines() if x.startswith("R3"))
    fields = line.split()
    assert fields[:3] == ["R3", "p2", "vn"]
    assert FACTOR.fullmatch(fields[3]).group(1) == "2k*rscale"
    assert "R5 vp vn {50k*rscale}" in apply_mismatch(interpolator(), 5)


def test_mismatch_only_in_the_named_subcircuits():
    netlist = interpolator("s2d") + "\n" + interpolator("other")
    text = apply_mismatch(netlist, 9, in_subckts={"s2d"})
    other = text[text.index(".subckt other") :]
    assert len(factors(text)) == 4
    assert "{(" not in other


def test_mismatch_reads_the_house_netlist(cases):
    text = apply_mismatch((cases / "mismatch_cells.sp").read_text(), 1)
    assert sorted(factors(text)) == ["R1", "R2", "R3", "R4"]


def test_mismatch_lands_before_the_inline_comment(cases):
    text = apply_mismatch((cases / "mismatch_cells.sp").read_text().replace("\n\n", "\n"), 1)
    shifted = [line for line in text.splitlines() if line.startswith("N")]
    assert len(shifted) == 3
    for line in shifted:
        active = line.split(" $ ")[0]
        assert "delvtrand=" in active, line


def test_run_lowers_the_priority_only_where_the_corner_asks(tmp_path, monkeypatch):
    import subprocess
    from types import SimpleNamespace

    from ilcm.spice import run

    commands = []

    def call(argv, cwd, stdout, stderr):
        commands.append(argv)
        stdout.write("ILCM_RUN_DONE\n")
        stdout.flush()
        return 0

    monkeypatch.setattr(subprocess, "call", call)
    run(SimpleNamespace(dir=tmp_path, niceness=5), "side", "* side\n.end\n")
    run(SimpleNamespace(dir=tmp_path), "chain", "* chain\n.end\n")
    assert commands[0][:3] == ["nice", "-n", "5"] and commands[0][3:5] == ["ngspice", "-b"]
    assert commands[1][:2] == ["ngspice", "-b"]
