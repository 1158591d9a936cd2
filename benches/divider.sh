#!/usr/bin/env bash
# Divider bench: counts from reset with the wake preset, start from a stopped ring, speed sweep
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run this bench through signoff}
vdd=${SIGNOFF_VDD:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}

# run settings
sweep_start_ghz=6.2
sweep_step=1.05
sweep_top_ghz=8.0
# 40 steps a DCO period at most 4 ps; at ff and -40 C a 4 ps step aborts where the retimer's FB
# edge meets a CKDCO edge (timestep too small), and 3 ps serves
case "${SIGNOFF_CORNER:-}" in
    ff) step_limit=3e-12 ;;
    *) step_limit=4e-12 ;;
esac
vhalf=$(awk -v v="$vdd" 'BEGIN {print v / 2}')

# Counts and DIV_TC margins of one run, from its wrdata file (time, then CKDCO, FB, CKD4, DIV_TC
# and DIV_RST). Each reset segment is given as first:ratio:edges, the expected index of
# the first FB edge, N, and the least number of FB edges. The CKDCO rising edges are numbered from
# DIV_RST falling, and an FB edge takes the number of the last CKDCO edge before it. Prints the
# wrong or missing counts, the number of FB edges seen and the smallest setup and hold of DIV_TC
# against the CKD4 rising edges, in ps. first_error is the lowest number, counted within its
# segment, of an FB edge that is wrong or missing, or 0.
measure_counts() {
    awk -v vhalf="$2" -v segments="$3" '
        function fail(message) {print "divider: " FILENAME ": " message > "/dev/stderr"; bad = 1; exit 1}
        function cross(k, v) {return previous + (vhalf - last[k]) / (v - last[k]) * (t - previous)}
        {
            if (NF != 6) fail("line " NR " has " NF " fields, not 6")
            for (i = 1; i <= 6; i++)
                if ($i !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) fail("line " NR " is not numeric")
            t = $1
            for (k = 0; k < 5; k++) {
                v = $(2 + k)
                if (NR > 1) {
                    if (last[k] < vhalf && v >= vhalf) rise[k, ++rises[k]] = cross(k, v)
                    if (last[k] >= vhalf && v < vhalf) fall[k, ++falls[k]] = cross(k, v)
                }
                last[k] = v
            }
            previous = t
        }
        END {
            if (bad) exit 1
            if (NR < 2) fail("no data")
            count = split(segments, segment, " ")
            if (count < 1) fail("no segments given")
            if (falls[4] != count || rises[4] != count) fail(falls[4] + 0 " DIV_RST releases and " rises[4] + 0 " resets for " count " segments")
            errors = 0; first_error = 0; seen = 0; setup = 1; hold = 1; margins = 0
            for (s = 1; s <= count; s++) {
                if (split(segment[s], field, ":") != 3) fail("segment " segment[s] " is not first:ratio:edges")
                release = fall[4, s]
                finish = rise[4, s]
                if (finish <= release) fail("segment " s " ends before its release")

                # FB edges while held in reset count as errors
                start = (s > 1) ? rise[4, s - 1] : 0
                for (j = 1; j <= rises[1]; j++)
                    if (rise[1, j] > start && rise[1, j] < release) errors++

                # number every FB edge of the segment by the CKDCO edges since release
                found = 0; index_before = 0; c = 1
                while (c <= rises[0] && rise[0, c] <= release) c++
                first_clock = c
                text = ""
                for (j = 1; j <= rises[1]; j++) {
                    if (rise[1, j] <= release || rise[1, j] >= finish) continue
                    while (c <= rises[0] && rise[0, c] < rise[1, j]) c++
                    number = c - first_clock
                    found++
                    expected = (found == 1) ? field[1] : index_before + field[2]
                    if (number != expected) { errors++; if (first_error == 0 || found < first_error) first_error = found }
                    text = text " " number
                    index_before = number
                    seen++
                }
                if (found < field[3]) {
                    errors += field[3] - found
                    if (first_error == 0 || found + 1 < first_error) first_error = found + 1
                }
                print "segment " s " expects " field[1] " then every " field[2] ", FB edges at" text > "/dev/stderr"

                # DIV_TC transitions against the CKD4 rising edges around them
                for (direction = 0; direction < 2; direction++) {
                    total = direction ? falls[3] : rises[3]
                    for (j = 1; j <= total; j++) {
                        edge = direction ? fall[3, j] : rise[3, j]
                        if (edge <= release || edge >= finish) continue
                        before = -1; after = -1
                        for (c = 1; c <= rises[2]; c++) {
                            if (rise[2, c] > release && rise[2, c] < edge) before = rise[2, c]
                            if (rise[2, c] > edge && rise[2, c] < finish && after < 0) after = rise[2, c]
                        }
                        if (before < 0 || after < 0) continue
                        if (edge - before < hold) hold = edge - before
                        if (after - edge < setup) setup = after - edge
                        margins++
                    }
                }
            }
            if (margins < 1) fail("no DIV_TC transition lies between two CKD4 rising edges")
            printf "errors %d\nfirst_error %d\nedges %d\nsetup %.2f\nhold %.2f\n", errors, first_error, seen,
                setup * 1e12, hold * 1e12
        }
    ' "$1"
}

# Known answers for the measurement: a 100 ps clock, FB 30 ps after the 9th edge and every 13th
# after that, DIV_TC rising 130 ps before a CKD4 rising edge and falling 170 ps after one. Writes
# the samples of one segment with its reset released at 0.25 ns.
write_known() {
    awk -v vdd="$vdd" -v first="$1" -v ratio="$2" '
        function level(t, start, width, period, rise,    phase) {
            if (t < start) return 0
            phase = (t - start) % period
            if (phase < rise) return vdd * phase / rise
            if (phase < width) return vdd
            if (phase < width + rise) return vdd * (1 - (phase - width) / rise)
            return 0
        }
        BEGIN {
            for (n = 0; n <= 6000; n++) {
                t = n * 1e-12
                clock = level(t, 0.005e-9, 0.05e-9, 0.1e-9, 10e-12)
                fb = level(t, 0.235e-9 + first * 0.1e-9, 0.4e-9, ratio * 0.1e-9, 10e-12)
                ckd4 = level(t, 0.3e-9, 0.2e-9, 0.4e-9, 10e-12)
                tc = level(t, 0.3e-9 + 0.8e-9 - 0.13e-9, 0.13e-9 + 0.17e-9 + 0.4e-9, 4e-9, 10e-12)
                reset = (t < 0.25e-9 || t > 5.9e-9) ? vdd : 0
                printf "%.6e %g %g %g %g %g\n", t, clock, fb, ckd4, tc, reset
            }
        }'
}

self_test() {
    local result
    write_known 9 13 > known.txt
    result=$(measure_counts known.txt "$vhalf" "9:13:4" 2> /dev/null)
    grep -qx "errors 0" <<< "$result" && grep -qx "first_error 0" <<< "$result" && grep -qx "edges 4" <<< "$result" \
        && grep -qx "setup 130.00" <<< "$result" && grep -qx "hold 170.00" <<< "$result" \
        || { echo "divider: measurement self-test failed on the known answer: $result" >&2; exit 1; }
    result=$(measure_counts known.txt "$vhalf" "9:26:4" 2> /dev/null)
    grep -qx "errors 3" <<< "$result" && grep -qx "first_error 2" <<< "$result" \
        || { echo "divider: measurement self-test missed a doubled ratio: $result" >&2; exit 1; }
    result=$(measure_counts known.txt "$vhalf" "10:13:4" 2> /dev/null)
    grep -qx "errors 1" <<< "$result" && grep -qx "first_error 1" <<< "$result" \
        || { echo "divider: measurement self-test missed a first count one late: $result" >&2; exit 1; }
    result=$(measure_counts known.txt "$vhalf" "9:13:5" 2> /dev/null)
    grep -qx "errors 1" <<< "$result" && grep -qx "first_error 5" <<< "$result" \
        || { echo "divider: measurement self-test missed a missing FB edge: $result" >&2; exit 1; }
    sed '2000s/.*/0.000000e+00 1.0 garbled/' known.txt > garbled.txt
    if measure_counts garbled.txt "$vhalf" "9:13:4" > /dev/null 2>&1; then
        echo "divider: measurement self-test accepted a garbled file" >&2
        exit 1
    fi
    if measure_counts missing.txt "$vhalf" "9:13:4" > /dev/null 2>&1; then
        echo "divider: measurement self-test accepted a missing file" >&2
        exit 1
    fi
}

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
echo ".include $root/circuits/divider.sp" > divider_levels.spice
self_test

# mode pins of a ratio: M = 4 from N = 16, S = N - 4M
pins_of() {
    local ratio=$1 m s
    m=$(( ratio >= 16 ? 1 : 0 ))
    s=$(( ratio - (m ? 16 : 12) ))
    echo "$m $(( s & 1 )) $(( s >> 1 ))"
}

# One run's sources and settings. Each segment is ratio:preset:edges. With start "running" the
# ring node swings from the start, and every release falls 0.2 period after the ring node rises
# through half supply, just after a CKDCO rising edge. With start "low" or "high", CKDCO rests at
# that level through the first release, and the ring starts 150 ps later with a slow first edge
# and a short first half cycle. Pins change only while DIV_RST is high. Sets segments_expected.
write_case() {
    local ghz=$1 start=$2 segment ratio preset edges m s0 s1 plan=""
    shift 2
    segments_expected=""
    for segment in "$@"; do
        IFS=: read -r ratio preset edges <<< "$segment"
        read -r m s0 s1 <<< "$(pins_of "$ratio")"
        segments_expected="$segments_expected $(( 6 + s0 + preset )):$ratio:$edges"
        plan="$plan $ratio:$preset:$edges:$m:$s0:$s1"
    done
    awk -v ghz="$ghz" -v start="$start" -v plan="$plan" -v step_limit="$step_limit" '
        function at(time, value) {return sprintf(" %.6e %s", time, value)}
        function level(bit) {return bit ? "{vdd}" : "0"}
        BEGIN {
            period = 1e-9 / ghz
            step = period / 40; if (step > step_limit) step = step_limit
            t_clock = 0.2e-9; reset_cycles = 2; margin_cycles = 2
            count = split(plan, segment, " ")
            t = t_clock + 4 * period
            for (s = 1; s <= count; s++) {
                split(segment[s], field, ":")
                pin[0] = field[4]; pin[1] = field[5]; pin[2] = field[6]
                for (bit = 0; bit < 4; bit++) pin[3 + bit] = int(field[2] / 2 ^ bit) % 2
                for (k = 0; k < 7; k++) {
                    if (s == 1) wave[k] = "0 " level(pin[k])
                    else wave[k] = wave[k] at(t - 0.05e-9, level(previous[k])) at(t - 0.03e-9, level(pin[k]))
                    previous[k] = pin[k]
                }
                release = t + 0.3 * period
                if (s == 1) { reset = "0 {vdd}"; first_release = release }
                reset = reset at(release, "{vdd}") at(release + 20e-12, 0)
                cycles = 6 + field[5] + field[2] + (field[3] - 1) * field[1] + margin_cycles
                if (start != "running" && s == 1) cycles += 3
                t += cycles * period
                reset = reset at(t, 0) at(t + 20e-12, "{vdd}")
                t += reset_cycles * period
            }
            t_end = t - 0.05e-9
            print "* generated by benches/divider.sh"
            printf ".param t_stop=%.6e max_step=%.3e\n", t_end, step
            if (start == "running") {
                # a sine, since a ring node is close to one at these frequencies and has no corners
                printf "Vring RING 0 sin({ring_top/2} {ring_top/2} %.6e %.6e 0 -90)\n", ghz * 1e9,
                    t_clock - 0.15 * period
            } else {
                # the tap does not invert, so the ring node rests at the level of CKDCO
                rest = (start == "low") ? "0" : "{ring_top}"; other = (start == "low") ? "{ring_top}" : "0"
                t = first_release + 0.15e-9
                ring = "0 " rest at(t, rest)
                t += 0.5 * period; ring = ring at(t, other)
                t += 0.1 * period; ring = ring at(t, other)
                now = other
                while (t < t_end) {
                    now = (now == rest) ? other : rest
                    t += 0.2 * period; ring = ring at(t, now)
                    t += 0.3 * period; ring = ring at(t, now)
                }
                print "Vring RING 0 pwl(" ring ")"
            }
            print "Vrst RST_SOURCE 0 pwl(" reset ")"
            split("M S0 S1 P0 P1 P2 P3", name, " ")
            for (k = 0; k < 7; k++) print "V" tolower(name[k + 1]) " " name[k + 1] "_SOURCE 0 pwl(" wave[k] ")"
        }' > case.spice
}

# A speed run of one ratio from reset with preset 0. The clock takes each frequency of a comma list
# for exactly one FB period, so FB period j runs at frequency j, and the first count runs at the
# first frequency. The ring node is a cosine of a piecewise linear phase, and every change of
# frequency falls at the ring node's maximum, between two CKDCO rising edges. Sets
# segments_expected.
write_ramp() {
    local list=$1 ratio=$2 m s0 s1 first
    read -r m s0 s1 <<< "$(pins_of "$ratio")"
    first=$(( 6 + s0 ))
    segments_expected="$first:$ratio:$(( $(tr ',' '\n' <<< "$list" | wc -l) + 1 ))"
    awk -v list="$list" -v first="$first" -v ratio="$ratio" -v step_limit="$step_limit" \
        -v m="$m" -v s0="$s0" -v s1="$s1" '
        function level(bit) {return bit ? "{vdd}" : "0"}
        BEGIN {
            count = split(list, frequency, ",")
            for (k = 1; k <= count; k++) frequency[k] *= 1e9
            head = 4
            # phase in ring cycles: the node rises through half supply at k + 0.25
            release = head + 0.45
            phase[0] = 0; time[0] = 0; points = 0
            for (k = 2; k <= count; k++) {
                points++; phase[points] = head + first + (k - 1) * ratio + 0.5
                time[points] = time[points - 1] + (phase[points] - phase[points - 1]) / frequency[k - 1]
            }
            finish = head + first + count * ratio + 2.5
            points++; phase[points] = finish
            time[points] = time[points - 1] + (finish - phase[points - 1]) / frequency[count]
            t_release = release / frequency[1]
            t_finish = time[points]
            step = 1 / frequency[count] / 30; if (step > step_limit) step = step_limit

            print "* generated by benches/divider.sh"
            printf ".param t_stop=%.6e max_step=%.3e\n", t_finish + 0.05e-9, step
            line = "Vphase PHASE 0 pwl("
            for (k = 0; k <= points; k++) line = line sprintf(" %.6e %.6f", time[k], phase[k])
            printf "%s %.6e %.6f)\n", line, t_finish + 0.1e-9, finish + (0.1e-9) * frequency[count]
            print "Bring RING 0 V={ring_top/2 - ring_top/2*cos(2*3.14159265358979*v(PHASE))}"
            printf "Vrst RST_SOURCE 0 pwl(0 {vdd} %.6e {vdd} %.6e 0 %.6e 0 %.6e {vdd})\n", t_release,
                t_release + 20e-12, t_finish, t_finish + 20e-12
            print "Vm M_SOURCE 0 " level(m)
            print "Vs0 S0_SOURCE 0 " level(s0)
            print "Vs1 S1_SOURCE 0 " level(s1)
            for (bit = 0; bit < 4; bit++) print "Vp" bit " P" bit "_SOURCE 0 0"
        }' > case.spice
}

# Runs one case in its own folder and leaves its counts in NAME/counts.txt
run_case() {
    local name=$1 ghz=$2 start=$3
    shift 3
    mkdir -p "$name"
    (
        cd "$name"
        cp ../.spiceinit ../header.spice ../cells.spice ../divider_levels.spice .
        if [ "$start" = ramp ]; then write_ramp "$ghz" "$@"; else write_case "$ghz" "$start" "$@"; fi
        ngspice -b "$root/benches/divider_run.sp" > run.log 2>&1 \
            || { echo "divider: ngspice failed in $name, see $dir/$name/run.log" >&2; tail -n 20 run.log >&2; exit 1; }
        if grep -q -i -E "^(error|.*fatal)|too small" run.log; then
            echo "divider: ngspice reported an error in $name, see $dir/$name/run.log" >&2
            grep -m 5 -i -E "error|fatal|too small" run.log >&2
            exit 1
        fi
        stop=$(awk '/^\.param t_stop=/ {sub(/.*t_stop=/, ""); print $1}' case.spice)
        awk -v stop="$stop" '/^t_end *=/ {found = 1; if ($3 < stop * (1 - 1e-6)) exit 1} END {exit !found}' run.log \
            || { echo "divider: the run in $name stopped before $stop s" >&2; exit 1; }
        measure_counts divider.txt "$vhalf" "$segments_expected" > counts.txt 2> segments.txt \
            || { cat segments.txt >&2; exit 1; }
        awk '/^Total analysis time/ {print $NF; found = 1} END {exit !found}' run.log > cpu.txt \
            || { echo "divider: no analysis time in $name/run.log" >&2; exit 1; }
    )
}

# Runs cases one after the other; each argument is one quoted case
run_all() {
    local case
    for case in "$@"; do
        # shellcheck disable=SC2086
        run_case $case
    done
}
figure() { awk -v name="$2" '$1 == name {print $2}' "$1/counts.txt"; }
ghz_for() { awk -v n="$1" 'BEGIN {printf "%.4f", 1.05 * n * 0.25}'; }

# counts from reset at 5 % above each output frequency, preset 15 then 0, each with its first
# count and one whole count of N
cases=()
for ratio in 12 13 14 15 16 17 18; do
    cases+=("count_$ratio $(ghz_for "$ratio") running $ratio:15:2 $ratio:0:2")
done

# start from a stopped ring with CKDCO resting low or high; presets 9 and 6 take the other two
# values of each half of P
cases+=("wake_low $(ghz_for 13) low 13:9:2")
cases+=("wake_high $(ghz_for 18) high 18:6:2")
run_all "${cases[@]}"

count_errors=0
wake_errors=0
setup=""
hold=""
for case in "${cases[@]}"; do
    name=${case%% *}
    errors=$(figure "$name" errors)
    [ -n "$errors" ] || { echo "divider: no count in $name" >&2; exit 1; }
    count_errors=$(( count_errors + errors ))
    [[ $name == wake_* ]] && wake_errors=$(( wake_errors + errors ))
    [ "$errors" -eq 0 ] || { echo "divider: $name has $errors wrong counts:" >&2; cat "$name/segments.txt" >&2; }
    setup=$(awk -v a="$setup" -v b="$(figure "$name" setup)" 'BEGIN {print (a == "" || b < a) ? b : a}')
    hold=$(awk -v a="$hold" -v b="$(figure "$name" hold)" 'BEGIN {print (a == "" || b < a) ? b : a}')
done

# speed: every N from reset with preset 0, one FB period at each frequency upward in 5 % steps
# from the fastest band search frequency to 8 GHz
frequencies=$(awk -v f="$sweep_start_ghz" -v r="$sweep_step" -v top="$sweep_top_ghz" \
    'BEGIN {while (1) {printf "%.4f\n", f; if (f >= top) break; f *= r}}')
list=$(paste -s -d, <<< "$frequencies")
steps=$(wc -l <<< "$frequencies")
cases=()
for ratio in 12 13 14 15 16 17 18; do
    cases+=("sweep_$ratio $list ramp $ratio")
done
run_all "${cases[@]}"

# FB edge j wrong means that period j - 1 failed, so every frequency below that one counted right
good=$steps
for ratio in 12 13 14 15 16 17 18; do
    first_error=$(figure "sweep_$ratio" first_error)
    [ -n "$first_error" ] || { echo "divider: no count in sweep_$ratio" >&2; exit 1; }
    if [ "$first_error" -gt 0 ]; then
        echo "divider: N = $ratio first counts wrong at FB edge $first_error of the sweep:" >&2
        cat "sweep_$ratio/segments.txt" >&2
        [ $(( first_error - 2 )) -ge "$good" ] || good=$(( first_error - 2 ))
    fi
done
[ "$good" -ge 1 ] || { echo "divider: the sweep failed at its first frequency, $sweep_start_ghz GHz" >&2; exit 1; }
f_max=$(sed -n "${good}p" <<< "$frequencies")

cpu=$(cat ./*/cpu.txt | awk '{sum += $1} END {printf "%.1f", sum / 60}')
echo "# count_errors: N = 12 to 18 from reset with presets 15 and 0, and two starts from a stopped ring" >&2
echo "# f_max_ghz: highest sweep frequency with every N right, the top of the sweep if none failed" >&2
echo "count_errors = $count_errors"
echo "wake_count_errors = $wake_errors"
echo "f_max_ghz = $f_max"
echo "tc_setup_ps = $setup"
echo "tc_hold_ps = $hold"
echo "cpu_minutes = $cpu"
