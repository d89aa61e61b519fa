#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh   Channel retimer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
: "${FLOW_HOME:?FLOW_HOME is not set}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

run=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
results=$run/results/ihp-sg13g2/chan_retimer/base
logs=$run/logs/ihp-sg13g2/chan_retimer/base

# Old results are removed first, so that a failed step can't leave the
# figures of an earlier run in place.
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects"

# flow
if ! /usr/bin/time -o "$run/flow.time" -f "%e %U %S" \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/logic/flow/config.mk" \
        WORK_HOME="$run" NUM_CORES=2 OR_SEED=1 > "$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log"
    echo "flow.sh: the flow failed, log in $run/flow.log" >&2
    exit 1
fi
read -r wall user system < "$run/flow.time"
echo "flow time: $(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.1f", u + s }') s CPU, $wall s wall"

# timing, one corner at a time
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
    name=${corner%%:*}
    if ! FLOW_RESULTS=$results FLOW_LIBERTY=$lib_dir/${corner#*:}.lib \
            FLOW_SDC=$root/logic/flow/constraint.sdc \
            openroad -no_init -no_splash -threads 2 -exit "$root/logic/flow/corner.tcl" \
            > "$run/timing_$name.rpt" 2>&1; then
        tail -n 20 "$run/timing_$name.rpt"
        echo "flow.sh: timing at the $name corner failed" >&2
        exit 1
    fi
done

# figures
python3 "$root/logic/flow_figures.py" --route "$logs/5_2_route.json" --finish "$logs/6_report.json" \
    slow="$run/timing_slow.rpt" fast="$run/timing_fast.rpt"
