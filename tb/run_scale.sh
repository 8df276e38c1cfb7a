#!/usr/bin/env bash
# Cold starts around the loop model over ring speeds 0.8 to 1.2 of each committed fit: run_scale.sh [out_dir]
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-$root/build/tb_scale}"

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s tb_scale -o "$out/tb_scale.vvp" \
    "$root/model/ilcm_model.sv" "$root/tb/tb_scale.sv" "$root/rtl/ilcm_ctrl.sv"
status=0
for corner in tt ff; do
    vvp -N "$out/tb_scale.vvp" +model_parameters="$root/tests/cases/model_$corner.txt" > "$out/tb_scale_$corner.log"
    echo "$corner: $(grep -E '^(failures|starts|longest_lock_us) = ' "$out/tb_scale_$corner.log" | tr '\n' ' ')"
    grep -E '^  FAIL ' "$out/tb_scale_$corner.log" || true
    grep -Eq '^failures = 0$' "$out/tb_scale_$corner.log" || status=1
done
exit "$status"
