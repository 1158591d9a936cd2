#!/usr/bin/env bash
# Prints the loop bench's stages and the running lock run's simulated time while signoff sim runs
set -u
run_dir=$1
out=$2
shift 2
"$@" > "$out" 2>&1 &
pid=$!
shown=0
while kill -0 "$pid" 2>/dev/null; do
    sleep 15
    if [ -f "$run_dir/progress.log" ]; then
        lines=$(wc -l < "$run_dir/progress.log")
        if [ "$lines" -gt "$shown" ]; then
            tail -n $(( lines - shown )) "$run_dir/progress.log"
            shown=$lines
        fi
        latest=$(ls -t "$run_dir"/lock.log "$run_dir"/settling.log "$run_dir"/check_*.log 2>/dev/null | head -n 1)
        if [ -n "$latest" ]; then
            at=$(grep '^logic: REF edge' "$latest" | tail -n 1)
            [ -n "$at" ] && echo "  $(basename "$latest" .log) run: ${at#logic: }"
        fi
    fi
done
wait "$pid"
status=$?
cat "$out"
exit "$status"
