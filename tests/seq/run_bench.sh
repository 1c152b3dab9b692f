#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/seq"
mkdir -p "$out"
cd "$root"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "run_bench.sh: $tool not found" >&2; exit 2; }
done

# Build and run one bench, then print its figure line
run() {
    local name=$1 figure=$2
    shift 2
    rm -f "$out/$name.vvp" "$out/$name.log"
    if ! iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.build.log" 2>&1; then
        cat "$out/$name.build.log" >&2
        echo "run_bench.sh: $name does not compile" >&2
        exit 1
    fi
    if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
        tail -n 20 "$out/$name.log" >&2
        echo "run_bench.sh: $name crashed" >&2
        exit 1
    fi
    local line
    line=$(grep -E "^$figure = [0-9]+$" "$out/$name.log" | tail -n 1 || true)
    if [[ -z $line ]]; then
        tail -n 20 "$out/$name.log" >&2
        echo "run_bench.sh: $name printed no $figure" >&2
        exit 1
    fi
    echo "$line"
}

run helvane_seq_tb failures \
    tests/seq/helvane_seq_tb.sv tests/seq/test_path_stand_in.sv rtl/helvane_seq.sv
run helvane_seq_reset_tb reset_unknowns \
    tests/seq/helvane_seq_reset_tb.sv rtl/helvane_seq.sv
