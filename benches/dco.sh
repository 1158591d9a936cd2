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
# 125 C, so a hot run starts at band 63, where every band plate is held, and opens them while the
# ring runs.
# Each run takes T/125 of its fastest code, and trap lengthens a period by about 6 (h/T)^2, 400 ppm
# at T/125 but less for slower codes of the run. dcomeas brings every reading to T/125, so that
# adjacent bands read in different runs compare.
dead=0.5
align=0.125
margin=0.015
guard=12e-12
wake_cool=1e-9
start_ring=0.4e-9
if awk -v t="$temp" 'BEGIN {exit !(t > 75)}'; then hot=1; else hot=0; fi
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
grep -q -i "mis=0" "$root/circuits/pll_core.sp" || { echo "dco: pll_core no longer defaults to mis=0, so merging is not exact" >&2; exit 1; }

# core instance, every port on the net of its own name
awk '
    $1 == ".subckt" && $2 == "pll_core" {inside = 1; $1 = ""; $2 = ""; line = $0; next}
    inside && /^\+/ {sub(/^\+/, ""); line = line " " $0; next}
    inside {exit}
    END {
        n = split(line, word, " "); out = "Xcore"
        for (i = 1; i <= n; i++) if (word[i] !~ /=/) out = out " " (word[i] == "VSS" ? "0" : word[i])
        print out " pll_core"
    }
' "$root/circuits/pll_core.sp" > core.spice
grep -q " BAND5 " core.spice || { echo "dco: pll_core has no BAND5 port" >&2; exit 1; }

# run file of a schedule
# A schedule row is "name band fine prop start settle periods end": the code holds from start to
# end, and the reading starts settle after start. DCO_EN and BUF_EN rise and DIV_RST falls at wake.
write_run() {
    local schedule=$1 max_step=$2 t_wake=$3 extra=$4
    awk -v vdd="$vdd" -v max_step="$max_step" -v t_wake="$t_wake" -v extra="$extra" '
        function bit(value, k) { return int(value / 2 ^ k) % 2 }
        function level(kind, k, s) {
            if (kind == "band") return bit(band[s], k)
            if (kind == "prop") return bit(prop[s], k)
            return (k < fine[s]) ? 1 : 0
        }
        function pwl(name, node, kind, k,    s, line, now, last) {
            last = level(kind, k, 1)
            line = "V" name " " node " 0 pwl(0 " last * vdd
            for (s = 2; s <= n; s++) {
                now = level(kind, k, s)
                if (now != last) line = line sprintf(" %.6e %g %.6e %g", start[s] - 10e-12, last * vdd, start[s], now * vdd)
                last = now
            }
            print line ")"
        }
        NF == 0 || /^#/ { next }
        { n++; band[n] = $2; fine[n] = $3; prop[n] = $4; start[n] = $5; stop = $8 }
        END {
            print "* generated by benches/dco.sh"
            for (k = 0; k < 6; k++) pwl("band" k, "BAND" k, "band", k)
            for (k = 0; k < 64; k++) pwl("fine" k, "FINE" k, "fine", k)
            for (k = 0; k < 5; k++) pwl("prop" k, "PROP" k, "prop", k)
            printf "Vdco_en DCO_EN 0 pwl(0 0 %.6e 0 %.6e %g)\n", t_wake - 10e-12, t_wake + 10e-12, vdd
            printf "Vbuf_en BUF_EN 0 pwl(0 0 %.6e 0 %.6e %g)\n", t_wake - 10e-12, t_wake + 10e-12, vdd
            printf "Vdiv_rst DIV_RST 0 pwl(0 %g %.6e %g %.6e 0)\n", vdd, t_wake + 10e-12, vdd, t_wake + 30e-12
            print ".control"
            print "option abstol=1e-9 vntol=1e-5"
            if (extra != "") print "option temp=" extra
            print "save v(xcore.xdco.r0) v(xcore.xdco.r1) v(xcore.xdco.r2) v(xcore.xdco.r3) v(xcore.tap0) i(vdd) v(dco_en)"
            printf "tran 1p %.6e 0 %s uic\n", stop, max_step
            print "set wr_singlescale"
            print "set wr_vecnames"
            print "wrdata wave.txt v(xcore.xdco.r0) v(xcore.xdco.r1) v(xcore.xdco.r2) v(xcore.xdco.r3) v(xcore.tap0) i(vdd) v(dco_en)"
            print "echo \"end of run\""
            print "quit"
            print ".endc"
        }
    ' "$schedule"
}

# one ngspice run of schedule_NAME.txt; a run that stops on "timestep too small" is repeated with half
# the maximum step, twice at most. Leaves wave_NAME.txt and record_NAME.txt.
run_schedule() {
    local name=$1 max_step=$2 t_wake=$3 extra=${4:-} netlist=${5:-merged} attempt log
    local -a wake=()
    for attempt in 1 2 3; do
        write_run "schedule_$name.txt" "${max_step}p" "$t_wake" "$extra" | sed "s/wave\.txt/wave_$name.txt/" > "run_$name.spice"
        if [ "$netlist" = full ]; then
            sed -e "s/^\.include run\.spice/.include run_$name.spice/" -e "s/^\.include cells\.spice/.include cells_full.spice/" \
                -e "s/^\.include levels\.spice/.include levels_full.spice/" "$root/benches/dco_core.sp" > "deck_$name.sp"
        else
            sed "s/^\.include run\.spice/.include run_$name.spice/" "$root/benches/dco_core.sp" > "deck_$name.sp"
        fi
        log=$name.log
        rm -f "wave_$name.txt"
        { TIMEFORMAT=%U; time ngspice -b "deck_$name.sp" > "$log" 2>&1; } 2> "cpu_$name.txt" ||
            { echo "dco: ngspice failed on deck_$name.sp, see $dir/$log" >&2; tail -n 5 "$log" >&2; return 1; }
        echo "$name $(tail -n 1 "cpu_$name.txt")" >> cpu_seconds.txt
        if grep -q "Timestep too small" "$log" && [ "$attempt" -lt 3 ]; then
            echo "dco: $name stopped on a too small time step at ${max_step} ps; repeating at half the step" >&2
            max_step=$(awk -v s="$max_step" 'BEGIN {printf "%.3f", s / 2}')
            continue
        fi
        break
    done
    if grep -q -i -E "^(error|.*fatal)|Timestep too small|failed" "$log"; then
        echo "dco: ngspice reported an error on deck_$name.sp, see $dir/$log" >&2
        grep -m 5 -i -E "error|fatal|too small|failed" "$log" >&2
        return 1
    fi
    grep -q "^end of run" "$log" || { echo "dco: $name did not reach its end, see $dir/$log" >&2; return 1; }
    # standby current over the last 0.8 ns before the wake, after the start from zero has settled
    [ "$name" = points ] && wake=(--wake "v(dco_en)" "v(xcore.tap0)" "$(awk -v t="$t_wake" 'BEGIN {printf "%.6e", t - 0.8e-9}')" \
        "$(awk -v t="$t_wake" 'BEGIN {printf "%.6e", t - 20e-12}')")
    "$dcomeas" run "schedule_$name.txt" "wave_$name.txt" --vdd "$vdd" --step "${max_step}e-12" --nodes "$ring" --supply "i(vdd)" \
        ${wake[@]+"${wake[@]}"} > "record_$name.txt" || { echo "dco: $name could not be read" >&2; return 1; }
}

# period estimate, units opened by a code change in band units, and the wait they need
plate_rule='
    function period(b, c) { return t08 + b / 63 * (t63 - d - t08) + (c - 8) / 48 * d }
    function opened(from_band, from_fine, to_band, to_fine,    k, units) {
        units = from_fine > to_fine ? 0.7 * (from_fine - to_fine) : 0
        for (k = 0; k < 6; k++) if (int(from_band / 2 ^ k) % 2 == 1 && int(to_band / 2 ^ k) % 2 == 0) units += 2 ^ k
        return units
    }
    function plate(units,    fast, tail) {
        if (units <= 0) return 0
        fast = 0.15e-9 + 0.3e-9 * log(2.5 * units)
        tail = units > 4 ? 2e-9 * log(units / 4) : 0
        return fast > tail ? fast : tail
    }
'
# schedule of a run from "name band fine prop periods [hold]" lines: each code held just long enough
# for its settling and its reading at the estimated period, or for hold seconds when it is not read.
# The first reading after the wake waits wake_cool. Prints the rows, and "# step PS" with T/125 of
# the fastest code read.
schedule() {
    local t_wake=$1
    awk -v t08="$t08" -v d="$d_fine" -v t63="$t63" -v t_wake="$t_wake" -v dead="$dead" -v align="$align" \
        -v margin="$margin" -v guard="$guard" -v wake_cool="$wake_cool" "$plate_rule"'
        BEGIN { fastest = 1; now = 0 }
        NF == 0 || /^#/ { next }
        {
            if ($5 == 0) {
                stop = now + $6
                printf "%s %d %d %d %.6e 0 0 %.6e\n", $1, $2, $3, $4, now, stop
            } else {
                t = period($2, $3)
                if (t < fastest) fastest = t
                wait = (n == 0) ? t_wake + wake_cool : plate(opened(band, fine, $2, $3))
                if (wait < dead * t) wait = dead * t
                stop = now + wait + ($5 + align) * t * (1 + margin) + guard
                printf "%s %d %d %d %.6e %.6e %d %.6e\n", $1, $2, $3, $4, now, wait, $5, stop
            }
            now = stop; band = $2; fine = $3; n++
        }
        END {
            step = fastest / 125 * 1e12
            if (step > 4) step = 4
            printf "# step %.2f\n", step
        }
    '
}

step_of() { awk '$1 == "#" && $2 == "step" {print $3}' "$1"; }

# points a run takes, for the choice of groups
points_of() { awk '$1 == "#" && $2 == "step" {step = $3 * 1e-12} NF == 8 && $1 !~ /^#/ {stop = $8} END {printf "%.0f", stop / step}' "$1"; }

rm -f cpu_seconds.txt

# probe: the slowest code, then band 0 at both fine ends, for the period estimates. The
# durations suit the slowest corner, since nothing is known yet.
t_wake=1e-10
cat > schedule_probe.txt <<PROBE
probe_slow 63 56 16 0 8e-10 2 2.8e-09
probe_56 0 56 16 2.8e-09 2e-10 1 3.3e-09
probe_8 0 8 16 3.3e-09 2e-10 1 3.8e-09
PROBE
run_schedule probe 2 "$t_wake" || exit 1
read -r t63 t056 t08 <<< "$(awk '$1 == "reading" {t[$2] = 1 / ($6 * 1e9)} END {printf "%.6e %.6e %.6e", t["probe_slow"], t["probe_56"], t["probe_8"]}' record_probe.txt)"
d_fine=$(awk -v a="$t056" -v b="$t08" 'BEGIN {printf "%.6e", a - b}')

# merged against full netlist, at tt only: the probe's slowest code from the same start
merge_figure=""
if [ "${SIGNOFF_CORNER:-}" = tt ]; then
    head -n 1 schedule_probe.txt > schedule_full.txt
    run_schedule full 2 "$t_wake" "" full || exit 1
    merge_figure=$(awk 'FNR == 1 {file++} $1 == "reading" && $2 == "probe_slow" {f[file] = $6}
        END {if (f[1] == "" || f[2] == "") exit 1; printf "%.2f", 1e6 * (f[1] / f[2] - 1)}' record_probe.txt record_full.txt) ||
        { echo "dco: the merged check gave no reading" >&2; exit 1; }
    awk -v e="$merge_figure" 'BEGIN {exit !(e <= 20 && e >= -20)}' ||
        { echo "dco: merged and full netlists differ by $merge_figure ppm at band 63, fine 56" >&2; exit 1; }
fi

# tuning table
# Every band at fine 8 and then at fine 56, in runs of 4, 8 or 16 bands at T/125 of their fastest
# code, whichever takes the fewest time points. Inside a run the bands go in the order with the
# shortest waits of all orders (found by a search over every order), and the fine code only closes
# units, once a run.
table_codes() {
    local base=$1 size=$2
    awk -v base="$base" -v size="$size" 'BEGIN {
        order[4] = "0 2 3 1 1 0 2 3"
        order[8] = "0 1 5 4 6 7 2 3 3 2 0 1 5 4 6 7"
        order[16] = "0 1 3 2 10 11 8 9 13 12 14 15 6 7 4 5 5 4 6 7 0 1 3 2 10 11 8 9 13 12 14 15"
        n = split(order[size], low, " ")
        for (i = 1; i <= n; i++) printf "table %d %d 16 1\n", base + low[i], (i <= size) ? 8 : 56
    }'
}
best_size=0; best_points=0
for size in 4 8 16; do
    total=0
    for base in $(seq 0 "$size" 63); do
        { [ "$hot" -eq 0 ] || echo "hold 63 8 16 0 $(awk -v a="$t_wake" -v b="$start_ring" 'BEGIN {print a + b}')"
          table_codes "$base" "$size"; } | schedule "$t_wake" > "plan_${size}_$base.txt"
        total=$((total + $(points_of "plan_${size}_$base.txt")))
    done
    if [ "$best_size" -eq 0 ] || [ "$total" -lt "$best_points" ]; then best_size=$size; best_points=$total; fi
done
runs=()
for base in $(seq 0 "$best_size" 63); do
    name=t$base
    grep -v "^#" "plan_${best_size}_$base.txt" > "schedule_$name.txt"
    run_schedule "$name" "$(step_of "plan_${best_size}_$base.txt")" "$t_wake" || exit 1
    runs+=("record_$name.txt")
done
{
    echo "# generated by benches/dco.sh: DCO tuning table at ${SIGNOFF_CORNER:-?} (band fine prop f_ghz), transistors"
    awk '$1 == "reading" && $2 == "table" {printf "%d %d %d %.6f\n", $3, $4, $5, $6}' "${runs[@]}" | sort -n -k1,1 -k2,2
} > tuning.txt
"$dcomeas" table tuning.txt > table_figures.txt || exit 1
figure() { awk -v name="$1" '$1 == name && $2 == "=" {print $3}' table_figures.txt; }
for name in band_4g0 fine_4g0 band_3g0 fine_3g0 band_4g5 fine_4g5 search_band; do
    [[ "$(figure "$name")" =~ ^[0-9]+$ ]] || { echo "dco: the table gave no $name" >&2; exit 1; }
done

# codes near 4 GHz (standby, start-up, prop bank), 3.0 and 4.5 GHz (power) and the fastest band the
# search visits, in one run from standby. prop 0 is read before and after prop 31 to cancel what
# is left of the drift after the wake. The hot and cold runs repeat its first reading 10 C either
# side, from the same start.
band_4g=$(figure band_4g0); fine_4g=$(figure fine_4g0)
t_wake_points=1.3e-9
{
    if [ "$hot" -eq 1 ]; then
        echo "wake $band_4g $fine_4g 16 0 $(awk -v a="$t_wake_points" -v b="$start_ring" 'BEGIN {print a + b}')"
        echo "reset 63 $fine_4g 16 0 5e-11"
    fi
    echo "base $band_4g $fine_4g 16 4"
} > codes_drift.txt
{
    cat codes_drift.txt
    echo "prop0 $band_4g $fine_4g 0 4"
    echo "prop31 $band_4g $fine_4g 31 4"
    echo "prop0_again $band_4g $fine_4g 0 4"
    # the other codes in the order that opens the fewest units
    awk -v band="$band_4g" -v fine="$fine_4g" "$plate_rule"'
        { name[NR] = $1; b[NR] = $2; f[NR] = $3; p[NR] = $4 }
        END {
            split("1 2 3 1 3 2 2 1 3 2 3 1 3 1 2 3 2 1", perms, " ")
            for (k = 0; k < 6; k++) {
                wait = 0; from = band; at = fine
                for (i = 1; i <= 3; i++) {
                    j = perms[3 * k + i]
                    wait += plate(opened(from, at, b[j], f[j])); from = b[j]; at = f[j]
                }
                if (k == 0 || wait < best) { best = wait; pick = k }
            }
            for (i = 1; i <= 3; i++) { j = perms[3 * pick + i]; print name[j], b[j], f[j], p[j], (name[j] == "search") ? 2 : 8 }
        }' <<CODES
f3g0 $(figure band_3g0) $(figure fine_3g0) 16
f4g5 $(figure band_4g5) $(figure fine_4g5) 16
search $(figure search_band) 32 16
CODES
} > codes_points.txt
schedule "$t_wake_points" < codes_points.txt > plan_points.txt
schedule "$t_wake_points" < codes_drift.txt > plan_drift.txt
grep -v "^#" plan_points.txt > schedule_points.txt
grep -v "^#" plan_drift.txt > schedule_hot.txt
cp schedule_hot.txt schedule_cold.txt
points_step=$(step_of plan_points.txt)
run_schedule points "$points_step" "$t_wake_points" || exit 1
run_schedule hot "$points_step" "$t_wake_points" "$(awk -v t="$temp" 'BEGIN {print t + 10}')" || exit 1
run_schedule cold "$points_step" "$t_wake_points" "$(awk -v t="$temp" 'BEGIN {print t - 10}')" || exit 1

# figures
"$dcomeas" figures --table tuning.txt --points record_points.txt --hot record_hot.txt --cold record_cold.txt --vdd "$vdd" || exit 1
[ -z "$merge_figure" ] || echo "merge_error_ppm = $merge_figure"
awk '{s += $2} END {printf "cpu_minutes = %.2f\n", s / 60}' cpu_seconds.txt
