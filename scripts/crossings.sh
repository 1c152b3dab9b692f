#!/usr/bin/env bash
# Shortest bench of each block once at each crossing of the ranges (outside CI)
set -euo pipefail
cd "$(dirname "$0")/.."

corners="ff_hot_low ff_cold_high sf_typ fs_typ ss_bcs"
benches="law judge supply"
status=0
for corner in $corners; do
    for bench in $benches; do
        signoff sim scripts/crossings.toml "$bench" --corner "$corner" --samples 0 \
            --out "build/crossings/$bench.$corner" | head -n 1 || status=1
    done
done
exit $status
