#!/bin/bash
# Sante trim logic bench
set -euo pipefail

: "${SIGNOFF_DIR:?set SIGNOFF_DIR to the run folder}"

root=$(pwd)
mkdir -p "$SIGNOFF_DIR"
run_dir=$(realpath "$SIGNOFF_DIR")

# Run one testbench and pass on its one figure
# vvp's own messages share stdout with the figure, so only the figure line goes to stdout.
run_bench() {
    local top=$1 figure=$2
    local status=0

    echo "trim_logic: compiling $top" >&2
    iverilog -g2012 -Wall -o "$run_dir/$top.vvp" -s "$top" "$root/rtl/trim_ctrl.sv" "$root/benches/$top.sv"

    echo "trim_logic: running $top" >&2
    vvp -n "$run_dir/$top.vvp" > "$run_dir/$top.out" || status=$?
    grep -v -E "^$figure = " "$run_dir/$top.out" >&2 || true
    if [ "$status" -ne 0 ]; then
        echo "trim_logic: $top exited with status $status" >&2
        exit "$status"
    fi
    if [ "$(grep -c -E "^$figure = [0-9]+$" "$run_dir/$top.out")" -ne 1 ]; then
        echo "trim_logic: $top printed no single $figure line" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+$" "$run_dir/$top.out"
}

run_bench trim_logic_tb failures
run_bench trim_reset_tb unknown_after_reset
