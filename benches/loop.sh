#!/usr/bin/env bash
# Loop bench: preset codes measured on the core at this corner, then the closed loop on transistors
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run this bench through signoff}
vdd=${SIGNOFF_VDD:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}

# run settings
ratio=${LOOP_N:-16}
cycles=${LOOP_CYCLES:-150}
phase_ps=${LOOP_PHASE_PS:-200}
fine_offset=${LOOP_FINE_OFFSET:-1.5}
behavioural=${LOOP_BEHAVIOURAL:-}
tref=4e-9
t_release=2e-9

loopmeas=$root/build/tools/loopmeas
cosim=$root/build/rtl/pll_ctrl_cosim.sp
for file in "$loopmeas" "$cosim" "$root/build/rtl/pll_ctrl_cosim.so"; do
    [ -f "$file" ] || { echo "loop: $file is missing; run make first" >&2; exit 1; }
done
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

# the including levels; a behavioural stand-in takes a level's name and ports
ports_of() {
    awk -v name="$2" '
        $1 == ".subckt" && $2 == name {inside = 1; $1 = ""; $2 = ""; line = $0; next}
        inside && /^\+/ {sub(/^\+/, ""); line = line " " $0; next}
        inside {exit}
        END {n = split(line, word, " "); for (i = 1; i <= n; i++) if (word[i] !~ /=/) printf "%s ", word[i]}
    ' "$1"
}
{
    for level in dco divider detector pll_core; do
        case ",$behavioural," in
            *",$level,"*)
                ports=$(ports_of "$root/circuits/$level.sp" "$level")
                [ -n "$ports" ] || { echo "loop: no ports found for $level" >&2; exit 1; }
                echo ".include $root/benches/models/${level}_behav.sp"
                echo ".subckt $level $ports mis=0"
                echo "Xstand_in $ports ${level}_behav"
                echo ".ends $level" ;;
            *)
                echo ".include $root/circuits/$level.sp" ;;
        esac
    done
} > levels.spice
{
    echo ".include $root/benches/logic/pll_ctrl.sp"
    echo ".include $cosim"
} > logic.spice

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

# f in GHz at a band and fine code, prop idle; sets f_at (no subshell, so a failure stops the bench)
declare -A tuned
frequency() {
    local band=$1 fine=$2 key="$1,$2"
    if [ -z "${tuned[$key]:-}" ]; then
        code_sources "$band" "$fine" 16 > code_sources.spice
        echo "* band $band, fine $fine, prop 16" > tune_params.spice
        ngspice_run "$root/benches/loop_tune.sp" "tune_${band}_${fine}.log"
        local f
        f=$(awk '/^tune_f_ghz *=/ {print $3}' "tune_${band}_${fine}.log")
        [ -n "$f" ] || { echo "loop: no frequency at band $band, fine $fine (see tune_${band}_${fine}.log)" >&2; exit 1; }
        tuned[$key]=$f
    fi
    f_at=${tuned[$key]}
}

# preset band: nearest to the target with the fine bank at mid-scale; f falls as the band rises
target=$(awk -v n="$ratio" 'BEGIN {print n * 0.25}')
above() { awk -v f="$1" -v t="$target" 'BEGIN {exit !(f >= t)}'; }
low=0
high=31
while [ "$low" -lt "$high" ]; do
    mid=$(( (low + high + 1) / 2 ))
    frequency "$mid" 32
    if above "$f_at"; then low=$mid; else high=$(( mid - 1 )); fi
done
band=$low
frequency "$band" 32
f_band=$f_at
if [ "$band" -lt 31 ] && above "$f_band"; then
    frequency $(( band + 1 )) 32
    nearer=$(awk -v a="$f_band" -v b="$f_at" -v t="$target" 'BEGIN {print (t - b < a - t) ? 1 : 0}')
    [ "$nearer" = 1 ] && band=$(( band + 1 ))
fi

# preset fine code: straight line through two codes, then the set offset from it
frequency "$band" 20
f_low=$f_at
frequency "$band" 44
f_high=$f_at
fine_code=$(awk -v a="$f_low" -v b="$f_high" -v t="$target" 'BEGIN {printf "%.4f", 20 + 24 * (a - t) / (a - b)}')
preset=$(awk -v c="$fine_code" -v o="$fine_offset" 'BEGIN {printf "%.4f", c + o}')
if awk -v c="$preset" 'BEGIN {exit !(c < 2 || c > 62)}'; then
    echo "loop: the fine code for $target GHz in band $band is $fine_code, outside the bank" >&2
    exit 1
fi
word=$(awk -v c="$preset" 'BEGIN {printf "%d", c * 65536 + 0.5}')

loop_params() {
    local ref_on=$1 t_ref0=$2 t_stop=$3
    cat <<EOF
* generated by benches/loop.sh
.param ref_on=$ref_on t_ref0=$t_ref0 t_stop=$t_stop t_release=$t_release
EOF
    local bit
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

# first FB edge with REF held low, to place REF 200 ps ahead of it
t_probe=$(awk -v r="$t_release" -v n="$ratio" 'BEGIN {printf "%.4e", r + 2e-9 + 3 * n * 0.25e-9 + 2e-9}')
loop_params 0 1e-9 "$t_probe" > loop_params.spice
ngspice_run "$root/benches/loop.sp" probe.log
fb_first=$(awk '/^fb_first *=/ {print $3}' probe.log)
[ -n "$fb_first" ] || { echo "loop: FB never rose in the probe run (see probe.log)" >&2; exit 1; }

# REF crosses half supply 10 ps after its source starts, halfway up its 20 ps edge
t_ref0=$(awk -v f="$fb_first" -v p="$phase_ps" 'BEGIN {printf "%.6e", f - p * 1e-12 - 10e-12}')
t_stop=$(awk -v r="$t_ref0" -v c="$cycles" -v t="$tref" 'BEGIN {printf "%.6e", r + (c + 0.5) * t}')
loop_params 1 "$t_ref0" "$t_stop" > loop_params.spice

TIMEFORMAT=%U
cpu=$( { time ngspice_run "$root/benches/loop.sp" loop.log >/dev/null; } 2>&1 )
"$loopmeas" loop.txt --vdd "$vdd" --ref ref --fb fb --out ph0 --supply isupply --until "$t_stop" \
    --csv phase_error.csv

echo "preset_band = $band"
echo "preset_fine = $preset"
echo "tuned_fine = $fine_code"
echo "cpu_s_per_ref_cycle = $(awk -v c="$cpu" -v n="$cycles" 'BEGIN {printf "%.2f", c / (n + 0.5)}')"
