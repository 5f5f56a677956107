#!/bin/sh
# calibration engine through the stock flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi
results=$work/results/sky130hd/cal_engine/base

flow() {
    make --no-print-directory --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

setting() {
    flow "print-$1" | sed -n "s/^$1: //p"
}

# start from an empty work area
rm -rf "$work"
mkdir -p "$work/sta"
cd "$work"

# run the flow to the final report
export TMPDIR=/tmp
echo "flow: $work"
start=$(date +%s)
if ! flow "$@" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s"

# time the routed design one corner at a time
for corner in $(setting CORNERS); do
    lib=$(setting "$(echo "$corner" | tr a-z A-Z)_LIB_FILES")
    if ! CAL_CORNER=$corner CAL_LIB=$lib CAL_ODB=$results/6_final.odb CAL_SPEF=$results/6_final.spef \
            CAL_SDC_FILE=$root/flow/constraint.sdc \
            openroad -no_init -threads 2 -exit "$root/flow/sta_corner.tcl" > "$work/sta/$corner.rpt" 2>&1; then
        tail -n 20 "$work/sta/$corner.rpt"
        echo "timing at the $corner corner failed" >&2
        exit 1
    fi
done

# read the figures
python3 "$root/flow/flow_post.py" "$work"
