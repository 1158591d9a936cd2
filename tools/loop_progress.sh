#!/usr/bin/env bash
# Runs one loop bench through signoff sim, shows its progress every 30 s, and exits 0 when its lock rows are met
set -u
run_dir=$1
out=$2
shift 2

# rows of the loop bench that a lock run must meet; other rows are shown as signoff printed them
lock_rows="lock_typical lock_typical_ratio lock lock_ratio power"

"$@" > "$out" 2>&1 &
pid=$!
shown=0
while kill -0 "$pid" 2>/dev/null; do
    sleep 30
    [ -f "$run_dir/progress.log" ] || continue
    lines=$(wc -l < "$run_dir/progress.log")
    if [ "$lines" -gt "$shown" ]; then
        tail -n $(( lines - shown )) "$run_dir/progress.log"
        shown=$lines
    fi
    if [ -f "$run_dir/loop.log" ]; then
        at=$(grep '^logic: REF edge' "$run_dir/loop.log" | tail -n 1)
        [ -n "$at" ] && echo "  loop run: ${at#logic: }"
    fi
done
wait "$pid"
status=$?
cat "$out"

echo
echo "lock rows of this run:"
failed=0
measured=0
while read -r name verdict; do
    case " $lock_rows " in
        *" $name "*)
            echo "  $name: $verdict"
            case "$verdict" in met*) measured=$(( measured + 1 )) ;; *) failed=1 ;; esac
            ;;
        *)
            if [ "${verdict%%:*}" = "not measured" ] && grep -q "^sistel:spec:$name " signoff/pending; then
                echo "  $name: not built (listed in signoff/pending)"
            else
                echo "  $name: $verdict"
            fi
            ;;
    esac
done < <(sed -n 's/^row \([a-z_]*\), \(.*\)$/\1 \2/p' "$out")
if [ "$failed" -ne 0 ] || [ "$measured" -lt 2 ]; then
    echo "make loop: the lock rows are not met (signoff sim exited $status)"
    exit 1
fi
echo "make loop: the lock rows are met"
