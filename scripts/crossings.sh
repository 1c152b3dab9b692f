#!/usr/bin/env bash
# Shortest bench of each block once at each crossing of the ranges (outside CI)
#
# CORNERS and BENCHES narrow the run, for example after a change to the test
# path alone: CORNERS="ss_cold_bcs ff_hot_wcs" BENCHES="judge" make crossings
set -euo pipefail
cd "$(dirname "$0")/.."

corners=${CORNERS:-"ff_hot_low ff_cold_high sf_typ fs_typ ss_bcs sf_cold_high fs_cold_high ss_cold_bcs ss_hot_bcs ff_hot_wcs ff_cold_wcs"}
benches=${BENCHES:-"law noise compression judge supply string enable_drop reference reference_loop comparator"}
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
