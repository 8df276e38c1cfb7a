#!/usr/bin/env bash
# Build and run the start-up testbench of ilcm_ctrl in Icarus; pass +sweep for the whole reset-to-lock sweep.
# Failures listed in tb/start_misses.txt are printed as listed misses and do not fail the run.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-$root/build/tb_start}"
shift || true

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -s tb_start -o "$out/tb_start.vvp" \
    "$root/tb/tb_start.sv" "$root/rtl/ilcm_ctrl.sv"
# a failed check ends the run with $stop, so its status is read from the summary line below
vvp -N "$out/tb_start.vvp" "$@" | tee "$out/tb_start.log" || true
# the run must reach its summary line; a FAIL not on the listed misses fails the script
tail -n 1 "$out/tb_start.log" | grep -Eq '^[0-9]+ passed, [0-9]+ failed$'
unlisted=0
while IFS= read -r line; do
    case_text="${line#FAIL }"
    listed=0
    while IFS= read -r miss; do
        [[ -z "$miss" || "$miss" == \#* ]] && continue
        [[ "$case_text" == "$miss"* ]] && listed=1
    done < "$root/tb/start_misses.txt"
    if [[ $listed == 1 ]]; then
        echo "listed miss: $case_text"
    else
        echo "unlisted failure: $case_text"
        unlisted=$((unlisted + 1))
    fi
done < <(grep '^FAIL ' "$out/tb_start.log" || true)
[[ $unlisted == 0 ]]
