"""Reference phase steps and the settling run on the model, timed the way the loop bench times the transistor runs."""

import tempfile
from pathlib import Path

import numpy as np

from . import model_fit, model_run
from .spice import ROOT, SimulationError

N = 24
REF_HZ = 250e6
# Runs B and C start from the null and hold it for 3 cycles before their step, and so does this run.
CYCLES_BEFORE = 3
CYCLES_STEP = 8
START_ERROR = 0.0


def phase_run(parameters, step_s, step_at, step_cycles, folder=None, setting=None, start_error_s=START_ERROR,
              rtl=model_run.RTL_SOURCES, gain=0, fraction=0, name=None):
    """Phase error a reference cycle: step_at cycles from start_error_s, a reference step of step_s for step_cycles
    cycles, then the step back for step_cycles + 1 cycles. The logic is strapped into TRACK at setting (range, band,
    code) and fraction (1/256 LSB), by default the fitted setting nearest N f_ref, and a gain above zero is written
    to the gain register first. The ring starts settled at the strap."""
    fitted = model_fit.read_parameters(parameters)
    range_code, band, code = setting or model_fit.best_setting(fitted, N * REF_HZ)
    folder = Path(folder or tempfile.mkdtemp(prefix="model_step_", dir=ROOT / "build"))
    vvp = model_run.build(folder, rtl)
    name = name or f"model_phase_step_{'up' if step_s > 0 else 'down'}"
    record = folder / f"{name}.txt"
    model_run.run(vvp, parameters, "phase_step", record, strap_range=range_code, strap_band=band, strap_dac=code,
                  strap_fraction=fraction, step_s=step_s, start_error_s=start_error_s, step_at=step_at,
                  step_cycles=step_cycles, gain=gain)
    data = model_run.read_record(record)
    errors = data["error_s"][data["cycle"] >= 0]
    if errors.size != step_at + 2 * step_cycles + 1:
        raise SimulationError(f"phase run {name} holds {errors.size} cycles")
    return errors


def step_errors(parameters, step_s, folder=None, **options):
    """The phase error of one step run: CYCLES_BEFORE cycles from the start error, the step for CYCLES_STEP
    cycles and the step back for CYCLES_STEP + 1."""
    return phase_run(parameters, step_s, CYCLES_BEFORE, CYCLES_STEP, folder, **options)


def settling_errors(parameters, cycles, start_error_s, folder=None, **options):
    """The phase error over cycles + 1 reference cycles from start_error_s, with no step: run A on the model."""
    return phase_run(parameters, 0.0, cycles, 0, folder, start_error_s=start_error_s, name="model_settling",
                     **options)


def step_records(parameters, step_s=20e-12, folder=None, **options):
    """The phase errors of the model's runs B and C: a reference step of +step_s and one of -step_s, each in a run
    of its own from the start error."""
    if not step_s > 0:
        raise SimulationError("the first phase step must be positive")
    return tuple(step_errors(parameters, sign * step_s, folder, **options) for sign in (1, -1))


def step_taus(parameters, step_s=20e-12, folder=None, records=None, **options):
    """Time constants to 1/e of the model's recovery from a reference step of +step_s and of -step_s, each in a
    run of its own from the null as the loop bench's runs B and C, and measured by its own step_time_constant.
    records: the two runs' errors where step_records has them already."""
    from .bench_loop import step_time_constant

    records = records or step_records(parameters, step_s, folder, **options)
    window = (CYCLES_BEFORE, CYCLES_BEFORE + CYCLES_STEP)
    return tuple(step_time_constant(errors, *window) for errors in records)


def step_pulls(records):
    """The share of each step that the model's first pulse after it takes out, as the loop bench's step_pull
    reads beta_pos and beta_neg from runs B and C."""
    from .bench_loop import step_pull

    return tuple(step_pull(errors, CYCLES_BEFORE) for errors in records)


def step_tau(parameters, step_s, folder=None, **options):
    """Time constant of the recovery from a reference step of step_s."""
    if step_s == 0:
        raise SimulationError("a phase step of zero has no time constant")
    rising, falling = step_taus(parameters, abs(step_s), folder, **options)
    return rising if step_s > 0 else falling


def model_error_pct(tau_model, tau_transistors):
    """|tau_model - tau_transistors| / tau_transistors in %, the worse of the pairs given (one a step sign)."""
    tau_model = np.atleast_1d(np.asarray(tau_model, dtype=float))
    tau_transistors = np.atleast_1d(np.asarray(tau_transistors, dtype=float))
    if tau_model.shape != tau_transistors.shape or not (np.all(tau_transistors > 0) and np.all(tau_model >= 0)):
        raise SimulationError("model and transistor time constants must pair up and be positive")
    return float(np.max(np.abs(tau_model - tau_transistors) / tau_transistors) * 100)
