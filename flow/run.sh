#!/usr/bin/env bash
# seisense controller through the OpenROAD flow
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

root=$(cd "$(dirname "$0")/.." && pwd)
top=${FLOW_WORK:-$root/build/flow}
threads=${FLOW_THREADS:-2}

# Keep abc off long temporary paths, where it hangs
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# Run the flow's make, noting the peak resident memory of all that it runs
orfs() {
    /usr/bin/time -f "%M" -a -o "$top/memory_kb.txt" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" WORDS="$words" NUM_CORES="$threads" "$@"
}

# Take the controller of one macro size through the flow, and time it at both corners
declare -A violations slack
run_flow() {
    words=$1
    work=$top/words$words
    local results=$work/results/sky130hd/seisense_ctrl/base
    local logs=$work/logs/sky130hd/seisense_ctrl/base

    # Start from a clean work area
    rm -rf "$work"
    mkdir -p "$work"

    # Run each stage of the stock flow
    for stage in synth floorplan place cts route finish; do
        echo "flow: $words words: $stage"
        stage_start=$SECONDS
        if ! orfs "$stage" > "$work/$stage.log" 2>&1; then
            tail -n 40 "$work/$stage.log"
            echo "flow: $words words: $stage failed (log in $work/$stage.log)" >&2
            exit 1
        fi
        echo "flow: $words words: $stage done in $((SECONDS - stage_start)) s"
    done

    # Count the violations left after detailed routing
    # Both keys must be there, because a missing one would otherwise read as no violation.
    local metrics=$logs/5_2_route.json counts drc_errors antenna_nets
    if ! counts=$(python3 - "$metrics" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]), int(metrics["detailedroute__antenna__violating__nets"]))
PYTHON
    ); then
        echo "flow: no violation count in $metrics" >&2
        exit 1
    fi
    read -r drc_errors antenna_nets <<< "$counts"
    violations[$words]=$((drc_errors + antenna_nets))
    echo "flow: $words words: $drc_errors DRC violations and $antenna_nets antenna nets after detailed routing"

    # Time the routed design at each corner, with the Liberty that the flow repaired against
    for corner in slow fast; do
        variable=${corner^^}_LIB_FILES
        lib=$(orfs -s "print-$variable" | sed -n "s/^$variable: *//p")
        if [[ ! -r $lib ]]; then
            echo "flow: no readable $variable ($lib)" >&2
            exit 1
        fi
        echo "flow: $words words: timing at the $corner corner ($(basename "$lib"))"
        report=$work/timing_$corner.log
        if ! FLOW_DATABASE=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
                FLOW_LIBERTY=$lib FLOW_SDC=$root/flow/constraint.sdc \
                openroad -no_init -no_splash -threads "$threads" -exit "$root/flow/timing.tcl" > "$report" 2>&1; then
            tail -n 20 "$report"
            echo "flow: timing at the $corner corner failed (log in $report)" >&2
            exit 1
        fi
        if ! derates=$(grep '^derate ' "$report"); then
            echo "flow: no derate check in $report" >&2
            exit 1
        fi
        sed "s/^/flow: $words words: /" <<< "$derates"
        for check in setup hold; do
            value=$(sed -n "s/^${check}_slack_ns = \([-0-9.eE+]*\)$/\1/p" "$report" | tail -n 1)
            if [[ -z $value ]]; then
                echo "flow: no $check slack in $report" >&2
                exit 1
            fi
            slack[${check}_${corner}_$words]=$value
            echo "flow: $words words: $check slack $value ns at the $corner corner"
        done
    done
}

# Run the controller of the 16-word macro and of the 64-word variant
start=$SECONDS
mkdir -p "$top"
: > "$top/memory_kb.txt"
for size in 16 64; do
    run_flow $size
done

# Print the worse figure of the two sizes
echo "flow: finished in $((SECONDS - start)) s"
echo "route_violations = $(( violations[16] > violations[64] ? violations[16] : violations[64] ))"
for corner in slow fast; do
    for check in setup hold; do
        awk -v name="${check}_slack_${corner}_ns" -v small="${slack[${check}_${corner}_16]}" -v large="${slack[${check}_${corner}_64]}" \
            'BEGIN { print name " = " (large + 0 < small + 0 ? large : small) }'
    done
done

# Print the processor time and the peak memory of this script and what it ran
"$root/scripts/processor_time.sh" $$
sort -n "$top/memory_kb.txt" | awk 'END { if (NR) printf "peak_memory_mb = %.0f\n", $1 / 1024 }'
