"""Reference phase steps on the model, timed the way the loop bench times the transistor runs."""

import tempfile
from pathlib import Path

import numpy as np

from . import model_fit, model_run
from .spice import ROOT, SimulationError

N = 24
REF_HZ = 250e6
# Runs B and C start from the null and settle 8 cycles before the +20 ps step, and so does this run. From a
# 30 ps start the model's slow ring sits where the late pull only just matches its drift, and is still moving
# when the step comes.
CYCLES_BEFORE = 8
CYCLES_STEP = 12
START_ERROR = 0.0


def step_errors(parameters, step_s, folder=None, setting=None, start_error_s=START_ERROR,
                rtl=model_run.RTL_SOURCES, gain=0, fraction=0):
    """Phase error a reference cycle: CYCLES_BEFORE cycles from start_error_s, a reference step of step_s for
    CYCLES_STEP cycles, then the step back for CYCLES_STEP + 1 cycles. The logic is strapped into TRACK at
    setting (range, band, code) and fraction (1/256 LSB), by default the fitted setting nearest N f_ref, and a
    gain above zero is written to the gain register first. The ring starts settled at the strap."""
    fitted = model_fit.read_parameters(parameters)
    range_code, band, code = setting or model_fit.best_setting(fitted, N * REF_HZ)
    folder = Path(folder or tempfile.mkdtemp(prefix="model_step_", dir=ROOT / "build"))
    vvp = model_run.build(folder, rtl)
    record = folder / f"model_phase_step_{'up' if step_s > 0 else 'down'}.txt"
    model_run.run(vvp, parameters, "phase_step", record, strap_range=range_code, strap_band=band, strap_dac=code,
                  strap_fraction=fraction, step_s=step_s, start_error_s=start_error_s, step_at=CYCLES_BEFORE, step_cycles=CYCLES_STEP,
                  gain=gain)
    data = model_run.read_record(record)
    errors = data["error_s"][data["cycle"] >= 0]
    if errors.size != CYCLES_BEFORE + 2 * CYCLES_STEP + 1:
        raise SimulationError(f"phase step record holds {errors.size} cycles")
    return errors


def step_taus(parameters, step_s=20e-12, folder=None, **options):
    """Time constants to 1/e of the model's recovery from a reference step of +step_s and then of -step_s, in
    one run laid out as the loop bench's runs B and C and measured by its own step_time_constant."""
    from .bench_loop import step_time_constant

    if not step_s > 0:
        raise SimulationError("the first phase step must be positive")
    errors = step_errors(parameters, step_s, folder, **options)
    return (step_time_constant(errors, CYCLES_BEFORE, CYCLES_BEFORE + CYCLES_STEP),
            step_time_constant(errors, CYCLES_BEFORE + CYCLES_STEP, None))


def step_tau(parameters, step_s, folder=None, **options):
    """Time constant of the recovery from a reference step of step_s: a positive step is the run's first, a
    negative one its second, as in the loop bench."""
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
