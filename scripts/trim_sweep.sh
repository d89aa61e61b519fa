#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# trim_sweep.sh   Spectrum bench at typical for trim codes 0 to 7
# ----------------------------------------------------------------------------
# Writes build/trim/CODE/ runs and build/trim/summary.txt, one line a code
# with the channel 1 and 3 amplitudes and their balance.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
jobs=${JOBS:-4}
mkdir -p build/trim

# one deck a code, includes made absolute, the code set last so that it wins
for code in 0 1 2 3 4 5 6 7; do
    sed -e "s#^\.include \.\./#.include $root/#" \
        -e "s#^\.include \([a-z_]*\.spice\)#.include $root/benches/\1#" \
        -e "s#^\.end\$#.param trim_code_typical = $code\n.end#" \
        benches/spectrum.sp > "build/trim/code$code.sp"
done

printf '%s\n' 0 1 2 3 4 5 6 7 | xargs -P "$jobs" -I{} sh -c \
    'scripts/blocksim build/trim/code{}.sp typical > build/trim/code{}.log 2>&1 &&
     python3 measure/post.py spectrum build/blocksim/code{}/typical > build/trim/code{}.figures'

{
    echo "code ch1_i_mvppd ch3_i_mvppd ch1_q_mvppd ch3_q_mvppd balance_db"
    for code in 0 1 2 3 4 5 6 7; do
        figures=build/trim/code$code.figures
        value() { awk -v n="$1" '$1 == n {print $3}' "$figures"; }
        echo "$code $(value ch1_i_mvppd) $(value ch3_i_mvppd) $(value ch1_q_mvppd) $(value ch3_q_mvppd) $(value balance_db)"
    done
} | column -t | tee build/trim/summary.txt
