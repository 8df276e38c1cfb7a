"""The wire-load study's rows, margins, figures and report, on stand-in runs."""

import pytest

import wires2x
from wires2x import Row, Run, StudyError

LIMITS = """
[[corner]]
name = "tt"

[[spec]]
name = "range_low"
figure = "ring.fmin_ghz"
max = 5.0
unit = "GHz"

[[spec]]
name = "range_high"
figure = "ring.fmax_ghz"
min = 7.0
unit = "GHz"

[[spec]]
name = "duty"
figure = "conv.duty_pct"
min = 47
max = 53
unit = "%"

[[spec]]
name = "divider_counts"
figure = "div.miscounts"
max = 0
unit = "periods"

[[spec]]
name = "reset_to_lock"
figure = "model.lock_time_us"
max = 10
unit = "us"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "random_jitter"
figure = "budget.rj_ps"
max = 3.0
unit = "ps"
"""

CONFIG = """include = "signoff/limits.toml"

[[bench]]
name = "loop"
command = "true"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]

[[spec]]
name = "spur_margin"
figure = "loop.spur_dbc"
max = -40
unit = "dBc"
stretch = true
"""

# figures at 0.15 and 0.30 fF
FIGURES = {
    "range_low": (2.8, 3.1), "range_high": (10.6, 9.9), "duty": (49.6, 52.5), "divider_counts": (0, 0),
    "reset_to_lock": (7.4, 7.9), "power": (2.35, 2.6), "spur_margin": (-47.8, -38.0),
}


def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "ilcm.toml").write_text(CONFIG)
    return wires2x.read_rows("signoff/ilcm.toml", tmp_path)


def values_csv(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


# margins

@pytest.mark.parametrize("bars, value, margin", [
    ((7.0, None), 8.06, 1.06),
    ((7.0, None), 6.5, -0.5),
    ((None, 5.0), 2.76, 2.24),
    ((None, 5.0), 5.5, -0.5),
    ((47, 53), 49.0, 2.0),
    ((47, 53), 52.0, 1.0),
    ((47, 53), 46.0, -1.0),
    ((47, 53), 54.5, -1.5),
])
def test_the_margin_is_the_distance_to_the_nearer_bar(bars, value, margin):
    row = Row("row", "ring", "x", "GHz", *bars)
    assert row.margin(value) == pytest.approx(margin)


def test_the_limit_reads_as_its_bars():
    assert Row("duty", "conv", "d", "%", 47, 53).limit == ">= 47 and <= 53 %"
    assert Row("low", "ring", "f", "GHz", None, 5.0).limit == "<= 5 GHz"


# rows

def test_rows_come_from_the_configuration_and_what_it_includes(tmp_path):
    rows = {row.name: row for row in project(tmp_path)}
    assert sorted(rows) == sorted(FIGURES)
    assert (rows["range_high"].bench, rows["range_high"].quantity, rows["range_high"].min) == ("ring", "fmax_ghz", 7.0)
    assert (rows["duty"].min, rows["duty"].max) == (47, 53)
    assert rows["power"].corners == ("tt",)
    assert rows["reset_to_lock"].corners == ("tt", "ss", "ff")
    assert rows["spur_margin"].stretch and not rows["power"].stretch


@pytest.mark.parametrize("extra", ['at = {vdd = 0.7}', 'corners = ["sf"]'])
def test_a_row_the_study_cannot_place_is_refused(tmp_path, extra):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS.replace('unit = "periods"', f'unit = "periods"\n{extra}'))
    (tmp_path / "signoff" / "ilcm.toml").write_text(CONFIG)
    with pytest.raises(StudyError):
        wires2x.read_rows("signoff/ilcm.toml", tmp_path)


# figures

def test_values_are_read_by_row_and_corner(tmp_path):
    rows = project(tmp_path)
    path = values_csv(tmp_path / "values.csv", ["range_low,tt,2.76078,GHz,schematic", "range_low,ss,2.48863,GHz,schematic",
                                                "logic_failures,tt,0.0,failures,configured"])
    assert wires2x.read_values(path, rows) == {("range_low", "tt"): 2.76078, ("range_low", "ss"): 2.48863}


@pytest.mark.parametrize("line", [
    "range_low,tt,fast,GHz,schematic",
    "range_low,tt,2.76,GHz",
    "range_low,tt,nan,GHz,schematic",
    "range_low,tt,2.76,MHz,schematic",
    "range_low,tt,\"2.76,GHz,schematic",
])
def test_a_garbled_line_fails(tmp_path, line):
    rows = project(tmp_path)
    path = values_csv(tmp_path / "values.csv", ["range_low,ss,2.48,GHz,schematic", line])
    with pytest.raises(StudyError):
        wires2x.read_values(path, rows)


def test_a_missing_file_or_header_fails(tmp_path):
    rows = project(tmp_path)
    with pytest.raises(StudyError):
        wires2x.read_values(tmp_path / "values.csv", rows)
    (tmp_path / "values.csv").write_text("range_low,tt,2.76,GHz,schematic\n")
    with pytest.raises(StudyError):
        wires2x.read_values(tmp_path / "values.csv", rows)


@pytest.mark.parametrize("name, unit, numbers, worst", [
    ("range_low", "GHz", ("3.1", "4.2"), 4.2),
    ("range_low", "GHz", ("4.2", "3.1"), 4.2),
    ("range_high", "GHz", ("8.1", "9.3"), 8.1),
    ("range_high", "GHz", ("9.3", "8.1"), 8.1),
])
def test_two_values_at_a_corner_keep_the_worse(tmp_path, name, unit, numbers, worst):
    rows = project(tmp_path)
    path = values_csv(tmp_path / "values.csv", [f"{name},tt,{number},{unit},schematic" for number in numbers])
    assert wires2x.read_values(path, rows)[name, "tt"] == worst


# runs

def finished(tmp_path, bench, code, lines):
    run = Run("030", bench, "ss", tmp_path)
    run.code = code
    if lines is not None:
        values_csv(tmp_path / run.out / "spec" / "values.csv", lines)
    return run


def test_a_run_that_missed_a_row_is_a_miss_and_not_a_failure(tmp_path):
    rows = project(tmp_path)
    run = finished(tmp_path, "ring", 1, ["range_low,ss,5.2,GHz,schematic", "range_high,ss,8.0,GHz,schematic"])
    assert wires2x.judge(run, rows) == {"range_low": 5.2, "range_high": 8.0}
    assert run.missed == ("range_low",) and not run.fault


@pytest.mark.parametrize("code, lines", [
    (1, ["range_low,ss,2.5,GHz,schematic", "range_high,ss,8.0,GHz,schematic"]),
    (1, ["range_low,ss,5.2,GHz,schematic"]),
    (0, ["range_low,tt,2.5,GHz,schematic", "range_high,tt,8.0,GHz,schematic"]),
    (1, None),
    (2, ["range_low,ss,5.2,GHz,schematic", "range_high,ss,8.0,GHz,schematic"]),
    (0, ["range_low,ss,2.5,GHz,schematic", "range_high,ss,eight,GHz,schematic"]),
])
def test_a_run_without_its_figures_or_with_an_unexplained_exit_fails(tmp_path, code, lines):
    rows = project(tmp_path)
    run = finished(tmp_path, "ring", code, lines)
    wires2x.judge(run, rows)
    assert run.fault


# the whole study on stand-in runs

def stand_in(skip=()):
    def simulate(run):
        wires2x.clear(run)
        index = 0 if run.load == "015" else 1
        own = [row for row in wires2x.read_rows(run.config, run.root) if row.bench == run.bench]
        kept = [row for row in own if (row.name, run.load, run.corner) not in skip]
        lines = [f"{row.name},{run.corner},{FIGURES[row.name][index]},{row.unit},schematic" for row in kept]
        values_csv(run.root / run.out / "spec" / "values.csv", lines)
        missed = [row for row in own if not row.stretch and row.margin(FIGURES[row.name][index]) < 0]
        run.code = 1 if missed or len(kept) < len(own) else 0
        run.minutes, run.cpu_minutes = 0.5, 0.7
    return simulate


@pytest.fixture
def study(tmp_path, monkeypatch):
    project(tmp_path)
    monkeypatch.setattr(wires2x, "ROOT", tmp_path)
    monkeypatch.setattr(wires2x, "commit", lambda root: "0123abc with a clean tree")
    return tmp_path


def test_the_report_names_the_commit_each_command_and_the_margins(study, monkeypatch):
    monkeypatch.setattr(wires2x, "simulate", stand_in())
    assert wires2x.main(["--jobs", "3"]) == 0
    text = (study / "runs" / "wires2x.md").read_text()
    assert text.startswith("Generated by tools/wires2x.py")
    assert "commit 0123abc with a clean tree" in text
    runs = wires2x.plan(["015", "030"], study)
    assert len(runs) == 30
    for run in runs:
        assert f"`{run.command}`" in text
    assert "`CWIRE=0.30f signoff sim signoff/ilcm.toml loop --corner ff --out build/wires2x/030/loop_ff`" in text
    assert "| duty | ss | 49.6 | 52.5 | >= 47 and <= 53 % | 2.6 | 0.5 | -2.1 | met |" in text
    assert "| range_low | tt | 2.8 | 3.1 | <= 5 GHz | 2.2 | 1.9 | -0.3 | met |" in text
    assert "| spur_margin (stretch) | ff | -47.8 | -38 | <= -40 dBc | 7.8 | -2 | -9.8 | missed |" in text
    assert "- spur_margin (stretch) at tt: -38 dBc against <= -40 dBc (met at 0.15 fF)" in text
    assert "| power | ss |" not in text


def test_a_row_missing_at_030_is_not_measured_and_fails_the_study(study, monkeypatch):
    monkeypatch.setattr(wires2x, "simulate", stand_in(skip={("reset_to_lock", "030", "ss")}))
    assert wires2x.main([]) == 1
    text = (study / "runs" / "wires2x.md").read_text()
    assert "| reset_to_lock | ss | 7.4 |  | <= 10 us | 2.6 |  |  | not measured (model at ss failed) |" in text
    assert "- reset_to_lock at ss: not measured (model at ss failed)" in text
    assert "failed: no figure was left (log build/wires2x/030/model_ss.log)" in text


def test_the_base_figures_are_read_from_a_signoff_run(study, monkeypatch):
    monkeypatch.setattr(wires2x, "simulate", stand_in())
    rows = wires2x.read_rows("signoff/ilcm.toml", study)
    values_csv(study / "base" / "spec" / "values.csv",
               [f"{row.name},{corner},{FIGURES[row.name][0]},{row.unit},schematic" for row in rows for corner in row.corners])
    arguments = ["--base", "base/spec", "--base-command", "bash .ci/run", "--base-commit", "feed123"]
    assert wires2x.main(arguments) == 0
    text = (study / "runs" / "wires2x.md").read_text()
    assert "read from base/spec/values.csv, left by `bash .ci/run` on commit feed123" in text
    assert "build/wires2x/015" not in text
    assert "| duty | ss | 49.6 | 52.5 |" in text


def test_a_garbled_base_stops_the_study_before_any_run(study, monkeypatch):
    def never(run):
        raise AssertionError("a run was started")
    monkeypatch.setattr(wires2x, "simulate", never)
    values_csv(study / "base" / "values.csv", ["range_low,tt,2.8,GHz"])
    arguments = ["--base", "base", "--base-command", "bash .ci/run", "--base-commit", "feed123"]
    assert wires2x.main(arguments) == 1
    assert not (study / "runs" / "wires2x.md").exists()


def test_base_needs_its_command_and_commit():
    with pytest.raises(SystemExit):
        wires2x.arguments(["--base", "build/signoff/ilcm/spec"])


@pytest.mark.parametrize("load", ["015", "030"])
def test_a_figure_missing_at_either_load_leaves_the_study_incomplete(tmp_path, load):
    rows = project(tmp_path)
    figures = {(key, row.name, corner): FIGURES[row.name][index] for index, key in enumerate(("015", "030"))
               for row in rows for corner in row.corners}
    assert wires2x.report(rows, figures, [], "0123abc")[1]
    del figures[load, "divider_counts", "ff"]
    text, complete = wires2x.report(rows, figures, [], "0123abc")
    assert not complete
    if load == "030":
        assert "| divider_counts | ff | 0 |  | <= 0 periods | 0 |  |  | not measured (no divider_counts at ff in the run's values.csv) |" in text
    else:
        assert "| divider_counts | ff |  | 0 | <= 0 periods |  | 0 |  | met, no figure at 0.15 fF |" in text


def test_a_miss_says_whether_the_row_was_met_at_015(tmp_path):
    rows = [row for row in project(tmp_path) if row.name == "range_low"]
    figures = {("015", "range_low", "tt"): 5.5, ("030", "range_low", "tt"): 5.6,
               ("015", "range_low", "ss"): 4.9, ("030", "range_low", "ss"): 5.1}
    text, _ = wires2x.report(rows, figures, [], "0123abc")
    assert "- range_low at tt: 5.6 GHz against <= 5 GHz (missed too at 0.15 fF)" in text
    assert "- range_low at ss: 5.1 GHz against <= 5 GHz (met at 0.15 fF)" in text
    assert "- range_low at ff: not measured (no range_low at ff in the run's values.csv)" in text


def test_a_run_hands_its_wire_load_to_signoff_and_keeps_its_log(tmp_path, monkeypatch):
    rows = project(tmp_path)
    (tmp_path / "bin").mkdir()
    stand_in_signoff = tmp_path / "bin" / "signoff"
    stand_in_signoff.write_text('#!/bin/sh\necho "CWIRE=$CWIRE $*"\nmkdir -p "${7:?}/spec"\n'
                                'printf "row,where,value,unit,netlist\\ndivider_counts,$5,1,periods,schematic\\n" '
                                '> "${7:?}/spec/values.csv"\nexit 1\n')
    stand_in_signoff.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{wires2x.os.environ['PATH']}")
    run = Run("030", "div", "ff", tmp_path)
    stale = tmp_path / run.out / "spec" / "old.csv"
    stale.parent.mkdir(parents=True)
    stale.write_text("")
    wires2x.simulate(run)
    assert run.code == 1 and run.minutes >= 0 and run.cpu_minutes >= 0
    assert not stale.exists()
    log = (tmp_path / run.log).read_text()
    assert log == "CWIRE=0.30f sim signoff/ilcm.toml div --corner ff --out build/wires2x/030/div_ff\n"
    assert wires2x.judge(run, rows) == {"divider_counts": 1.0}
    assert run.missed == ("divider_counts",) and not run.fault
