#!/usr/bin/env bash
# Icarus reset test of pll_ctrl; prints reset_unknowns
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
run=${SIGNOFF_DIR:-$root/build/rtl/reset}
mkdir -p "$run"
cd "$run"

sources=(reset_sync level_sync late_sampler loop_filter delta_sigma lock_monitor gain_cal
         band_control step_cal edge_counter ctrl_regs sequencer pll_ctrl)
files=()
for name in "${sources[@]}"; do
    files+=("$root/rtl/$name.sv")
done
files+=("${RESET_TB:-$root/benches/logic/reset_tb.sv}")

# Icarus prints "sorry" notes on constant selects in always_comb; they are not errors.
if ! iverilog -g2012 -o reset_tb.vvp -s reset_tb "${files[@]}" > compile.log 2>&1; then
    echo "reset_test: iverilog failed, see $run/compile.log" >&2
    grep -v 'sorry:' compile.log | head -n 20 >&2
    exit 1
fi

if ! vvp -n reset_tb.vvp > run.log 2>&1; then
    echo "reset_test: vvp failed, see $run/run.log" >&2
    tail -n 20 run.log >&2
    exit 1
fi

grep '^unknown output bits' run.log
if ! grep -q '^reset test finished$' run.log; then
    echo "reset_test: the testbench stopped before its end" >&2
    exit 1
fi
line=$(grep -E '^reset_unknowns = [0-9]+$' run.log) || {
    echo "reset_test: no reset_unknowns line in $run/run.log" >&2
    exit 1
}
echo "$line"
if [ "${line##* = }" -ne 0 ]; then
    echo "reset_test: ${line##* = } output bits are unknown, see $run/run.log" >&2
    exit 1
fi
