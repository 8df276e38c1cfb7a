#!/usr/bin/env python3
"""Block measurements for the signoff benches: python3 tools/characterise.py MODE."""

import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ilcm.spice import SimulationError  # noqa: E402

MODES = {
    "bias": "ilcm.bench_bias",
    "ring": "ilcm.bench_ring",
    "conv": "ilcm.bench_conv",
    "div": "ilcm.bench_div",
    "loop": "ilcm.bench_loop",
    "model": "ilcm.bench_model",
}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: characterise.py {{{','.join(MODES)}}}", file=sys.stderr)
        return 2
    try:
        module = importlib.import_module(MODES[argv[1]])
    except ModuleNotFoundError as missing:
        print(f"characterise: mode {argv[1]} is not built ({missing})", file=sys.stderr)
        return 1
    try:
        return module.main() or 0
    except SimulationError as failure:
        print(f"characterise {argv[1]}: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
