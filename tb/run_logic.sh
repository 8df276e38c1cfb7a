#!/usr/bin/env bash
# Logic testbench around the loop model: run_logic.sh [out_dir [rtl files...]]
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-${SIGNOFF_DIR:-$root/build/tb_logic}}"
shift || true
if [ "$#" -gt 0 ]; then rtl=("$@"); else rtl=("$root/rtl/ilcm_ctrl.sv"); fi

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s tb_logic -o "$out/tb_logic.vvp" \
    "$root/model/ilcm_model.sv" "$root/tb/tb_logic.sv" "${rtl[@]}"
vvp -N "$out/tb_logic.vvp" +cases="$root/tests/cases" +model_parameters="$root/tests/cases/model_tt.txt" \
    > "$out/tb_logic.log" 2>&1 || true

# Every case line and miss goes to the log signoff keeps; a run without its summary could not run.
grep -E '^case [a-z0-9_]+: |^  FAIL |^unknown_output_bits = ' "$out/tb_logic.log" || true
for name in failures cases; do
    if ! grep -E "^$name = [0-9]+$" "$out/tb_logic.log"; then
        echo "run_logic: no '$name' line; see $out/tb_logic.log" >&2
        tail -n 20 "$out/tb_logic.log" >&2
        exit 1
    fi
done
