#!/usr/bin/env python3
"""Run A on the model and runs L, B and C on transistors, from the loop bench's records."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ilcm.bench_loop import CYCLES_LOCK  # noqa: E402
from ilcm.model_run import read_record  # noqa: E402
from ilcm.spice import SimulationError  # noqa: E402

RUN = "build/signoff/ilcm/spec/loop/tt"


def transistor_record(path):
    data = np.genfromtxt(path, delimiter=",", names=True)
    return data["cycle"], data["error_ps"], data["dac"]


def model_record(path):
    data = read_record(path)
    kept = data["cycle"] >= 0
    return data["cycle"][kept], data["error_s"][kept] * 1e12, data["dac"][kept]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=RUN, help="loop bench folder holding held_errors.csv, step_*/ and model/")
    parser.add_argument("--label", default="loop bench of make test", help="the run, as the plot names it")
    parser.add_argument("--out", default="doc/lock_transient.png")
    args = parser.parse_args()
    run = Path(args.run)
    sources = {"A, model": [(model_record, run / "model" / "runs" / "model_settling.txt")],
               "L": [(transistor_record, run / "held_errors.csv")],
               "B, C": [(transistor_record, run / f"step_{sign}" / f"step_{sign}_errors.csv") for sign in ("pos", "neg")]}
    records = {}
    for name, paths in sources.items():
        records[name] = []
        for reader, path in paths:
            if not path.is_file():
                print(f"plot_lock: no record at {path}; run the loop bench first", file=sys.stderr)
                return 1
            try:
                cycles, errors, codes = reader(path)
            except (SimulationError, ValueError) as failure:
                print(f"plot_lock: {path}: {failure}", file=sys.stderr)
                return 1
            if cycles.size < 10:
                print(f"plot_lock: {path} holds {cycles.size} cycles", file=sys.stderr)
                return 1
            records[name].append((cycles, errors, codes))

    figure, axes = plt.subplots(2, 3, sharey="row", figsize=(9.0, 4.2), dpi=100)
    for column, (name, traces) in enumerate(records.items()):
        top, bottom = axes[0, column], axes[1, column]
        for cycles, errors, codes in traces:
            top.plot(cycles, errors, ".-", lw=0.8, ms=3)
            bottom.step(cycles, codes, where="post")
        top.axhspan(-10, 10, color="0.9", zorder=0)
        bottom.yaxis.set_major_locator(MaxNLocator(integer=True))
        bottom.set_xlabel("reference cycle (4 ns)")
        top.set_title(f"run {name}", fontsize=8)
    axes[0, 2].axvline(CYCLES_LOCK, color="0.5", ls=":")
    axes[0, 0].set_ylabel("error from the null (ps)")
    axes[1, 0].set_ylabel("DAC code")
    figure.suptitle("Loop at tt, 6.0 GHz, reset gain: run A from a 30 ps error on the model; run L and the +20 ps and "
                    f"-20 ps steps on transistors\n(schematic and model, {args.label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
