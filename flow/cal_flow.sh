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

# run the bench on the routed netlist, dumping the engine's pins
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work/gate" "$work/power"
echo "gate-level bench: $work/gate"
start=$(date +%s)
if ! iverilog -g2012 -DGATE_LEVEL -DDUMP_FILE="\"$work/gate/engine.vcd\"" -DFUNCTIONAL -DUNIT_DELAY= \
        -s cal_bench -o "$work/gate/cal_bench.vvp" \
        "$root/benches/cal_bench.sv" "$root/model/column_model.sv" "$root/model/adc_model.sv" \
        "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" > "$work/gate/compile.log" 2>&1; then
    tail -n 20 "$work/gate/compile.log"
    echo "compilation of the gate-level bench failed" >&2
    exit 1
fi
if ! timeout 1800 vvp -n "$work/gate/cal_bench.vvp" > "$work/gate/run.log" 2>&1; then
    tail -n 20 "$work/gate/run.log"
    echo "gate-level bench did not finish, see $work/gate/run.log" >&2
    exit 1
fi
grep '^FAIL' "$work/gate/run.log" | head -n 20 || true
echo "gate-level bench finished in $(( $(date +%s) - start )) s"

# split the dump into its calibration and normal windows
python3 "$root/flow/vcd_windows.py" "$work/gate/engine.vcd" "$work/power/calibration.vcd" "$work/power/normal.vcd"

# power of each window at tt
tt_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
start=$(date +%s)
for window in calibration normal; do
    if ! CAL_WINDOW=$window CAL_VCD=$work/power/$window.vcd CAL_SCOPE=cal_bench/engine CAL_LIB=$tt_lib \
            CAL_ODB=$results/6_final.odb CAL_SPEF=$results/6_final.spef CAL_SDC_FILE=$root/flow/constraint.sdc \
            openroad -no_init -threads 2 -exit "$root/flow/power.tcl" > "$work/power/$window.rpt" 2>&1; then
        tail -n 20 "$work/power/$window.rpt"
        echo "power of the $window window failed" >&2
        exit 1
    fi
done
echo "power finished in $(( $(date +%s) - start )) s"

# read the figures
python3 "$root/flow/flow_post.py" "$work"
