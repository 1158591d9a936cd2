#!/usr/bin/env bash
# Loop bench: tuning runs on the core at this corner, then one closed-loop run with every block on transistors
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run this bench through signoff}
vdd=${SIGNOFF_VDD:?}
temp=${SIGNOFF_TEMP:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
corner=${SIGNOFF_CORNER:-}

# run choice
# The step run starts from the tuned word with REF 20 ps late and the acquisition gear's boost free,
# and runs a fixed count of reference cycles. The acquisition run (make loop) starts with FB 200 ps
# late and the word 1.5 fine LSB off, and runs 150. The frequency step (make frequency-step) starts
# at zero phase with the word 0.5 fine LSB off, which only the integral path can take up, and runs
# 100. fb_late_ps is FB's lag behind REF at the start.
mode=${LOOP_RUN:-step}
case "$mode" in
    step) fb_late_ps=-20; fine_offset=0; cycles=60 ;;
    acquisition) fb_late_ps=200; fine_offset=1.5; cycles=150 ;;
    frequency) fb_late_ps=0; fine_offset=0.5; cycles=100 ;;
    *) echo "loop: LOOP_RUN must be step, acquisition or frequency, not $mode" >&2; exit 1 ;;
esac
cycles=${LOOP_CYCLES:-$cycles}
ratio=16
window=${LOOP_WINDOW:-32}
tref=4e-9

# Largest time step. At 5 ps trap's error lengthens the ring's period by 0.2 % and scatters single
# periods by 0.8 ps at tt, more than a proportional step; 2 ps holds the period to a few ppm.
max_step=${LOOP_STEP:-2p}

# The logic and divider stay in reset for idle reference cycles after the ring starts. The plates
# of switched-off bank capacitors settle through leakage, for about 15 ns in a hot ring (less than
# 60 ppm is left after 8 ns) and within 3 ns otherwise, and the first comparison must find the ring
# at its tuned frequency, which the fine run reads after the same settling.
if awk -v t="$temp" 'BEGIN {exit !(t > 75)}'; then idle=2; settle=8e-9; else idle=1; settle=3e-9; fi
t_release=$(awk -v i="$idle" -v t="$tref" 'BEGIN {printf "%.4e", 2e-9 + i * t}')

[[ "$cycles" =~ ^[0-9]+$ ]] && [ "$cycles" -gt "$window" ] ||
    { echo "loop: the run needs more than $window reference cycles, not '$cycles'" >&2; exit 1; }
div_m=$(( ratio >= 16 ? 1 : 0 ))
div_s=$(( ratio - (div_m ? 16 : 12) ))
target=$(awk -v n="$ratio" 'BEGIN {print n * 0.25}')

bench=loop
loopmeas=$root/build/meas/loopmeas
looptune=$root/build/meas/looptune
netmerge=$root/build/meas/netmerge
modelfit=$root/build/meas/modelfit
stepcompare=$root/build/meas/stepcompare
model=$root/build/model/sistel_model
cosim=$root/build/rtl/pll_ctrl_cosim.sp
for file in "$loopmeas" "$looptune" "$netmerge" "$modelfit" "$stepcompare" "$model" "$cosim" "$root/build/rtl/pll_ctrl_cosim.so"; do
    [ -f "$file" ] || { echo "loop: $file is missing; run make first" >&2; exit 1; }
done

cd "$dir"
: > progress.log
: > cpu_seconds.txt
progress() { echo "$(date -u +%H:%M:%S) $*" >> progress.log; }
progress "loop bench at ${corner:-?}: $mode run of $cycles cycles at a $max_step step"

# shellcheck source=benches/core_runs.sh
source "$root/benches/core_runs.sh"
core_folder || exit 1
{
    echo ".include $root/benches/logic/pll_ctrl.sp"
    echo ".include $cosim"
} > logic.spice

# one ngspice run, which must reach its end; its CPU seconds go to cpu_seconds.txt
ngspice_run() { ngspice_checked "$@" || exit 1; }
value_of() {
    local found
    found=$(awk -v name="$2" '$1 == name && $2 == "=" {print $3}' "$1" | tail -n 1)
    [ -n "$found" ] || { echo "loop: no $2 in $dir/$1" >&2; exit 1; }
    echo "$found"
}
level() { if [ "$1" -ne 0 ]; then echo "{vdd}"; else echo 0; fi; }

# A tuning run holds each code of a schedule ("band fine settle duration periods") in turn, from
# start seconds on, and reads its frequency over every whole period of the duration after settle
# seconds, at least the given periods, with the prop code of the same row of prop codes (16, idle,
# where none is given). Leaves points_NAME.txt with "band fine f_ghz" rows.
tuning_run() {
    local name=$1 schedule=$2 start=$3 props=${4:-} edge=${5:-60e-12}
    awk -v start="$start" '
        {
            printf "%d %d %.6e %.6e %d\n", $1, $2, start + $3, start + $3 + $4, $5
            start += $3 + $4
        }' "$schedule" > "windows_$name.txt"
    awk -v vdd="$vdd" -v props="$props" -v edge="$edge" '
        function bit(value, k) { return int(value / 2 ^ k) % 2 }
        function source(name, node, kind, k,    line, s, last, level) {
            line = "V" name " " node " 0 pwl("
            for (s = 1; s <= n; s++) {
                level = (kind == "band") ? bit(band[s], k) : (kind == "prop") ? bit(prop[s], k) : (k < fine[s]) ? 1 : 0
                if (s == 1) line = line "0 " level * vdd
                else if (level != last) line = line sprintf(" %.6e %g %.6e %g", start[s] - edge, last * vdd, start[s], level * vdd)
                last = level
            }
            print line ")"
        }
        BEGIN { split(props, code) }
        { n++; band[n] = $1; fine[n] = $2; prop[n] = (n in code) ? code[n] : 16; start[n] = (n == 1) ? 0 : previous; previous = $4 }
        END {
            print "* generated by benches/loop.sh"
            for (k = 0; k < 6; k++) source("band" k, "BAND" k, "band", k)
            for (k = 0; k < 64; k++) source("fine" k, "FINE" k, "fine", k)
            for (k = 0; k < 5; k++) source("prop" k, "PROP" k, "prop", k)
        }' "windows_$name.txt" > code_sources.spice
    {
        echo "* generated by benches/loop.sh: tuning run $name"
        echo ".param max_step=$max_step t_release=$t_release t_stop=$(awk 'END {printf "%.6e", $4}' "windows_$name.txt")"
        echo "Vdiv_m DIV_M 0 $(level "$div_m")"
        echo "Vdiv_s0 DIV_S0 0 $(level $(( div_s & 1 )))"
        echo "Vdiv_s1 DIV_S1 0 $(level $(( (div_s >> 1) & 1 )))"
    } > tune_params.spice
    # A code edge can meet one of the ring's edges and stop the run with "timestep too small" (at ss
    # on a 20 ps prop edge, at tt on a 60 ps one). Such a run is repeated once with 20 ps edges in
    # place of 60 ps, at the same step, since the step sets the ring's frequency.
    if ! (ngspice_run "$root/benches/loop_tune.sp" "tune_$name.log") 2> "tune_${name}_error.txt"; then
        grep -q -i "timestep too small" "tune_$name.log" && [ "$edge" != 20e-12 ] ||
            { cat "tune_${name}_error.txt" >&2; exit 1; }
        mv "tune_$name.log" "tune_${name}_stopped.log"
        record_cpu "tune_${name}_stopped.log" || exit 1
        progress "tuning run $name stopped (timestep too small); repeated with 20 ps code edges"
        echo "# tuning run $name stopped with timestep too small and was repeated with 20 ps code edges" >&2
        tuning_run "$name" "$schedule" "$start" "$props" 20e-12
        return
    fi
    mv tune.txt "tune_$name.txt"
    "$looptune" frequencies "tune_$name.txt" "windows_$name.txt" --vdd "$vdd" > "points_$name.txt"
    progress "tuning run $name: $(tr '\n' ';' < "points_$name.txt")"
}

# coarse run from the wake: bands 0, 32 and 63 at fine 8 and 56, each held long enough for two
# periods at the slowest corner
: > schedule_coarse.txt
for band in 0 32 63; do
    duration=$(awk -v b="$band" 'BEGIN {printf "%.4e", (0.75 + 1.9 * b / 63) * 1e-9}')
    echo "$band 8 2e-10 $duration 2" >> schedule_coarse.txt
    echo "$band 56 2e-10 $duration 2" >> schedule_coarse.txt
done
tuning_run coarse schedule_coarse.txt 3e-10
"$looptune" band points_coarse.txt --target "$target" --highest 63 --mid 32 > choice.txt
band=$(value_of choice.txt band)
estimate=$(value_of choice.txt fine)

# Fine run from the settling time: three codes 6 apart around the estimate, at least 16 periods each
# (one whole divider cycle), in the chosen band, or in its neighbour where the code falls outside 8
# to 56. A band step is about 17 fine LSB. Three codes give the bank's curvature, which a straight
# line through two would miss by up to 90 ppm between them in a hot ring. The lowest code is held
# with prop 0 first and the highest with prop 31 last, for the model's prop gain on each side of 16.
# Each code change adds load: a unit switched off leaves its plate floating, and at ss the window
# after 12 fine units and the prop bank's largest unit were switched off fell by 55 ppm in 4 ns,
# while windows after units were added held within 7 ppm.
duration=$(awk -v t="$target" 'BEGIN {printf "%.4e", 17.5e-9 / t}')
for attempt in 1 2; do
    low=$(awk -v c="$estimate" 'BEGIN {c = int(c + 0.5) - 6; if (c < 2) c = 2; if (c > 50) c = 50; print c}')
    {
        echo "$band $low 0 $duration 16"
        echo "$band $low 3e-10 $duration 16"
        echo "$band $(( low + 6 )) 3e-10 $duration 16"
        echo "$band $(( low + 12 )) 3e-10 $duration 16"
        echo "$band $(( low + 12 )) 3e-10 $duration 16"
    } > "schedule_fine$attempt.txt"
    tuning_run "fine$attempt" "schedule_fine$attempt.txt" "$settle" "0 16 16 16 31"
    sed -n 2,4p "points_fine$attempt.txt" > "codes_fine$attempt.txt"
    "$looptune" fine "codes_fine$attempt.txt" --target "$target" > "fine$attempt.txt"
    fine=$(value_of "fine$attempt.txt" fine)
    awk -v c="$fine" 'BEGIN {exit !(c >= 8 && c <= 56)}' && break
    [ "$attempt" -eq 1 ] || { echo "loop: the fine code for $target GHz is $fine in band $band, outside 8 to 56" >&2; exit 1; }
    if awk -v c="$fine" 'BEGIN {exit !(c < 8)}'; then
        band=$(( band - 1 )); estimate=$(awk -v c="$fine" 'BEGIN {print c + 17}')
    else
        band=$(( band + 1 )); estimate=$(awk -v c="$fine" 'BEGIN {print c - 17}')
    fi
    [ "$band" -ge 0 ] && [ "$band" -le 63 ] || { echo "loop: no band holds $target GHz" >&2; exit 1; }
    progress "fine code $fine lies outside 8 to 56; band $band next"
done
fine_run=fine$attempt
preset=$(awk -v c="$fine" -v o="$fine_offset" 'BEGIN {printf "%.4f", c + o}')
word=$(awk -v c="$preset" 'BEGIN {printf "%d", c * 65536 + 0.5}')

# parameters and preset codes of the closed-loop deck
loop_params() {
    local ref_on=$1 t_ref0=$2 t_stop=$3 bit
    echo "* generated by benches/loop.sh"
    echo ".param ref_on=$ref_on t_ref0=$t_ref0 t_stop=$t_stop t_release=$t_release max_step=$max_step tref=$tref"
    for bit in 0 1 2 3 4 5; do
        echo "Vpre_band$bit PRE_BAND$bit 0 $(level $(( (band >> bit) & 1 )))"
    done
    for bit in $(seq 0 21); do
        echo "Vpre_word$bit PRE_WORD$bit 0 $(level $(( (word >> bit) & 1 )))"
    done
    echo "Vpre_div_m PRE_DIV_M 0 $(level "$div_m")"
    echo "Vpre_div_s0 PRE_DIV_S0 0 $(level $(( div_s & 1 )))"
    echo "Vpre_div_s1 PRE_DIV_S1 0 $(level $(( (div_s >> 1) & 1 )))"
    echo "Vpre_track PRE_TRACK 0 0"
    echo "* preset mode, ring enabled shortly after the start so it leaves its stopped state"
    echo "Vpre_enable PRE_ENABLE 0 pwl(0 0 100p 0 120p {vdd})"
}

# Probe with REF held low for the first FB edge after the release, against which REF is placed.
# The word's fraction does not act before that edge, so the probe holds for the loop run.
t_probe=$(awk -v r="$t_release" -v n="$ratio" 'BEGIN {printf "%.4e", r + 0.5e-9 + (n + 15) * 0.25e-9}')
loop_params 0 1e-9 "$t_probe" > loop_params.spice
ngspice_run "$root/benches/loop.sp" probe.log
fb_first=$(value_of probe.log fb_first)
mv loop.txt probe.txt
"$looptune" latency probe.txt --vdd "$vdd" --clock ckdco --fb fb --ckd4 ckd4 --from "$t_release" > latency.txt
progress "probe: first FB edge at $fb_first s, $(value_of latency.txt divider_latency_ps) ps after its DCO edge, CKD4 $(value_of latency.txt ckd4_latency_ps) ps after its own"

# the detector's offset and delay for the model, from the model bench's own detector runs
# shellcheck source=benches/model_detector.sh
source "$root/benches/model_detector.sh"
detector_runs || { echo "loop: the detector runs failed" >&2; exit 1; }
progress "detector: $(tr '\n' ' ' < detector.txt)"

# the closed loop; REF crosses half supply 10 ps after its source starts, halfway up its 20 ps edge
t_ref0=$(awk -v f="$fb_first" -v p="$fb_late_ps" 'BEGIN {printf "%.6e", f - p * 1e-12 - 10e-12}')
t_stop=$(awk -v r="$t_ref0" -v c="$cycles" -v t="$tref" 'BEGIN {printf "%.6e", r + (c - 0.5) * t}')
loop_params 1 "$t_ref0" "$t_stop" > loop_params.spice
cp loop_params.spice params_loop.spice
progress "loop run started: $cycles reference cycles to $t_stop s, progress in $dir/loop.log"
ngspice_run "$root/benches/loop.sp" loop.log
loop_cpu=$(awk '$1 == "loop.log" {print $2}' cpu_seconds.txt)
progress "loop run done, $loop_cpu CPU seconds"

"$loopmeas" loop.txt --vdd "$vdd" --ref ref --fb fb --out ph0 --supply isupply --window "$window" \
    --until "$t_stop" --csv phase_error.csv > figures.txt

# The model, fitted from this bench's own runs, repeats the run's start with its noise off: the same
# codes, the same first phase error and the same count of comparisons.
divider_latency=$(value_of latency.txt divider_latency_ps)
ckd4_latency=$(value_of latency.txt ckd4_latency_ps)
detector_offset=$(value_of detector.txt detector_offset_ps)
detector_delay=$(value_of detector.txt detector_delay_ps)
{
    echo "# SISTEL loop model parameters at $corner (generated by benches/loop.sh from its tuning and probe runs)"
    echo "corner $corner"
    echo "temperature_c $temp"
    echo "vdd $vdd"
    echo "ref_period_ps 4000"
    "$looptune" dco "codes_$fine_run.txt" --prop 16 --temperature "$temp"
    sed -n 1p "points_$fine_run.txt" > prop_low.txt
    sed -n 5p "points_$fine_run.txt" > prop_high.txt
    "$looptune" dco prop_low.txt --prop 0 --temperature "$temp"
    "$looptune" dco prop_high.txt --prop 31 --temperature "$temp"
    echo "divider_latency_ps $divider_latency"
    echo "ckd4_latency_ps $ckd4_latency"
    echo "detector_offset_ps $detector_offset"
    echo "detector_delay_ps $detector_delay"
    echo "source loop bench at $corner: tuning run $fine_run, probe run and detector run"
} > model_params.txt
"$model" step --params model_params.txt --band "$band" --word "$preset" \
    --phase-ps "$(value_of figures.txt first_error_ps)" --cycles "$cycles" --noise off --curve model_curve.csv \
    > model_step.txt
if [ "$mode" != frequency ]; then
    "$stepcompare" phase_error.csv model_curve.csv --step-ps "${fb_late_ps#-}" --bound-ps 5 > compare.txt
fi

echo "# every figure: one run with every block on transistors, $mode run with FB $fb_late_ps ps behind REF at the start, word $fine_offset fine LSB off" >&2
echo "# step_*: the model fitted from this bench's runs, noise off, against the transistor run" >&2
grep -v '^first_error_ps' figures.txt
[ ! -f compare.txt ] || cat compare.txt
echo "model_settle_cycles_5ps = $(value_of model_step.txt settle_cycles_5ps)"
echo "preset_band = $band"
echo "tuned_fine = $fine"
echo "preset_fine = $preset"
echo "reference_cycles = $cycles"
echo "cpu_s_per_ref_cycle = $(awk -v c="$loop_cpu" -v s="$t_stop" -v t="$tref" 'BEGIN {printf "%.2f", c / (s / t)}')"
echo "cpu_minutes = $(awk '{s += $2} END {printf "%.1f", s / 60}' cpu_seconds.txt)"
progress "done"
