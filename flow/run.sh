#!/usr/bin/env bash
# PRBS7 checker through the stock ORFS flow, then timed one corner at a time
set -euo pipefail

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")/prbs7_checker
case "$work/" in
    "$root/build/"*) ;;
    "$root/"*) fail "work folder $work is inside the source tree" ;;
esac

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_dir=$PDK_ROOT/sky130A/libs.tech/openlane

# Timing corners. Hold is bounded by ff_n40C_1v95, the fastest file inside
# the 1.62 to 1.98 V supply, extracted with minimum RC. Both slow files get
# maximum RC.
corners=(ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95)
declare -A rc_rules=(
    [ss_100C_1v60]=max
    [ss_n40C_1v60]=max
    [ff_n40C_1v95]=min
)

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs when TMPDIR is long, as it can be under signoff
export TMPDIR=/tmp
export NUM_CORES=2

# Flow hooks
cat > post_cts.tcl <<'EOF'
set ::clock_tree_built 1
read_sdc $::env(CHECKER_SDC)
set_propagated_clock [all_clocks]

# Port loads set by the SDC count only once the parasitics are estimated again
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
EOF

cat > tie_padding.tcl <<'EOF'
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
EOF

# Stock flow
start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=2 \
        finish >flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "run.sh: flow took $((SECONDS - start)) s" >&2

logs=$work/logs/sky130hd/prbs7_checker/base
results=$work/results/sky130hd/prbs7_checker/base
for file in "$results/6_final.odb" "$logs/5_2_route.json"; do
    [[ -s $file ]] || fail "missing $file"
done

# Violations after detailed routing
violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json
import sys

count = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
if not isinstance(count, int) or count < 0:
    sys.exit(f"no violation count in {sys.argv[1]}: {count!r}")
print(count)
EOF
) || fail "violation count unreadable"

# Corner timing
cat > time_corner.tcl <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(CORNER_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)
write_spef $::env(CORNER_SPEF)

set ::clock_tree_built 1
read_sdc $::env(CORNER_SDC)
set_propagated_clock [all_clocks]

# OpenSTA times a port load set after the parasitics wrongly until they are
# read again
read_spef $::env(CORNER_SPEF)

set report $::env(CORNER_REPORT)
check_setup -verbose > $report.check
foreach {side name} {max setup min hold} {
    report_checks -path_delay $side -group_path_count 5 \
        -format full_clock_expanded -fields {slew cap input_pins} -digits 3 \
        > $report.$name
}

set out [open $report w]
puts $out "setup [sta::worst_slack -max]"
puts $out "hold [sta::worst_slack -min]"
close $out
EOF

is_less() {
    awk -v a="$1" -v b="$2" 'BEGIN { exit !(a < b) }'
}

worst_setup=
worst_hold=
for corner in "${corners[@]}"; do
    lib=$lib_dir/sky130_fd_sc_hd__$corner.lib
    rcx=$rcx_dir/rules.openrcx.sky130A.${rc_rules[$corner]}.calibre
    folder=$work/timing/$corner
    [[ -s $lib ]] || fail "missing $lib"
    [[ -s $rcx ]] || fail "missing $rcx"
    mkdir -p "$folder"

    if ! CORNER_LIB=$lib CORNER_ODB=$results/6_final.odb CORNER_RCX=$rcx \
            CORNER_SPEF=$folder/6_final.spef \
            CORNER_SDC=$root/flow/constraint.sdc \
            CORNER_REPORT=$folder/slack \
            openroad -no_init -threads 2 -exit time_corner.tcl \
            >"$folder/openroad.log" 2>&1; then
        tail -n 20 "$folder/openroad.log" >&2
        fail "timing at $corner failed, see $folder/openroad.log"
    fi
    [[ -s $folder/slack ]] || fail "no slack report at $corner"

    setup=$(awk '$1 == "setup" { print $2 }' "$folder/slack")
    hold=$(awk '$1 == "hold" { print $2 }' "$folder/slack")
    for value in "$setup" "$hold"; do
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] \
            || fail "unreadable slack '$value' at $corner"
        # OpenSTA gives about 1e30 where no path is constrained
        is_less "$value" 1000 || fail "no constrained path at $corner"
    done
    echo "run.sh: $corner setup $setup ns, hold $hold ns" >&2

    if [[ -z $worst_setup ]] || is_less "$setup" "$worst_setup"; then
        worst_setup=$setup
        setup_corner=$corner
    fi
    if [[ -z $worst_hold ]] || is_less "$hold" "$worst_hold"; then
        worst_hold=$hold
        hold_corner=$corner
    fi
done

echo "run.sh: setup set by $setup_corner, hold by $hold_corner" >&2
printf 'setup_slack_ns = %.4f\n' "$worst_setup"
printf 'hold_slack_ns = %.4f\n' "$worst_hold"
echo "violations = $violations"
