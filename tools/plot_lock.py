#!/usr/bin/env python3
"""Lock transient of loop run A and the two steps of runs B and C, from the loop bench's records."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ilcm.bench_loop import CYCLES_LOCK, CYCLES_STEP  # noqa: E402

RUN = "build/signoff/ilcm/spec/loop/tt"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=RUN, help="loop bench folder holding loop_errors.csv and steps/")
    parser.add_argument("--label", default="loop bench of make test", help="the run, as the plot names it")
    parser.add_argument("--out", default="doc/lock_transient.png")
    args = parser.parse_args()
    records = {}
    for name, path in (("A", Path(args.run) / "loop_errors.csv"), ("B, C", Path(args.run) / "steps" / "steps_errors.csv")):
        if not path.is_file():
            print(f"plot_lock: no record at {path}; run the loop bench first", file=sys.stderr)
            return 1
        data = np.genfromtxt(path, delimiter=",", names=True)
        if data.size < 10:
            print(f"plot_lock: {path} holds {data.size} cycles", file=sys.stderr)
            return 1
        records[name] = data

    figure, axes = plt.subplots(2, 2, sharex="col", sharey="row", figsize=(8.0, 4.2), dpi=100)
    for column, (name, data) in enumerate(records.items()):
        top, bottom = axes[0, column], axes[1, column]
        top.plot(data["cycle"], data["error_ps"], ".-", lw=0.8, ms=3)
        top.axhspan(-10, 10, color="0.9", zorder=0)
        bottom.step(data["cycle"], data["dac"], where="post")
        bottom.yaxis.set_major_locator(MaxNLocator(integer=True))
        bottom.set_xlabel("reference cycle (4 ns)")
        top.set_title(f"run {name}", fontsize=8)
    for step in (CYCLES_LOCK, CYCLES_LOCK + CYCLES_STEP):
        axes[0, 1].axvline(step, color="0.5", ls=":")
    axes[0, 0].set_ylabel("error from the null (ps)")
    axes[1, 0].set_ylabel("DAC code")
    figure.suptitle("Loop on transistors, tt, 6.0 GHz: run A from a 30 ps error; +20 ps and -20 ps steps\n"
                    f"(schematic, {args.label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
