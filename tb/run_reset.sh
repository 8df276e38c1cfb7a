#!/usr/bin/env bash
# Build and run the reset test of ilcm_ctrl in Icarus; the figure is the unknown_outputs line.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-$root/build/tb_reset}"

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s tb_reset -o "$out/tb_reset.vvp" \
    "$root/tb/tb_reset.sv" "$root/rtl/ilcm_ctrl.sv"
vvp -N "$out/tb_reset.vvp" | tee "$out/tb_reset.log"
grep -Eq '^unknown_outputs = [0-9]+$' "$out/tb_reset.log"
