"""Bias currents at the corner: iref and iconv into their real loads, and their spread over mismatch seeds."""

import re
from pathlib import Path

import numpy as np

from .spice import Corner, SimulationError, apply_mismatch, control, deck, print_figure, run

SEEDS = range(1, 31)

# Plain Newton only. ngspice falls back to a transient operating point when the others are off,
# so its note is refused as well.
NO_STEPPING = ".option gminsteps=0 srcsteps=0"
STEPPING_NOTES = re.compile(r"gmin stepping|source stepping|Transient op started", re.I)


def load_device(netlist_text, subckt, device, node, name):
    """One device of another block, copied as a bench load with its drain and gate on node."""
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower() == device.lower():
            source, bulk = words[3], words[4]
            supply = {"vdd": "vdd", "vss": "0"}
            if source not in supply or bulk not in supply:
                raise SimulationError(f"{subckt}.{device} is not tied to a rail")
            return " ".join([name, node, node, supply[source], supply[bulk], *words[5:]])
    raise SimulationError(f"{subckt} has no device {device} to load the bias with")


def bias_body(corner, netlist=None):
    """ibias with idac's reference diode on iref and s2d's bias diode on iconv, the whole DC load of each."""
    text = Path(netlist or corner.netlist).read_text()
    idac_diode = load_device(text, "idac", "Nref", "iref_load", "Nload_ref")
    s2d_diode = load_device(text, "s2d", "Nbias", "iconv_load", "Nload_conv")
    return f"""Vdd vdd 0 dc {corner.vdd}
Xbias vdd 0 iref iconv ibias
Vref iref_load iref dc 0
{idac_diode}
Vconv iconv_load iconv dc 0
{s2d_diode}
"""


def read_print(log, name):
    """A value that the deck printed as 'name = number'."""
    hit = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not hit:
        raise SimulationError(f"the log holds no value for {name}")
    try:
        value = float(hit.group(1))
    except ValueError:
        raise SimulationError(f"garbled value for {name}: {hit.group(1)}")
    if not np.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    return value


def check_plain_newton(log):
    """Refuse an operating point that needed gmin, source or transient stepping."""
    hit = STEPPING_NOTES.search(log)
    if hit:
        raise SimulationError(f"the operating point needed stepping: '{hit.group(0)}'")
    return int(read_print(log, "Total iterations"))


def operating_point(corner, name="bias_op", netlist=None):
    """iref and iconv in A, gf in V and the Newton iterations, from plain Newton iterations only."""
    lines = ["op", "print i(vref)", "print i(vconv)", "print v(xbias.gf)", "rusage totiter"]
    body = f"{NO_STEPPING}\n{bias_body(corner, netlist)}\n{control(*lines)}"
    text = deck(corner, "bias operating point", body, netlist=netlist, shunt=False)
    log = run(corner, name, text)
    return {
        "iref": read_print(log, "i(vref)"),
        "iconv": read_print(log, "i(vconv)"),
        "gf": read_print(log, "v(xbias.gf)"),
        "iterations": check_plain_newton(log),
    }


def spread(values):
    """Mean, sample sigma and the value furthest from the mean, for one output over the seeds."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SimulationError("a mismatch spread needs two or more finite values")
    mean = values.mean()
    worst = values[np.argmax(np.abs(values - mean))]
    return {"mean": mean, "sigma": values.std(ddof=1), "worst": worst}


def mismatch_run(corner, seeds=SEEDS):
    """iref and iconv for each fixed seed, delvtrand on every device of the cells."""
    results = []
    for seed in seeds:
        path = corner.dir / f"cells_bias_seed{seed}.spice"
        path.write_text(apply_mismatch(Path(corner.netlist).read_text(), seed, resistors=(), in_subckts=()))
        results.append(operating_point(corner, f"bias_seed{seed}", netlist=str(path)))
    return results


def main():
    corner = Corner()
    nominal = operating_point(corner)
    print_figure("iref_ua", nominal["iref"] * 1e6)
    print_figure("iconv_ua", nominal["iconv"] * 1e6)
    print_figure("bias_gf_v", nominal["gf"])
    print_figure("bias_op_iterations", nominal["iterations"])
    if corner.process != "tt":
        return 0
    seeds = mismatch_run(corner)
    for output in ("iref", "iconv"):
        figures = spread([seed[output] for seed in seeds])
        print_figure(f"{output}_mean_ua", figures["mean"] * 1e6)
        print_figure(f"{output}_sigma_pct", 100 * figures["sigma"] / figures["mean"])
        print_figure(f"{output}_worst_ua", figures["worst"] * 1e6)
    return 0
