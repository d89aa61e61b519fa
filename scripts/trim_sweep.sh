#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# trim_sweep.sh   Core bench at typical for trim codes 0 to 7
# ----------------------------------------------------------------------------
# Writes build/trim/codeN runs and build/trim/summary.txt, one line a code
# with the channel 1 and 3 tank amplitudes and their balance.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
jobs=${JOBS:-4}
corner=${CORNER:-typical}
mkdir -p build/trim

# one deck a code, includes made absolute, the code set last so that it wins
for code in 0 1 2 3 4 5 6 7; do
    sed -e "s#^\.include \.\./#.include $root/#" \
        -e "s#^\.end\$#.param trim_code_typical = $code\n.param trim_code_wcs = $code\n.param trim_code_bcs = $code\n.end#" \
        benches/core.sp > "build/trim/code$code.sp"
done

printf '%s\n' 0 1 2 3 4 5 6 7 | xargs -P "$jobs" -I{} sh -c \
    "scripts/blocksim build/trim/code{}.sp $corner > build/trim/code{}.log 2>&1 &&
     python3 measure/post.py core build/blocksim/code{}/$corner > build/trim/code{}.figures"

{
    echo "code ch1_tank_i_mvppd ch3_tank_i_mvppd ch1_tank_q_mvppd ch3_tank_q_mvppd balance_db image_dbc"
    for code in 0 1 2 3 4 5 6 7; do
        figures=build/trim/code$code.figures
        value() { awk -v n="$1" '$1 == n {print $3}' "$figures"; }
        echo "$code $(value ch1_tank_i_mvppd) $(value ch3_tank_i_mvppd) $(value ch1_tank_q_mvppd) $(value ch3_tank_q_mvppd) $(value balance_db) $(value image_dbc)"
    done
} | column -t | tee build/trim/summary.txt
