#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# trim_sweep.sh   Trim codes 0 to 7 at 27 C for each process
# ----------------------------------------------------------------------------
# Runs the trim bench (whole circuit, channels 1 and 3 at the pins) through
# signoff sim and writes build/trim/summary.txt, one line a process and code.
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${JOBS:-4}
mkdir -p build/trim

# process corner names, each run at 27 C
for corner in typical slow_cold fast_cold; do
    signoff sim signoff/orphase.toml trim --corner "$corner" --at temp=27 \
        --at trim_force=0,1,2,3,4,5,6,7 -j "$jobs" --out "build/trim/$corner" \
        > "build/trim/$corner.log" 2>&1 || { tail -n 20 "build/trim/$corner.log"; exit 1; }
done

python3 scripts/trim_summary.py build/trim typical slow_cold fast_cold | tee build/trim/summary.txt
