#!/usr/bin/env bash
# DCO bench: tuning table, band overlap, standby, start-up, drift, prop weight, power and band-search reach
set -euo pipefail

root=$(pwd)
dcomeas=$root/build/meas/dcomeas
[ -x "$dcomeas" ] || { echo "dco: $dcomeas is missing; run make first" >&2; exit 1; }
netmerge=$root/build/meas/netmerge
[ -x "$netmerge" ] || { echo "dco: $netmerge is missing; run make first" >&2; exit 1; }

dir=${SIGNOFF_DIR:?run this bench through signoff}
vdd=${SIGNOFF_VDD:?}
temp=${SIGNOFF_TEMP:?}
corner=${SIGNOFF_CORNER:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}

# reading rules, all measured on this core at tt, ss and ff
# A code change disturbs the ring for about half a period, so a reading starts half a period after
# it, at the next edge of ring nodes R0 to R3 (eight a period, since R4 to R7 are their
# complements), and lasts whole periods. The ring nodes' edges are slow enough for the step to
# place every period within 2 ppm, while the taps' sharp edges scatter by up to 300 ppm at a
# 4 ps step. Closing switches settles within that half period.
# An opened switch leaves its plate floating, and half the plates start far below their level:
# 0.15 ns after a band unit opens the period reads 50 to 150 ppm short, and the error falls with
# about 0.3 ns, with a tail of time constant near 2 ns beyond 4 units. A reading after units open
# waits max(0.15 ns + 0.3 ns ln(2.5 units), 2 ns ln(units / 4)), which leaves under 0.025 ps
# (0.05 fine LSB); a fine unit counts as 0.7 of a band unit. After the wake the open plates start
# near their level: they settle within 1 ns up to 25 C, but with a time constant of 2.8 ns at
# 125 C, so a run above 75 C starts at band 63, where every band plate is held, and opens them
# while the ring runs.
# Each run takes T/125 of its fastest code (at most 3 ps), and trap lengthens a period by about 6 (h/T)^2, 400 ppm
# at T/125 but less for slower codes of the run. dcomeas brings every reading to T/125, so that
# adjacent bands read in different runs compare. dcomeas plan times the schedules by these rules.
ring="v(xcore.xdco.r0),v(xcore.xdco.r1),v(xcore.xdco.r2),v(xcore.xdco.r3)"

cd "$dir"
cat > .spiceinit <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
INIT
[ "$header" -ef header.spice ] || cp "$header" header.spice
[ "$netlist" -ef cells_full.spice ] || cp "$netlist" cells_full.spice
for level in dco divider detector pll_core; do
    echo ".include $root/circuits/$level.sp"
done > levels_full.spice

# merged netlist
# Without mismatch, identical parallel instances are merged into one device with their fins summed,
# which is exact and cuts the device count from about 860 to 600. At tt the bench compares one code
# on both netlists.
"$netmerge" cells_full.spice > cells.spice
"$netmerge" "$root/circuits/dco.sp" > dco_merged.spice
{
    echo ".include dco_merged.spice"
    for level in divider detector pll_core; do echo ".include $root/circuits/$level.sp"; done
} > levels.spice

# core instance, every port on the net of its own name
"$dcomeas" core "$root/circuits/pll_core.sp" > core.spice || exit 1

# One ngspice run of schedule_NAME.txt. A run that stops on "timestep too small" is repeated with
# half the maximum step, twice at most. Leaves wave_NAME.txt and record_NAME.txt.
runs=()
run_schedule() {
    local name=$1 step=$2 t_wake=$3 netlist=$4 temperature=${5:-} attempt status
    local -a wake=() option=()
    [ -z "$temperature" ] || option=(--temp "$temperature")
    for attempt in 1 2 3; do
        "$dcomeas" deck "$name" --template "$root/benches/dco_core.sp" --netlist "$netlist" --vdd "$vdd" \
            --step "$step" --wake "$t_wake" ${option[@]+"${option[@]}"} || return 1
        rm -f "wave_$name.txt"
        { TIMEFORMAT=%U; time ngspice -b "deck_$name.sp" > "$name.log" 2>&1 < /dev/null; } 2> "cpu_$name.txt" ||
            { echo "dco: ngspice failed on deck_$name.sp, see $dir/$name.log" >&2; tail -n 5 "$name.log" >&2; return 1; }
        echo "$name $(tail -n 1 "cpu_$name.txt")" >> cpu_seconds.txt
        status=0
        "$dcomeas" log "$name.log" || status=$?
        if [ "$status" -eq 3 ] && [ "$attempt" -lt 3 ]; then
            step=$("$dcomeas" half-step "$step") || return 1
            echo "dco: repeating $name at a maximum step of $step ps" >&2
            continue
        fi
        [ "$status" -eq 0 ] || { echo "dco: ngspice reported an error on deck_$name.sp, see $dir/$name.log" >&2; return 1; }
        break
    done
    [ "$name" = points ] && wake=(--wake "v(dco_en)" "v(xcore.tap0)" "$t_wake")
    "$dcomeas" run "schedule_$name.txt" "wave_$name.txt" --vdd "$vdd" --step "${step}e-12" --nodes "$ring" --supply "i(vdd)" \
        ${wake[@]+"${wake[@]}"} > "record_$name.txt" || { echo "dco: $name could not be read" >&2; return 1; }
    runs+=("$name")
}

# every run of a plan, one line each: name, maximum step in ps, wake time, netlist and temperature
run_plan() {
    local -a lines
    local line name step t_wake netlist temperature
    mapfile -t lines < "$1" || return 1
    [ "${#lines[@]}" -gt 0 ] || { echo "dco: $1 plans no run" >&2; return 1; }
    for line in "${lines[@]}"; do
        read -r name step t_wake netlist temperature <<< "$line"
        run_schedule "$name" "$step" "$t_wake" "$netlist" "$temperature" || return 1
    done
}

rm -f cpu_seconds.txt

# probe: the slowest code, then band 0 at both fine ends, for the period estimates; at tt the
# slowest code again on the full netlist, from the same start
full=()
[ "$corner" != tt ] || full=(--full)
"$dcomeas" plan probe ${full[@]+"${full[@]}"} > runs_probe.txt || exit 1
run_plan runs_probe.txt || exit 1
merge_line=""
if [ "$corner" = tt ]; then
    merge_line=$("$dcomeas" merge --merged schedule_probe.txt record_probe.txt --full schedule_full.txt record_full.txt) || exit 1
fi

# tuning table
# Every band at fine 8 and then at fine 56, in runs of 4, 8 or 16 bands at T/125 of their fastest
# code, whichever takes the fewest time points. Inside a run the bands go in the order with the
# shortest waits of all orders (found by a search over every order), and the fine code only closes
# units, once a run.
"$dcomeas" plan table --probe schedule_probe.txt record_probe.txt --temp "$temp" > runs_table.txt || exit 1
run_plan runs_table.txt || exit 1
tables=()
while read -r name _; do tables+=("schedule_$name.txt" "record_$name.txt"); done < runs_table.txt
"$dcomeas" tuning --corner "$corner" "${tables[@]}" > tuning.txt || exit 1

# codes near 4 GHz (standby, start-up, prop bank), 3.0 and 4.5 GHz (power) and the fastest band the
# search visits, in one run from standby. prop 0 is read before and after prop 31 to cancel what
# is left of the drift after the wake. The hot and cold runs repeat its first reading 10 C either
# side, from the same start.
"$dcomeas" plan points --probe schedule_probe.txt record_probe.txt --table tuning.txt --temp "$temp" > runs_points.txt ||
    exit 1
run_plan runs_points.txt || exit 1

# figures
"$dcomeas" figures --table tuning.txt --points schedule_points.txt record_points.txt --hot schedule_hot.txt record_hot.txt \
    --cold schedule_cold.txt record_cold.txt --vdd "$vdd" || exit 1
[ -z "$merge_line" ] || echo "$merge_line"
"$dcomeas" cpu cpu_seconds.txt "${runs[@]}" || exit 1
