#!/usr/bin/env bash
# Build and run the start-up testbench of ilcm_ctrl in Icarus; pass +sweep for the whole reset-to-lock sweep.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-$root/build/tb_start}"
shift || true

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s tb_start -o "$out/tb_start.vvp" \
    "$root/tb/tb_start.sv" "$root/rtl/ilcm_ctrl.sv"
vvp -N "$out/tb_start.vvp" "$@" | tee "$out/tb_start.log"
tail -n 1 "$out/tb_start.log" | grep -q ' 0 failed$'
