#!/usr/bin/env python3
"""Closed loop on the behavioural ring and samplers with the real logic: lock run and reference phase steps."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from ilcm import measure  # noqa: E402
from ilcm.spice import SimulationError, print_figure, read_wrdata, run  # noqa: E402

DECK = ROOT / "benches" / "loop_behavioural.sp"
BUILD = ROOT / "build" / "loop_behavioural"

# Settled window and step runs, in reference cycles.
SETTLED_CYCLES = 200
STEP_CYCLE = 300
STEP_RUN_CYCLES = 500
STEP_PS = 20.0
HELD_LIMIT = 10e-12

COSIM_FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator")

# A step's recovery is fitted while the residual is above the bang-bang dither.
FIT_FLOOR = 0.25


def deck_parameters(text):
    """Every name=value on the deck's .param lines, as written."""
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                values[name] = value
    return values


def set_parameters(text, **values):
    """The deck with each named .param replaced; a name that isn't on exactly one .param line raises."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w]){name}=(\{{[^}}]*\}}|\S+)")
        hits = [i for i, line in enumerate(lines) if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise SimulationError(f"parameter {name} is on {len(hits)} .param lines of {DECK.name}")
        lines[hits[0]] = pattern.sub(f"{name}={value}", lines[hits[0]])
    return "\n".join(lines) + "\n"


def number(text):
    """A plain SPICE number with an optional scale suffix (20p, 6.0e9, 250e6)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    hit = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not hit:
        raise SimulationError(f"not a plain number: {text}")
    return float(hit.group(1)) * scale.get(hit.group(2), 1.0)


def read_vcd(path):
    """Value changes of every 1-bit wire in a VCD file: name -> (times in s, values 0/1, nan for x or z)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing VCD file {path}")
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    names, changes = {}, {}
    timescale = None
    now = 0.0
    words = path.read_text().split()
    i = 0
    while i < len(words):
        word = words[i]
        if word == "$timescale":
            end = words.index("$end", i)
            hit = re.fullmatch(r"(\d+)\s*(s|ms|us|ns|ps|fs)", "".join(words[i + 1 : end]))
            if not hit:
                raise SimulationError(f"garbled timescale in {path}")
            timescale = int(hit.group(1)) * units[hit.group(2)]
            i = end
        elif word in ("$date", "$version", "$comment", "$scope", "$upscope"):
            i = words.index("$end", i)
        elif word == "$var":
            end = words.index("$end", i)
            if end - i < 5 or words[i + 2] != "1":
                raise SimulationError(f"{path}: only 1-bit wires are read, got {' '.join(words[i:end])}")
            names[words[i + 3]] = words[i + 4]
            changes[words[i + 4]] = ([], [])
            i = end
        elif word.startswith("#"):
            if timescale is None:
                raise SimulationError(f"{path} has no timescale before its first time")
            now = int(word[1:]) * timescale
        elif word[0] in "01xXzZ" and word[1:] in names:
            times, values = changes[names[word[1:]]]
            times.append(now)
            values.append(float(word[0]) if word[0] in "01" else np.nan)
        elif word.startswith("$"):
            pass
        else:
            raise SimulationError(f"garbled VCD entry {word!r} in {path}")
        i += 1
    if not changes:
        raise SimulationError(f"no wires in {path}")
    return {name: (np.array(t), np.array(v)) for name, (t, v) in changes.items()}


def value_at(trace, times):
    t, v = trace
    index = np.searchsorted(t, times, side="right") - 1
    if np.any(index < 0):
        raise SimulationError("a digital value is asked for before its first change")
    return v[index]


def code_at(vcd, bits, times):
    """The binary code of the listed bits (MSB first) at each time."""
    code = np.zeros(len(times))
    for bit in bits:
        code = 2 * code + value_at(vcd[bit], times)
    if np.any(np.isnan(code)):
        raise SimulationError(f"unknown bit among {bits} at a sample instant")
    return code


BAND_BITS = [f"band{i}_d" for i in (3, 2, 1, 0)]
DAC_BITS = [f"dac{i}_d" for i in (6, 5, 4, 3, 2, 1, 0)]
STR_BITS = [f"str{i}_d" for i in (2, 1, 0)]
P_BITS = [f"p{i}_d" for i in (3, 2, 1, 0)]


def build_logic(folder):
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        ["bash", str(ROOT / "benches" / "cosim" / "build.sh"), str(folder)], capture_output=True, text=True
    )
    if result.returncode != 0:
        raise SimulationError(f"logic build failed:\n{result.stdout}{result.stderr}")


def simulate(name, **overrides):
    """Run the deck in its own folder and return the measured cycles."""
    folder = BUILD / name
    build_logic(folder)
    text = set_parameters(DECK.read_text(), **overrides)

    # ngspice can hang, not fail, when d_cosim's simulation file is missing.
    for logic in re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', text):
        if not (folder / logic).is_file():
            raise SimulationError(f"{folder}: the logic's simulation file {logic} is missing")
    log = run(folder, "loop", text)

    # A d_cosim whose simulation can't start only warns and runs on with its outputs stuck.
    for message in COSIM_FAILURES:
        if message in log:
            raise SimulationError(f"{folder}: '{message}' in loop.log")
    return cycles(folder, deck_parameters(text))


def cycles(folder, parameters):
    """Per reference cycle after the logic leaves reset: sample instant, phase error, codes and decisions."""
    wave = read_wrdata(folder / "loop.dat")
    vcd = read_vcd(folder / "loop.vcd")
    t = wave["time"]
    vdd = number(parameters["vdd"])
    vdc = number(parameters["vdc"])
    ndiv = int(number(parameters["ndiv"]))
    tref = 1.0 / number(parameters["fref"])

    ref_edges = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    samples = measure.crossings(t, wave["v(samp)"], vdd / 2, "rise")
    out_edges = measure.crossings(t, wave["v(p1)"], vdc, "rise")

    # one sample inside every cycle, from the release of the ring's phase to the last whole cycle
    hit = re.fullmatch(r"\{(\d+)\*tref\}", parameters["trelease"])
    if not hit:
        raise SimulationError(f"trelease must be written {{K*tref}}, got {parameters['trelease']}")
    release = int(hit.group(1)) * tref
    rise = vcd["injen_d"][0][np.flatnonzero(vcd["injen_d"][1] == 1)]
    if rise.size == 0 or not release <= rise[0] < release + tref / 4:
        raise SimulationError(f"{folder}: inj_en does not rise at the ring's release ({release * 1e9:g} ns)")
    first = int(np.searchsorted(ref_edges, release - tref / 4))
    ref_edges = ref_edges[first:]
    index = np.searchsorted(samples, ref_edges[:-1])
    samples = samples[np.clip(index, 0, samples.size - 1)]
    if np.any(samples < ref_edges[:-1]) or np.any(samples >= ref_edges[1:]):
        raise SimulationError(f"{folder}: a reference cycle without exactly one sample instant")
    errors = measure.phase_errors(t, wave["v(p1)"], wave["v(p3)"], samples)

    # the latch resolves 30 ps after the sample; read the decisions at a quarter period
    decide = samples + tref / 4
    data = {
        "ref_edges": ref_edges,
        "out_edges": out_edges,
        "samples": samples,
        "errors": errors,
        "band": code_at(vcd, BAND_BITS, samples),
        "dac": code_at(vcd, DAC_BITS, samples),
        "strength": code_at(vcd, STR_BITS, samples),
        "p": code_at(vcd, P_BITS, samples),
        "inj_en": value_at(vcd["injen_d"], samples),
        "lock": value_at(vcd["lock_d"], samples),
        "bb": value_at(vcd["bb"], decide),
        "rot": value_at(vcd["rot"], decide),
        "ndiv": ndiv,
        "tref": tref,
    }
    check_logic(folder, data, parameters)
    return data


def check_logic(folder, data, parameters):
    """The logic must come out of reset in TRACK with the strapped codes, at N and full strength."""
    ndiv = data["ndiv"]
    expected = {
        "band": number(parameters["band_start"]),
        "dac": number(parameters["dac_start"]),
        "strength": number(parameters["strength_full"]),
        "p": ndiv - 16,
        "inj_en": 1.0,
    }
    for name, value in expected.items():
        if data[name][0] != value:
            raise SimulationError(f"{folder}: {name} is {data[name][0]:g} at the first pulse, expected {value:g}")
    for name in ("band", "strength", "p", "inj_en"):
        if np.any(data[name] != data[name][0]):
            raise SimulationError(f"{folder}: {name} changed during the run")
    if np.any(np.isnan(data["bb"])) or np.any(np.isnan(data["rot"])):
        raise SimulationError(f"{folder}: a sampler decision is unknown")


def held(data):
    return measure.held_cycles(data["ref_edges"], data["out_edges"], data["ndiv"], data["errors"], HELD_LIMIT)


def lock_summary(data):
    errors = data["errors"] * 1e12
    dac = data["dac"]
    settled = slice(-SETTLED_CYCLES, None)
    final = int(round(dac[settled].mean()))
    reached = np.flatnonzero(dac >= final) if dac[0] <= final else np.flatnonzero(dac <= final)
    inside = np.flatnonzero(np.abs(errors) < 3.0)
    locked = np.flatnonzero(data["lock"] > 0.5)
    return {
        "held_cycles": held(data),
        "phase_err_ps": errors[settled].mean(),
        "phase_err_rms_ps": np.sqrt(np.mean(errors[settled] ** 2)),
        "phase_err_peak_ps": np.abs(errors[settled]).max(),
        "first_error_ps": errors[0],
        "cycles_within_3ps": float(inside[0]) if inside.size else np.nan,
        "dac_start": dac[0],
        "dac_final_mean": dac[settled].mean(),
        "dac_final_min": dac[settled].min(),
        "dac_final_max": dac[settled].max(),
        "cycles_to_final_code": float(reached[0]) if reached.size else np.nan,
        "dac_changes_per_cycle": np.mean(np.diff(dac[settled]) != 0),
        "late_fraction": data["bb"][settled].mean(),
        "lock_first_cycle": float(locked[0]) if locked.size else np.nan,
        "lock_final": data["lock"][-1],
        "slips": float(np.sum(data["rot"] < 0.5)),
    }


def step_summary(data, tstep, step_ps):
    """Recovery of a reference step of step_ps (positive delays the reference, so the ring turns early).

    The residual is (e - e_before) / (-step). tau_fit is -1 / slope of ln(residual) against time while the
    residual is above FIT_FLOOR; tau_63 is the time from the shifted reference edge until the residual first falls
    below 1/e, interpolated in ln(residual) between samples.
    """
    errors = data["errors"]
    samples = data["samples"]
    tref = data["tref"]
    after = np.flatnonzero(samples > tstep)
    if after.size < 20 or after[0] < 100:
        raise SimulationError("the step run has too few cycles around the step")
    k0 = after[0]
    before = errors[k0 - 100 : k0].mean()
    residual = (errors[k0:] - before) / (-step_ps * 1e-12)
    edge = data["ref_edges"][k0]
    time = samples[k0:] - edge

    fit = 0
    while fit < residual.size and residual[fit] > FIT_FLOOR:
        fit += 1
    if fit < 2:
        raise SimulationError(f"step {step_ps:+g} ps: fewer than 2 samples above the fit floor")
    slope = np.polyfit(time[:fit], np.log(residual[:fit]), 1)[0]
    if slope >= 0:
        raise SimulationError(f"step {step_ps:+g} ps: the error does not recover")
    below = np.flatnonzero(residual < np.exp(-1.0))
    if below.size == 0 or below[0] == 0:
        tau_63 = time[0] if below.size else np.nan
    else:
        j = below[0]
        r0, r1 = np.log(max(residual[j - 1], 1e-9)), np.log(max(residual[j], 1e-9))
        tau_63 = time[j - 1] + (-1.0 - r0) / (r1 - r0) * (time[j] - time[j - 1])
    late = errors[k0 + 100 :] if errors.size > k0 + 150 else errors[-50:]
    return {
        "tau_fit_ns": -1e9 / slope,
        "tau_fit_cycles": -1.0 / slope / tref,
        "tau_63_ns": tau_63 * 1e9,
        "first_error_ps": errors[k0] * 1e12,
        "error_before_ps": before * 1e12,
        "error_after_ps": late.mean() * 1e12,
        "dac_before": data["dac"][k0 - 100 : k0].mean(),
        "dac_after": data["dac"][k0 + 100 :].mean(),
        "held_cycles": held(data),
    }


def plot(path, runs):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lock = runs["lock"]
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    cycle = np.arange(lock["errors"].size)
    axes[0].plot(cycle, lock["errors"] * 1e12, lw=0.8)
    axes[0].set_ylabel("phase error (ps)")
    axes[0].axhline(0, color="k", lw=0.5)
    axes[1].step(cycle, lock["dac"], where="post", lw=0.8)
    axes[1].set_ylabel("DAC code")
    axes[1].set_xlabel("reference cycle")
    axes[0].set_title("behavioural ring and samplers, real logic, tt placeholders")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=None, help="lock run length (the deck's ncycles if not given)")
    parser.add_argument("--no-steps", action="store_true", help="lock run only")
    parser.add_argument("--plot", type=Path, help="write the lock transient to this PNG")
    args = parser.parse_args(argv)

    parameters = deck_parameters(DECK.read_text())
    tref = 1.0 / number(parameters["fref"])
    if args.cycles is not None and args.cycles < SETTLED_CYCLES + 100:
        parser.error(f"--cycles must be at least {SETTLED_CYCLES + 100}")
    overrides = {"ncycles": str(args.cycles)} if args.cycles is not None else {}
    runs = {"lock": simulate("lock", **overrides)}
    summary = lock_summary(runs["lock"])
    for name, value in summary.items():
        print_figure(f"lock.{name}", value)

    if not args.no_steps:
        tstep = (STEP_CYCLE + 0.75) * tref
        for label, step_ps in (("plus", STEP_PS), ("minus", -STEP_PS)):
            runs[label] = simulate(
                f"step_{label}", ncycles=str(STEP_RUN_CYCLES), tstep=f"{tstep:.6e}", dstep=f"{step_ps:g}p"
            )
            for name, value in step_summary(runs[label], tstep, step_ps).items():
                print_figure(f"step_{label}.{name}", value)

    if args.plot:
        plot(args.plot, runs)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as failure:
        print(f"loop_behavioural: {failure}", file=sys.stderr)
        sys.exit(1)
