#!/bin/bash
# Logic bench and reset test

set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 MODEL_SOURCE PARAMETER_FOLDER" >&2
    exit 2
fi
model=$1
params=$2
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# Compile both benches
echo "logic: compiling the logic bench with $model"
iverilog -g2012 -o "$work/logic_bench.vvp" rtl/sense_cal.sv rtl/seisense_ctrl.sv benches/logic/logic_bench.sv "$model"
echo "logic: compiling the reset test"
iverilog -g2012 -o "$work/reset_test.vvp" rtl/sense_cal.sv rtl/seisense_ctrl.sv benches/logic/reset_test.sv

# Run the reset test, then the logic bench
echo "logic: running the reset test"
vvp -n "$work/reset_test.vvp" | tee "$work/reset_test.log"
echo "logic: running the logic bench on the parameters in $params"
vvp -n "$work/logic_bench.vvp" "+params=$params" | tee "$work/logic_bench.log"

# Fail when a figure is missing, since a run that stops early prints no verdict
grep -q '^unknown_outputs = [0-9]*$' "$work/reset_test.log" || { echo "logic: no unknown_outputs figure"; exit 1; }
grep -q '^failures = [0-9]*$' "$work/logic_bench.log" || { echo "logic: no failures figure"; exit 1; }

# Print the processor time of this script and what it ran
scripts/processor_time.sh $$
