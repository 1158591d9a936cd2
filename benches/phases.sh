#!/usr/bin/env bash
# Phases bench: quadrature spacing and duty at the sampling switches over fixed mismatch seeds
set -euo pipefail

root=$(pwd)

# run settings
seeds=${PHASES_SEEDS:-20}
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

# Phase and duty figures of one run from its wrdata file (time and value pairs for PH0, PH90, PH180,
# PH270). Rising and falling edges are both judged, since the switch samples on the falling one.
measure_phases() {
    awk -v vhalf="$2" '
        function fail(message) {print "phases: " FILENAME ": " message > "/dev/stderr"; bad = 1; exit 1}
        {
            if (NF != 8) fail("line " NR " has " NF " fields, not 8")
            for (i = 1; i <= 8; i++)
                if ($i !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) fail("line " NR " is not numeric")
            t = $1
            for (k = 0; k < 4; k++) {
                v = $(2 + 2 * k)
                if (NR > 1) {
                    if (last[k] < vhalf && v >= vhalf) rise[k, ++rises[k]] = previous + (vhalf - last[k]) / (v - last[k]) * (t - previous)
                    if (last[k] >= vhalf && v < vhalf) fall[k, ++falls[k]] = previous + (last[k] - vhalf) / (last[k] - v) * (t - previous)
                }
                last[k] = v
            }
            previous = t
        }
        # mean spacing from each edge of phase a to the next edge of phase b
        function spacing(edge, count, a, b,    i, j, sum, n) {
            j = 1; n = 0; sum = 0
            for (i = 1; i <= count[a]; i++) {
                while (j <= count[b] && edge[b, j] <= edge[a, i]) j++
                if (j > count[b]) break
                sum += edge[b, j] - edge[a, i]; n++
            }
            if (n < 2) fail("fewer than two spacings from output " a " to output " b)
            return sum / n
        }
        END {
            if (bad) exit 1
            if (NR < 2) fail("no data")
            period = 0
            for (k = 0; k < 4; k++) {
                if (rises[k] < 3 || falls[k] < 3) fail("output " k " has " rises[k] + 0 " rising and " falls[k] + 0 " falling edges")
                period += (rise[k, rises[k]] - rise[k, 1]) / (rises[k] - 1) / 4
            }
            first = rise[0, 2] - rise[0, 1]
            final = rise[0, rises[0]] - rise[0, rises[0] - 1]
            drift = 100 * (final - first) / period

            worst = -1
            for (k = 0; k < 4; k++) {
                error_rise[k] = spacing(rise, rises, k, (k + 1) % 4) - period / 4
                error_fall[k] = spacing(fall, falls, k, (k + 1) % 4) - period / 4
                if (error_rise[k] > worst) worst = error_rise[k]
                if (-error_rise[k] > worst) worst = -error_rise[k]
                if (error_fall[k] > worst) worst = error_fall[k]
                if (-error_fall[k] > worst) worst = -error_fall[k]
            }

            duty_min = 2; duty_max = -1
            for (k = 0; k < 4; k++) {
                sum = 0; n = 0; j = 1
                for (i = 1; i < rises[k]; i++) {
                    while (j <= falls[k] && fall[k, j] <= rise[k, i]) j++
                    if (j > falls[k] || fall[k, j] >= rise[k, i + 1]) continue
                    sum += (fall[k, j] - rise[k, i]) / (rise[k, i + 1] - rise[k, i]); n++
                }
                if (n < 2) fail("fewer than two whole cycles on output " k)
                duty[k] = sum / n
                if (duty[k] < duty_min) duty_min = duty[k]
                if (duty[k] > duty_max) duty_max = duty[k]
            }

            printf "period_ps = %.4f\n", period * 1e12
            printf "drift_pct = %.4f\n", drift
            printf "quadrature_error_ps = %.4f\n", worst * 1e12
            printf "duty_min_pct = %.4f\n", 100 * duty_min
            printf "duty_max_pct = %.4f\n", 100 * duty_max
            for (k = 0; k < 4; k++) {
                printf "spacing_rise%d_ps = %.4f\n", k, error_rise[k] * 1e12
                printf "spacing_fall%d_ps = %.4f\n", k, error_fall[k] * 1e12
                printf "duty%d_pct = %.4f\n", k, 100 * duty[k]
            }
        }
    ' "$1"
}
figure_of() { awk -v name="$2" '$1 == name && $2 == "=" {print $3; found = 1} END {exit !found}' "$1"; }

# worst figures over runs: quadrature, lowest and highest duty, spacing spread and largest drift
summary() {
    awk '
        $1 == "quadrature_error_ps" && $3 > quadrature {quadrature = $3}
        $1 == "duty_min_pct" && (low == "" || $3 < low) {low = $3}
        $1 == "duty_max_pct" && (high == "" || $3 > high) {high = $3}
        $1 == "drift_pct" {d = $3 < 0 ? -$3 : $3; if (d > drift) drift = d}
        $1 ~ /^spacing_(rise|fall)[0-3]_ps$/ {n++; sum += $3; square += $3 * $3}
        END {
            if (low == "" || high == "" || n == 0) exit 1
            printf "%s %s %s %.4f %.4f\n", quadrature, low, high, sqrt(square / n - (sum / n) ^ 2), drift
        }
    ' "$@"
}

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

# Known answers: case a has spacing errors of 2 and 3 ps on rising edges and 10.5 ps on falling
# edges with 47 % duty on PH270, case b exact rising edges and PH0 at 53 %, and a garbled file or a
# silent output must fail. The summary must pick the same worst figures in either order.
self_test() {
    local folder=$1 figures
    mkdir -p "$folder"
    (
        cd "$folder"
        ngspice_run "$root/benches/phases_selftest.sp" selftest.log
        expect() {
            local file=$1 name=$2 value=$3 got
            got=$(figure_of "$file" "$name") || { echo "phases: self-test has no $name" >&2; exit 1; }
            awk -v a="$got" -v b="$value" 'BEGIN {exit !(a - b < 0.05 && b - a < 0.05)}' ||
                { echo "phases: self-test $file gives $name = $got, not $value" >&2; exit 1; }
        }
        measure_phases case_a.txt 0.35 > figures_a.txt
        expect figures_a.txt period_ps 250
        expect figures_a.txt quadrature_error_ps 10.5
        expect figures_a.txt spacing_rise0_ps 2
        expect figures_a.txt spacing_rise2_ps -3
        expect figures_a.txt spacing_fall3_ps 10.5
        expect figures_a.txt duty_min_pct 47
        expect figures_a.txt duty_max_pct 50
        measure_phases case_b.txt 0.35 > figures_b.txt
        expect figures_b.txt quadrature_error_ps 7.5
        expect figures_b.txt spacing_fall0_ps -7.5
        expect figures_b.txt duty_min_pct 50
        expect figures_b.txt duty_max_pct 53
        awk 'NR == 100 {$3 = "x"} {print}' case_a.txt > garbled.txt
        if measure_phases garbled.txt 0.35 > /dev/null 2>&1; then
            echo "phases: self-test accepts a garbled file" >&2; exit 1
        fi
        printf '%s\n' "quadrature_error_ps = 2.5" "duty_min_pct = 47.5" "duty_max_pct = 50.5" "drift_pct = 0.1" \
            "spacing_rise0_ps = 1" "spacing_fall0_ps = -1" > worse.txt
        printf '%s\n' "quadrature_error_ps = 1.5" "duty_min_pct = 48" "duty_max_pct = 51" "drift_pct = -0.2" \
            "spacing_rise0_ps = 0.5" "spacing_fall0_ps = -0.5" > better.txt
        for order in "worse.txt better.txt" "better.txt worse.txt"; do
            # shellcheck disable=SC2086
            [ "$(summary $order)" = "2.5 47.5 51 0.7906 0.2000" ] ||
                { echo "phases: self-test summary of $order gives $(summary $order)" >&2; exit 1; }
        done
        awk '{$4 = 0; print}' case_a.txt > silent.txt
        if measure_phases silent.txt 0.35 > /dev/null 2>&1; then
            echo "phases: self-test accepts an output with no edges" >&2; exit 1
        fi
    )
}

if [ "${1:-}" = test ]; then
    folder=$(mktemp -d)
    trap 'rm -rf "$folder"' EXIT
    self_test "$folder"
    echo "phases: self-test passed"
    exit 0
fi

dir=${SIGNOFF_DIR:?run this bench through signoff, or give it the argument test}
vdd=${SIGNOFF_VDD:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vhalf=$(awk -v v="$vdd" 'BEGIN {print v / 2}')

cd "$dir"
self_test "$dir/self_test"

cat > .spiceinit <<EOF
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi
EOF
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

# band bits from the dco's own ports
band_bits=$(awk '
    $1 == ".subckt" && $2 == "dco" {inside = 1}
    inside && $1 != ".subckt" && $1 !~ /^\+/ {exit}
    inside {for (i = 1; i <= NF; i++) if ($i ~ /^\+?BAND[0-9]+$/) n++}
    END {print n + 0}
' levels.spice)
[ "$band_bits" -ge 1 ] || { echo "phases: no BAND ports on the dco" >&2; exit 1; }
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
run_case() {
    local name=$1 band=$2 mis=$3 seed=$4 period=$5 cycles=$6 start stop
    mkdir -p "$name"
    start=$(awk -v s="$settle" -v p="$period" 'BEGIN {printf "%.4e", s + p}')
    stop=$(awk -v s="$start" -v p="$period" -v c="$cycles" 'BEGIN {printf "%.4e", s + (c + 0.3) * p}')
    (
        cd "$name"
        ln -sf ../header.spice ../cells.spice ../levels.spice ../.spiceinit .
        echo ".option seed=$seed" > seed.spice
        echo ".param mis_run=$mis t_stop=$stop t_from=$start max_step=$max_step" > run_params.spice
        code_sources "$band" 32 16 > code_sources.spice
        ngspice_run "$root/benches/phases_run.sp" run.log
        measure_phases phases.txt "$vhalf" > figures.txt
    )
}

# nominal period of a band in ps, from a run without mismatch; sets period_at
declare -A nominal
nominal_period() {
    local band=$1 guess=${2:-800e-12}
    if [ -z "${nominal[$band]:-}" ]; then
        run_case "nominal_$band" "$band" 0 1 "$guess" "$search_cycles"
        nominal[$band]=$(figure_of "nominal_$band/figures.txt" period_ps)
    fi
    period_at=${nominal[$band]}
}

# Band nearest a target frequency, from a bracket that interpolation narrows. The period rises with the band
# code and is close to linear in it, and a bisection follows any step that leaves over half the bracket.
nominal_period 0 300e-12
period_first=$period_at
nominal_period "$band_top" "$(awk -v p="$period_first" 'BEGIN {q = 4 * p; if (q > 1000) q = 1000; printf "%.4e", q * 1e-12}')"
period_last=$period_at
nearest_band() {
    local target=$1 low=0 high=$band_top low_period=$period_first high_period=$period_last
    local code width guess bisect=0
    if awk -v t="$target" -v p="$low_period" 'BEGIN {exit !(t <= p)}'; then chosen_band=0; return; fi
    if awk -v t="$target" -v p="$high_period" 'BEGIN {exit !(t >= p)}'; then chosen_band=$band_top; return; fi
    while [ $(( high - low )) -gt 1 ]; do
        if [ "$bisect" -eq 1 ]; then
            code=$(( (low + high) / 2 ))
        else
            code=$(awk -v t="$target" -v a="$low_period" -v b="$high_period" -v l="$low" -v h="$high" 'BEGIN {
                c = int(l + (t - a) / (b - a) * (h - l) + 0.5); if (c < l + 1) c = l + 1; if (c > h - 1) c = h - 1; print c}')
        fi
        guess=$(awk -v a="$low_period" -v b="$high_period" -v l="$low" -v h="$high" -v c="$code" 'BEGIN {
            p = 1.2 * (a + (b - a) * (c - l) / (h - l)); if (p > b) p = b; printf "%.4e", p * 1e-12}')
        width=$(( high - low ))
        nominal_period "$code" "$guess"
        if awk -v t="$target" -v p="$period_at" 'BEGIN {exit !(p <= t)}'; then
            low=$code; low_period=$period_at
        else
            high=$code; high_period=$period_at
        fi
        bisect=$(( 2 * (high - low) > width ? 1 : 0 ))
    done
    chosen_band=$(awk -v t="$target" -v a="$low_period" -v b="$high_period" -v l="$low" -v h="$high" 'BEGIN {
        print (1 / a - 1 / t <= 1 / t - 1 / b) ? l : h}')
}

index=0
for target in $targets_ghz; do
    nearest_band "$(awk -v f="$target" 'BEGIN {print 1000 / f}')"
    band_of[$index]=$chosen_band
    period_of[$index]=${nominal[$chosen_band]}
    index=$(( index + 1 ))
done

# seeded runs, one at a time
pending=()
for index in 0 1; do
    for seed in $(seq 1 "$seeds"); do
        pending+=("$index $seed")
    done
done
# one seed repeated, to show that a seed fixes its draw
pending+=("1 1 repeat")
for item in "${pending[@]}"; do
    read -r index seed repeat <<< "$item"
    name="mismatch_${index}_$seed${repeat:+_repeat}"
    run_case "$name" "${band_of[$index]}" "$mismatch" "$seed" "$(awk -v p="${period_of[$index]}" 'BEGIN {print p * 1.05e-12}')" "$window_cycles"
done

# a seed repeats and two seeds differ
same=$(figure_of mismatch_1_1/figures.txt spacing_fall0_ps)
again=$(figure_of mismatch_1_1_repeat/figures.txt spacing_fall0_ps)
[ "$same" = "$again" ] || { echo "phases: seed 1 gave $same and then $again" >&2; exit 1; }
if [ "$seeds" -ge 2 ]; then
    other=$(figure_of mismatch_1_2/figures.txt spacing_fall0_ps)
    [ "$same" != "$other" ] || { echo "phases: seeds 1 and 2 draw the same mismatch" >&2; exit 1; }
fi

# worst over seeds and frequencies; the spread of the spacing errors over seeds for reference
for index in 0 1; do
    cat mismatch_${index}_*[0-9]/figures.txt > "seeds_$index.txt"
    count=$(grep -c "^quadrature_error_ps " "seeds_$index.txt" || true)
    [ "$count" -eq "$seeds" ] || { echo "phases: $count of $seeds seeds have figures at frequency $index" >&2; exit 1; }
done
for index in 0 1; do
    read -r quadrature_of[$index] low_of[$index] high_of[$index] sigma_of[$index] drift_of[$index] < <(summary "seeds_$index.txt") ||
        { echo "phases: no figures for frequency $index" >&2; exit 1; }
done
read -r quadrature low high sigma drift < <(summary seeds_0.txt seeds_1.txt) || { echo "phases: no figures" >&2; exit 1; }
# An unsettled ring would bias every spacing, so a period that still moves fails the run.
awk -v d="$drift" 'BEGIN {exit !(d > 0.5)}' && { echo "phases: the period still moves by $drift % in the window" >&2; exit 1; }

label=(low high)
for index in 0 1; do
    echo "${label[$index]}_band = ${band_of[$index]}"
    echo "${label[$index]}_f_ghz = $(awk -v p="${period_of[$index]}" 'BEGIN {printf "%.4f", 1000 / p}')"
    echo "${label[$index]}_quadrature_error_ps = ${quadrature_of[$index]}"
    echo "${label[$index]}_spacing_sigma_ps = ${sigma_of[$index]}"
    echo "${label[$index]}_duty_min_pct = ${low_of[$index]}"
    echo "${label[$index]}_duty_max_pct = ${high_of[$index]}"
    echo "${label[$index]}_nominal_quadrature_error_ps = $(figure_of "nominal_${band_of[$index]}/figures.txt" quadrature_error_ps)"
done
echo "quadrature_error_ps = $quadrature"
echo "duty_min_pct = $low"
echo "duty_max_pct = $high"
echo "seeds = $seeds"

# user and system time of every run, ngspice and measurement alike
times > times.txt
cpu=$(awk 'NR == 2 && $1 ~ /^[0-9]+m[0-9.]+s$/ && $2 ~ /^[0-9]+m[0-9.]+s$/ {
    split($1, u, "m"); split($2, s, "m"); printf "%.1f", (u[1] * 60 + u[2] + s[1] * 60 + s[2]) / 60}' times.txt)
[ -n "$cpu" ] || { echo "phases: no CPU time in times.txt" >&2; exit 1; }
echo "cpu_minutes = $cpu"
