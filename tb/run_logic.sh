#!/usr/bin/env bash
# Logic testbench around the loop model: run_logic.sh [out_dir [rtl files...]]
# Failures listed in tb/logic_misses.txt are printed as listed misses and do not count in failures.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-${SIGNOFF_DIR:-$root/build/tb_logic}}"
shift || true
if [ "$#" -gt 0 ]; then rtl=("$@"); else rtl=("$root/rtl/ilcm_ctrl.sv"); fi
misses="$root/tb/logic_misses.txt"

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s tb_logic -o "$out/tb_logic.vvp" \
    "$root/model/ilcm_model.sv" "$root/tb/tb_logic.sv" "${rtl[@]}"
vvp -N "$out/tb_logic.vvp" +cases="$root/tests/cases" +model_parameters="$root/tests/cases/model_tt.txt" \
    > "$out/tb_logic.log" 2>&1 || true

# A run without its summary could not run.
for name in failures cases; do
    if ! grep -Eq "^$name = [0-9]+$" "$out/tb_logic.log"; then
        echo "run_logic: no '$name' line; see $out/tb_logic.log" >&2
        tail -n 20 "$out/tb_logic.log" >&2
        exit 1
    fi
done
[ -r "$misses" ] || { echo "run_logic: cannot read $misses" >&2; exit 1; }

# Every case line, figure and miss goes to the log signoff keeps. A FAIL line that begins with a listed text is
# printed as a listed miss and taken off the bench's failure count, and a case whose every FAIL is listed prints
# as a listed miss, never as a pass.
listed=0
declare -A unlisted_case=()
declare -A listed_case=()
while IFS= read -r line; do
    case_text="${line#  FAIL }"
    name="${case_text%%:*}"
    hit=0
    while IFS= read -r miss; do
        [[ -z "$miss" || "$miss" == \#* ]] && continue
        [[ "$case_text" == "$miss"* ]] && hit=1
    done < "$misses"
    if [[ $hit == 1 ]]; then
        listed=$((listed + 1))
        listed_case[$name]=1
    else
        unlisted_case[$name]=1
    fi
done < <(grep -E '^  FAIL [a-z0-9_]+: ' "$out/tb_logic.log" || true)

while IFS= read -r line; do
    if [[ "$line" =~ ^case\ ([a-z0-9_]+):\ FAIL$ ]]; then
        name="${BASH_REMATCH[1]}"
        if [[ -n "${listed_case[$name]:-}" && -z "${unlisted_case[$name]:-}" ]]; then
            echo "case $name: listed miss"
            continue
        fi
    elif [[ "$line" =~ ^\ \ FAIL\ (.*)$ ]]; then
        case_text="${BASH_REMATCH[1]}"
        hit=0
        while IFS= read -r miss; do
            [[ -z "$miss" || "$miss" == \#* ]] && continue
            [[ "$case_text" == "$miss"* ]] && hit=1
        done < "$misses"
        if [[ $hit == 1 ]]; then
            echo "  listed miss: $case_text"
            continue
        fi
    fi
    echo "$line"
done < <(grep -E '^case [a-z0-9_]+: |^  FAIL |^  figure |^unknown_output_bits = ' "$out/tb_logic.log" || true)

bench_failures="$(grep -E '^failures = [0-9]+$' "$out/tb_logic.log" | tail -n 1 | sed 's/^failures = //')"
echo "listed_misses = $listed"
echo "failures = $((bench_failures - listed))"
grep -E '^cases = [0-9]+$' "$out/tb_logic.log" | tail -n 1
