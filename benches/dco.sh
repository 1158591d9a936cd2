#!/usr/bin/env bash
# DCO bench: tuning table, band overlap, standby, start-up, drift, prop weight, power and band-search reach
set -euo pipefail

root=$(pwd)

# table analysis
# Reads "band fine prop f_ghz" rows and prints the figures that come from the tuning table. A band
# covers f(band, 56) to f(band, 8), the codes that the loop can hold. Every band needs fine 8, and
# bands 0 and 63 need fine 56; between the bands measured at fine 56 the log ratio f8 / f56 is
# interpolated straight in the band code, since it follows the total capacitance. The overlap of
# bands b and b + 1 is f(b + 1, 8) - f(b, 56), as a share of the narrower band's span. The fine LSB
# of a band is its mean step, (f8 / f56)^(1/48) - 1, and the band step in fine LSB is
# ln(f(b, 8) / f(b + 1, 8)) over the mean log LSB of the two bands. The band search is modelled on f
# at fine 32, taken as the mean period of fine 8 and 56, since the period is linear in the
# capacitance. It visits the six trial bands of a binary search from band 32 for N = 12 to 18.
analyse_table() {
    awk '
        function fail(message) { print "dco: table: " message > "/dev/stderr"; bad = 1; exit 1 }
        NF == 0 || /^#/ { next }
        NF != 4 || $1 !~ /^[0-9]+$/ || $2 !~ /^[0-9]+$/ || $4 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ { fail("unreadable row: " $0) }
        $3 == 16 && ($2 == 8 || $2 == 56) {
            if (($1, $2) in f) fail("row repeated: " $0)
            if ($4 <= 0) fail("frequency not positive: " $0)
            f[$1, $2] = $4; if ($1 > top) top = $1
        }
        END {
            if (bad) exit 1
            if (top != 63) fail("the table does not end at band 63")
            if (!((0, 56) in f) || !((63, 56) in f)) fail("bands 0 and 63 need fine 56")
            for (b = 0; b <= 63; b++) {
                if (!((b, 8) in f)) fail("band " b " lacks fine 8")
                if ((b, 56) in f) {
                    if (f[b, 56] >= f[b, 8]) fail("band " b ": f does not fall as the fine code rises")
                    lsb[b] = log(f[b, 8] / f[b, 56]) / 48; last = b
                }
            }
            for (b = 0; b <= 63; b++) {
                if (!((b, 56) in f)) {
                    for (upper = b + 1; !((upper, 56) in f); upper++) ;
                    for (lower = b - 1; !((lower, 56) in f); lower--) ;
                    lsb[b] = lsb[lower] + (lsb[upper] - lsb[lower]) * (b - lower) / (upper - lower)
                    f[b, 56] = f[b, 8] * exp(-48 * lsb[b])
                }
                f32[b] = 2 / (1 / f[b, 8] + 1 / f[b, 56])
            }
            overlap_min = 1e9; step_min = 1e9; step_max = -1e9; lsb_max = 0
            for (b = 0; b < 63; b++) {
                if (f[b + 1, 8] >= f[b, 8]) fail("band " b + 1 ": f does not fall as the band rises")
                width = f[b, 8] - f[b, 56]; next_width = f[b + 1, 8] - f[b + 1, 56]
                if (next_width < width) width = next_width
                overlap = 100 * (f[b + 1, 8] - f[b, 56]) / width
                if (overlap < overlap_min) { overlap_min = overlap; overlap_band = b }
                step = log(f[b, 8] / f[b + 1, 8]) / ((lsb[b] + lsb[b + 1]) / 2)
                if (step < step_min) step_min = step
                if (step > step_max) step_max = step
            }
            for (b = 0; b <= 63; b++) if (lsb[b] > lsb_max) lsb_max = lsb[b]
            search_max = 0
            for (n = 12; n <= 18; n++) {
                code = 0
                for (bit = 32; bit >= 1; bit /= 2) {
                    trial = code + bit
                    if (f32[trial] > search_max) { search_max = f32[trial]; search_band = trial }
                    if (f32[trial] > n * 0.25) code = trial
                }
            }
            printf "f_high_ghz = %.5f\n", f[0, 8]
            printf "f_low_ghz = %.5f\n", f[63, 56]
            printf "overlap_min_pct = %.3f\n", overlap_min
            printf "overlap_min_band = %d\n", overlap_band
            printf "band_step_lsb_min = %.3f\n", step_min
            printf "band_step_lsb_max = %.3f\n", step_max
            printf "fine_lsb_max_pct = %.4f\n", 100 * (exp(lsb_max) - 1)
            printf "fine_span_steps_min = %.3f\n", 64 / step_max
            printf "search_table_f_max_ghz = %.5f\n", search_max
            printf "search_band = %d\n", search_band
            split("3.0 4.0 4.5", target, " ")
            split("3g0 4g0 4g5", label, " ")
            for (i = 1; i <= 3; i++) {
                t = target[i]; best = -1
                for (b = 0; b <= 63; b++) {
                    if (t > f[b, 8] || t < f[b, 56]) continue
                    c = 8 + 48 * (1 / t - 1 / f[b, 8]) / (1 / f[b, 56] - 1 / f[b, 8])
                    if (best < 0 || (c - 32) ^ 2 < (best_code - 32) ^ 2) { best = b; best_code = c }
                }
                if (best < 0) fail(t " GHz lies outside every band")
                printf "code_%s = %d %d\n", label[i], best, int(best_code + 0.5)
            }
        }
    ' "$1"
}

# run file of one ngspice run
# A schedule row is "band fine prop settle measure duration": the code is held for duration seconds,
# and from settle seconds into it the next measure periods of TAP0 give f and the mean supply current.
# The first row also holds the standby time before the wake at t_wake and the start-up.
write_run() {
    local schedule=$1 max_step=$2 t_wake=$3 extra=${4:-}
    awk -v vdd="$vdd" -v max_step="$max_step" -v t_wake="$t_wake" -v extra="$extra" '
        function bit(value, k) { return int(value / 2 ^ k) % 2 }
        function pwl(name, node, kind, k,    s, line, level, last, t) {
            line = "V" name " " node " 0 pwl(0 " (bit_of(kind, k, 1) * vdd)
            last = bit_of(kind, k, 1)
            for (s = 2; s <= n; s++) {
                level = bit_of(kind, k, s)
                if (level != last) {
                    t = start[s]
                    line = line sprintf(" %.6e %g %.6e %g", t - 10e-12, last * vdd, t, level * vdd)
                    last = level
                }
            }
            print line ")"
        }
        function bit_of(kind, k, s) {
            if (kind == "band") return bit(band[s], k)
            if (kind == "prop") return bit(prop[s], k)
            return (k < fine[s]) ? 1 : 0
        }
        {
            n++; band[n] = $1; fine[n] = $2; prop[n] = $3; settle[n] = $4; measure[n] = $5
            start[n] = (n == 1) ? 0 : start[n - 1] + duration[n - 1]
            duration[n] = $6
        }
        END {
            print "* generated by benches/dco.sh"
            for (k = 0; k < 6; k++) pwl("band" k, "BAND" k, "band", k)
            for (k = 0; k < 64; k++) pwl("fine" k, "FINE" k, "fine", k)
            for (k = 0; k < 5; k++) pwl("prop" k, "PROP" k, "prop", k)
            printf "Vdco_en DCO_EN 0 pwl(0 0 %.6e 0 %.6e %g)\n", t_wake - 10e-12, t_wake + 10e-12, vdd
            printf "Vbuf_en BUF_EN 0 pwl(0 0 %.6e 0 %.6e %g)\n", t_wake - 10e-12, t_wake + 10e-12, vdd
            printf "Vdiv_rst DIV_RST 0 pwl(0 %g %.6e %g %.6e 0)\n", vdd, t_wake + 10e-12, vdd, t_wake + 30e-12
            t_stop = start[n] + duration[n]
            print ".control"
            print "option abstol=1e-9 vntol=1e-5"
            if (extra != "") print "option temp=" extra
            printf "tran 1p %.6e 0 %s uic\n", t_stop, max_step
            printf "meas tran i_standby avg i(vdd) from=%.6e to=%.6e\n", t_wake - 100e-12, t_wake - 20e-12
            print "let standby_current = -i_standby"
            print "echo \"standby_current $&standby_current\""
            print "let t_end = time[length(time) - 1]"
            print "echo \"t_end $&t_end\""
            printf "meas tran t_enable when v(dco_en)=%g rise=1\n", vdd / 2
            printf "meas tran t_first when v(xcore.tap0)=%g rise=1\n", vdd / 2
            printf "meas tran t_full when v(xcore.tap0)=%g rise=1\n", 0.9 * vdd
            print "echo \"start $&t_enable $&t_first $&t_full\""
            for (s = 1; s <= n; s++) {
                printf "meas tran ta%d when v(xcore.tap0)=%g rise=%d td=%.6e\n", s, vdd / 2, 1, start[s] + settle[s]
                printf "meas tran tb%d when v(xcore.tap0)=%g rise=%d td=%.6e\n", s, vdd / 2, measure[s] + 1, start[s] + settle[s]
                printf "meas tran ia%d avg i(vdd) from=$&ta%d to=$&tb%d\n", s, s, s
                printf "let fa%d = %d / (tb%d - ta%d) / 1e9\n", s, measure[s], s, s
                printf "let pa%d = -ia%d\n", s, s
                printf "echo \"segment %d %d %d %d $&ta%d $&tb%d $&fa%d $&pa%d %.6e\"\n", s, band[s], fine[s], prop[s], s, s, s, s, start[s] + duration[s]
            }
            print "echo \"end of run\""
            print "quit"
            print ".endc"
        }
    ' "$schedule"
}

# tests of the table analysis: bash benches/dco.sh --test
# The known table has a period of 100 + 10 band + 0.5 fine ps, so a band step is 20 fine LSB, two
# adjacent bands overlap by about 58 % of a band, and the search reaches band 8 (5.102 GHz).
known_table() {
    awk -v bump_band="${1:--1}" 'BEGIN {
        for (b = 0; b <= 63; b++) for (c = 8; c <= 56; c += 48) {
            t = 100 + 10 * b + 0.5 * c
            if (b == bump_band && c == 8) t += 6
            printf "%d %d 16 %.6f\n", b, c, 1000 / t
        }
    }'
}
check() {
    local name=$1 low=$2 high=$3 value
    value=$(awk -v name="$name" '$1 == name {print $3}' test_figures.txt)
    awk -v v="$value" -v a="$low" -v b="$high" 'BEGIN {exit !(v != "" && v >= a && v <= b)}' ||
        { echo "dco test: $name = $value, expected $low to $high" >&2; failures=$((failures + 1)); }
}
must_fail() {
    if analyse_table "$1" > /dev/null 2>&1; then
        echo "dco test: $2 was accepted" >&2; failures=$((failures + 1))
    fi
}
if [ "${1:-}" = --test ]; then
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
    cd "$work"
    failures=0
    known_table > known.txt
    analyse_table known.txt > test_figures.txt
    check f_high_ghz 9.6153 9.6155
    check f_low_ghz 1.3192 1.3193
    check band_step_lsb_min 19.5 20.5
    check band_step_lsb_max 21.5 22.5
    check overlap_min_pct 58.5 59.5
    check fine_lsb_max_pct 0.43 0.44
    check search_table_f_max_ghz 5.101 5.103
    check search_band 8 8
    awk '$1 == "code_4g0" && $3 == 13 && $4 == 40 {found = 1} END {exit !found}' test_figures.txt ||
        { echo "dco test: code_4g0 is not band 13, fine 40" >&2; failures=$((failures + 1)); }

    # the narrowest overlap found at either end of the table
    known_table 10 > low_bump.txt
    analyse_table low_bump.txt > test_figures.txt
    check overlap_min_band 9 9
    known_table 50 > high_bump.txt
    analyse_table high_bump.txt > test_figures.txt
    check overlap_min_band 49 49

    # fine 56 kept only at every eighth band: interpolated, same figures within a little
    awk '$2 == 8 || $1 % 8 == 0 || $1 == 63' known.txt > sparse.txt
    analyse_table sparse.txt > test_figures.txt
    check overlap_min_pct 58 60.5
    check band_step_lsb_min 19 21

    # inputs that must fail
    awk '$1 != 40' known.txt > missing.txt
    must_fail missing.txt "a table without band 40"
    awk '{if ($1 == 5 && $2 == 8) $4 = "nan"; print}' known.txt > garbled.txt
    must_fail garbled.txt "a garbled row"
    awk '{if ($2 == 56) $4 = $4 * 1.5; print}' known.txt > swapped.txt
    must_fail swapped.txt "f rising with the fine code"
    awk '{print $1, $2, $3, 1 / $4}' known.txt > reversed.txt
    must_fail reversed.txt "f rising with the band"
    : > empty.txt
    must_fail empty.txt "an empty table"
    if [ "$failures" -ne 0 ]; then echo "dco test: $failures failed" >&2; exit 1; fi
    echo "dco test: all passed"
    exit 0
fi

dir=${SIGNOFF_DIR:?run this bench through signoff}
vdd=${SIGNOFF_VDD:?}
temp=${SIGNOFF_TEMP:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
# nproc follows OMP_NUM_THREADS, which signoff sets to 1, so it is read without it
jobs=$(( $(env -u OMP_NUM_THREADS nproc) / 3 )); [ "$jobs" -ge 1 ] || jobs=1

cd "$dir"
cat > .spiceinit <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
INIT
[ "$header" -ef header.spice ] || cp "$header" header.spice
[ "$netlist" -ef cells.spice ] || cp "$netlist" cells.spice
for level in dco divider detector pll_core; do
    echo ".include $root/circuits/$level.sp"
done > levels.spice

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

# one ngspice run of a schedule; a run that stops on "timestep too small" is repeated with half the
# maximum step, twice at most. Leaves segments_NAME.txt and start_NAME.txt.
run_schedule() {
    local name=$1 max_step=$2 t_wake=$3 extra=${4:-} attempt log
    for attempt in 1 2 3; do
        write_run "schedule_$name.txt" "${max_step}p" "$t_wake" "$extra" > "run_$name.spice"
        sed "s/^\.include run\.spice/.include run_$name.spice/" "$root/benches/dco_core.sp" > "deck_$name.sp"
        log=$name.log
        { TIMEFORMAT=%U; time ngspice -b "deck_$name.sp" > "$log" 2>&1; } 2> "cpu_$name.txt" ||
            { echo "dco: ngspice failed on deck_$name.sp, see $dir/$log" >&2; tail -n 5 "$log" >&2; return 1; }
        echo "$name $(tail -n 1 "cpu_$name.txt")" >> cpu_seconds.txt
        if grep -q "Timestep too small" "$log" && [ "$attempt" -lt 3 ]; then
            echo "dco: $name stopped on a too small time step at ${max_step} ps; repeating at half the step" >&2
            max_step=$(awk -v s="$max_step" 'BEGIN {print s / 2}')
            continue
        fi
        break
    done
    if grep -q -i -E "^(error|.*fatal)|Timestep too small|failed" "$log"; then
        echo "dco: ngspice reported an error on deck_$name.sp, see $dir/$log" >&2
        grep -i -E "error|fatal|too small|failed" "$log" | head -n 5 >&2
        return 1
    fi
    grep -q "^end of run" "$log" || { echo "dco: $name did not reach its end, see $dir/$log" >&2; return 1; }
    awk '$1 == "t_end" {print $2}' "$log" | awk -v want="$(awk '{s += $6} END {printf "%.6e", s}' "schedule_$name.txt")" \
        '{exit !($1 >= want * (1 - 1e-5))}' || { echo "dco: $name stopped before its end" >&2; return 1; }
    awk '$1 == "segment" {
            if ($6 + 0 >= $10 + 0 || $7 + 0 >= $10 + 0) { print "dco: segment " $2 " measured past its end" > "/dev/stderr"; exit 1 }
            print
        }' "$log" > "segments_$name.txt"
    [ "$(wc -l < "segments_$name.txt")" -eq "$(wc -l < "schedule_$name.txt")" ] || { echo "dco: $name lacks segments" >&2; return 1; }
    awk '$1 == "start" || $1 == "standby_current"' "$log" > "start_$name.txt"
}

# period estimate in seconds, straight between the probe's two codes in units of a band step
period_estimate() {
    awk -v b="$1" -v f="$2" -v t0="$t_fast" -v t1="$t_slow" 'BEGIN {
        x = (b + (f - 8) / 18) / (63 + 48 / 18)
        printf "%.6e", t0 + (t1 - t0) * x
    }'
}

# maximum step in ps: T/125 of the run's fastest code. Coarser steps scatter single periods by
# tenths of a picosecond (0.8 ps at 5 ps and 4 GHz) and lengthen them by (step / T)^2.
step_for() {
    awk -v t="$1" 'BEGIN {
        s = t / 125 * 1e12
        if (s > 4) s = 4; if (s < 0.5) s = 0.5
        printf "%.2f", s
    }'
}

# settling after a code change: settle periods, plus tau ln(units / 2) when band capacitors switch
# off. An opened band switch leaves its plate floating, and the plate drifts to its own level with a
# time constant near 2 ns at ss, tt and ff, while the period moves by up to 20 ppm per band unit
# switched off. Fine and prop switches are one fin each and show no such drift.
settle_tau=2e-9

# settling after the wake: the off plates of a hot ring (125 C) drift for about 15 ns, and after
# 10 ns less than 60 ppm is left; a cool ring settles within 2 ns
if awk -v t="$temp" 'BEGIN {exit !(t > 75)}'; then settle_wake=10e-9; else settle_wake=3e-9; fi

# schedule row for a code: settle periods and any plate settling, then the first edge and measure
# periods, with a margin; previous is the band code before it, or -1 after the wake
row() {
    local band=$1 fine=$2 prop=$3 settle=$4 measure=$5 first=$6 previous=$7 t
    t=$(period_estimate "$band" "$fine")
    awk -v b="$band" -v f="$fine" -v p="$prop" -v s="$settle" -v m="$measure" -v t="$t" -v first="$first" \
        -v previous="$previous" -v tau="$settle_tau" -v wake="$settle_wake" 'BEGIN {
        off = 0
        if (previous < 0) plate = wake
        else {
            for (k = 0; k < 6; k++) if (int(previous / 2 ^ k) % 2 == 1 && int(b / 2 ^ k) % 2 == 0) off += 2 ^ k
            plate = (off > 2) ? tau * log(off / 2) : 0
        }
        settle = s * t + first + plate
        printf "%d %d %d %.6e %d %.6e\n", b, f, p, settle, m, settle + (m + 1.3) * t
    }'
}

# schedule from "band fine prop settle measure" lines, the first one straight after the wake
schedule() {
    local band fine prop settle measure first=$probe_first previous=-1
    while read -r band fine prop settle measure; do
        row "$band" "$fine" "$prop" "$settle" "$measure" "$first" "$previous"
        first=0; previous=$band
    done
}

# runs of "name step [temperature]", at most $jobs ngspice runs at once
run_pool() {
    local -a running=() still=()
    local run name step extra pid failed=0
    for run in "$@"; do
        read -r name step extra <<< "$run"
        while [ "${#running[@]}" -ge "$jobs" ]; do
            sleep 1; still=()
            for pid in "${running[@]}"; do
                if kill -0 "$pid" 2> /dev/null; then still+=("$pid"); else wait "$pid" || failed=1; fi
            done
            running=("${still[@]}")
        done
        run_schedule "$name" "$step" "$t_wake" "$extra" &
        running+=("$!")
    done
    for pid in "${running[@]}"; do wait "$pid" || failed=1; done
    return "$failed"
}

t_wake=3e-10
t_start=6e-10

rm -f cpu_seconds.txt
probe_first=$(awk -v w="$t_wake" -v s="$t_start" 'BEGIN {printf "%.6e", w + s}')

# probe: the fastest and the slowest code, for the schedules below
echo "0 8 16 $(awk -v f="$probe_first" 'BEGIN {printf "%.6e 2 %.6e", f + 3e-10, f + 3e-10 + 2.6 * 3e-10}')" > schedule_fast.txt
echo "63 56 16 1.2e-09 1 3.12e-09" > schedule_slow.txt
fast_step=$( [ "${SIGNOFF_CORNER:-}" = ff ] && echo 1 || echo 2 )
run_pool "fast $fast_step" "slow 4" || exit 1
t_fast=$(awk '{printf "%.6e", 1 / ($8 * 1e9)}' segments_fast.txt)
t_slow=$(awk '{printf "%.6e", 1 / ($8 * 1e9)}' segments_slow.txt)

# tuning table: every band at fine 8, and fine 56 at every eighth band and band 63, in four runs
# of 16 bands, each at the step of its fastest band. Four periods cover one cycle of the
# prescaler's load pattern, which leaves about 35 ppm of scatter from the counter's.
fine_bands=" 0 8 16 24 32 40 48 56 63 "
table_rows() {
    local band
    for band in $(seq "$1" "$2"); do
        echo "$band 8 16 2 4"
        case "$fine_bands" in *" $band "*) echo "$band 56 16 2 4" ;; esac
    done | schedule
}
quarters=()
for first in 0 16 32 48; do
    table_rows "$first" $((first + 15)) > "schedule_q$first.txt"
    quarters+=("q$first $(step_for "$(period_estimate "$first" 8)")")
done
run_pool "${quarters[@]}" || exit 1
{
    echo "# generated by benches/dco.sh: DCO tuning table at ${SIGNOFF_CORNER:-?} (band fine prop f_ghz), transistors"
    cat segments_q0.txt segments_q16.txt segments_q32.txt segments_q48.txt | awk '{printf "%d %d %d %.6f\n", $3, $4, $5, $8}'
} > tuning.txt
analyse_table tuning.txt > table_figures.txt
figure() { awk -v name="$1" '$1 == name {print $3}' table_figures.txt; }
code_of() { awk -v name="$1" '$1 == name {print $3, $4}' table_figures.txt; }
read -r band_4g fine_4g <<< "$(code_of code_4g0)"
read -r band_3g fine_3g <<< "$(code_of code_3g0)"
read -r band_4g5 fine_4g5 <<< "$(code_of code_4g5)"
search_band=$(figure search_band)
for value in "$band_4g" "$fine_4g" "$band_3g" "$fine_3g" "$band_4g5" "$fine_4g5" "$search_band"; do
    [[ "$value" =~ ^[0-9]+$ ]] || { echo "dco: the table gave no code for a target" >&2; exit 1; }
done

# codes near 4 GHz (standby, start-up, prop bank), 3.0 and 4.5 GHz (power), and the fastest band the
# search visits, in one run from standby. The prop step of 31 LSB is only about 500 ppm of f, so
# the prop rows take 16 periods, a whole divider cycle, and prop 0 is read before and after prop 31
# to cancel what is left of the drift after the wake. The drift runs repeat the first row 10 C
# either side, and the points run's first row is their reference.
{
    echo "$band_4g $fine_4g 16 2 8"
    echo "$band_4g $fine_4g 0 2 16"
    echo "$band_4g $fine_4g 31 2 16"
    echo "$band_4g $fine_4g 0 2 16"
    echo "$band_3g $fine_3g 16 2 8"
    echo "$band_4g5 $fine_4g5 16 2 8"
    echo "$search_band 32 16 2 8"
} | schedule > schedule_points.txt
head -n 1 schedule_points.txt > schedule_hot.txt
cp schedule_hot.txt schedule_cold.txt
points_step=$(step_for "$(period_estimate "$search_band" 32)")
run_pool "points $points_step" "hot $points_step $(awk -v t="$temp" 'BEGIN {print t + 10}')" \
    "cold $points_step $(awk -v t="$temp" 'BEGIN {print t - 10}')" || exit 1

# figures
cat table_figures.txt | grep -v -E "^(code_|search_band|overlap_min_band|search_table)" 
segment() { awk -v n="$2" -v c="$3" '$2 == n {print $c}' "segments_$1.txt"; }
awk -v f16="$(segment points 1 8)" -v f0="$(segment points 2 8)" -v f31="$(segment points 3 8)" \
    -v f0_again="$(segment points 4 8)" \
    -v i_run="$(segment points 1 9)" -v i_3g="$(segment points 5 9)" -v i_4g5="$(segment points 6 9)" \
    -v f_3g="$(segment points 5 8)" -v f_4g5="$(segment points 6 8)" -v f_search="$(segment points 7 8)" \
    -v f_base="$(segment points 1 8)" -v f_hot="$(segment hot 1 8)" -v f_cold="$(segment cold 1 8)" \
    -v vdd="$vdd" -v table_search="$(figure search_table_f_max_ghz)" \
    -v standby="$(awk '$1 == "standby_current" {print $2}' start_points.txt)" \
    -v start="$(awk '$1 == "start" {print $2, $3, $4}' start_points.txt)" '
    function need(name, value) { if (value == "" || value !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "dco: " name " was not measured" > "/dev/stderr"; bad = 1 } }
    BEGIN {
        need("f at the 4 GHz code", f16); need("f at prop 0", f0); need("f at prop 31", f31); need("f at prop 0", f0_again)
        need("running current", i_run); need("standby current", standby); need("drift", f_hot f_cold f_base)
        need("f of the searched band", f_search); need("power at 3.0 GHz", i_3g); need("power at 4.5 GHz", i_4g5)
        split(start, edge, " "); need("start-up", edge[1]); need("start-up", edge[2]); need("start-up", edge[3])
        if (bad) exit 1
        f0 = (f0 + f0_again) / 2
        if (f0 <= f31) { print "dco: the prop bank does not lower f as its code rises" > "/dev/stderr"; exit 1 }
        if (i_run <= 0 || standby < 0) { print "dco: supply current has the wrong sign" > "/dev/stderr"; exit 1 }
        # the first TAP0 edge through half supply must reach 90 % within a quarter period
        if (edge[3] - edge[2] > 0.25 / (f16 * 1e9)) { print "dco: the first TAP0 edge after wake is not full swing" > "/dev/stderr"; exit 1 }
        if ((f_search - table_search) ^ 2 > (0.02 * table_search) ^ 2) {
            print "dco: the searched band gives " f_search " GHz against " table_search " GHz from the table" > "/dev/stderr"; exit 1
        }
        printf "f_4g_ghz = %.5f\n", f16
        printf "standby_pct = %.4f\n", 100 * standby / i_run
        printf "start_ps = %.1f\n", (edge[2] - edge[1]) * 1e12
        printf "drift_hot_pct = %.4f\n", 100 * (f_hot - f_base) / f_base
        printf "drift_cold_pct = %.4f\n", 100 * (f_cold - f_base) / f_base
        printf "prop_lsb_ppm = %.3f\n", 1e6 * (f0 - f31) / 31 / f16
        printf "power_mw_3g0 = %.4f\n", 1e3 * vdd * i_3g
        printf "power_mw_4g5 = %.4f\n", 1e3 * vdd * i_4g5
        printf "f_3g0_ghz = %.5f\n", f_3g
        printf "f_4g5_ghz = %.5f\n", f_4g5
        printf "search_f_max_ghz = %.5f\n", f_search
    }'
awk '{s += $2} END {printf "cpu_minutes = %.2f\n", s / 60}' cpu_seconds.txt
