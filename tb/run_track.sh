#!/usr/bin/env bash
# Build and run the TRACK testbench of ilcm_ctrl in Icarus.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-$root/build/tb_track}"

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s tb_track -o "$out/tb_track.vvp" \
    "$root/tb/tb_track.sv" "$root/rtl/ilcm_ctrl.sv"
vvp -N "$out/tb_track.vvp" | tee "$out/tb_track.log"
tail -n 1 "$out/tb_track.log" | grep -q ' 0 failed$'
