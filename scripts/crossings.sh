#!/usr/bin/env bash
# Shortest bench of each block once at each crossing of the ranges (outside CI)
set -euo pipefail
cd "$(dirname "$0")/.."

corners="ff_hot_low ff_cold_high sf_typ fs_typ ss_bcs sf_cold_high fs_cold_high"
benches="law noise compression judge supply string"
summary=build/crossings/summary.txt
mkdir -p build/crossings
: > "$summary"
status=0
for corner in $corners; do
    for bench in $benches; do
        signoff sim scripts/crossings.toml "$bench" --corner "$corner" --samples 0 \
            --out "build/crossings/$bench.$corner" | head -n 1 | tee -a "$summary" || status=1
    done
done
exit $status
