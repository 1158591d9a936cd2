#!/usr/bin/env bash
# Logic bench: the Icarus reset test, then pll_ctrl closed around the loop model at tt, ss and ff
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
program=$root/build/model/sistel_logic_bench
run=${SIGNOFF_DIR:-$root/build/logic_bench}
mkdir -p "$run"

bash "$root/benches/logic/reset_test.sh"

if [ ! -x "$program" ]; then
    echo "logic_bench: $program is missing, make model builds it" >&2
    exit 1
fi

# The program exits 0 once every case has run, failed or not, and prints failures = N.
status=0
"$program" "$root/benches/logic/params" "$root/benches/logic/listed_misses.txt" \
    > "$run/cases.txt" 2> "$run/notes.txt" || status=$?
cat "$run/cases.txt"
if [ "$status" -ne 0 ]; then
    echo "logic_bench: the bench program stopped with status $status, see $run/notes.txt" >&2
    tail -n 5 "$run/notes.txt" >&2
    exit 1
fi
if ! grep -Eq '^failures = [0-9]+$' "$run/cases.txt"; then
    echo "logic_bench: no failures line in $run/cases.txt" >&2
    exit 1
fi
