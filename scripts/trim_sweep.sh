#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# trim_sweep.sh   Trim codes 0 to 7 at 27 C for each process
# ----------------------------------------------------------------------------
# Runs the trim_sweep bench (whole circuit, channels 1 and 3 at the pins) through
# signoff sim and writes build/trim/summary.txt, one line a process and code.
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${JOBS:-6}
mkdir -p build/trim

# one run a process and code, each at 27 C
signoff sim signoff/orphase.toml trim_sweep --corner typical,slow_cold,fast_cold --at temp=27 \
    --at trim_force=0,1,2,3,4,5,6,7 -j "$jobs" --out build/trim/runs \
    > build/trim/sweep.log 2>&1 || { tail -n 20 build/trim/sweep.log; exit 1; }

python3 scripts/trim_summary.py build/trim/runs typical slow_cold fast_cold | tee build/trim/summary.txt
