#!/usr/bin/env bash
# Sequencer testbench on four dies and the reset test in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/seq"
mkdir -p "$out"
cd "$root"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "run_bench.sh: $tool not found" >&2; exit 2; }
done

# Die, VGA model file, test path file, word it is built for, sequences
cases=tests/cases
dies=(
    "nominal     $cases/vga_params_tt.txt            $cases/test_path_tt.txt              ff all"
    "gain_high   $cases/vga_params_tt_gain_high.txt  $cases/test_path_tt.txt              00 word"
    "gain_low    $cases/vga_params_tt_gain_low.txt   $cases/test_path_tt.txt              00 word"
    "string_unit $cases/vga_params_tt.txt            $cases/test_path_tt_string_unit.txt  07 word"
)

build() {
    local name=$1
    shift
    rm -f "$out/$name.vvp"
    if ! iverilog -g2012 -grelative-include -o "$out/$name.vvp" "$@" > "$out/$name.build.log" 2>&1; then
        cat "$out/$name.build.log" >&2
        echo "run_bench.sh: $name does not compile" >&2
        exit 1
    fi
}

# Run one build and give its figure
run() {
    local name=$1 log=$2 figure=$3
    shift 3
    rm -f "$log"
    if ! vvp -n "$out/$name.vvp" "$@" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "run_bench.sh: $name crashed, see $log" >&2
        exit 1
    fi
    local line
    line=$(grep -E "^$figure = [0-9]+$" "$log" | tail -n 1 || true)
    if [[ -z $line ]]; then
        tail -n 20 "$log" >&2
        echo "run_bench.sh: $name printed no $figure, see $log" >&2
        exit 1
    fi
    echo "${line##* = }"
}

build helvane_seq_tb tests/seq/helvane_seq_tb.sv model/test_path_model.sv model/vga_model.sv rtl/helvane_seq.sv
total=0
for entry in "${dies[@]}"; do
    read -r die vga_file path_file word sequences <<< "$entry"
    count=$(run helvane_seq_tb "$out/helvane_seq_tb_$die.log" failures \
        +vga_params="$vga_file" +path_params="$path_file" +tones=tests/cases/whole_tones.inc \
        +die_word="$word" +sequences="$sequences")
    if (( count > 0 )); then
        echo "run_bench.sh: die $die has $count failures, see $out/helvane_seq_tb_$die.log" >&2
    fi
    total=$((total + count))
done
echo "failures = $total"

build helvane_seq_reset_tb tests/seq/helvane_seq_reset_tb.sv rtl/helvane_seq.sv
unknowns=$(run helvane_seq_reset_tb "$out/helvane_seq_reset_tb.log" reset_unknowns)
echo "reset_unknowns = $unknowns"
