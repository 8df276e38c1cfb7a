#!/usr/bin/env bash
# Compile ilcm_ctrl and its d_cosim wrapper for ngspice's ivlng.
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
out="${1:-$root/build/cosim}"

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s ilcm_cosim -o "$out/ilcm_cosim.vvp" \
    "$root/benches/cosim/ilcm_cosim.sv" "$root/rtl/ilcm_ctrl.sv"
echo "$out/ilcm_cosim.vvp"
