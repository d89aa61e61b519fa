#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Logic bench and reset test in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

mode=${1:-}
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic}
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
    echo "logic/run.sh $mode: $*" >&2
    exit 1
}

show_tail() {
    tail -n 40 "$1" >&2 || true
}

mkdir -p "$work"

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

case $mode in
    bench)
        top=logic_tb
        sources=(logic/logic_tb.sv model/orphase_model.sv rtl/chan_retimer.sv)
        figures=(checks failures)
        ;;
    reset)
        top=reset_tb
        if ! make -s rtl > "$work/make.log" 2>&1; then
            show_tail "$work/make.log"
            fail "make rtl failed"
        fi

        # Both views sit in one simulation, so the netlist's module is renamed
        # in a work copy.
        gates=$work/chan_retimer_gates.v
        sed 's/^module chan_retimer(/module chan_retimer_gates(/' build/rtl/chan_retimer.v > "$gates"
        [ "$(grep -c '^module chan_retimer_gates(' "$gates")" = 1 ] \
            || fail "no module chan_retimer in build/rtl/chan_retimer.v"
        sources=(logic/reset_tb.sv rtl/chan_retimer.sv "$gates" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
        figures=(samples unknown_outputs)
        ;;
    *)
        echo "usage: bash logic/run.sh bench|reset" >&2
        exit 2
        ;;
esac

for source in "${sources[@]}"; do
    [ -s "$source" ] || fail "missing or empty $source"
done

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------
# The kit's cell models draw "sorry: ifnone with an edge-sensitive path"
# from Icarus, which drops those path delays; the models carry zero delays.

if ! iverilog -g2012 -s "$top" -o "$work/$mode.vvp" "${sources[@]}" > "$work/$mode.compile.log" 2>&1; then
    show_tail "$work/$mode.compile.log"
    fail "iverilog failed"
fi

if ! vvp -n "$work/$mode.vvp" > "$work/$mode.log" 2>&1; then
    show_tail "$work/$mode.log"
    fail "vvp failed"
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

grep -E '^(FAIL|unknown) ' "$work/$mode.log" | head -n 60 >&2 || true

for name in "${figures[@]}"; do
    lines=$(grep -cE "^$name = [0-9]+\$" "$work/$mode.log" || true)
    if [ "$lines" != 1 ]; then
        show_tail "$work/$mode.log"
        fail "expected one line '$name = N' in $work/$mode.log, found $lines"
    fi
    line=$(grep -E "^$name = [0-9]+\$" "$work/$mode.log")
    value=${line#* = }
    if [ "$name" = checks ] || [ "$name" = samples ]; then
        [ "$value" -gt 0 ] || fail "$line"
    fi
    echo "$line"
done
