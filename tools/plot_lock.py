#!/usr/bin/env python3
"""Lock transient of loop run A with the two steps, from the loop bench's record (doc/lock_transient.png)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ilcm.bench_loop import CYCLES_A, CYCLES_STEP  # noqa: E402

RUN = "build/signoff/ilcm/spec/loop/tt"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=RUN, help="loop bench folder holding loop_errors.csv")
    parser.add_argument("--label", default="loop bench of make test", help="the run, as the plot names it")
    parser.add_argument("--out", default="doc/lock_transient.png")
    args = parser.parse_args()
    record = Path(args.run) / "loop_errors.csv"
    if not record.is_file():
        print(f"plot_lock: no record at {record}; run the loop bench first", file=sys.stderr)
        return 1
    data = np.genfromtxt(record, delimiter=",", names=True)
    if data.size < 10:
        print(f"plot_lock: {record} holds {data.size} cycles", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(data["cycle"], data["error_ps"], ".-", lw=0.8, ms=3)
    top.axhspan(-10, 10, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    for step in (CYCLES_A, CYCLES_A + CYCLES_STEP):
        top.axvline(step, color="0.5", ls=":")
    bottom.step(data["cycle"], data["dac"], where="post")
    bottom.set_ylabel("DAC code")
    bottom.yaxis.set_major_locator(MaxNLocator(integer=True))
    bottom.set_xlabel("reference cycle (4 ns)")
    top.set_title("Loop on transistors, tt, 6.0 GHz: run A, then +20 ps and -20 ps steps\n"
                  f"(schematic, {args.label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
