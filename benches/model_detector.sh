# Detector runs of the model and loop benches: offset, decision window and delay of pfd and arbiter
#
# Sourced by benches/model.sh and benches/loop.sh after benches/core_runs.sh. detector_runs works in
# the run folder, which must hold .spiceinit, header.spice and cells.spice, with root, dir, vdd,
# temp, modelfit and bench set; it writes detector.txt and detector_cases.txt there and adds each
# run's CPU seconds to cpu_seconds.txt.

# Errors from an idle detector, in ps. The offset must lie within the outer two, which are run with
# LATE holding the opposite decision. The inner ones are run from both states, since the arbiter may
# leave LATE as it was, and three halvings of a clean transition follow.
detector_outer="-4 4"
detector_inner="-2 -1 -0.5 -0.25 0.25 0.5 1 2"

detector_ngspice() {
    (cd "$1" && ngspice_checked "$root/benches/model_detector.sp" run.log)
}

# one comparison: name, error, the calibration's pin error, LATE's starting state
detector_case() {
    local name=$1 error=$2 pin=$3 late_start=$4
    mkdir -p "$name"
    cp .spiceinit "$name/"
    ln -sf ../header.spice "$name/header.spice"
    ln -sf ../cells.spice "$name/cells.spice"
    echo ".include $root/circuits/detector.sp" > "$name/levels.spice"
    echo ".param t_ref=300p error=${error}p calibration_pin=${pin}p calibration_error=500p late_start=$late_start t_stop=2.5n" > "$name/case.spice"
    detector_ngspice "$name"
}

detector_value() {
    local found
    found=$(sed -n "s/^$2 = //p" "$1" | tail -n 1)
    [ -n "$found" ] || { echo "detector runs: no $2 in $dir/$1" >&2; return 1; }
    echo "$found"
}

# A calibration run with the edges 500 ps apart gives the source-to-pin skew first.
detector_runs() {
    local pin error late_start step tables=()
    detector_case detector_calibration 500 500 0 || return 1
    "$modelfit" pin detector_calibration/case.txt --vdd "$vdd" > calibration.txt || return 1
    pin=$(detector_value calibration.txt pin_error_ps) || return 1
    for error in $detector_outer; do
        if [[ "$error" == -* ]]; then late_start=1; else late_start=0; fi
        detector_case "detector_$error" "$error" "$pin" "$late_start" || return 1
        tables+=("detector_$error/case.txt")
    done
    for error in $detector_inner; do
        for late_start in 0 1; do
            detector_case "detector_${error}_from$late_start" "$error" "$pin" "$late_start" || return 1
            tables+=("detector_${error}_from$late_start/case.txt")
        done
    done
    "$modelfit" detector "${tables[@]}" --vdd "$vdd" > detector.txt 2> detector_cases.txt || return 1

    # three halvings of a clean transition, as long as it stays clean
    for step in 1 2 3; do
        grep -q "^next_error_ps = " detector.txt || break
        error=$(detector_value detector.txt next_error_ps) || return 1
        for late_start in 0 1; do
            detector_case "detector_halving${step}_from$late_start" "$error" "$pin" "$late_start" || return 1
            tables+=("detector_halving${step}_from$late_start/case.txt")
        done
        "$modelfit" detector "${tables[@]}" --vdd "$vdd" > detector.txt 2> detector_cases.txt || return 1
    done
}
