#!/bin/bash
# egret_c2_x1 design checks

set -u
root=$(cd "$(dirname "$0")/../../.." && pwd)
cases="$root/tests/cases/c2"
deck="$root/benches/c2_schematic.sp"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
export OMP_NUM_THREADS=1
wrong=0

# compare one result with its expectation
judge() {
    local name=$1 expected=$2 got=$3
    if [ "$expected" = "$got" ]; then
        echo "  ok    $name: $got"
    else
        echo "  WRONG $name: $got, expected $expected"
        wrong=$((wrong + 1))
    fi
}

# Run the bench deck on one cell netlist and give pass or fail, judged on the
# figure pass or on the one that the case names in a "* figure" line.
bench() {
    local cell=$1 corner=$2 folder figure=pass
    folder=$(mktemp -d "$scratch/bench.XXXX")
    mkdir -p "$folder/cells/next"
    if [ -n "$cell" ]; then
        cp "$cell" "$folder/cells/next/egret_c2_x1.spice"
        figure=$(sed -n 's/^\* figure \([a-z_]*\)$/\1/p' "$cell" | head -n 1)
        figure=${figure:-pass}
    fi
    cp "$cases/bench/c2_model.spice" "$folder/cells/"
    if [ "$corner" = ss ]; then
        sed -e 's/cornerMOSlv.lib mos_tt$/cornerMOSlv.lib mos_ss/' \
            -e 's/^\.temp 25$/.temp 125/' \
            -e 's/^\.param vdd = 1\.2$/.param vdd = 1.08/' "$deck" > "$folder/deck.sp"
        if [ "$(grep -c -x -e '.*cornerMOSlv.lib mos_ss' -e '\.temp 125' -e '\.param vdd = 1\.08' "$folder/deck.sp")" != 3 ]; then
            echo "  the deck's corner lines were not found, so it cannot be set to ss" >&2
            echo fail
            return
        fi
    else
        cp "$deck" "$folder/deck.sp"
    fi
    (cd "$folder" && ngspice -b deck.sp > run.log 2>&1)
    if grep -q -x "$figure *= *1\.00000e+00" "$folder/run.log"; then
        echo pass
    else
        echo fail
    fi
}

# run the schematic at both corners
echo "schematic bench on cells/next/egret_c2_x1.spice"
for corner in tt ss; do
    judge "egret_c2_x1 at $corner" pass "$(bench "$root/cells/next/egret_c2_x1.spice" $corner)"
done

# run the bench cases
echo "bench cases in tests/cases/c2/bench"
for cell in "$cases"/bench/pass_*.spice "$cases"/bench/fail_*.spice; do
    name=$(basename "$cell" .spice)
    judge "$name" "${name%%_*}" "$(bench "$cell" tt)"
done
judge "missing cell" fail "$(bench "" tt)"

# run the model testbench on one model file and give pass or fail
model() {
    local source=$1 build
    build=$(mktemp "$scratch/model.XXXX")
    if [ -f "$source" ] && iverilog -o "$build" "$source" "$cases/c2_tb.v" > "$build.log" 2>&1 \
        && vvp -n "$build" > "$build.run" 2>&1 && grep -q -x 'PASS egret_c2_x1 model' "$build.run"; then
        echo pass
    else
        echo fail
    fi
}

# check the Verilog model and the wrong models
echo "model testbench tests/cases/c2/c2_tb.v"
judge "cells/next/egret_c2_x1.v" pass "$(model "$root/cells/next/egret_c2_x1.v")"
for source in "$cases"/wrong_*.v "$cases"/garbled.v; do
    judge "$(basename "$source")" fail "$(model "$source")"
done
judge "missing model" fail "$(model "$cases/missing.v")"

if [ "$wrong" -ne 0 ]; then
    echo "$wrong results differ from their expectation"
    exit 1
fi
echo "every result is as expected"
