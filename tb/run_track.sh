#!/usr/bin/env bash
# Build and run the TRACK testbench of ilcm_ctrl in Icarus, after the fraction widths that elaboration must refuse.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-$root/build/tb_track}"

mkdir -p "$out"

# 6 and 16 fraction bits elaborate, 5 and 17 stop with the width message
fraction_failed=0
for bits in 5 6 16 17; do
    built=0
    iverilog -g2012 -Wall -Wno-timescale -DFRACTION="$bits" -s tb_fraction -o "$out/tb_fraction.vvp" \
        "$root/tb/tb_fraction.sv" "$root/rtl/ilcm_ctrl.sv" > "$out/tb_fraction_$bits.log" 2>&1 && built=1
    result=FAIL
    if [ "$bits" -ge 6 ] && [ "$bits" -le 16 ]; then
        [ "$built" = 1 ] && result=pass
        echo "$result fraction width $bits elaborates"
    else
        [ "$built" = 0 ] && grep -q 'FRACTION_BITS must be 6 to 16' "$out/tb_fraction_$bits.log" && result=pass
        echo "$result fraction width $bits is refused"
    fi
    [ "$result" = pass ] || fraction_failed=$((fraction_failed + 1))
done

iverilog -g2012 -Wall -Wno-timescale -s tb_track -o "$out/tb_track.vvp" \
    "$root/tb/tb_track.sv" "$root/rtl/ilcm_ctrl.sv"
vvp -N "$out/tb_track.vvp" | tee "$out/tb_track.log"
echo "fraction widths: $((4 - fraction_failed)) passed, $fraction_failed failed"
[ "$fraction_failed" = 0 ]
tail -n 1 "$out/tb_track.log" | grep -q ' 0 failed$'
