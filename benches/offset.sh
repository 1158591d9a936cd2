#!/usr/bin/env bash
# Offset bench: static phase offset of pfd and arbiter over fixed mismatch seeds
set -euo pipefail

root=$(pwd)
# the detector bench's case deck, source placement and LATE reading
source "$root/benches/detector.sh"

# run settings, times in ps
seeds=${OFFSET_SEEDS:-20}
mismatch=15m
start_span=3.2
widest_span=80
resolution=0.1

# Each seed gets its own header, since the draws follow the header's seed option.
header_for_seed() {
    local seed=$1
    grep -q -i '^\.option seed=' header.spice || { echo "offset: the header sets no seed" >&2; return 1; }
    sed "s/^\.option seed=.*/.option seed=$seed/I" header.spice > "header_$seed.spice"
}

# LATE after one comparison from an idle detector, with LATE set beforehand; prints the pin error
# and LATE
decide() {
    local seed=$1 preset=$2 error=$3 name ref_first edges stop
    name=seed${seed}_late${preset}_$error
    ref_first=$(awk -v e="$error" 'BEGIN {printf "%.4f", 100 + (e < 0 ? -e : 0)}')
    edges=$(awk -v r="$ref_first" -v e="$error" 'BEGIN {printf "%.4f", r + e}')
    stop=$(awk -v f="$edges" -v r="$ref_first" -v d="$sample_delay" 'BEGIN {printf "%.4f", (f + d > r ? f + d : r) + 20}')
    write_case "$name" "$ref_first" "" "$preset" "$stop" "$edges" "$mismatch"
    ln -sf "../header_$seed.spice" "$name/header.spice"
    run_case "$name" || return 1
    judge_run "$name/case.txt" 0 1 | awk '{print $2, $3}'
}

# pin error and LATE of one decision, into pin and late; the decider is replaced in the self-test
decider=decide
read_decision() {
    local result
    result=$("$decider" "$@")
    read -r pin late <<< "$result"
    [ -n "$late" ] || { echo "offset: no decision read for $*" >&2; return 1; }
}

# Flip point of one seed with LATE preset: bisection on the source error from a span about the
# centre, reported as the mean pin error of the last bracket. The ends must read early and late,
# or the span is widened.
flip_point() {
    local seed=$1 preset=$2 centre=${3:-0} span=${4:-$start_span} low high middle low_pin high_pin pin late
    while :; do
        low=$(awk -v c="$centre" -v s="$span" 'BEGIN {printf "%.4f", c - s}')
        high=$(awk -v c="$centre" -v s="$span" 'BEGIN {printf "%.4f", c + s}')
        read_decision "$seed" "$preset" "$low"
        low_pin=$pin
        if [ "$late" = 0 ]; then
            read_decision "$seed" "$preset" "$high"
            high_pin=$pin
            [ "$late" = 1 ] && break
        fi
        span=$(awk -v s="$span" 'BEGIN {print s * 2}')
        if awk -v s="$span" -v w="$widest_span" 'BEGIN {exit !(s > w)}'; then
            echo "offset: seed $seed with LATE at $preset does not flip within $widest_span ps of $centre ps" >&2
            return 1
        fi
    done
    while awk -v l="$low" -v h="$high" -v r="$resolution" 'BEGIN {exit !(h - l > r)}'; do
        middle=$(awk -v l="$low" -v h="$high" 'BEGIN {printf "%.4f", (l + h) / 2}')
        read_decision "$seed" "$preset" "$middle"
        if [ "$late" = 1 ]; then high=$middle; high_pin=$pin; else low=$middle; low_pin=$pin; fi
    done
    awk -v l="$low_pin" -v h="$high_pin" 'BEGIN {printf "%.3f\n", (l + h) / 2}'
}

# worst flip point over seeds and both sides, and the widest gap between the two sides of a seed
offset_figures() {
    awk -v seeds="$1" '
        function abs(x) {return x < 0 ? -x : x}
        function fail(message) {print "offset: " message > "/dev/stderr"; bad = 1; exit 1}
        {
            if (NF != 3) fail("flip line " NR " has " NF " fields, not 3")
            for (i = 2; i <= 3; i++) {
                if ($i !~ /^[-+]?[0-9]+(\.[0-9]*)?$/) fail("flip line " NR " is not numeric")
                if (abs($i) > worst) worst = abs($i)
            }
            if (abs($3 - $2) > gap) gap = abs($3 - $2)
            n++
        }
        END {
            if (bad) exit 1
            if (n != seeds) fail(n + 0 " flip lines for " seeds " seeds")
            printf "offset_ps = %.2f\n", worst
            printf "offset_hysteresis_ps = %.2f\n", gap
        }'
}

# known answers for the search and the figures, and input that must fail
offset_self_test() {
    local out threshold
    fake_decide() {
        local error=$3
        awk -v e="$error" -v t="$threshold" 'BEGIN {printf "%.4f %d\n", e + 0.01, (e > t) ? 1 : 0}'
    }
    decider=fake_decide
    for threshold in 3.27 -2.5 31; do
        out=$(flip_point 1 0)
        awk -v o="$out" -v t="$threshold" 'BEGIN {exit !(o - t > -0.1 && o - t < 0.12)}' ||
            { echo "offset: self-test found $out for a flip at $threshold ps" >&2; decider=decide; return 1; }
    done
    # a search about a centre that misses the flip must widen
    threshold=-2.5
    out=$(flip_point 1 0 2.0 1.6)
    awk -v o="$out" -v t="$threshold" 'BEGIN {exit !(o - t > -0.1 && o - t < 0.12)}' ||
        { echo "offset: self-test found $out for a flip at $threshold ps about 2 ps" >&2; decider=decide; return 1; }
    threshold=200
    if (flip_point 1 0) > /dev/null 2>&1; then
        echo "offset: self-test found a flip beyond the widest span" >&2; decider=decide; return 1
    fi
    decider=decide
    out=$(printf '%s\n' "1 0.50 -2.00" "2 1.00 1.20" | offset_figures 2)
    [ "$out" = "$(printf 'offset_ps = 2.00\noffset_hysteresis_ps = 2.50')" ] ||
        { echo "offset: self-test figures: $out" >&2; return 1; }
    out=$(printf '%s\n' "2 1.00 1.20" "1 -2.00 0.50" | offset_figures 2)
    [ "$out" = "$(printf 'offset_ps = 2.00\noffset_hysteresis_ps = 2.50')" ] ||
        { echo "offset: self-test figures, other order: $out" >&2; return 1; }
    if printf '%s\n' "1 0.50" "2 1.00 1.20" | offset_figures 2 > /dev/null 2>&1 ||
        printf '%s\n' "1 0.50 x" "2 1.00 1.20" | offset_figures 2 > /dev/null 2>&1 ||
        printf '%s\n' "1 0.50 0.40" | offset_figures 2 > /dev/null 2>&1; then
        echo "offset: self-test passed garbled flip points" >&2; return 1
    fi
}

cd "$dir"
self_test
offset_self_test
prepare_run_folder

# the draws: two seeds differ and one seed repeats
seed_current() {
    local seed=$1 copy=$2 folder=draw_${1}_$2
    mkdir -p "$folder"
    cp .spiceinit "$folder/"
    ln -sf "../header_$seed.spice" "$folder/header.spice"
    ln -sf ../cells.spice ../levels.spice "$folder/"
    (cd "$folder" && ngspice -b "$root/benches/offset_draw.sp" > run.log 2>&1) ||
        { echo "offset: ngspice failed in $folder" >&2; return 1; }
    if grep -q -i -E "^error|fatal" "$folder/run.log" || ! grep -q "^end of run" "$folder/run.log"; then
        echo "offset: the run in $folder did not complete" >&2
        return 1
    fi
    awk '/^draw_current *=/ {print $3}' "$folder/run.log"
}
for seed in $(seq "$seeds"); do header_for_seed "$seed"; done
first=$(seed_current 1 a)
again=$(seed_current 1 b)
second=$(seed_current 2 a)
[ -n "$first" ] && [ -n "$second" ] || { echo "offset: no supply current in the draw runs" >&2; exit 1; }
[ "$first" = "$again" ] || { echo "offset: seed 1 gave $first and then $again" >&2; exit 1; }
[ "$first" != "$second" ] || { echo "offset: seeds 1 and 2 drew the same devices" >&2; exit 1; }

# every seed from both sides, one run at a time
run_seed() {
    local seed=$1 early late
    early=$(flip_point "$seed" 0)
    # the two sides differ by about a picosecond, so the second search starts from the first
    late=$(flip_point "$seed" 1 "$early" 1.6)
    echo "$seed $early $late" > "flip_$seed.txt"
}
for seed in $(seq "$seeds"); do
    run_seed "$seed"
done

for seed in $(seq "$seeds"); do
    [ -s "flip_$seed.txt" ] || { echo "offset: no flip point for seed $seed" >&2; exit 1; }
    cat "flip_$seed.txt"
done > flips.txt
echo "# flips.txt: seed, flip point in ps with LATE low before, and with LATE high before" >&2
offset_figures "$seeds" < flips.txt
awk '/^Total analysis time/ {sum += $NF} END {printf "cpu_minutes = %.1f\n", sum / 60}' */*run.log
