#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_logic.sh  Sequencer testbench and reset test in Icarus
# ------------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/logic
mkdir -p "$build"

# Compile and run one bench
run_bench() {
    local name=$1
    if ! iverilog -g2012 -o "$build/$name.vvp" "$root/tests/logic/$name.sv" \
            "$root/rtl/topaz_seq.sv" > "$build/$name.compile.log" 2>&1; then
        echo "$name: compile failed" >&2
        cat "$build/$name.compile.log" >&2
        return 1
    fi
    if ! timeout 600 vvp -n "$build/$name.vvp" > "$build/$name.log" 2>&1; then
        echo "$name: simulation failed" >&2
        tail -n 20 "$build/$name.log" >&2
        return 1
    fi
    grep -E '^(FAIL|UNKNOWN) ' "$build/$name.log" >&2
    return 0
}

# Read one figure, exactly once
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log")
    if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
        echo "$name: no single result line in $log" >&2
        return 1
    fi
    printf '%s\n' "$lines"
}

run_bench tb_topaz_seq || exit 1
run_bench tb_reset || exit 1

failures=$(figure failures "$build/tb_topaz_seq.log") || exit 1
unknowns=$(figure unknowns "$build/tb_reset.log") || exit 1
echo "$failures"
echo "$unknowns"

# CPU of this script and of every tool that it ran, read from the kernel
python3 "$root/tools/kernel_cpu.py" --pid $$ || exit 1
