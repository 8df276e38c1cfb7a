#!/usr/bin/env python3
"""The wire-load study: every analog bench again with each local net's wire load doubled, into runs/wires2x.md."""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import os
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ilcm.toml"
REPORT = "runs/wires2x.md"
OUT = "build/wires2x"

BENCHES = ("ring", "conv", "div", "model", "loop")
CORNERS = ("tt", "ss", "ff")
LOADS = {"015": "0.15f", "030": "0.30f"}

# longest first, so that the short runs fill in at the end
ORDER = ("loop", "conv", "model", "ring", "div")

HEADER = ["row", "where", "value", "unit", "netlist"]


class StudyError(RuntimeError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    quantity: str
    unit: str = ""
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    corners: tuple = CORNERS

    @property
    def limit(self):
        bars = []
        if self.min is not None:
            bars.append(f">= {self.min:g}")
        if self.max is not None:
            bars.append(f"<= {self.max:g}")
        return " and ".join(bars) + f" {self.unit}".rstrip()

    def margin(self, value):
        """Distance to the limit, positive inside it. A row with both bars takes the nearer one."""
        sides = []
        if self.min is not None:
            sides.append(value - self.min)
        if self.max is not None:
            sides.append(self.max - value)
        return min(sides)


@dataclasses.dataclass
class Run:
    load: str
    bench: str
    corner: str
    root: Path = ROOT
    config: str = CONFIG
    code: int | None = None
    minutes: float | None = None
    cpu_minutes: float | None = None
    fault: str = ""
    missed: tuple = ()

    @property
    def out(self):
        return f"{OUT}/{self.load}/{self.bench}_{self.corner}"

    @property
    def log(self):
        return f"{self.out}.log"

    @property
    def words(self):
        return ["signoff", "sim", self.config, self.bench, "--corner", self.corner, "--out", self.out]

    @property
    def command(self):
        return f"CWIRE={LOADS[self.load]} " + " ".join(self.words)


# rows

def read_rows(config, root=ROOT):
    """The [[spec]] rows of the configuration and every file it includes, for the analog benches only."""
    seen = set()

    def entries(name):
        path = root / name
        if path in seen:
            return []
        seen.add(path)
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
        included = table.get("include", [])
        found = []
        for other in [included] if isinstance(included, str) else included:
            found += entries(other)
        return found + table.get("spec", [])

    rows = []
    for entry in entries(config):
        bench, _, quantity = entry.get("figure", "").partition(".")
        if bench not in BENCHES:
            continue
        if "at" in entry or "samples" in entry:
            raise StudyError(f"row {entry['name']} has conditions or samples, which the study can't place in a corner")
        if entry.get("min") is None and entry.get("max") is None:
            raise StudyError(f"row {entry['name']} has no limit")
        corners = tuple(entry.get("corners", CORNERS))
        if unknown := [corner for corner in corners if corner not in CORNERS]:
            raise StudyError(f"row {entry['name']} names corners the study does not run: {', '.join(unknown)}")
        rows.append(Row(entry["name"], bench, quantity, entry.get("unit", ""), entry.get("min"), entry.get("max"),
                        bool(entry.get("stretch", False)), corners))
    if not rows:
        raise StudyError(f"{config} holds no row on the benches {', '.join(BENCHES)}")
    return rows


# figures

def read_values(path, rows):
    """{(row, corner): value} from a values.csv that signoff wrote, for the rows given. Where a row has more
    than one value at a corner the worst is kept."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    known = {row.name: row for row in rows}
    values = {}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (csv.Error, UnicodeDecodeError) as failure:
        raise StudyError(f"{path}: {failure}") from None
    if not lines or lines[0] != HEADER:
        raise StudyError(f"{path}: the first line is not {','.join(HEADER)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise StudyError(f"{path}:{number}: {len(line)} fields, not {len(HEADER)}")
        name, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: {text!r} is not finite")
        row = known.get(name)
        if row is None:
            continue
        if unit != row.unit:
            raise StudyError(f"{path}:{number}: row {name} is in {unit!r}, not {row.unit!r}")
        if (name, where) in values:
            value = min(values[name, where], value, key=row.margin)
        values[name, where] = value
    return values


# runs

def clear(run):
    out, log = run.root / run.out, run.root / run.log
    if out.exists():
        shutil.rmtree(out)
    log.unlink(missing_ok=True)
    log.parent.mkdir(parents=True, exist_ok=True)


def simulate(run):
    """One signoff sim, its output to the run's log. The bench's own cycles bound it, so there is no timeout."""
    clear(run)
    environment = os.environ | {"CWIRE": LOADS[run.load]}
    started = time.monotonic()
    with open(run.root / run.log, "w") as log:
        process = subprocess.Popen(run.words, cwd=run.root, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        # wait4 rather than wait, to get the CPU time of this run's own ngspice processes
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    run.code = process.returncode
    run.minutes = (time.monotonic() - started) / 60
    run.cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60


def judge(run, rows):
    """The run's figures at its corner. A non-zero exit stands as a miss of the rows only when every row of the
    bench has its figure and some row misses, because signoff sim also exits 1 for a missed row."""
    own = [row for row in rows if row.bench == run.bench]
    try:
        values = read_values(run.root / run.out / "spec" / "values.csv", own)
    except StudyError as failure:
        run.fault = str(failure)
        return {}
    values = {name: value for (name, where), value in values.items() if where == run.corner}
    if not values:
        run.fault = "no figure was left"
        return {}

    lacking = [row.name for row in own if row.name not in values]
    run.missed = tuple(row.name for row in own
                       if row.name in values and not row.stretch and row.margin(values[row.name]) < 0)
    if lacking:
        run.fault = f"no figure for {', '.join(lacking)}"
    elif run.code != 0 and not (run.code == 1 and run.missed):
        run.fault = f"signoff sim exited {run.code}" + " with every row met" * (run.code == 1)
    return values


def run_all(runs, rows, jobs):
    """{(load, row, corner): value} from every run, at most jobs of them side by side."""
    figures, lock = {}, threading.Lock()

    def say(words):
        # progress only: a closed terminal must not stop the runs
        with lock:
            try:
                print(f"wires2x: {words}", flush=True)
            except OSError:
                pass

    def one(run):
        say(run.command)
        try:
            simulate(run)
        except OSError as failure:
            run.fault = f"signoff sim did not start: {failure}"
            found = {}
        else:
            found = judge(run, rows)
        say(f"{run.bench} at {run.corner}, {fF(run.load)}: " + (f"failed, {run.fault}" if run.fault else
                                                                    f"exit {run.code}"))
        return run, found

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for run, found in pool.map(one, runs):
            figures |= {(run.load, name, run.corner): value for name, value in found.items()}
    return figures


def plan(loads, root=ROOT, config=CONFIG):
    return [Run(load, bench, corner, root, config) for bench in ORDER for corner in CORNERS for load in loads]


# report

def commit(root=ROOT):
    """HEAD, and whether tracked files differ from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if done.returncode:
            raise StudyError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    return head + (" with uncommitted changes to tracked files" if changed else " with a clean tree")


def number(value):
    return "" if value is None else f"{value:.4g}"


def fF(load):
    return f"{LOADS[load][:-1]} fF"


def table(rows, figures, reasons=None):
    """The table lines, and the misses at 0.30 fF as (row, corner, words). reasons holds a failed run's fault
    under (load, bench, corner)."""
    reasons = reasons or {}
    lines = ["| row | corner | 0.15 fF | 0.30 fF | limit | margin at 0.15 | margin at 0.30 | move | status at 0.30 |",
             "|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for row in rows:
        for corner in row.corners:
            base, doubled = figures.get(("015", row.name, corner)), figures.get(("030", row.name, corner))
            before = None if base is None else row.margin(base)
            after = None if doubled is None else row.margin(doubled)
            move = "" if before is None or after is None else f"{after - before:+.3g}"
            if doubled is None:
                why = reasons.get(("030", row.bench, corner), f"no {row.name} at {corner} in the run's values.csv")
                status = f"not measured ({why})"
                misses.append((row, corner, status))
            elif after < 0:
                status = "missed"
                before_words = ("no figure" if before is None else "met" if before >= 0 else "missed too")
                misses.append((row, corner, f"{doubled:.4g} {row.unit} against {row.limit} "
                                            f"({before_words} at 0.15 fF)"))
            else:
                status = "met"
            if base is None:
                status += ", no figure at 0.15 fF"
            name = row.name + " (stretch)" * row.stretch
            lines.append(f"| {name} | {corner} | {number(base)} | {number(doubled)} | {row.limit} | {number(before)} "
                         f"| {number(after)} | {move} | {status} |")
    return lines, misses


def report(rows, figures, runs, revision, base=None, minutes=None):
    """runs/wires2x.md as text. base is (folder, command, commit) when the 0.15 fF figures were read."""
    lines = ["Generated by tools/wires2x.py (`make wires2x`). Do not edit it by hand.", "", "# Wire loads doubled", "",
             "No analog block is drawn on ASAP7, so the ring, conv, div, model and loop benches are run at tt, ss "
             "and ff with the wire load on every local net (CWIRE) doubled from 0.15 fF to 0.30 fF. The figures are "
             "schematic, and the model bench's rows come from the model fitted at that load. The logic bench is "
             "digital and carries no wire load, and the bias bench has no row, so neither is run. The margin is the "
             "distance to the limit, positive when the row is met, and the move is the margin at 0.30 fF less the "
             "margin at 0.15 fF.", "",
             f"The runs were made on commit {revision}."]
    if minutes is not None:
        lines[-1] += f" The study took {minutes:.1f} minutes."
    if base:
        folder, command, made = base
        lines += ["", f"The 0.15 fF figures were read from {folder}/values.csv, left by `{command}` on commit {made}."]
    lines += ["", "| load | bench | corner | command | result | minutes | CPU minutes |", "|---|---|---|---|---|---|---|"]
    for run in runs:
        if run.fault:
            result = f"failed: {run.fault} (log {run.log})"
        elif run.missed:
            result = f"exit {run.code}, missed {', '.join(run.missed)}"
        else:
            result = f"exit {run.code}"
        lines.append(f"| {fF(run.load)} | {run.bench} | {run.corner} | `{run.command}` | {result} "
                     f"| {number(run.minutes)} | {number(run.cpu_minutes)} |")

    reasons = {(run.load, run.bench, run.corner): f"{run.bench} at {run.corner} failed" for run in runs if run.fault}
    body, misses = table(rows, figures, reasons)
    lines += ["", "## Margins", ""] + body + ["", "## Rows that fail at 0.30 fF", ""]
    lines += [f"- {row.name}{' (stretch)' * row.stretch} at {corner}: {words}" for row, corner, words in misses]
    if not misses:
        lines.append("None.")
    complete = not any(run.fault for run in runs) and all(
        (load, row.name, corner) in figures for load in LOADS for row in rows for corner in row.corners)
    return "\n".join(lines) + "\n", complete


# command line

def arguments(argv):
    parser = argparse.ArgumentParser(prog="wires2x.py", description="the benches again with doubled wire loads")
    parser.add_argument("--jobs", type=int, default=4, help="most runs side by side (4)")
    parser.add_argument("--base", help="a signoff run's spec folder to read the 0.15 fF figures from, in place of "
                                       "running the benches at 0.15 fF")
    parser.add_argument("--base-command", help="the command that made --base")
    parser.add_argument("--base-commit", help="the commit that --base was made on")
    parser.add_argument("--config", default=CONFIG)
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs takes 1 or more")
    if options.base and not (options.base_command and options.base_commit):
        parser.error("--base needs --base-command and --base-commit")
    if not options.base and (options.base_command or options.base_commit):
        parser.error("--base-command and --base-commit go with --base")
    return options


def main(argv):
    options = arguments(argv)
    started = time.monotonic()
    try:
        rows = read_rows(options.config, ROOT)
        revision = commit(ROOT)
        figures, base = {}, None
        if options.base:
            values = read_values(ROOT / options.base / "values.csv", rows)
            figures = {("015", name, where): value for (name, where), value in values.items()}
            base = (options.base, options.base_command, options.base_commit)
    except (StudyError, OSError, tomllib.TOMLDecodeError) as failure:
        print(f"wires2x: {failure}", file=sys.stderr)
        return 1

    runs = plan(["030"] if options.base else ["015", "030"], ROOT, options.config)
    figures |= run_all(runs, rows, options.jobs)
    text, complete = report(rows, figures, runs, revision, base, (time.monotonic() - started) / 60)
    path = ROOT / REPORT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wires2x: wrote {REPORT}" + ("" if complete else "; some runs failed or some rows have no figure"))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
