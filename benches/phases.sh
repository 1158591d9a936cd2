#!/usr/bin/env bash
# Phases bench: quadrature spacing and duty at the sampling switches over fixed mismatch seeds
set -euo pipefail

root=$(pwd)
phasesmeas=$root/build/meas/phasesmeas
[ -x "$phasesmeas" ] || { echo "phases: $phasesmeas is missing; run make first" >&2; exit 1; }

# run settings
seeds=${PHASES_SEEDS:-20}
kept=$root/benches/phases_seeds.txt
mismatch=15m
# The ring starts 0.12 ns in, and one cycle after 0.25 ns its spacings are within 0.05 ps of their
# values at 3 ns.
settle=0.25e-9
search_cycles=3
window_cycles=3
targets_ghz="3.0 4.5"
# A 3 ps step moves the spacings by under 0.1 ps against 2 ps and takes a third less time. At ff a
# 5 ps step aborts on the ring's fast edges.
max_step=3p

ngspice_run() {
    local deck=$1 log=$2
    ngspice -b "$deck" > "$log" 2>&1 || { echo "phases: ngspice failed on $deck, see $log" >&2; tail -n 20 "$log" >&2; return 1; }
    if grep -q -i -E "^(error|.*fatal)|timestep too small|aborted" "$log"; then
        echo "phases: ngspice reported an error on $deck, see $log" >&2
        grep -m 5 -i -E "error|fatal|timestep|aborted" "$log" >&2
        return 1
    fi
    grep -q "^end of run" "$log" || { echo "phases: $log stops before the end of the run" >&2; return 1; }
}

dir=${SIGNOFF_DIR:?run this bench through signoff}
vdd=${SIGNOFF_VDD:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}

cd "$dir"

cat > .spiceinit <<EOT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
EOT
[ "$header" -ef header.spice ] || cp "$header" header.spice
[ "$netlist" -ef cells.spice ] || cp "$netlist" cells.spice
# The levels are copied once, so every run of this bench sees the same netlist.
for level in dco divider detector pll_core; do
    [ -f "$root/circuits/$level.sp" ] || { echo "phases: circuits/$level.sp is missing" >&2; exit 1; }
    cat "$root/circuits/$level.sp"
done > levels.spice

if command -v git > /dev/null && hash=$(git -C "$root" hash-object circuits/dco.sp 2> /dev/null); then
    echo "phases: circuits/dco.sp is $hash" >&2
fi

band_bits=$("$phasesmeas" band-bits levels.spice)
band_top=$(( (1 << band_bits) - 1 ))

level() { if [ "$1" -ne 0 ]; then echo "{vdd}"; else echo 0; fi; }
code_sources() {
    local band=$1 fine=$2 prop=$3 bit
    for bit in $(seq 0 $(( band_bits - 1 ))); do
        echo "Vband$bit BAND$bit 0 $(level $(( (band >> bit) & 1 )))"
    done
    for bit in $(seq "$band_bits" 5); do
        echo "Vband$bit BAND$bit 0 0"
    done
    for bit in 0 1 2 3 4; do
        echo "Vprop$bit PROP$bit 0 $(level $(( (prop >> bit) & 1 )))"
    done
    for bit in $(seq 0 63); do
        echo "Vfine$bit FINE$bit 0 $(level $(( bit < fine )))"
    done
    echo "* N = 16: M = 4, S = 0"
    echo "Vdiv_m DIV_M 0 {vdd}"
    echo "Vdiv_s0 DIV_S0 0 0"
    echo "Vdiv_s1 DIV_S1 0 0"
    for bit in 0 1 2 3; do
        echo "Vdiv_p$bit DIV_P$bit 0 0"
    done
}

# One run at a band code, fine and prop at mid-scale, in its own folder; leaves NAME/figures.txt.
# The saved span starts a period after the settling time and holds the cycles and 0.3 more.
run_case() {
    local name=$1 band=$2 mis=$3 seed=$4 period=$5 cycles=$6 span start stop
    mkdir -p "$name"
    span=$("$phasesmeas" window "$settle" "$period" "$cycles")
    read -r start stop <<< "$span"
    (
        cd "$name"
        ln -sf ../header.spice ../cells.spice ../levels.spice ../.spiceinit .
        echo ".option seed=$seed" > seed.spice
        echo ".param mis_run=$mis t_stop=$stop t_from=$start max_step=$max_step" > run_params.spice
        code_sources "$band" 32 16 > code_sources.spice
        ngspice_run "$root/benches/phases_run.sp" run.log
        "$phasesmeas" measure phases.txt --vdd "$vdd" --from "$start" --to "$stop" --max-step "$max_step" > figures.txt
    )
}

# Band nearest each target frequency. Each call of the search names the next band that needs a
# nominal run without mismatch, or the band chosen with the period of its seeded runs.
nominal=()
index=0
for target in $targets_ghz; do
    while :; do
        step=$("$phasesmeas" band "$target" "$band_top" "${nominal[@]}")
        read -r action code period <<< "$step"
        [ "$action" = run ] || break
        run_case "nominal_$code" "$code" 0 1 "$period" "$search_cycles"
        nominal+=("$code" "nominal_$code/figures.txt")
    done
    [ "$action" = band ] || { echo "phases: the band search gave '$step'" >&2; exit 1; }
    band_of[$index]=$code
    period_of[$index]=$period
    index=$(( index + 1 ))
done

# seeded runs one at a time, the numbered seeds and then the kept ones
run_seeds=$("$phasesmeas" seeds "$seeds" "$kept")
echo "phases: seeds $run_seeds at bands ${band_of[0]} and ${band_of[1]}" >&2
pending=()
for index in 0 1; do
    for seed in $run_seeds; do
        pending+=("$index $seed")
    done
done
# one seed repeated, to show that a seed fixes its draw
pending+=("1 1 repeat")
for item in "${pending[@]}"; do
    read -r index seed repeat <<< "$item"
    name="mismatch_${index}_$seed${repeat:+_repeat}"
    run_case "$name" "${band_of[$index]}" "$mismatch" "$seed" "${period_of[$index]}" "$window_cycles"
done

# worst over seeds and frequencies, the spread of the spacing errors and the nominal runs' figures
"$phasesmeas" summary . --seeds "$seeds" --kept "$kept" --bands "${band_of[0]}" "${band_of[1]}"

# user and system time of every run, ngspice and measurement alike
times > times.txt
"$phasesmeas" cpu times.txt
