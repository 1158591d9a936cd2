#!/usr/bin/env bash
# Detector bench: early/late decisions over phase error, from idle and from the state standby leaves
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
dir=${SIGNOFF_DIR:?run this bench through signoff}
vdd=${SIGNOFF_VDD:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}

# run settings, times in ps
idle_magnitudes="0.5 1 2 5 10 20 50 200 1000 2000 3000 3900 3950 3960 3975 3990"
wake_errors="-1000 -10 10 50 3950"
wake_first="-50 50"
comparisons=3
# Every detector node is driven in standby, so its state is settled well within five REF cycles.
# Ten cycles gave the same decisions at ff, with decision times within 0.01 ps.
standby_cycles=5
period=4000
fb_width=1100
sample_delay=2000
# Standby is entered after a REF edge has set UP with FB stopped. PFD_RST falls this long after
# the last REF edge of standby: in REF high, and once in REF low.
standby_entry=1500
release_high=300
release_low=2500
# Steps rarely shrink below the maximum, so it sets the timing error: 5 ps moves a flip point by up
# to 0.4 ps, 2 ps agrees with 1 ps within 0.02 ps. Now and then a run stops with "timestep too
# small" as the arbiter flips, and such a run is repeated once with a smaller step.
max_step=${DETECTOR_MAX_STEP:-2p}
# The standby runs judge 10 ps and more, where 5 ps serves, and spend most of their time in standby.
# At ff nearly every one of them stops at 5 ps, so they keep 2 ps there.
case "${SIGNOFF_CORNER:-}" in
    ff) wake_step=2p ;;
    *) wake_step=5p ;;
esac
wake_step=${DETECTOR_WAKE_STEP:-$wake_step}
# The sources are placed so that the pin crossings land on the intended error. A pin error that
# misses it by more than this fails the bench, since the sign would be judged on the wrong error.
pin_tolerance=0.2

# Edges of one run's wrdata file (time, REF, FB, LATE, after the first line of names). Prints one
# line for each comparison: index, pin error in ps, LATE at the sampling point (0 or 1), LATE
# crossings since the comparison's first edge, and the decision time in ps from that edge to the
# last crossing (-1 where LATE did not move).
judge_run() {
    local file=$1 ref_skip=$2 count=$3
    awk -v vhalf="$(awk -v v="$vdd" 'BEGIN {print v / 2}')" -v skip="$ref_skip" -v count="$count" \
        -v sample="$sample_delay" '
        function fail(message) {print "detector: " FILENAME ": " message > "/dev/stderr"; bad = 1; exit 1}
        function at(t0, v0, t1, v1) {return t0 + (vhalf - v0) / (v1 - v0) * (t1 - t0)}
        NR == 1 {if ($1 != "time") fail("no header line"); next}
        {
            if (NF != 4) fail("line " NR " has " NF " fields, not 4")
            for (i = 1; i <= 4; i++)
                if ($i !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) fail("line " NR " is not numeric")
            t = $1 * 1e12
            if (NR > 2) {
                if (t <= previous) fail("time does not increase at line " NR)
                if (ref < vhalf && $2 >= vhalf) ref_rise[++ref_rises] = at(previous, ref, t, $2)
                if (fb < vhalf && $3 >= vhalf) fb_rise[++fb_rises] = at(previous, fb, t, $3)
                if ((late - vhalf) * ($4 - vhalf) < 0 || (late < vhalf && $4 == vhalf))
                    late_cross[++late_crosses] = at(previous, late, t, $4)
            }
            time[NR] = t; late_at[NR] = $4
            previous = t; ref = $2; fb = $3; late = $4
        }
        END {
            if (bad) exit 1
            if (NR < 3) fail("no data")
            if (ref_rises < skip + count) fail("only " ref_rises + 0 " REF edges")
            if (fb_rises < count) fail("only " fb_rises + 0 " FB edges")
            row = 2
            for (k = 1; k <= count; k++) {
                r = ref_rise[skip + k]; f = fb_rise[k]
                first = (r < f) ? r : f
                point = f + sample
                if (point > time[NR]) fail("the run ends before the sample of comparison " k)
                while (time[row + 1] < point) row++
                value = late_at[row] + (late_at[row + 1] - late_at[row]) * (point - time[row]) / (time[row + 1] - time[row])
                crossings = 0; decision = -1
                for (j = 1; j <= late_crosses; j++)
                    if (late_cross[j] > first && late_cross[j] <= point) {crossings++; decision = late_cross[j] - first}
                printf "%d %.4f %d %d %.2f\n", k, f - r, (value > vhalf) ? 1 : 0, crossings, decision
            }
        }' "$file"
}

# Figures from the table of comparisons (case, nominal error in ps, expected LATE, pin error, LATE,
# crossings, decision time). Dead zone: the smallest magnitude from which every decision up to
# 3950 ps is right. Blind zone: the period less the largest magnitude up to which every decision
# from 10 ps is right. The decision time is taken from right decisions only, since after a wrong
# one LATE moves a cycle later.
figures() {
    awk -v tolerance="$pin_tolerance" -v period="$period" '
        function fail(message) {print "detector: " message > "/dev/stderr"; bad = 1; exit 1}
        function abs(x) {return x < 0 ? -x : x}
        {
            if (NF != 7) fail("comparison line " NR " has " NF " fields, not 7")
            for (i = 2; i <= 7; i++)
                if ($i !~ /^[-+]?[0-9]+(\.[0-9]*)?$/) fail("comparison line " NR " is not numeric")
            error = $2; magnitude = abs(error)
            if (abs($4 - error) > tolerance) fail($1 ": pin error " $4 " ps against " error " ps")
            if (abs($4 - error) > pin_worst) pin_worst = abs($4 - error)
            wrong = ($5 != $3)
            tested[magnitude] = 1
            if (wrong) {
                bad_at[magnitude] = 1
                if (magnitude >= 10 && magnitude <= 3950) {
                    wrong_signs++
                    if ($1 ~ /^wake/) wake_wrong++
                }
            }
            if (!wrong && $7 > decision_worst) decision_worst = $7
            if ($6 > 1) glitches++
            total++
        }
        END {
            if (bad) exit 1
            if (total == 0) fail("no comparisons")
            count = 0
            for (m in tested) list[++count] = m + 0
            for (i = 2; i <= count; i++)
                for (j = i; j > 1 && list[j - 1] > list[j]; j--) {swap = list[j]; list[j] = list[j - 1]; list[j - 1] = swap}
            dead = period
            for (i = count; i >= 1; i--) {
                if (list[i] > 3950) continue
                if (list[i] in bad_at) break
                dead = list[i]
            }
            reach = 0
            for (i = 1; i <= count; i++) {
                if (list[i] < 10) continue
                if (list[i] in bad_at) break
                reach = list[i]
            }
            printf "wrong_signs = %d\n", wrong_signs
            printf "wake_wrong = %d\n", wake_wrong
            printf "dead_zone_ps = %g\n", dead
            printf "blind_zone_ps = %g\n", period - reach
            printf "decision_ps = %.1f\n", decision_worst
            printf "late_glitches = %d\n", glitches
            printf "comparisons = %d\n", total
            printf "pin_error_worst_ps = %.3f\n", pin_worst
        }'
}

# known answers for the two measurements above, and garbled input that must fail
self_test() {
    local test_dir=$dir/self_test out
    mkdir -p "$test_dir"
    # REF at 1, 5, 9 ns; FB 20 ps later; LATE rises 80 ps after REF's first edge
    awk 'BEGIN {
        print "time v(ref) v(fb) v(late)"
        for (t = 0; t <= 12e-9 + 1e-15; t += 2e-12) {
            r = 0; f = 0
            for (k = 0; k < 3; k++) {
                e = 1e-9 + 4e-9 * k
                if (t >= e + 10e-12 && t < e + 2e-9) r = 0.7
                else if (t >= e - 10e-12 && t < e + 10e-12) r = 0.7 * (t - e + 10e-12) / 20e-12
                g = e + 20e-12
                if (t >= g + 10e-12 && t < g + 1.1e-9) f = 0.7
                else if (t >= g - 10e-12 && t < g + 10e-12) f = 0.7 * (t - g + 10e-12) / 20e-12
            }
            l = (t < 1.07e-9) ? 0 : (t < 1.09e-9 ? 0.7 * (t - 1.07e-9) / 20e-12 : 0.7)
            printf "%.6e %.6e %.6e %.6e\n", t, r, f, l
        }
    }' > "$test_dir/late.txt"
    out=$(judge_run "$test_dir/late.txt" 0 3)
    [ "$(echo "$out" | awk 'NR == 1 && $2 > 19.9 && $2 < 20.1 && $3 == 1 && $4 == 1 && $5 > 79 && $5 < 81' | wc -l)" = 1 ] ||
        { echo "detector: self-test failed on the late case: $out" >&2; return 1; }
    [ "$(echo "$out" | awk '$3 == 1 && $2 > 0' | wc -l)" = 3 ] ||
        { echo "detector: self-test failed on the later comparisons: $out" >&2; return 1; }
    # the same run with REF and FB swapped reads an early FB
    awk 'NR == 1 {print; next} {print $1, $3, $2, $4}' "$test_dir/late.txt" > "$test_dir/early.txt"
    out=$(judge_run "$test_dir/early.txt" 0 1)
    awk '{exit !($2 < -19.9 && $2 > -20.1)}' <<< "$out" ||
        { echo "detector: self-test failed on the early case: $out" >&2; return 1; }
    # garbled: a field missing, a word in place of a number, and too few edges
    sed '50s/ [^ ]*$//' "$test_dir/late.txt" > "$test_dir/short.txt"
    sed '50s/^[^ ]*/nan/' "$test_dir/late.txt" > "$test_dir/word.txt"
    if judge_run "$test_dir/short.txt" 0 3 > /dev/null 2>&1 || judge_run "$test_dir/word.txt" 0 3 > /dev/null 2>&1 ||
        judge_run "$test_dir/late.txt" 1 3 > /dev/null 2>&1; then
        echo "detector: self-test passed a garbled run" >&2; return 1
    fi
    # zones: wrong at 5 and 3975 ps gives 10 and 40 ps; decisions of 80 and 120 ps in both orders,
    # and a wrong decision's late crossing left out
    out=$(printf '%s\n' "a 5 1 5.0 0 0 -1" "b -10 0 -10.0 0 1 80" "c 3960 1 3960.1 1 1 80" \
        "d 3975 1 3975 0 1 50" "e 1000 1 1000 1 1 120" | figures)
    grep -q '^dead_zone_ps = 10$' <<< "$out" && grep -q '^blind_zone_ps = 40$' <<< "$out" &&
        grep -q '^decision_ps = 120.0$' <<< "$out" && grep -q '^wrong_signs = 0$' <<< "$out" ||
        { echo "detector: self-test failed on the zones: $out" >&2; return 1; }
    out=$(printf '%s\n' "f -200 0 -200 0 1 120" "e 1000 1 1000 1 1 80" "wake_x -50 0 -50.05 1 1 4050" | figures)
    grep -q '^decision_ps = 120.0$' <<< "$out" && grep -q '^wrong_signs = 1$' <<< "$out" &&
        grep -q '^wake_wrong = 1$' <<< "$out" && grep -q '^dead_zone_ps = 200$' <<< "$out" ||
        { echo "detector: self-test failed on a wrong wake decision: $out" >&2; return 1; }
    if printf '%s\n' "a 5 1 5.0 0 1" | figures > /dev/null 2>&1 || printf '%s\n' "a 5 1 7.0 1 1 50" | figures > /dev/null 2>&1; then
        echo "detector: self-test passed a garbled table" >&2; return 1
    fi
}

# Sources of one case. REF's first edge at the pins is at ref_first and repeats every period; FB
# edges at the pins are listed; PFD_RST is high from standby entry to release (low throughout for
# an idle start).
write_case() {
    local case_dir=$1 ref_first=$2 release=$3 late_start=$4 stop=$5 fb_edges=$6 mismatch=${7:-0} step=${8:-$max_step}
    mkdir -p "$case_dir"
    cp .spiceinit "$case_dir/"
    ln -sf ../header.spice ../cells.spice ../levels.spice "$case_dir/"
    awk -v ref_first="$ref_first" -v release="$release" -v late_start="$late_start" -v stop="$stop" \
        -v edges="$fb_edges" -v ref_delay="$ref_delay" -v fb_delay="$fb_delay" -v entry="$standby_entry" \
        -v width="$fb_width" -v period="$period" -v max_step="$step" -v mismatch="$mismatch" '
        BEGIN {
            printf "* generated by benches/detector.sh\n"
            printf ".param late_start=%d t_stop=%.4fp max_step=%s mis_run=%s\n", late_start, stop, max_step, mismatch
            printf "Vref REF_SOURCE 0 pulse(0 {vdd} %.4fp 20p 20p 1980p %dp)\n", ref_first - ref_delay, period
            if (release == "") print "Vrst PFD_RST_SOURCE 0 0"
            else printf "Vrst PFD_RST_SOURCE 0 pwl(0 0 %.4fp 0 %.4fp {vdd} %.4fp {vdd} %.4fp 0)\n", entry, entry + 20, release, release + 20
            n = split(edges, edge, " ")
            line = "Vfb FB_BAR_SOURCE 0 pwl(0 {vdd}"
            for (k = 1; k <= n; k++) {
                t = edge[k] - fb_delay
                line = line sprintf(" %.4fp {vdd} %.4fp 0 %.4fp 0 %.4fp {vdd}", t, t + 20, t + width, t + width + 20)
            }
            print line ")"
        }' > "$case_dir/case.spice"
}

run_case() {
    local case_dir=$1 smaller
    while :; do
        (cd "$case_dir" && ngspice -b "$root/benches/detector_case.sp" > run.log 2>&1) ||
            { echo "detector: ngspice failed in $case_dir" >&2; tail -n 5 "$case_dir/run.log" >&2; return 1; }
        if grep -q -i "timestep too small" "$case_dir/run.log" && [ ! -e "$case_dir/first_run.log" ]; then
            smaller=$(awk '/^\.param/ && match($0, /max_step=[0-9.]+p/) {
                printf "%gp", substr($0, RSTART + 9, RLENGTH - 10) / 2.5}' "$case_dir/case.spice")
            mv "$case_dir/run.log" "$case_dir/first_run.log"
            sed -i "s/max_step=[0-9.]*p/max_step=$smaller/" "$case_dir/case.spice"
            echo "# $case_dir: timestep too small, repeated with a $smaller step" >&2
            continue
        fi
        break
    done
    if grep -q -i -E "^error|fatal|timestep too small|aborted" "$case_dir/run.log" || ! grep -q "^end of run" "$case_dir/run.log"; then
        echo "detector: the run in $case_dir did not complete" >&2
        grep -m 3 -i -E "error|fatal|too small|aborted" "$case_dir/run.log" >&2
        return 1
    fi
}

# Run folder, and the delays from each source to its pin crossing at this corner (ref_delay and
# fb_delay, from one comparison 500 ps apart)
prepare_run_folder() {
    cat > .spiceinit <<EOF
set num_threads=1
set ng_nomodcheck
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
EOF
    [ "$header" -ef header.spice ] || cp "$header" header.spice
    [ "$netlist" -ef cells.spice ] || cp "$netlist" cells.spice
    echo ".include $root/circuits/detector.sp" > levels.spice

    ref_delay=0
    fb_delay=0
    write_case calibration 1000 "" 0 4000 "1500"
    run_case calibration
    read -r ref_delay fb_delay <<< "$(awk -v vhalf="$(awk -v v="$vdd" 'BEGIN {print v / 2}')" '
        NR > 1 {
            t = $1 * 1e12
            if (NR > 2 && ref < vhalf && $2 >= vhalf && !r) r = previous + (vhalf - ref) / ($2 - ref) * (t - previous)
            if (NR > 2 && fb < vhalf && $3 >= vhalf && !f) f = previous + (vhalf - fb) / ($3 - fb) * (t - previous)
            previous = t; ref = $2; fb = $3
        }
        END {if (r && f) printf "%.4f %.4f\n", r - 1000, f - 1500}' calibration/case.txt)"
    [ -n "$fb_delay" ] || { echo "detector: no pin edges in the calibration run" >&2; return 1; }
    echo "# source to pin delays: REF $ref_delay ps, FB $fb_delay ps" >&2
}

repeat() { local i; for (( i = 0; i < $2; i++ )); do printf '%s ' "$1"; done; }

main() {
    cd "$dir"
    self_test
    prepare_run_folder

    # Case list: name, then the arguments of write_case, then the REF edges to skip, the nominal
    # error of each comparison and the expected LATE of each.
    cases=()
    for magnitude in $idle_magnitudes; do
        for sign in -1 1; do
            error=$(awk -v m="$magnitude" -v s="$sign" 'BEGIN {print m * s}')
            read -r ref_first stop edges < <(awk -v e="$error" -v n="$comparisons" -v p="$period" -v d="$sample_delay" '
                BEGIN {
                    first = 1000 + (e < 0 ? -e : 0)
                    edges = ""
                    for (k = 0; k < n; k++) edges = edges " " sprintf("%.4f", first + k * p + e)
                    last = first + (n - 1) * p
                    stop = (last > last + e + d) ? last : last + e + d
                    printf "%.4f %.4f %s\n", first, stop + 100, edges
                }')
            expected=$(( sign > 0 ? 1 : 0 ))
            cases+=("idle_$error|$ref_first||$(( 1 - expected ))|$stop|$edges|0|$(repeat "$error" "$comparisons")|$(repeat "$expected" "$comparisons")")
        done
    done
    for first in $wake_first; do
        for release in $release_high $release_low; do
            # every later error after a release in REF high, the wake error alone after one in REF low
            errors=$first
            [ "$release" = "$release_low" ] || errors=$(printf '%s\n' $first $wake_errors | sort -g -u)
            for error in $errors; do
                # The sample of the first comparison must come before the next comparison starts.
                if awk -v e="$error" -v s="$first" -v d="$sample_delay" -v p="$period" 'BEGIN {exit !(e - s < d - p + 100)}'; then
                    continue
                fi
                read -r release_at stop edges < <(awk -v e="$error" -v s="$first" -v n="$comparisons" -v p="$period" \
                    -v d="$sample_delay" -v cycles="$standby_cycles" -v release="$release" '
                    BEGIN {
                        t1 = 1000 + (cycles + 1) * p
                        edges = sprintf("%.4f", t1 + s)
                        for (k = 1; k <= n; k++) edges = edges " " sprintf("%.4f", t1 + k * p + e)
                        last = t1 + n * p
                        stop = (last > last + e + d) ? last : last + e + d
                        printf "%.4f %.4f %s\n", t1 - p + release, stop + 100, edges
                    }')
                first_expected=$(awk -v s="$first" 'BEGIN {print (s > 0) ? 1 : 0}')
                expected=$(awk -v e="$error" 'BEGIN {print (e > 0) ? 1 : 0}')
                cases+=("wake_${first}_${release}_$error|1000|$release_at|$(( 1 - first_expected ))|$stop|$edges|$(( standby_cycles + 1 ))|$first $(repeat "$error" "$comparisons")|$first_expected $(repeat "$expected" "$comparisons")")
            done
        done
    done

    # every case, one run at a time
    echo "# ${#cases[@]} cases" >&2
    for entry in "${cases[@]}"; do
        IFS='|' read -r name ref_first release late_start stop edges skip errors expect <<< "$entry"
        if [ -n "$release" ]; then step=$wake_step; else step=$max_step; fi
        write_case "$name" "$ref_first" "$release" "$late_start" "$stop" "$edges" 0 "$step"
        run_case "$name"
    done

    # judge every comparison
    : > comparisons.txt
    for entry in "${cases[@]}"; do
        IFS='|' read -r name ref_first release late_start stop edges skip errors expect <<< "$entry"
        read -r -a error_list <<< "$errors"
        read -r -a expect_list <<< "$expect"
        judge_run "$name/case.txt" "$skip" "${#error_list[@]}" > "$name/judged.txt"
        while read -r index pin late crossings decision; do
            echo "$name ${error_list[index - 1]} ${expect_list[index - 1]} $pin $late $crossings $decision"
        done < "$name/judged.txt" >> comparisons.txt
    done

    cpu=$(awk '/^Total analysis time/ {sum += $NF} END {printf "%.1f", sum / 60}' */*run.log)
    echo "# comparisons.txt: case, error, expected LATE, pin error, LATE, crossings, decision ps" >&2
    awk '$3 != $5 {print "# wrong: " $0}' comparisons.txt >&2
    figures < comparisons.txt
    echo "cpu_minutes = $cpu"
}

# The offset bench sources this file for its functions and settings.
if [ "${BASH_SOURCE[0]}" = "$0" ]; then
    main
fi
