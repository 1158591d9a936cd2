#!/usr/bin/env bash
# Divider bench: counts from reset with the wake preset, start from a stopped ring, speed sweep
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run this bench through signoff}
vdd=${SIGNOFF_VDD:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
dividermeas=$root/build/meas/dividermeas
[ -x "$dividermeas" ] || { echo "divider: $dividermeas is missing; run make first" >&2; exit 1; }

# run settings: count runs 5 % above N x 250 MHz, and the speed sweep in 5 % steps from the
# fastest band search frequency to 8 GHz
# 40 steps a DCO period at most 4 ps; at ff and -40 C a 4 ps step aborts where the retimer's FB
# edge meets a CKDCO edge (timestep too small), and 3 ps serves
case "${SIGNOFF_CORNER:-}" in
    ff) step_limit=3e-12 ;;
    *) step_limit=4e-12 ;;
esac
sweep=(--sweep 6.2 1.05 8.0)
settings=(--step-limit "$step_limit" --above 1.05 "${sweep[@]}")

cd "$dir"
cat > .spiceinit <<EOF_INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
EOF_INIT
[ "$header" -ef header.spice ] || cp "$header" header.spice
[ "$netlist" -ef cells.spice ] || cp "$netlist" cells.spice
echo ".include $root/circuits/divider.sp" > divider_levels.spice

# Runs one case in its own folder and leaves its counts in NAME/counts.txt. A case is its name,
# then running, low or high with its segments RATIO:PRESET:EDGES, or ramp with its ratio.
run_case() {
    local name=$1
    shift
    mkdir -p "$name"
    (
        cd "$name"
        cp ../.spiceinit ../header.spice ../cells.spice ../divider_levels.spice .
        "$dividermeas" deck "$@" "${settings[@]}" > case.spice
        ngspice -b "$root/benches/divider_run.sp" > run.log 2>&1 \
            || { echo "divider: ngspice failed in $name, see $dir/$name/run.log" >&2; tail -n 20 run.log >&2; exit 1; }
        "$dividermeas" counts run.log divider.txt "$@" --vdd "$vdd" "${settings[@]}" > counts.txt \
            || { echo "divider: no counts from $dir/$name" >&2; exit 1; }
    )
    logs+=("$name/run.log")
}
logs=()

# counts from reset, preset 15 then 0, each with its first count and one whole count of N
counts=()
for ratio in 12 13 14 15 16 17 18; do
    run_case "count_$ratio" running "$ratio:15:2" "$ratio:0:2"
    counts+=("count_$ratio/counts.txt")
done

# start from a stopped ring with CKDCO resting low or high; presets 9 and 6 take the other two
# values of each half of P
run_case wake_low low 13:9:2
run_case wake_high high 18:6:2
wakes=(wake_low/counts.txt wake_high/counts.txt)

# speed: every N from reset with preset 0, one FB period at each sweep frequency upward
sweeps=()
for ratio in 12 13 14 15 16 17 18; do
    run_case "sweep_$ratio" ramp "$ratio"
    sweeps+=("sweep_$ratio/counts.txt")
done

join() { local IFS=,; echo "$*"; }
echo "# count_errors: N = 12 to 18 from reset with presets 15 and 0, and two starts from a stopped ring" >&2
echo "# f_max_ghz: highest sweep frequency with every N right, the top of the sweep if none failed" >&2
"$dividermeas" figures --counts "$(join "${counts[@]}")" --wakes "$(join "${wakes[@]}")" \
    --sweeps "$(join "${sweeps[@]}")" "${sweep[@]}"
"$dividermeas" cpu "${logs[@]}"
