#!/usr/bin/env python3
"""Tuning curves of the ring over the 16 bands and 128 DAC codes, from the ring bench (doc/tuning_tt.png)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUN = "build/signoff/ilcm/spec/ring/tt"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=RUN, help="ring bench folder holding tuning.csv")
    parser.add_argument("--label", default="ring bench of make test", help="the run, as the plot names it")
    parser.add_argument("--out", default="doc/tuning_tt.png")
    args = parser.parse_args()
    record = Path(args.run) / "tuning.csv"
    if not record.is_file():
        print(f"plot_tuning: no record at {record}; run the ring bench first", file=sys.stderr)
        return 1
    data = np.genfromtxt(record, delimiter=",", names=True)
    bands = np.unique(data["band"]).astype(int)
    if bands.size != 16:
        print(f"plot_tuning: {record} holds {bands.size} bands, not 16", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    colours = plt.cm.viridis(np.linspace(0.0, 0.9, bands.size))
    for band, colour in zip(bands, colours):
        rows = data["band"] == band
        axes.plot(data["dac"][rows], data["f_ghz"][rows], lw=1.0, color=colour,
                  label=f"{band}" if band % 3 == 0 else None)
    axes.axhspan(5.0, 7.0, color="0.92", zorder=0)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_xlim(0, 127)
    axes.legend(title="band", fontsize=7, title_fontsize=7, ncol=2, loc="upper left")
    axes.set_title(f"Ring tuning at tt, 16 bands, 5.0-7.0 GHz shaded (schematic, {args.label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
