#!/bin/bash
# Logic bench and reset test

set -euo pipefail

if [ $# -ne 3 ]; then
    echo "usage: $0 MODEL_SOURCE PARAMETERS_16 PARAMETERS_64" >&2
    exit 2
fi
model=$1
declare -A params=([16]=$2 [64]=$3)
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
: > "$work/memory_kb.txt"

# Run a simulation, noting its peak resident memory
measured() {
    /usr/bin/time -f "%M" -a -o "$work/memory_kb.txt" "$@"
}

# Compile both benches for each size of the macro
for words in 16 64; do
    echo "logic: compiling the logic bench with $model and the reset test, $words words"
    iverilog -g2012 -Plogic_bench.WORDS=$words -o "$work/logic_bench$words.vvp" \
        rtl/sense_cal.sv rtl/seisense_ctrl.sv benches/logic/logic_bench.sv "$model"
    iverilog -g2012 -Preset_test.WORDS=$words -o "$work/reset_test$words.vvp" \
        rtl/sense_cal.sv rtl/seisense_ctrl.sv benches/logic/reset_test.sv
done

# Run the reset test, then the logic bench, for each size, the variant first
# Each log's figures are printed again with the size in their names, since the two rows judge the worse.
# A size whose logic bench fails ends the bench: its figures are printed as the bench's, the other size is
# not run, and the row fails on them.
for words in 64 16; do
    echo "logic: running the reset test, $words words"
    measured vvp -n "$work/reset_test$words.vvp" | tee "$work/reset_test$words.log" \
        | sed -un 's/^reset_test: /logic: words '"$words"': /p'
    echo "logic: running the logic bench on the parameters in ${params[$words]}, $words words"
    measured vvp -n "$work/logic_bench$words.vvp" "+params=${params[$words]}" | tee "$work/logic_bench$words.log" \
        | sed -un 's/^logic_bench: /logic: words '"$words"': /p'
    sed -n 's/^\([a-z_]*\) = \([-0-9.]*\)$/\1_'"$words"' = \2/p' "$work/reset_test$words.log" "$work/logic_bench$words.log"
    failed=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$work/logic_bench$words.log")
    if [ -n "$failed" ] && [ "$failed" -gt 0 ]; then
        other=$((words == 64 ? 16 : 64))
        echo "logic: words $words: $failed failures, so the $other-word bench is not run"
        sed -n 's/^\(unknown_outputs\) = \([0-9]*\)$/\1 = \2/p' "$work/reset_test$words.log"
        sed -n 's/^\(failures\|cal_cycles_max\) = \([0-9]*\)$/\1 = \2/p' "$work/logic_bench$words.log"
        scripts/processor_time.sh $$
        sort -n "$work/memory_kb.txt" | awk 'END { if (NR) printf "peak_memory_mb = %.0f\n", $1 / 1024 }'
        exit 0
    fi
done

# Print the worse of both sizes, failing when a figure is missing, since a run that stops early prints none
worse() {
    local name=$1 log=$2 largest=""
    for words in 16 64; do
        value=$(sed -n "s/^$name = \([0-9]*\)$/\1/p" "$work/$log$words.log")
        if [ -z "$value" ]; then
            echo "logic: no $name figure in $log$words.log" >&2
            exit 1
        fi
        if [ -z "$largest" ] || [ "$value" -gt "$largest" ]; then
            largest=$value
        fi
    done
    echo "$name = $largest"
}
worse unknown_outputs reset_test
worse failures logic_bench
worse cal_cycles_max logic_bench

# Print the processor time and the peak memory of this script and what it ran
scripts/processor_time.sh $$
sort -n "$work/memory_kb.txt" | awk 'END { if (NR) printf "peak_memory_mb = %.0f\n", $1 / 1024 }'
