#!/bin/sh
# Icarus self-check of the search logic; exits non-zero on any failure.
# With the argument "gates" it checks the synthesised netlist on the kit's cell models.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl"
mkdir -p "$out"

case "${1:-rtl}" in
    rtl)
        design="$root/rtl/search_logic.sv"
        ;;
    gates)
        models="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
        design="$root/build/synth/search_logic.v $models/primitives.v $models/sky130_fd_sc_hd.v"
        for file in $design; do
            if [ ! -f "$file" ]; then
                echo "missing $file"
                echo "0 passed, 1 failed (no netlist)"
                exit 1
            fi
        done
        ;;
    *)
        echo "usage: run.sh [rtl|gates]"
        exit 1
        ;;
esac
mode=${1:-rtl}

# the kit's cell models give warnings of their own, so only the rtl is compiled with -Wall
if [ "$mode" = rtl ]; then
    flags="-Wall -Wno-timescale"
else
    flags="-DFUNCTIONAL -DUNIT_DELAY=#1"
fi
# shellcheck disable=SC2086
if ! iverilog -g2012 $flags -o "$out/search_logic_$mode.vvp" \
        "$root/tests/rtl/search_logic_tb.sv" $design > "$out/compile_$mode.log" 2>&1; then
    grep -v -i warning "$out/compile_$mode.log"
    echo "0 passed, 1 failed (compile)"
    exit 1
fi

vvp -n "$out/search_logic_$mode.vvp" > "$out/search_logic_$mode.log" 2>&1
status=$?
grep -v '\$finish called' "$out/search_logic_$mode.log"

# the closing line must be there and report no failure
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/search_logic_$mode.log" | tail -n 1)
if [ $status -ne 0 ] || [ -z "$summary" ]; then
    echo "simulation ended without a result"
    exit 1
fi
case "$summary" in
    *" 0 failed") exit 0 ;;
    *) exit 1 ;;
esac
