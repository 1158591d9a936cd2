#!/usr/bin/env bash
# Offset bench: static phase offset of pfd and arbiter over fixed mismatch seeds
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
# the detector bench's run folder, case runs and pin delays
source "$root/benches/detector.sh"
offsetmeas=$root/build/meas/offsetmeas
[ -x "$offsetmeas" ] || { echo "offset: $offsetmeas is not built (make tools)" >&2; exit 1; }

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

# deck of one comparison from an idle detector at a source error, LATE preset, its step last
offset_deck() {
    "$offsetmeas" deck --error "$1" --late-start "$2" --sample "$sample_delay" --ref-delay "$ref_delay" \
        --fb-delay "$fb_delay" --width "$fb_width" --period "$period" --max-step "$3" --mismatch "$mismatch"
}

# One comparison of a seed with LATE preset; adds its error, pin error and LATE to the log
decide() {
    local seed=$1 preset=$2 error=$3 log=$4 name
    name=seed${seed}_late${preset}_$error
    case_folder "$name"
    ln -sf "../header_$seed.spice" "$name/header.spice"
    offset_deck "$error" "$preset" "$max_step" > "$name/case.spice"
    run_case "$name" "$max_step" offset_deck "$error" "$preset"
    "$offsetmeas" decision "$name/case.txt" --error "$error" --vdd "$vdd" --period "$period" \
        --sample "$sample_delay" >> "$log"
}

# Flip point of one seed with LATE preset: the search about a centre asks for one decision after
# another and ends with the mean pin error of its last bracket.
flip_point() {
    local seed=$1 preset=$2 centre=$3 span=$4 log step action value
    log=flip_${seed}_$preset.txt
    echo "# source error, pin error and LATE of each decision" > "$log"
    while :; do
        step=$("$offsetmeas" next "$log" --centre "$centre" --span "$span" --widest "$widest_span" \
            --resolution "$resolution")
        read -r action value <<< "$step"
        [ "$action" = run ] || break
        decide "$seed" "$preset" "$value" "$log"
    done
    [ "$action" = flip ] || { echo "offset: '$step' from the search of seed $seed" >&2; return 1; }
    flip=$value
}

cd "$dir"
prepare_run_folder

# the draws: two seeds differ and one seed repeats
seed_draw() {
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
}
for seed in $(seq "$seeds"); do header_for_seed "$seed"; done
seed_draw 1 a
seed_draw 1 b
seed_draw 2 a
"$offsetmeas" draws draw_1_a/run.log draw_1_b/run.log draw_2_a/run.log

# every seed from both sides, one run at a time; the two sides differ by about a picosecond, so
# the second search starts from the first
: > flips.txt
for seed in $(seq "$seeds"); do
    flip_point "$seed" 0 0 "$start_span"
    early=$flip
    flip_point "$seed" 1 "$early" 1.6
    echo "$seed $early $flip" >> flips.txt
done

echo "# flips.txt: seed, flip point in ps with LATE low before, and with LATE high before" >&2
"$offsetmeas" figures flips.txt --seeds "$seeds"
"$detectormeas" cpu calibration/*run.log seed*/*run.log
