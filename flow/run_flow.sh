set -euo pipefail

root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/sar_search/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The figure NAME from a log, refused unless it is a plain number
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" {print $3}' "$2" | tail -n 1)
    if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
        echo "no figure $1 in $2" >&2
        exit 1
    fi
    echo "$value"
}

# FLOW
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi

# VIOLATIONS
# The detailed router's count after its last pass, and the nets that break the antenna rule on the final design
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$work/logs/sky130hd/sar_search/base/5_2_route.json")
log=$work/antennas.log
if ! RESULTS=$results openroad -no_init -no_splash -exit "$root/flow/antennas.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    exit 1
fi
antennas=$(figure antenna_nets "$log")
echo "violations = $((drc + antennas))"

# SLACK, ONE CORNER AT A TIME
declare -A liberty=(
    [slow]=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
    [fast]=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
)
for corner in slow fast; do
    log=$work/sta_$corner.log
    if ! LIBERTY=${liberty[$corner]} RESULTS=$results TOWPATH_SDC=$root/flow/constraint.sdc \
            openroad -no_init -no_splash -exit "$root/flow/final_sta.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        exit 1
    fi
    setup=$(figure setup_slack_ns "$log")
    hold=$(figure hold_slack_ns "$log")
    echo "setup_slack_${corner}_ns = $setup"
    echo "hold_slack_${corner}_ns = $hold"
done
