#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh  OpenROAD flow of topaz_seq with routing and timing figures
# ------------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
design=$work/results/ihp-sg13g2/topaz_seq/base
logs=$work/logs/ihp-sg13g2/topaz_seq/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

# ==============================================================================
# Flow
# ==============================================================================
# The work folder is emptied first, so it must be a folder of its own.
case "$work" in
    / | "$root" | "$root"/flow | "$root"/build | "${HOME:-/}")
        echo "run_flow.sh: $work can't be the flow's work folder" >&2
        exit 1 ;;
esac
rm -rf "$work"
mkdir -p "$work"

# abc inside yosys needs TMPDIR set to /tmp on these machines.
export TMPDIR=/tmp

if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" > "$work/flow.log" 2>&1; then
    echo "flow failed, see $work/flow.log" >&2
    tail -n 30 "$work/flow.log" >&2
    exit 1
fi

# ==============================================================================
# Routing violations
# ==============================================================================
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
PY
) || { echo "no routing report in $logs" >&2; exit 1; }

# ==============================================================================
# Timing at both corners
# ==============================================================================
cat > "$work/measure.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $design/6_final.odb
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $design/6_final.spef

proc arrival {path} {
    return [get_property [lindex [get_property \$path points] end] arrival]
}

set setup 1e9
set hold 1e9
set skew 1e9
foreach corner {slow fast} {
    foreach path [find_timing_paths -path_delay max -scenes \$corner -group_path_count 1] {
        set setup [expr {min(\$setup, [get_property \$path slack])}]
    }
    foreach path [find_timing_paths -path_delay min -scenes \$corner -group_path_count 1] {
        set hold [expr {min(\$hold, [get_property \$path slack])}]
    }

    # KEY must be at every k pin before search rises
    set key_latest -1e9
    foreach path [find_timing_paths -to [get_ports k*] -path_delay max -scenes \$corner \
                      -group_path_count 64 -endpoint_path_count 1] {
        set key_latest [expr {max(\$key_latest, [arrival \$path])}]
    }
    set search_paths [find_timing_paths -from [get_cells *search_launch*] \
                          -rise_to [get_ports search] -path_delay min -scenes \$corner]
    set search_earliest [arrival [lindex \$search_paths 0]]
    puts [format "%s: k latest %.3f ns, search earliest %.3f ns" \$corner \$key_latest \$search_earliest]
    set skew [expr {min(\$skew, \$search_earliest - \$key_latest)}]
}
puts [format "setup_slack_ns = %.3f" \$setup]
puts [format "hold_slack_ns = %.3f" \$hold]
puts [format "key_search_skew_ns = %.3f" \$skew]
TCL

if ! openroad -exit -no_init "$work/measure.tcl" > "$work/measure.log" 2>&1; then
    echo "timing report failed, see $work/measure.log" >&2
    tail -n 20 "$work/measure.log" >&2
    exit 1
fi

for name in setup_slack_ns hold_slack_ns key_search_skew_ns; do
    if [ "$(grep -c -E "^$name = -?[0-9]+\.[0-9]+$" "$work/measure.log")" -ne 1 ]; then
        echo "no $name in $work/measure.log" >&2
        exit 1
    fi
done

echo "violations = $violations"
grep -E '^(setup_slack_ns|hold_slack_ns|key_search_skew_ns) = ' "$work/measure.log"

# CPU of this script and of every tool that it ran, read from the kernel
python3 "$root/tools/kernel_cpu.py" --pid $$ || exit 1
