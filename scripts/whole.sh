#!/usr/bin/env bash
# Whole circuit at typical with the sequencer in d_cosim: the main job
set -uo pipefail
cd "$(dirname "$0")/.."

out=build/whole
mkdir -p "$out"
echo "Running the whole circuit at tt (eight test steps, 334 us of transient with the sequencer in d_cosim)."
echo "This takes 9 to 16 minutes on one core with the extracted core. The log goes to $out/sim.log."

signoff sim signoff/vga.toml whole --corner tt --samples 0 --out "$out/run" > "$out/sim.log" 2>&1
status=$?
first=$(head -n 1 "$out/sim.log")
echo
echo "$first" | tr ',' '\n' | sed 's/^ *//'
echo
grep '^row ' "$out/sim.log" || true

# A missed row is a result, not a failure of the job: fail only when the run printed no judgement.
if ! echo "$first" | grep -q 'steps_judged='; then
    echo "whole: the run printed no figures (signoff sim exit $status); see $out/sim.log" >&2
    exit 1
fi
exit 0
