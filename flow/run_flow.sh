#!/usr/bin/env bash
# Sequencer through the stock ORFS flow, then timing at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?run_flow.sh needs FLOW_HOME}"
platform="$FLOW_HOME/platforms/ihp-sg13g2"

# Every run starts from an empty folder, since make does not see changes to
# config.mk or the scripts.
rm -rf "$work"
mkdir -p "$work"
cd "$root"

for tool in make yosys openroad sta; do
    command -v "$tool" >/dev/null || { echo "run_flow.sh: $tool not found" >&2; exit 2; }
done

# Stock flow
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow.sh: the flow stopped" >&2
    exit 1
fi
results="$work/results/ihp-sg13g2/helvane_seq/base"
for file in "$results/6_final.odb" "$results/6_final.v"; do
    [[ -s $file ]] || { echo "run_flow.sh: $file missing" >&2; exit 1; }
done

# Routing violations left by the detailed router
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
      "$work/logs/ihp-sg13g2/helvane_seq/base/5_2_route.json") \
    || { echo "run_flow.sh: no routing violation count" >&2; exit 1; }

# Parasitics and timing at each corner
# Slow takes the slow Liberty with RC 11% above nominal, fast the fast Liberty
# with RC 11% below.
declare -A lib=([slow]="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
                [fast]="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib")
declare -A factor=([slow]=1.11 [fast]=0.89)
setup=""
hold=""
antennas=""
for corner in slow fast; do
    spef="$work/6_final_$corner.spef"
    rm -f "$spef"
    (cd "$work" && FINAL_ODB="$results/6_final.odb" RCX_RULES="$platform/rcx_patterns.rules" \
        RC_FACTOR="${factor[$corner]}" CORNER_SPEF="$spef" \
        openroad -no_init -exit "$root/flow/extract_corner.tcl") > "$work/extract_$corner.log" 2>&1 \
        || { tail -n 20 "$work/extract_$corner.log" >&2; echo "run_flow.sh: extraction failed" >&2; exit 1; }
    [[ -s $spef ]] || { echo "run_flow.sh: no SPEF at $corner" >&2; exit 1; }
    antennas=$(sed -n 's/^antenna_violations = \([0-9]*\)$/\1/p' "$work/extract_$corner.log")

    CORNER_LIB="${lib[$corner]}" FINAL_NETLIST="$results/6_final.v" CORNER_SPEF="$spef" \
        FLOW_SDC="$root/flow/constraint.sdc" \
        sta -no_init -exit "$root/flow/sta_corner.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$work/sta_$corner.log" >&2; echo "run_flow.sh: timing failed" >&2; exit 1; }
    corner_setup=$(sed -n 's/^corner_setup_slack_ns = \(-\?[0-9.]*\)$/\1/p' "$work/sta_$corner.log")
    corner_hold=$(sed -n 's/^corner_hold_slack_ns = \(-\?[0-9.]*\)$/\1/p' "$work/sta_$corner.log")
    [[ -n $corner_setup && -n $corner_hold ]] \
        || { echo "run_flow.sh: no slack at $corner" >&2; exit 1; }
    setup=$(python3 -c "print(min(float(x) for x in '$setup $corner_setup'.split()))")
    hold=$(python3 -c "print(min(float(x) for x in '$hold $corner_hold'.split()))")
done
[[ -n $antennas ]] || { echo "run_flow.sh: no antenna count" >&2; exit 1; }

echo "route_violations = $((drc + antennas))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
