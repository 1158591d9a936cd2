#!/usr/bin/env bash
# Loop bench: tuning runs on the core at this corner, then the closed-loop runs
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run this bench through signoff}
vdd=${SIGNOFF_VDD:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
corner=${SIGNOFF_CORNER:-}

# run choice
# The whole lock run on transistors takes about 33 CPU seconds a reference cycle at tt at the 2 ps
# step, about 85 minutes for its 150 cycles, against the 30 minutes a corner that CI allows it. So at
# every corner two shorter runs stand in for it: a settling run with the behavioural DCO and divider
# fitted at this corner, and ten transistor reference cycles started in lock, once 5 ps early and
# once 5 ps late. LOOP_RUN=transistor runs the whole lock run (make loop).
case "${LOOP_RUN:-}" in
    "") mode=fallback ;;
    fallback|transistor) mode=$LOOP_RUN ;;
    *) echo "loop: LOOP_RUN must be fallback or transistor, not $LOOP_RUN" >&2; exit 1 ;;
esac
ratio=${LOOP_N:-16}
cycles=${LOOP_CYCLES:-150}
check_cycles=${LOOP_CHECK_CYCLES:-10}
phase_ps=${LOOP_PHASE_PS:-200}
check_phase_ps=${LOOP_CHECK_PHASE_PS:-5}
fine_offset=${LOOP_FINE_OFFSET:-1.5}
tref=4e-9
t_release=2e-9
# Largest time step. Runs with the ring on transistors take 2 ps: at 5 ps trap's error lengthens the
# ring's period by 0.2 % and scatters single periods by 0.8 ps at tt, so a 16-period mean moves by
# 200 ppm from cycle to cycle, more than a proportional step; at 2 ps it holds to a few ppm. Runs with
# the behavioural DCO take 5 ps, except at ff, where the detector's fast edges abort a 5 ps step
# (timestep too small).
transistor_step=2p
case "$corner" in
    ff) behavioural_step=2p ;;
    *) behavioural_step=5p ;;
esac
step_of() { if [ "$1" = transistor ]; then echo "$transistor_step"; else echo "$behavioural_step"; fi; }
# Check runs hold the logic and divider in reset for this many reference cycles while the ring runs
# at the preset codes: the off switches' plates settle for about 15 ns at ss after the ring starts
check_idle=${LOOP_CHECK_IDLE:-4}
check_release=$(awk -v r="$t_release" -v i="$check_idle" -v t="$tref" 'BEGIN {printf "%.4e", r + i * t}')

integer() { [[ "$1" =~ ^-?[0-9]+$ ]]; }
for value in "$ratio" "$cycles" "$check_cycles" "$check_idle"; do
    integer "$value" || { echo "loop: '$value' is not a whole number" >&2; exit 1; }
done
if [ "$ratio" -lt 12 ] || [ "$ratio" -gt 18 ]; then
    echo "loop: N = $ratio is outside 12 to 18" >&2
    exit 1
fi
div_m=$(( ratio >= 16 ? 1 : 0 ))
div_s=$(( ratio - (div_m ? 16 : 12) ))

loopmeas=$root/build/meas/loopmeas
cosim=$root/build/rtl/pll_ctrl_cosim.sp
for file in "$loopmeas" "$cosim" "$root/build/rtl/pll_ctrl_cosim.so"; do
    [ -f "$file" ] || { echo "loop: $file is missing; run make first" >&2; exit 1; }
done

cd "$dir"
: > progress.log
progress() { echo "$(date -u +%H:%M:%S) $*" >> progress.log; }
progress "loop bench at ${corner:-?}, $mode runs"

spiceinit() {
    cat <<EOF
set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
EOF
    echo "set norefvalue"
}
spiceinit > .spiceinit
[ "$header" -ef header.spice ] || cp "$header" header.spice
[ "$netlist" -ef cells.spice ] || cp "$netlist" cells.spice
{
    echo ".include $root/benches/logic/pll_ctrl.sp"
    echo ".include $cosim"
} > logic.spice

# the including levels; a behavioural stand-in takes a level's name and ports
ports_of() {
    awk -v name="$2" '
        $1 == ".subckt" && $2 == name {inside = 1; $1 = ""; $2 = ""; line = $0; next}
        inside && /^\+/ {sub(/^\+/, ""); line = line " " $0; next}
        inside {exit}
        END {n = split(line, word, " "); for (i = 1; i <= n; i++) if (word[i] !~ /=/) printf "%s ", word[i]}
    ' "$1"
}
write_levels() {
    local dco_params=$1 divider_params=$2 level ports params
    for level in dco divider detector pll_core; do
        if [ -n "$dco_params" ] && { [ "$level" = dco ] || [ "$level" = divider ]; }; then
            ports=$(ports_of "$root/circuits/$level.sp" "$level")
            [ -n "$ports" ] || { echo "loop: no ports found for $level" >&2; exit 1; }
            params=$dco_params
            [ "$level" = divider ] && params=$divider_params
            echo ".include $root/benches/models/${level}_behav.sp"
            echo ".subckt $level $ports mis=0"
            echo "Xstand_in $ports ${level}_behav $params"
            echo ".ends $level"
        else
            echo ".include $root/circuits/$level.sp"
        fi
    done
}
write_levels "" "" > levels_transistor.spice

ngspice_run() {
    local deck=$1 log=$2
    ngspice -b "$deck" > "$log" 2>&1 || { echo "loop: ngspice failed on $deck, see $dir/$log" >&2; tail -n 20 "$log" >&2; exit 1; }
    if grep -q -i -E "^(error|.*fatal)" "$log"; then
        echo "loop: ngspice reported an error on $deck, see $dir/$log" >&2
        grep -i -E "error|fatal" "$log" | head -n 5 >&2
        exit 1
    fi
}
value_of() {
    local found
    found=$(awk -v name="$2" '$1 == name && $2 == "=" {print $3}' "$1" | tail -n 1)
    [ -n "$found" ] || { echo "loop: no $2 in $dir/$1" >&2; exit 1; }
    echo "$found"
}

# bank code sources for the tuning runs; prop "step" runs prop 0, then 31 from t_switch
level() { if [ "$1" -ne 0 ]; then echo "{vdd}"; else echo 0; fi; }
code_sources() {
    local band=$1 fine=$2 prop=$3 bit
    for bit in 0 1 2 3 4 5; do
        echo "Vband$bit BAND$bit 0 $(level $(( (band >> bit) & 1 )))"
    done
    for bit in 0 1 2 3 4; do
        if [ "$prop" = step ]; then
            echo "Vprop$bit PROP$bit 0 pwl(0 0 {t_switch} 0 {t_switch+20p} {vdd})"
        else
            echo "Vprop$bit PROP$bit 0 $(level $(( (prop >> bit) & 1 )))"
        fi
    done
    for bit in $(seq 0 63); do
        echo "Vfine$bit FINE$bit 0 $(level $(( bit < fine )))"
    done
}

# Period estimate in ps at a band, for the tuning runs' length: a straight line through the bands
# measured so far at fine 32, or 600 ps (band 32 at ss) before any
period_estimate() {
    local band=$1 key points=""
    for key in "${!tuned[@]}"; do
        IFS=, read -r set other fine prop extra <<< "$key"
        [ "$set" = transistor ] && [ "$fine" = 32 ] && [ "$prop" = 16 ] && [ -z "${extra:-}" ] || continue
        points="$points $other:${tuned[$key]}"
    done
    echo "$points" | awk -v b="$band" '
        {
            for (i = 1; i <= NF; i++) {
                split($i, pair, ":"); n++; x[n] = pair[1]; y[n] = 1000 / pair[2]
            }
        }
        END {
            if (n == 0) { print 600; exit }
            if (n == 1) { print y[1] * (1 + b / 20) / (1 + x[1] / 20); exit }
            for (i = 1; i <= n; i++) { sx += x[i]; sy += y[i]; sxx += x[i] * x[i]; sxy += x[i] * y[i] }
            slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
            if (!(slope > 0)) slope = y[1] / 20
            print (sy - slope * sx) / n + slope * b
        }'
}

# f in GHz of a level set at a band, fine and prop code; sets f_at, f_step (prop "step" only) and
# tune_log (no subshell, so a failure stops the bench). Each code runs 16 periods after 8 to settle:
# at 2 ps steps a 16-period mean holds to a few ppm.
declare -A tuned
frequency() {
    local level_set=$1 band=$2 fine=$3 prop=${4:-16} settle=${5:-0}
    local key="$level_set,$band,$fine,$prop" estimate t_stop t_switch=0
    tune_log="tune_${level_set}_${band}_${fine}_${prop}.log"
    if [ "$settle" != 0 ]; then
        key="$key,settled"
        tune_log="tune_${level_set}_${band}_${fine}_${prop}_settled.log"
    fi
    if [ -z "${tuned[$key]:-}" ]; then
        estimate=$(period_estimate "$band")
        t_stop=$(awk -v s="$settle" -v p="$estimate" 'BEGIN {printf "%.4e", s + 0.5e-9 + 28 * 1.3 * p * 1e-12}')
        if [ "$prop" = step ]; then
            t_switch=$t_stop
            t_stop=$(awk -v t="$t_switch" -v p="$estimate" 'BEGIN {printf "%.4e", t + 28 * 1.3 * p * 1e-12}')
        fi
        cp "levels_$level_set.spice" levels.spice
        code_sources "$band" "$fine" "$prop" > code_sources.spice
        {
            echo "* $level_set, band $band, fine $fine, prop $prop"
            echo ".param max_step=$(step_of "$level_set") t_stop=$t_stop t_switch=$t_switch t_settle=$settle"
        } > tune_params.spice
        ngspice_run "$root/benches/loop_tune.sp" "$tune_log"
        tuned[$key]=$(value_of "$tune_log" tune_f_ghz)
        if [ "$prop" = step ]; then
            awk -v t="$(value_of "$tune_log" tune_t1)" -v s="$t_switch" 'BEGIN {exit !(t < s)}' || {
                echo "loop: the first code's window in $tune_log runs past the switch" >&2
                exit 1
            }
            tuned[$key,step]=$(value_of "$tune_log" step_f_ghz)
        fi
        progress "tuning run: $level_set, band $band, fine $fine, prop $prop, from $settle s: ${tuned[$key]} GHz ${tuned[$key,step]:-}"
    fi
    f_at=${tuned[$key]}
    f_step=${tuned[$key,step]:-}
}

# fine code for the target in a band: straight line through two codes; sets fine_code
target=$(awk -v n="$ratio" 'BEGIN {print n * 0.25}')
fine_for_target() {
    local level_set=$1 band=$2 f_low
    frequency "$level_set" "$band" 20
    f_low=$f_at
    frequency "$level_set" "$band" 44
    fine_code=$(awk -v a="$f_low" -v b="$f_at" -v t="$target" 'BEGIN {printf "%.4f", 20 + 24 * (a - t) / (a - b)}')
    if awk -v c="$fine_code" 'BEGIN {exit !(c < 2 || c > 62)}'; then
        echo "loop: the fine code for $target GHz in band $band is $fine_code, outside the bank" >&2
        exit 1
    fi
}
word_of() { awk -v c="$1" 'BEGIN {printf "%d", c * 65536 + 0.5}'; }

# preset band on transistors: nearest to the target with the fine bank at mid-scale; f falls as the
# band rises
highest_band=63
above() { awk -v f="$1" -v t="$target" 'BEGIN {exit !(f >= t)}'; }
low=0
high=$highest_band
while [ "$low" -lt "$high" ]; do
    mid=$(( (low + high + 1) / 2 ))
    frequency transistor "$mid" 32
    if above "$f_at"; then low=$mid; else high=$(( mid - 1 )); fi
done
band=$low
frequency transistor "$band" 32
f_band=$f_at
if [ "$band" -lt "$highest_band" ] && above "$f_band"; then
    frequency transistor $(( band + 1 )) 32
    nearer=$(awk -v a="$f_band" -v b="$f_at" -v t="$target" 'BEGIN {print (t - b < a - t) ? 1 : 0}')
    [ "$nearer" = 1 ] && band=$(( band + 1 ))
fi
fine_for_target transistor "$band"
transistor_fine=$fine_code

loop_params() {
    local ref_on=$1 t_ref0=$2 t_stop=$3 word=$4 step=$5 release=$6 period=$7 bit
    cat <<EOF
* generated by benches/loop.sh
.param ref_on=$ref_on t_ref0=$t_ref0 t_stop=$t_stop t_release=$release max_step=$step tref=$period
EOF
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

# One closed-loop run of a level set. The ring runs at the preset codes with the logic and divider in
# reset for idle reference cycles beyond t_release; a probe with REF held low then finds the first FB
# edge, and REF is placed the given phase ahead of it, with the given period. A probe serves every run
# with the same whole fine code and release, since no fraction used here carries before that edge.
# Leaves NAME.txt, NAME.log, run_stop, run_cpu (CPU seconds a reference cycle) and run_cpu_total.
declare -A probed
loop_run() {
    local name=$1 level_set=$2 word=$3 phase=$4 count=$5 idle=${6:-0} period=${7:-$tref}
    local key release t_probe fb_first t_ref0 t_stop cpu step
    step=$(step_of "$level_set")
    release=$(awk -v r="$t_release" -v i="$idle" -v t="$tref" 'BEGIN {printf "%.4e", r + i * t}')
    cp "levels_$level_set.spice" levels.spice
    key="$level_set,$(( word >> 16 )),$release"
    if [ -z "${probed[$key]:-}" ]; then
        t_probe=$(awk -v r="$release" -v n="$ratio" 'BEGIN {printf "%.4e", r + 3e-9 + n * 0.25e-9}')
        loop_params 0 1e-9 "$t_probe" "$word" "$step" "$release" "$tref" > loop_params.spice
        ngspice_run "$root/benches/loop.sp" "probe_$name.log"
        probed[$key]=$(value_of "probe_$name.log" fb_first)
        progress "probe for $name: first FB edge at ${probed[$key]} s"
    fi
    fb_first=${probed[$key]}

    # REF crosses half supply 10 ps after its source starts, halfway up its 20 ps edge
    t_ref0=$(awk -v f="$fb_first" -v p="$phase" 'BEGIN {printf "%.6e", f - p * 1e-12 - 10e-12}')
    t_stop=$(awk -v r="$t_ref0" -v c="$count" -v t="$period" 'BEGIN {printf "%.6e", r + (c + 0.5) * t}')
    loop_params 1 "$t_ref0" "$t_stop" "$word" "$step" "$release" "$period" > loop_params.spice
    cp loop_params.spice "params_$name.spice"
    progress "$name run started: $count reference cycles of $period s to $t_stop s, progress in $dir/$name.log"
    ngspice_run "$root/benches/loop.sp" "$name.log"
    mv loop.txt "$name.txt"
    run_stop=$t_stop
    cpu=$(awk '/^Total analysis time/ {print $NF}' "$name.log")
    [ -n "$cpu" ] || { echo "loop: $name.log has no analysis time" >&2; exit 1; }
    run_cpu_total=$cpu
    run_cpu=$(awk -v c="$cpu" -v s="$t_stop" -v t="$period" 'BEGIN {printf "%.2f", c / (s / t)}')
    progress "$name run done, $cpu CPU seconds, $run_cpu a reference cycle"
}

measure() {
    "$loopmeas" "$1.txt" --vdd "$vdd" --ref ref --fb fb --out ph0 --supply isupply --until "$run_stop" \
        --csv "phase_error_$1.csv" "${@:2}" > "figures_$1.txt"
}
figure() { value_of "figures_$1.txt" "$2"; }

echo "preset_band = $band"
echo "tuned_fine = $transistor_fine"

if [ "$mode" = transistor ]; then
    preset=$(awk -v c="$transistor_fine" -v o="$fine_offset" 'BEGIN {printf "%.4f", c + o}')
    loop_run lock transistor "$(word_of "$preset")" "$phase_ps" "$cycles"
    lock_cpu=$run_cpu_total
    measure lock
    cp phase_error_lock.csv phase_error.csv
    echo "# every figure: whole lock run on transistors, $cycles cycles from $phase_ps ps" >&2
    cat figures_lock.txt
    echo "preset_fine = $preset"
    echo "cpu_s_per_ref_cycle = $run_cpu"
    echo "lock_run_cpu_min = $(awk -v c="$lock_cpu" 'BEGIN {printf "%.1f", c / 60}')"
    echo "bench_wall_min = $(( (SECONDS + 30) / 60 ))"
    progress "done"
    exit 0
fi

# DCO stand-in fitted at this corner: period in ps linear in band, fine and prop, through the band's
# own points, the nearest other band measured, and the prop bank's two ends. The prop step is read
# after the ring has settled like the check runs' ring, since at ss the start-up drift over one window
# is as large as the whole prop range.
period() { awk -v f="$1" 'BEGIN {printf "%.6f", 1000 / f}'; }
neighbour=""
for key in "${!tuned[@]}"; do
    IFS=, read -r level_set other fine prop extra <<< "$key"
    [ "$level_set" = transistor ] && [ "$fine" = 32 ] && [ "$prop" = 16 ] && [ -z "${extra:-}" ] && [ "$other" != "$band" ] || continue
    if [ -z "$neighbour" ] || [ $(( (other - band) ** 2 )) -lt $(( (neighbour - band) ** 2 )) ]; then
        neighbour=$other
    fi
done
[ -n "$neighbour" ] || { echo "loop: no second band was measured for the fit" >&2; exit 1; }
frequency transistor "$band" 32 16
p32=$(period "$f_at")
delay_log=$tune_log
frequency transistor "$band" 32 step "$check_release"
p_prop0=$(period "$f_at")
p_prop31=$(period "$f_step")
p20=$(period "${tuned[transistor,$band,20,16]}")
p44=$(period "${tuned[transistor,$band,44,16]}")
pn=$(period "${tuned[transistor,$neighbour,32,16]}")
dco_params=$(awk -v p20="$p20" -v p44="$p44" -v p32="$p32" -v pn="$pn" -v b="$band" -v n="$neighbour" \
    -v a="$p_prop0" -v z="$p_prop31" '
    BEGIN {
        wf = (p44 - p20) / 24; wb = (pn - p32) / (n - b); wp = (z - a) / 31
        t0 = p32 - wb * b - wf * 32 - wp * 16
        printf "t0=%.5f wb0=%.5f wb1=%.5f wb2=%.5f wb3=%.5f wb4=%.5f wb5=%.5f wf=%.6f wp=%.7f curve=0",
            t0, wb, 2 * wb, 4 * wb, 8 * wb, 16 * wb, 32 * wb, wf, wp
    }')
prop_lsb_ppm=$(awk -v a="$p_prop0" -v z="$p_prop31" -v p="$p32" 'BEGIN {printf "%.3f", (z - a) / 31 / p * 1e6}')
awk -v v="$prop_lsb_ppm" 'BEGIN {exit !(v > 0)}' || {
    echo "loop: the prop bank does not lower f as its code rises ($prop_lsb_ppm ppm per LSB)" >&2
    exit 1
}

# divider stand-in with the delays measured at this corner
divider_params=""
for name in fb_rise_delay fb_fall_delay ckd4_delay tc_delay; do
    delay=$(value_of "$delay_log" "${name}_ps")
    awk -v d="$delay" 'BEGIN {exit !(d > 0 && d < 250)}' || {
        echo "loop: $name of $delay ps in $delay_log is not a divider delay" >&2
        exit 1
    }
    divider_params="$divider_params $name=${delay}p"
done
write_levels "$dco_params" "${divider_params# }" > levels_behavioural.spice
progress "stand-ins at this corner: $dco_params;$divider_params"

# settling run: behavioural DCO and divider, transistor detector, Verilated logic
fine_for_target behavioural "$band"
settling_preset=$(awk -v c="$fine_code" -v o="$fine_offset" 'BEGIN {printf "%.4f", c + o}')
loop_run settling behavioural "$(word_of "$settling_preset")" "$phase_ps" "$cycles"
settling_cpu=$run_cpu
measure settling
cp phase_error_settling.csv phase_error.csv

# Check runs: every block on transistors, started in lock once the ring has settled, FB a few ps
# late and then early, each decision judged by the DCO's period against the idle FB cycle before
# the first comparison. The fine word holds a whole code, so the delta-sigma modulator holds it too,
# and REF runs at the DCO's own frequency over N at that code, read after the same settling: at 4 GHz
# a whole code can sit 700 ppm off, which would drive the phase one way within two cycles. The
# fraction starts where integral steps (2^-9 LSB each) in the expected direction neither cross the
# code, which drops a carry for one CKD4 cycle, nor add up to a carry within the run (4 x 2^-9 x 55
# < 1 after ten steps): the late run starts above the code, the early run on it.
check_code=$(awk -v c="$transistor_fine" 'BEGIN {printf "%d", c + 0.5}')
frequency transistor "$band" "$check_code" 16 "$check_release"
check_tref=$(awk -v f="$f_at" -v n="$ratio" 'BEGIN {printf "%.6e", n / (f * 1e9)}')
check_word() {
    if [ "$1" = late ]; then
        echo $(( check_code * 65536 + (check_cycles + 1) * 128 ))
    else
        echo $(( check_code * 65536 ))
    fi
}
count_errors=0
sign_errors=0
judged=0
smallest=""
for side in late early; do
    phase=$check_phase_ps
    [ "$side" = early ] && phase=$(awk -v p="$check_phase_ps" 'BEGIN {print -p}')
    loop_run "check_$side" transistor "$(check_word "$side")" "$phase" "$check_cycles" "$check_idle" "$check_tref"
    measure "check_$side" --window $(( check_cycles - 2 )) --check "$ratio"
    for name in count_errors sign_errors judged_cycles; do
        integer "$(figure "check_$side" "$name")" || { echo "loop: $name of check_$side is not a whole number" >&2; exit 1; }
    done
    count_errors=$(( count_errors + $(figure "check_$side" count_errors) ))
    sign_errors=$(( sign_errors + $(figure "check_$side" sign_errors) ))
    judged=$(( judged + $(figure "check_$side" judged_cycles) ))
    change=$(figure "check_$side" smallest_change_ppm)
    smallest=$(awk -v a="${smallest:-$change}" -v b="$change" 'BEGIN {print (b < a) ? b : a}')
done

echo "# lock_error_ps, lock_ratio: settling run, behavioural DCO and divider fitted at this corner" >&2
echo "# power_mw, spur_dbc: check run started $check_phase_ps ps late; check_*: both check runs, each decision judged by the DCO's period" >&2
echo "lock_error_ps = $(figure settling lock_error_ps)"
echo "lock_ratio = $(figure settling lock_ratio)"
echo "power_mw = $(figure check_late power_mw)"
echo "spur_dbc = $(figure check_late spur_dbc)"
echo "check_count_errors = $count_errors"
echo "check_sign_errors = $sign_errors"
echo "check_judged_cycles = $judged"
echo "check_smallest_change_ppm = $smallest"
echo "check_fine_code = $check_code"
echo "check_ref_period_ps = $(awk -v t="$check_tref" 'BEGIN {printf "%.3f", t * 1e12}')"
echo "prop_lsb_ppm = $prop_lsb_ppm"
echo "settling_preset_fine = $settling_preset"
echo "settling_cpu_s_per_ref_cycle = $settling_cpu"
echo "cpu_s_per_ref_cycle = $run_cpu"
echo "bench_wall_min = $(( (SECONDS + 30) / 60 ))"
progress "done"

# the stand-in holds only if the transistors count right and correct the right way
if [ "$count_errors" -ne 0 ] || [ "$sign_errors" -ne 0 ] || [ "$judged" -lt "$check_cycles" ]; then
    echo "loop: the transistor check runs fail: $count_errors wrong counts, $sign_errors wrong responses in $judged judged decisions" >&2
    exit 1
fi
