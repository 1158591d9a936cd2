#!/usr/bin/env bash
# Loop bench: preset codes measured on the core at this corner, then the closed-loop runs
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run this bench through signoff}
vdd=${SIGNOFF_VDD:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}

# run settings
# The whole lock run on transistors takes over 30 CPU minutes a corner, so by default the plan's two
# runs stand in for it: a settling run with the behavioural DCO fitted at this corner and the
# behavioural divider (delays fitted at tt), and ten transistor reference cycles started in lock. LOOP_RUN=transistor runs the whole lock run.
mode=${LOOP_RUN:-fallback}
ratio=${LOOP_N:-16}
cycles=${LOOP_CYCLES:-150}
check_cycles=${LOOP_CHECK_CYCLES:-10}
phase_ps=${LOOP_PHASE_PS:-200}
check_phase_ps=${LOOP_CHECK_PHASE_PS:-5}
fine_offset=${LOOP_FINE_OFFSET:-1.5}
tref=4e-9
t_release=2e-9
# 50 steps a 4 GHz cycle; at ff the ring's fast edges abort a 5 ps step (timestep too small)
case "${SIGNOFF_CORNER:-}" in
    ff) max_step=2p ;;
    *) max_step=5p ;;
esac

loopmeas=$root/build/tools/loopmeas
cosim=$root/build/rtl/pll_ctrl_cosim.sp
for file in "$loopmeas" "$cosim" "$root/build/rtl/pll_ctrl_cosim.so"; do
    [ -f "$file" ] || { echo "loop: $file is missing; run make first" >&2; exit 1; }
done
case "$mode" in
    fallback|transistor) ;;
    *) echo "loop: LOOP_RUN must be fallback or transistor, not $mode" >&2; exit 1 ;;
esac
if [ "$ratio" -lt 12 ] || [ "$ratio" -gt 18 ]; then
    echo "loop: N = $ratio is outside 12 to 18" >&2
    exit 1
fi
div_m=$(( ratio >= 16 ? 1 : 0 ))
div_s=$(( ratio - (div_m ? 16 : 12) ))

cd "$dir"
cat > .spiceinit <<EOF
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
EOF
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
    local dco_params=$1 level ports
    for level in dco divider detector pll_core; do
        if [ -n "$dco_params" ] && { [ "$level" = dco ] || [ "$level" = divider ]; }; then
            ports=$(ports_of "$root/circuits/$level.sp" "$level")
            [ -n "$ports" ] || { echo "loop: no ports found for $level" >&2; exit 1; }
            echo ".include $root/benches/models/${level}_behav.sp"
            echo ".subckt $level $ports mis=0"
            if [ "$level" = dco ]; then
                echo "Xstand_in $ports ${level}_behav $dco_params"
            else
                echo "Xstand_in $ports ${level}_behav"
            fi
            echo ".ends $level"
        else
            echo ".include $root/circuits/$level.sp"
        fi
    done
}
write_levels "" > levels_transistor.spice

ngspice_run() {
    local deck=$1 log=$2
    ngspice -b "$deck" > "$log" 2>&1 || { echo "loop: ngspice failed on $deck, see $dir/$log" >&2; tail -n 20 "$log" >&2; exit 1; }
    if grep -q -i -E "^(error|.*fatal)" "$log"; then
        echo "loop: ngspice reported an error on $deck, see $dir/$log" >&2
        grep -i -E "error|fatal" "$log" | head -n 5 >&2
        exit 1
    fi
}

# bank code sources for the tuning runs
level() { if [ "$1" -ne 0 ]; then echo "{vdd}"; else echo 0; fi; }
code_sources() {
    local band=$1 fine=$2 prop=$3 bit
    for bit in 0 1 2 3 4; do
        echo "Vband$bit BAND$bit 0 $(level $(( (band >> bit) & 1 )))"
        echo "Vprop$bit PROP$bit 0 $(level $(( (prop >> bit) & 1 )))"
    done
    for bit in $(seq 0 63); do
        echo "Vfine$bit FINE$bit 0 $(level $(( bit < fine )))"
    done
}

# f in GHz of a level set at a band and fine code, prop idle; sets f_at (no subshell, so a failure
# stops the bench)
declare -A tuned
frequency() {
    local level_set=$1 band=$2 fine=$3 key="$1,$2,$3"
    if [ -z "${tuned[$key]:-}" ]; then
        cp "levels_$level_set.spice" levels.spice
        code_sources "$band" "$fine" 16 > code_sources.spice
        {
            echo "* $level_set, band $band, fine $fine, prop 16"
            echo ".param max_step=$max_step"
        } > tune_params.spice
        ngspice_run "$root/benches/loop_tune.sp" "tune_${level_set}_${band}_${fine}.log"
        local f
        f=$(awk '/^tune_f_ghz *=/ {print $3}' "tune_${level_set}_${band}_${fine}.log")
        [ -n "$f" ] || { echo "loop: no frequency at band $band, fine $fine (see tune_${level_set}_${band}_${fine}.log)" >&2; exit 1; }
        tuned[$key]=$f
    fi
    f_at=${tuned[$key]}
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
above() { awk -v f="$1" -v t="$target" 'BEGIN {exit !(f >= t)}'; }
low=0
high=31
while [ "$low" -lt "$high" ]; do
    mid=$(( (low + high + 1) / 2 ))
    frequency transistor "$mid" 32
    if above "$f_at"; then low=$mid; else high=$(( mid - 1 )); fi
done
band=$low
frequency transistor "$band" 32
f_band=$f_at
if [ "$band" -lt 31 ] && above "$f_band"; then
    frequency transistor $(( band + 1 )) 32
    nearer=$(awk -v a="$f_band" -v b="$f_at" -v t="$target" 'BEGIN {print (t - b < a - t) ? 1 : 0}')
    [ "$nearer" = 1 ] && band=$(( band + 1 ))
fi
fine_for_target transistor "$band"
transistor_fine=$fine_code

loop_params() {
    local ref_on=$1 t_ref0=$2 t_stop=$3 word=$4 bit
    cat <<EOF
* generated by benches/loop.sh
.param ref_on=$ref_on t_ref0=$t_ref0 t_stop=$t_stop t_release=$t_release max_step=$max_step
EOF
    for bit in 0 1 2 3 4; do
        echo "Vpre_band$bit PRE_BAND$bit 0 $(level $(( (band >> bit) & 1 )))"
    done
    for bit in $(seq 0 21); do
        echo "Vpre_word$bit PRE_WORD$bit 0 $(level $(( (word >> bit) & 1 )))"
    done
    echo "Vpre_div_m PRE_DIV_M 0 $(level "$div_m")"
    echo "Vpre_div_s0 PRE_DIV_S0 0 $(level $(( div_s & 1 )))"
    echo "Vpre_div_s1 PRE_DIV_S1 0 $(level $(( (div_s >> 1) & 1 )))"
    echo "Vpre_track PRE_TRACK 0 0"
    echo "* ring enabled shortly after the start, so it leaves its stopped state"
    echo "Vpre_enable PRE_ENABLE 0 pwl(0 0 100p 0 120p {vdd})"
}

# One closed-loop run of a level set: a probe with REF held low finds the first FB edge, then REF is
# placed the given phase ahead of it. Leaves NAME.txt, NAME.log and run_cpu, the CPU seconds a cycle.
loop_run() {
    local name=$1 level_set=$2 word=$3 phase=$4 count=$5 t_probe fb_first t_ref0 t_stop cpu
    cp "levels_$level_set.spice" levels.spice
    t_probe=$(awk -v r="$t_release" -v n="$ratio" 'BEGIN {printf "%.4e", r + 2e-9 + 3 * n * 0.25e-9 + 2e-9}')
    loop_params 0 1e-9 "$t_probe" "$word" > loop_params.spice
    ngspice_run "$root/benches/loop.sp" "probe_$name.log"
    fb_first=$(awk '/^fb_first *=/ {print $3}' "probe_$name.log")
    [ -n "$fb_first" ] || { echo "loop: FB never rose in the probe run (see probe_$name.log)" >&2; exit 1; }

    # REF crosses half supply 10 ps after its source starts, halfway up its 20 ps edge
    t_ref0=$(awk -v f="$fb_first" -v p="$phase" 'BEGIN {printf "%.6e", f - p * 1e-12 - 10e-12}')
    t_stop=$(awk -v r="$t_ref0" -v c="$count" -v t="$tref" 'BEGIN {printf "%.6e", r + (c + 0.5) * t}')
    loop_params 1 "$t_ref0" "$t_stop" "$word" > loop_params.spice
    cp loop_params.spice "params_$name.spice"
    ngspice_run "$root/benches/loop.sp" "$name.log"
    mv loop.txt "$name.txt"
    run_stop=$t_stop
    cpu=$(awk '/^Total analysis time/ {print $NF}' "$name.log")
    [ -n "$cpu" ] || { echo "loop: $name.log has no analysis time" >&2; exit 1; }
    run_cpu=$(awk -v c="$cpu" -v n="$count" 'BEGIN {printf "%.2f", c / (n + 0.5)}')
}

measure() {
    "$loopmeas" "$1.txt" --vdd "$vdd" --ref ref --fb fb --out ph0 --supply isupply --until "$run_stop" \
        --csv "phase_error_$1.csv" "${@:2}" > "figures_$1.txt"
}
figure() { awk -v name="$2" '$1 == name {print $3}' "figures_$1.txt"; }

echo "preset_band = $band"
echo "tuned_fine = $transistor_fine"

if [ "$mode" = transistor ]; then
    preset=$(awk -v c="$transistor_fine" -v o="$fine_offset" 'BEGIN {printf "%.4f", c + o}')
    loop_run lock transistor "$(word_of "$preset")" "$phase_ps" "$cycles"
    measure lock
    cp phase_error_lock.csv phase_error.csv
    echo "# every figure: whole lock run on transistors, $cycles cycles from $phase_ps ps" >&2
    cat figures_lock.txt
    echo "preset_fine = $preset"
    echo "cpu_s_per_ref_cycle = $run_cpu"
    exit 0
fi

# DCO stand-in fitted at this corner: period in ps linear in band and fine, through the band's own
# points and the nearest other band measured; the prop weight keeps the model's typical value
wp=$(awk 'match($0, /wp=[0-9.e+-]+/) {print substr($0, RSTART + 3, RLENGTH - 3); exit}' \
    "$root/benches/models/dco_behav.sp")
[ -n "$wp" ] || { echo "loop: no prop weight wp in dco_behav" >&2; exit 1; }
period() { awk -v f="$1" 'BEGIN {printf "%.6f", 1000 / f}'; }
neighbour=""
for key in "${!tuned[@]}"; do
    IFS=, read -r level_set other fine <<< "$key"
    [ "$level_set" = transistor ] && [ "$fine" = 32 ] && [ "$other" != "$band" ] || continue
    if [ -z "$neighbour" ] || [ $(( (other - band) ** 2 )) -lt $(( (neighbour - band) ** 2 )) ]; then
        neighbour=$other
    fi
done
[ -n "$neighbour" ] || { echo "loop: no second band was measured for the fit" >&2; exit 1; }
p20=$(period "${tuned[transistor,$band,20]}")
p44=$(period "${tuned[transistor,$band,44]}")
p32=$(period "${tuned[transistor,$band,32]}")
pn=$(period "${tuned[transistor,$neighbour,32]}")
dco_params=$(awk -v p20="$p20" -v p44="$p44" -v p32="$p32" -v pn="$pn" -v b="$band" -v n="$neighbour" \
    -v wp="$wp" '
    BEGIN {
        wf = (p44 - p20) / 24; wb = (pn - p32) / (n - b)
        t0 = p32 - wb * b - wf * 32 - wp * 16
        printf "t0=%.5f wb0=%.5f wb1=%.5f wb2=%.5f wb3=%.5f wb4=%.5f wf=%.6f curve=0",
            t0, wb, 2 * wb, 4 * wb, 8 * wb, 16 * wb, wf
    }')
write_levels "$dco_params" > levels_behavioural.spice
echo "loop: behavioural DCO at this corner: $dco_params" >&2

# settling run: behavioural DCO and divider, transistor detector, Verilated logic
fine_for_target behavioural "$band"
settling_preset=$(awk -v c="$fine_code" -v o="$fine_offset" 'BEGIN {printf "%.4f", c + o}')
loop_run settling behavioural "$(word_of "$settling_preset")" "$phase_ps" "$cycles"
settling_cpu=$run_cpu
measure settling
cp phase_error_settling.csv phase_error.csv

# check run: every block on transistors, started in lock with FB a few ps late
loop_run check transistor "$(word_of "$transistor_fine")" "$check_phase_ps" "$check_cycles"
# The logic leaves reset on its second CKD4 edge, after the first terminal count, so the first
# comparison goes unanswered and is not judged.
measure check --window $(( check_cycles - 2 )) --check "$ratio" --skip 1
count_errors=$(figure check count_errors)
sign_errors=$(figure check sign_errors)
judged=$(figure check judged_cycles)

echo "# lock_error_ps, lock_ratio: settling run, behavioural DCO fitted at this corner and divider" >&2
echo "# power_mw, spur_dbc, check_*: $check_cycles transistor cycles started $check_phase_ps ps from lock" >&2
echo "lock_error_ps = $(figure settling lock_error_ps)"
echo "lock_ratio = $(figure settling lock_ratio)"
echo "power_mw = $(figure check power_mw)"
echo "spur_dbc = $(figure check spur_dbc)"
echo "check_count_errors = $count_errors"
echo "check_sign_errors = $sign_errors"
echo "check_judged_cycles = $judged"
echo "settling_preset_fine = $settling_preset"
echo "settling_cpu_s_per_ref_cycle = $settling_cpu"
echo "cpu_s_per_ref_cycle = $run_cpu"

# the stand-in holds only if the transistors count right and correct the right way
if [ "$count_errors" -ne 0 ] || [ "$sign_errors" -ne 0 ] || [ "$judged" -lt $(( check_cycles / 2 )) ]; then
    echo "loop: the transistor check run fails: $count_errors wrong counts, $sign_errors wrong corrections in $judged judged cycles" >&2
    exit 1
fi
