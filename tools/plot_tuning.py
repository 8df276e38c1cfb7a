#!/usr/bin/env python3
"""Tuning curves of the ring at one corner, from the ring bench's tuning.csv (doc/tuning_tt.png and so on)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

BANDS = 16
CODES = 128


def read_record(path):
    """range, band, dac, f_ghz rows: one range, 16 bands of 128 codes each."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no record at {path}; run the ring bench first")
    try:
        data = np.genfromtxt(path, delimiter=",", names=True)
    except ValueError as bad:
        raise ValueError(f"garbled record {path}: {bad}")
    if data.dtype.names != ("range", "band", "dac", "f_ghz") or data.size != BANDS * CODES:
        raise ValueError(f"{path} is not a ring tuning record of {BANDS} x {CODES} points")
    if not np.all(np.isfinite(data["f_ghz"])):
        raise ValueError(f"{path} has gaps")
    ranges = np.unique(data["range"])
    if ranges.size != 1:
        raise ValueError(f"{path} holds {ranges.size} ranges, not one")
    return int(ranges[0]), data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", help="ring bench folder holding tuning.csv (default: that of make test)")
    parser.add_argument("--label", default="ring bench of make test", help="the run, as the plot names it")
    parser.add_argument("--out", help="default doc/tuning_CORNER.png")
    args = parser.parse_args()
    run = Path(args.run or f"build/signoff/ilcm/spec/ring/{args.corner}")
    out = args.out or f"doc/tuning_{args.corner}.png"
    try:
        range_code, data = read_record(run / "tuning.csv")
    except ValueError as failure:
        print(f"plot_tuning: {failure}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=90)
    colours = plt.cm.viridis(np.linspace(0.0, 0.9, BANDS))
    for band, colour in zip(range(BANDS), colours):
        rows = data["band"] == band
        axes.plot(data["dac"][rows], data["f_ghz"][rows], lw=1.0, color=colour,
                  label=f"{band}" if band % 3 == 0 else None)
    axes.axhspan(5.0, 7.0, color="0.92", zorder=0)
    axes.axhline(6.0, color="0.6", lw=0.6, zorder=0)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_xlim(0, CODES - 1)
    axes.legend(title="band", fontsize=7, title_fontsize=7, ncol=2, loc="upper left")
    axes.set_title(f"Ring tuning at {args.corner}, range {range_code}, 16 bands (schematic)\n{args.label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
