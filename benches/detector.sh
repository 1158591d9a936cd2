#!/usr/bin/env bash
# Detector bench: early/late decisions over phase error, from idle and from the state standby leaves
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
dir=${SIGNOFF_DIR:?run this bench through signoff}
vdd=${SIGNOFF_VDD:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
detectormeas=$root/build/meas/detectormeas
[ -x "$detectormeas" ] || { echo "detector: $detectormeas is not built (make tools)" >&2; exit 1; }

# run settings, times in ps
idle_magnitudes="0.5 1 2 5 10 20 50 200 1000 2000 3000 3900 3950 3960 3975 3990"
wake_errors="-1000 -10 10 50 3950"
wake_first="-50 50"
sequences=$root/benches/detector_sequences.txt
comparisons=3
# Every detector node is driven in standby, so its state is settled well within five REF cycles.
# Ten cycles gave the same decisions at ff, with decision times within 0.01 ps.
standby_cycles=5
period=4000
fb_width=1100
# LATE is read this long after FB, or 30 ps before the next comparison starts where that one
# expects the other sign and comes sooner
sample_delay=2000
# Standby is entered after a REF edge has set UP with FB stopped. PFD_RST falls this long after
# the last REF edge of standby: in REF high, and once in REF low.
standby_entry=1500
release_high=300
release_low=2500
# Steps rarely shrink below the maximum, so it sets the timing error: 5 ps moves a flip point by up
# to 0.4 ps, 2 ps agrees with 1 ps within 0.02 ps. Now and then a run stops with "timestep too
# small" as the arbiter flips, and such a run is repeated once with a smaller step.
max_step=${DETECTOR_MAX_STEP:-2p}
# The standby runs judge 10 ps and more, where 5 ps serves, and spend most of their time in standby.
# At ff nearly every one of them stops at 5 ps, so they keep 2 ps there.
case "${SIGNOFF_CORNER:-}" in
    ff) wake_step=2p ;;
    *) wake_step=5p ;;
esac
wake_step=${DETECTOR_WAKE_STEP:-$wake_step}
# The sources are placed so that the pin crossings land on the intended error. A pin error that
# misses it by more than this fails the bench, since the sign would be judged on the wrong error.
pin_tolerance=0.2

# run folder of one case, with the header, netlist and levels of the bench
case_folder() {
    local case_dir=$1
    mkdir -p "$case_dir"
    cp .spiceinit "$case_dir/"
    ln -sf ../header.spice ../cells.spice ../levels.spice "$case_dir/"
}

# One ngspice run of a case deck. A run that stops with "timestep too small" is written again by
# the given command with a smaller step and repeated once.
run_case() {
    local case_dir=$1 step=$2 smaller
    shift 2
    while :; do
        (cd "$case_dir" && ngspice -b "$root/benches/detector_case.sp" > run.log 2>&1) ||
            { echo "detector: ngspice failed in $case_dir" >&2; tail -n 5 "$case_dir/run.log" >&2; return 1; }
        if grep -q -i "timestep too small" "$case_dir/run.log" && [ ! -e "$case_dir/first_run.log" ]; then
            smaller=$("$detectormeas" retry-step "$step")
            mv "$case_dir/run.log" "$case_dir/first_run.log"
            "$@" "$smaller" > "$case_dir/case.spice"
            echo "# $case_dir: timestep too small, repeated with a $smaller step" >&2
            continue
        fi
        break
    done
    if grep -q -i -E "^error|fatal|timestep too small|aborted" "$case_dir/run.log" || ! grep -q "^end of run" "$case_dir/run.log"; then
        echo "detector: the run in $case_dir did not complete" >&2
        grep -m 3 -i -E "error|fatal|too small|aborted" "$case_dir/run.log" >&2
        return 1
    fi
}

# deck of one case of the schedule, its step last
detector_deck() {
    "$detectormeas" deck "$1" "$2" --ref-delay "$ref_delay" --fb-delay "$fb_delay" --entry "$standby_entry" \
        --width "$fb_width" --period "$period" --max-step "$3"
}

# Run folder, and the delays from each source to its pin crossing at this corner (ref_delay and
# fb_delay, from one comparison 500 ps apart)
prepare_run_folder() {
    local delays
    cat > .spiceinit <<EOT
set num_threads=1
set ng_nomodcheck
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
EOT
    [ "$header" -ef header.spice ] || cp "$header" header.spice
    [ "$netlist" -ef cells.spice ] || cp "$netlist" cells.spice
    echo ".include $root/circuits/detector.sp" > levels.spice

    ref_delay=0
    fb_delay=0
    echo "calibration|1000||0|4000|1500|0|500|1" > calibration_case.txt
    case_folder calibration
    detector_deck calibration_case.txt calibration "$max_step" > calibration/case.spice
    run_case calibration "$max_step" detector_deck calibration_case.txt calibration
    delays=$("$detectormeas" delays calibration/case.txt --vdd "$vdd" --ref-source 1000 --fb-source 1500 --period "$period")
    read -r ref_delay fb_delay <<< "$delays"
    echo "# source to pin delays: REF $ref_delay ps, FB $fb_delay ps" >&2
}

main() {
    local name step
    cd "$dir"
    prepare_run_folder

    # case list: sources, REF edges to skip, and the nominal error and expected LATE of each comparison,
    # the sequences last
    "$detectormeas" cases --idle "$idle_magnitudes" --wake-errors "$wake_errors" --wake-first "$wake_first" \
        --comparisons "$comparisons" --period "$period" --sample "$sample_delay" --standby-cycles "$standby_cycles" \
        --release-high "$release_high" --release-low "$release_low" --sequences "$sequences" --width "$fb_width" > cases.txt
    mapfile -t names < <(cut -d '|' -f 1 cases.txt)
    echo "# ${#names[@]} cases" >&2

    # every case, one run at a time
    for name in "${names[@]}"; do
        if [[ $name == wake_* ]]; then step=$wake_step; else step=$max_step; fi
        case_folder "$name"
        detector_deck cases.txt "$name" "$step" > "$name/case.spice"
        run_case "$name" "$step" detector_deck cases.txt "$name"
    done

    # judge every comparison
    : > comparisons.txt
    for name in "${names[@]}"; do
        "$detectormeas" judge cases.txt "$name" "$name/case.txt" --vdd "$vdd" --period "$period" \
            --sample "$sample_delay" >> comparisons.txt
    done

    echo "# comparisons.txt: case, error, expected LATE, pin error, LATE, crossings, decision ps" >&2
    "$detectormeas" figures cases.txt comparisons.txt --period "$period" --pin-tolerance "$pin_tolerance"
    "$detectormeas" cpu */*run.log
}

# The offset bench sources this file for its functions and settings.
if [ "${BASH_SOURCE[0]}" = "$0" ]; then
    main
fi
