"""Icarus runs of the loop model around the real logic, and the figures taken from their records."""

import math
import subprocess
from pathlib import Path

import numpy as np

from .spice import ROOT, SimulationError

MODEL_SOURCES = (ROOT / "model" / "ilcm_model.sv", ROOT / "model" / "tb_model.sv")
RTL_SOURCES = (ROOT / "rtl" / "ilcm_ctrl.sv",)
RECORD_COLUMNS = ("cycle", "time_s", "error_s", "dac", "accumulator", "lock", "state", "inj_en")


def build(folder, rtl=RTL_SOURCES):
    """Compile the figure testbench with the model and the logic; returns the vvp file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "tb_model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_model", "-o", str(out),
               *map(str, MODEL_SOURCES), *map(str, rtl)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise SimulationError(f"the model testbench did not compile:\n{done.stdout}{done.stderr}")
    return out


def run(vvp, parameters, figure, record, **plusargs):
    """One figure run; returns its printed lines. A refused parameter file or a run that does not reach its
    end raises."""
    args = ["vvp", "-N", str(vvp), f"+model_parameters={parameters}", f"+figure={figure}", f"+record={record}"]
    args += [f"+{name}={value}" for name, value in plusargs.items()]
    done = subprocess.run(args, capture_output=True, text=True, cwd=Path(record).parent)
    text = done.stdout + done.stderr
    Path(record).with_suffix(".log").write_text(text)
    if done.returncode != 0 or "MODEL ERROR" in text or "model run done" not in text:
        raise SimulationError(f"model run {figure} failed (exit {done.returncode}):\n{text[-2000:]}")
    return text


def read_record(path):
    """The per-cycle record of a figure run. Cycle 0 is the run's mark (the first cycle after a step is applied,
    or the first aligned cycle); cycles before it are the baseline."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing model record {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(RECORD_COLUMNS):
            raise SimulationError(f"{path}:{number}: garbled record line '{line}'")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise SimulationError(f"{path}:{number}: garbled record line '{line}'")
    if not rows:
        raise SimulationError(f"empty model record {path}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite values")
    return {name: data[:, i] for i, name in enumerate(RECORD_COLUMNS)}


def lock_time(text):
    """Reset to lock in seconds from a lock_time run's log; a run that never locked raises."""
    for line in text.splitlines():
        if line.startswith("lock at "):
            return float(line.split()[2]) * 1e-6
        if line.startswith("no lock in"):
            raise SimulationError(f"the model did not lock: {line}")
    raise SimulationError("the lock_time run printed neither a lock time nor a miss")


def settling_tau(times, values, start, step_time, baseline_cycles=32, final_cycles=200):
    """Time from step_time for a step response to reach 1 - 1/e of its move. values[start] is the first sample
    that the step can move; the response starts from the mean of the baseline cycles before it and settles on
    the mean of the final cycles. Linear between samples."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if (times.shape != values.shape or start < baseline_cycles or values.size < start + final_cycles + 2
            or not (np.all(np.isfinite(values)) and np.all(np.isfinite(times)))):
        raise SimulationError("step record too short or not finite")
    initial = float(np.mean(values[start - baseline_cycles:start]))
    final = float(np.mean(values[-final_cycles:]))
    move = final - initial
    if abs(move) < 1e-9:
        raise SimulationError("the step moved nothing")
    part = (values[start:] - initial) / move
    reached = np.flatnonzero(part >= 1 - math.exp(-1))
    if reached.size == 0:
        raise SimulationError("the step response never reached 63% of its move")
    k = reached[0]
    if k == 0:
        raise SimulationError("the step response had moved before the step")
    fraction = (1 - math.exp(-1) - part[k - 1]) / (part[k] - part[k - 1])
    crossing = times[start + k - 1] + fraction * (times[start + k] - times[start + k - 1])
    if crossing <= step_time:
        raise SimulationError("the step response moved before the step")
    return crossing - step_time


def slips(errors, period):
    """Cycle slips in a record of phase errors: steps between adjacent cycles of more than half a period, where the
    nearest crossing has changed."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)) or not period > 0:
        raise SimulationError("no usable error record for slips")
    return int(np.sum(np.abs(np.diff(errors)) > period / 2))


def bandwidth_hz(tau):
    if not tau > 0:
        raise SimulationError(f"time constant {tau} is not positive")
    return 1.0 / (2 * math.pi * tau)


def mean_step_response(records, signs, column="accumulator"):
    """Times and the mean of one column over several step runs, each turned by the sign of its step. Every record
    must hold the same cycles; the mark (cycle 0) is returned as an index."""
    if not records or len(records) != len(signs):
        raise SimulationError("the step runs and their signs do not pair up")
    first = records[0]
    for data in records[1:]:
        if data["cycle"].shape != first["cycle"].shape or np.any(data["cycle"] != first["cycle"]):
            raise SimulationError("the step runs do not hold the same cycles")
    marks = np.flatnonzero(first["cycle"] == 0)
    if marks.size != 1:
        raise SimulationError("a step run has no single mark at cycle 0")
    mean = np.mean([sign * data[column] for data, sign in zip(records, signs)], axis=0)
    return first["time_s"], mean, int(marks[0])


def relock_time(data, start):
    """Time from the step (just before record line start) until lock is held to the end of the run; 0 when lock
    never dropped. A run that ends without lock raises."""
    lock = np.asarray(data["lock"][start:], dtype=float)
    if lock.size == 0 or start < 1:
        raise SimulationError("no cycles around the step")
    if lock[-1] != 1:
        raise SimulationError("lock is not held at the end of the run")
    dropped = np.flatnonzero(lock != 1)
    if dropped.size == 0:
        return 0.0
    return float(data["time_s"][start + dropped[-1] + 1] - data["time_s"][start - 1])
