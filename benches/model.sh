#!/usr/bin/env bash
# Model bench: DCO, divider, detector and wake runs on transistors, the loop model's parameter file, and the model
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run this bench through signoff}
vdd=${SIGNOFF_VDD:?}
temp=${SIGNOFF_TEMP:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
corner=${SIGNOFF_CORNER:?}

bench=model
modelfit=$root/build/meas/modelfit
netmerge=$root/build/meas/netmerge
model=$root/build/model/sistel_model
noise_functions=$root/benches/model_noise.sh
for file in "$modelfit" "$netmerge"; do
    [ -x "$file" ] || { echo "model: $file is missing; run make first" >&2; exit 1; }
done
[[ "$temp" =~ ^-?[0-9]+$ ]] || { echo "model: the corner's temperature '$temp' is not a whole number" >&2; exit 1; }
warm=$(( temp + 10 ))
cold=$(( temp - 10 ))
ref_ghz=0.25

# The model takes only the first comparison after a wake, so the wake runs stop once it is sampled.
wake_comparisons=1
wake_ratios="12 16 18"

cd "$dir"
: > progress.log
: > cpu_seconds.txt
progress() { echo "$(date -u +%H:%M:%S) $*" >> progress.log; }
progress "model bench at $corner"

# run folder as the loop bench makes it, which the noise runs use
# shellcheck source=benches/core_runs.sh
source "$root/benches/core_runs.sh"
core_folder || exit 1

# CPU seconds of the shell's finished children: cpu_mark FILE keeps the count, which modelfit times and
# modelfit cpu read. times must run in this shell, since a subshell starts its own count.
cpu_mark() { times > "$1"; }

# one ngspice run in the current folder, which must reach its end; its CPU seconds go to cpu_seconds.txt
ngspice_run() { ngspice_checked "$@" || exit 1; }
value_of() {
    local found
    found=$(sed -n "s/^$2 = //p" "$1" | tail -n 1)
    [ -n "$found" ] || { echo "model: no $2 in $dir/$1" >&2; exit 1; }
    echo "$found"
}

# run folder NAME for a deck, with the run's temperature
run_folder() {
    local name=$1 run_temp=$2 levels=${3:-levels.spice}
    mkdir -p "$name"
    cp .spiceinit "$name/"
    ln -sf ../header.spice "$name/header.spice"
    ln -sf ../cells.spice "$name/cells.spice"
    ln -sf "../$levels" "$name/levels.spice"
    echo ".temp $run_temp" > "$name/temp.spice"
}

# scheduled codes in the core: schedule_NAME.txt and sources_NAME.spice from modelfit plan
code_run() {
    local name=$1 plan=$2 run_temp=$3
    run_folder "$name" "$run_temp"
    ln -sf "../sources_$plan.spice" "$name/codes.spice"
    echo ".param t_stop=$(value_of "plan_$plan.txt" t_stop)" > "$name/run.spice"
    (cd "$name" && ngspice_run "$root/benches/model_dco.sp" run.log)
    "$modelfit" read "schedule_$plan.txt" "$name/wave.txt" --vdd "$vdd" --temp "$run_temp" > "points_$name.txt"
    progress "$name run: $(wc -l < "points_$name.txt") points, $(tail -n 1 "$dir/cpu_seconds.txt")"
}

# coarse run: bands 0, 8, ..., 56, 63 at fine 32, and band 0 at fine 8 and 56
"$modelfit" plan coarse --out coarse > plan_coarse.txt
code_run coarse coarse "$temp"

# code runs: the bands around N x 250 MHz for N = 12, 16 and 18, and the chosen codes 10 C either side
"$modelfit" plan codes points_coarse.txt --out codes --drift drift --ref-ghz "$ref_ghz" > plan_all.txt
grep -v "^drift_" plan_all.txt > plan_codes.txt
sed -n "s/^drift_//p" plan_all.txt > plan_drift.txt
progress "chosen codes: $(tr '\n' ' ' < plan_codes.txt)"
code_run codes codes "$temp"
code_run warm drift "$warm"
code_run cold drift "$cold"
"$modelfit" latency codes/wave.txt schedule_codes.txt --vdd "$vdd" > latency.txt

# detector offset, window and delay
# shellcheck source=benches/model_detector.sh
source "$root/benches/model_detector.sh"
detector_runs || { echo "model: the detector runs failed" >&2; exit 1; }
progress "detector: $(tr '\n' ' ' < detector.txt)"

# Wake from standby at each ratio, from the codes held for it and with its divider pins and wake
# preset, the ring 10 C fast (early) and 10 C slow (late). A run ends 600 ps after its last compared
# REF edge, which leaves room for FB up to 400 ps late and LATE's sample 200 ps after it. With this
# table the first errors lay within -152 to +98 ps at the three corners.
wake_files=()
wake_runs=0
for ratio in $wake_ratios; do
    "$modelfit" lock points_codes.txt --schedule schedule_codes.txt --count "$ratio" > "hold_n$ratio.txt"
    "$modelfit" hold "$(value_of "hold_n$ratio.txt" band)" "$(value_of "hold_n$ratio.txt" fine)" 16 > "sources_hold_n$ratio.spice"
    "$modelfit" divider "$ratio" > "divider_n$ratio.spice"
    for side in early late; do
        if [ "$side" = early ]; then run_temp=$cold; else run_temp=$warm; fi
        name=wake_n${ratio}_$side
        run_folder "$name" "$run_temp"
        ln -sf "../sources_hold_n$ratio.spice" "$name/codes.spice"
        ln -sf "../divider_n$ratio.spice" "$name/divider.spice"
        echo ".param t_ref0=0.5n t_stop={t_ref0 + $wake_comparisons * tref + 0.6n}" > "$name/run.spice"
        (cd "$name" && ngspice_run "$root/benches/model_wake.sp" run.log)
        "$modelfit" wake "$name/wave.txt" --vdd "$vdd" --count "$wake_comparisons" --ratio "$ratio" \
            --temp "$run_temp" > "$name.txt"
        wake_files+=(--wake "$name.txt")
        wake_runs=$(( wake_runs + 1 ))
        progress "wake at N = $ratio, $side: $(tr '\n' ' ' < "$name.txt")"
    done
done

# DCO noise at the codes for N = 16, from the noise runs' own functions
[ -f "$noise_functions" ] || { echo "model: $noise_functions is missing" >&2; exit 1; }
# shellcheck source=benches/model_noise.sh
source "$noise_functions"
noise_runs "$(value_of hold_n16.txt band)" "$(value_of hold_n16.txt fine)" 16 > noise_output.txt ||
    { echo "model: the noise runs failed" >&2; exit 1; }
[ -s noise.txt ] || { echo "model: the noise runs left no noise.txt" >&2; exit 1; }

# The reference is the IP's input, so its jitter is an assumption, not a run: a 250 MHz source with a
# white floor near -154 dBc/Hz. The detector's and divider's own jitter are not simulated yet.
echo "reference_jitter_ps 0.2" >> noise.txt

# parameter file
runs="dco_coarse, dco_codes, dco_warm, dco_cold, divider, detector, wake, isf, noise"
"$modelfit" write --corner "$corner" --temp "$temp" --vdd "$vdd" --ref-ghz "$ref_ghz" \
    --coarse points_coarse.txt --codes points_codes.txt --warm points_warm.txt --cold points_cold.txt \
    --codes-schedule schedule_codes.txt --drift-schedule schedule_drift.txt --latency latency.txt \
    --detector detector.txt "${wake_files[@]}" --noise noise.txt --source "model bench at $corner, runs $runs" \
    --out model_params.txt > fit.txt
progress "parameter file written: $dir/model_params.txt"

# the model, whose CPU seconds the shell counts, since it is no ngspice run
[ -x "$model" ] || { echo "model: $model is missing; run make first" >&2; exit 1; }
mkdir -p model_tables
cpu_mark times_model_start.txt
"$model" all --params model_params.txt --out model_tables > model_figures.txt ||
    { echo "model: $model all failed on $dir/model_params.txt" >&2; exit 1; }
cpu_mark times_model_end.txt
model_cpu=$("$modelfit" times times_model_start.txt times_model_end.txt)
echo "model $model_cpu" >> cpu_seconds.txt
progress "model runs: $(tail -n 1 cpu_seconds.txt)"

echo "# transistor figures from the model bench's runs at $corner; model figures from build/model/sistel_model" >&2
cat model_figures.txt
cat fit.txt
cat noise_output.txt
for ratio in $wake_ratios; do
    for side in early late; do
        sed "s/^/wake_n${ratio}_${side}_/" "wake_n${ratio}_$side.txt"
    done
done

# Whatever the shell's children spent beyond the ngspice runs' analysis and the model (device setup,
# reading tables, fitting) is listed as other, so that the total is the bench's own. Every run must
# have its row: the calibration and each case of the detector, and one noise run an instant.
cpu_mark times_end.txt
detector_count=$(( 1 + $(grep -c "^# " detector_cases.txt) ))
noise_count=$(grep -c "^instant " noise_instants.txt)
"$modelfit" cpu cpu_seconds.txt --times times_end.txt --runs coarse=1 --runs codes=1 --runs warm=1 --runs cold=1 \
    --runs "detector=$detector_count" --runs "wake=$wake_runs" --runs isf=1 --runs "noise=$noise_count" --runs model=1
progress "done"
