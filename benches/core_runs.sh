# Run folder and checked ngspice runs of the benches that simulate the core: loop and model
#
# Sourced by benches/loop.sh and benches/model.sh, and used by the detector and noise runs that they
# source, with root, dir, header, netlist and bench (the name that leads each message) set.

# The bench's folder for core runs, from inside $dir: .spiceinit, the corner's header, and the
# core's netlist with identical parallel devices merged into one device with their fins summed
# (about 860 devices to 600 in the core), which is exact without mismatch; the dco bench compares
# the two netlists at tt.
core_folder() {
    {
        echo "set num_threads=1"
        echo "set ng_nomodcheck"
        echo "set numdgt=10"
        echo "set norefvalue"
        echo "osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi"
    } > .spiceinit
    [ "$header" -ef header.spice ] || cp "$header" header.spice
    [ "$netlist" -ef cells_full.spice ] || cp "$netlist" cells_full.spice
    grep -q -i "mis=0" "$root/circuits/pll_core.sp" ||
        { echo "$bench: pll_core no longer defaults to mis=0, so merging is not exact" >&2; return 1; }
    "$root/build/meas/netmerge" cells_full.spice > cells.spice || return 1
    "$root/build/meas/netmerge" "$root/circuits/dco.sp" > dco_merged.spice || return 1
    {
        echo ".include $(pwd)/dco_merged.spice"
        for level in divider detector pll_core; do echo ".include $root/circuits/$level.sp"; done
    } > levels.spice
}

# ngspice_checked DECK LOG: one ngspice run in the current folder, with its output in LOG. It fails
# (returns 1, with the reason on stderr) when ngspice exits with an error, reports an error, a fatal
# error, a time step too small or a failed measurement, or does not reach its end. Its CPU seconds
# go to $dir/cpu_seconds.txt under LOG's path from $dir.
ngspice_checked() {
    local deck=$1 log=$2 where
    where=$(pwd)/$log
    ngspice -b "$deck" > "$log" 2>&1 ||
        { echo "$bench: ngspice failed on $deck, see $where" >&2; tail -n 20 "$log" >&2; return 1; }
    if grep -q -i -E "^(error|.*fatal)|timestep too small|measure .* failed" "$log"; then
        echo "$bench: ngspice reported an error on $deck, see $where" >&2
        grep -m 5 -i -E "error|fatal|too small|failed" "$log" >&2
        return 1
    fi
    grep -q "^end of run" "$log" || { echo "$bench: $where does not reach its end" >&2; return 1; }
    record_cpu "$log"
}

# record_cpu LOG: the CPU seconds of an ngspice log in the current folder, also of a run that
# stopped, added to $dir/cpu_seconds.txt under LOG's path from $dir
record_cpu() {
    local log=$1 where top cpu
    where=$(pwd)/$log
    top=$(cd "$dir" && pwd)
    cpu=$(sed -n 's/^Total analysis time.* = *//p' "$log" | tail -n 1)
    [ -n "$cpu" ] || { echo "$bench: $where has no analysis time" >&2; return 1; }
    echo "${where#"$top"/} $cpu" >> "$top/cpu_seconds.txt"
}
