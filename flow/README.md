# Calibration engine flow

The calibration engine (`rtl/*.sv`, top `cal_engine` with COLUMNS = 16) is taken through the stock
OpenROAD flow for sky130hd in `$FLOW_HOME`, from synthesis to the final report. The routed design is
then timed again with OpenSTA, one corner at a time, against the committed SDC and the flow's
extracted parasitics. The engine's self-checking testbench is run on the routed netlist, and the
switching activity of that run gives the engine's power at tt. Signoff reads the figures as the
`cal_flow` bench of `signoff/column.toml`.

## Running the flow

```
flow/cal_flow.sh
```

The work area is `$SIGNOFF_DIR/flow` under signoff and `build/flow` otherwise. It is emptied at the
start, and it holds every log, object, result and report, so the flow writes nothing into the source
tree. Arguments are passed on to the flow's make, for example `CORE_UTILIZATION=35` for a study. The
flow runs on two threads (NUM_CORES = 2), because simulations run beside it in CI.

The script prints one line for each figure:

| figure | what it is |
|---|---|
| `setup_slack_ns` | worst setup slack of the slow and fast corners, recovery checks included |
| `hold_slack_ns` | worst hold slack of both corners, removal checks included |
| `drc_violations` | violations left by the detailed router in the final routed design |
| `antenna_violations` | violating nets plus violating pins of the final antenna check |
| `gate_bench_failures` | failures of `benches/cal_bench.sv` on the routed netlist |
| `engine_power_per_column_uw` | total power at tt over the normal window, divided by 16 columns |
| `engine_calibration_power_per_column_uw` | the same over the calibration window |
| `engine_area_per_column_um2` | cell area of the routed design, well taps and fill cells left out, divided by 16 |

`flow/flow_post.py` reads them from `sta/slow.rpt`, `sta/fast.rpt`, the router's DRC report, its
antenna report and its metrics, the testbench's log `gate/run.log` and the power reports
`power/normal.rpt` and `power/calibration.rpt`. It fails with no figure printed when a file is missing
or a line is not understood, when a corner's report is absent or names another corner, when a loaded
net has no parasitics, or when a report and its metric disagree. It also fails when the testbench
printed no single `failures = N` line, when a power report is of the other window, when fewer than
95 % of the pins took their activity from the VCD, or when the power groups do not add up to the
total. The share of each power group is printed on standard error.

## Gate-level run

After the timing sessions, the script compiles `results/sky130hd/cal_engine/base/6_final.v` with the
PDK's cell models (`primitives.v` and `sky130_fd_sc_hd.v` with `FUNCTIONAL` and an empty
`UNIT_DELAY`, so every cell has zero delay), `benches/cal_bench.sv` and the column and ADC models, and
runs it in Icarus. The run checks the netlist's function, and its timing is left to the STA
sessions. The testbench is the RTL one with `GATE_LEVEL` defined, which drops the COLUMNS override
that the flattened netlist no longer has. Its inputs change 2 ns after the clock edge and its checks
sample at the edge, as in the RTL run, so the zero-delay netlist needs no other change. The run must
end with the testbench's `failures = N` line within 30 minutes, or the script fails. The log and the
dump are kept in `gate/`. On the clock-gated engine below, the log of the netlist run equals that
of the RTL run line for line.

## Power

With `DUMP_FILE` defined, the testbench dumps every cell pin of the engine over two windows of the
`split_row` case, in which the ADC channel converts one code every 20 clocks (400 ns), 16 codes in
each row of 400 clocks:

| window | start | length | activity |
|---|---|---|---|
| calibration | rise of `cal_step` in the `split_row` run | 8 rows, 3200 clocks (64 us) | the gain-8 step pass, every code summed into the store |
| normal | first row start after `busy` falls | 8 rows, 3200 clocks (64 us) | named steps from 0 to 580 mV, every code corrected, no calibration |

`flow/vcd_windows.py` splits the dump into one VCD a window, each starting with the window's values
and ending on its last time, because OpenSTA takes the activity over the whole span of the file. One
OpenROAD session a window (`flow/power.tcl`, two threads) then reads the tt Liberty
`sky130_fd_sc_hd__tt_025C_1v80`, the routed ODB, the SDC and the SPEF, reads the VCD with
`read_vcd -scope cal_bench/engine`, and prints `report_activity_annotation`, `report_power` and the
cell area. Every pin is annotated except those of the antenna diodes, which the Verilog netlist
leaves out (233 of 34059 pins on the engine with its calibration gate). The figure is the
normal window, because the engine calibrates only on request and corrects codes the rest of the time.

## Clock tree

The input register, the five pipeline stages and the read port each take their clock through a
`sky130_fd_sc_hd__dlclkp_2` gate on the free-running clock, as does the calibration gate
(`calibration_gate`). The column store and sums gates, the scheduler gate and the divider are
clocked from the calibration gate, whose enable is asserted only while a calibration starts, takes
codes or schedules entries. Between calibrations the free-running clock therefore reaches 8 gates
and 30 flip-flops.

CTS builds the tree of `clkbuf_4` cells (`CTS_ARGS` in `flow/config.mk`), with no latency balancing
between the gated and ungated trees and no dummy loads. The skew that the gates leave is repaired by
hold buffers after CTS (111 on the run below). After the stock antenna repair of global routing,
`flow/post_grt.tcl` repairs the antennas again against ratios 30 % below the limits. The detailed
router still found 18 antennas on the run below, so one antenna repair and one more routing pass
followed.

## Results

`flow/cal_flow.sh` on the engine with its calibration gate gave:

| figure | value |
|---|---|
| `setup_slack_ns` | 2.3464 |
| `hold_slack_ns` | 0.0999 |
| `drc_violations` | 0 |
| `antenna_violations` | 0 |
| `gate_bench_failures` | 0 |
| `engine_power_per_column_uw` | 14.06 |
| `engine_calibration_power_per_column_uw` | 15.42 |
| `engine_area_per_column_um2` | 6932.2 |

The power of the normal window (224.9 uW for 16 columns) divides as follows:

| part | cells | power (uW) | per column (uW) |
|---|---|---|---|
| clock buffers of the free-running clock | 5 | 69.4 | 4.34 |
| clock buffers behind the clock gates | 246 | 9.8 | 0.61 |
| clock gates (`dlclkp_2`) | 42 | 11.2 | 0.70 |
| flip-flops (`dfrtp`, `dfstp`, `dfxtp`, `edfxtp`) | 1865 | 84.4 | 5.27 |
| other logic, hold buffers included | | 50.1 | 3.13 |

`report_power` puts 40.2 % in its clock group, 37.5 % in sequential cells and 22.3 % in
combinational cells. The buffers of the free-running clock are now the largest clock part.

Earlier versions of the engine gave, with the same flow and windows:

| engine | normal (uW a column) | calibration (uW a column) | area (um2 a column) |
|---|---|---|---|
| before clock gating | 486.66 | 488.90 | 7134.8 |
| clock-gated, CTS defaults (`clkbuf_16`, balanced latency, dummy loads) | 42.99 | 43.43 | 7202.1 |
| clock-gated, `clkbuf_4` tree, no calibration gate | 19.09 | 19.67 | 6804.3 |

With the CTS defaults, the 19 `clkbuf_16` buffers of the ungated trunk drew 281.6 uW and the 13
`clkbuf_16` delay buffers that balanced the gated trees drew 148.1 uW of the 687.8 uW total. The
calibration gate then took 34 gates off the trunk, which cut the gates' power from 53.7 uW to 11.2 uW
and the trunk's from 100.1 uW to 69.4 uW.

## Run time

On this machine, with two threads, `cal_flow` took:

| step | before clock gating | clock-gated, CTS defaults | `clkbuf_4` tree | calibration gate |
|---|---|---|---|---|
| flow to the final report | 13.2 min wall, 23 CPU-min | 24.7 min wall, 45 CPU-min | 27.6 min wall | 27.2 min wall |
| whole script | | | 28.1 min wall, 51 CPU-min | 27.6 min wall, 51 CPU-min |
| gate-level compile and run | 53 s | 6 s | 8 s | 3 s |
| two power sessions | 16 s wall, 19 CPU-s | 14 s wall, 19 CPU-s | 14 s | 11 s |

The detailed router takes most of the time of every clock-gated run. On the run of the calibration
gate, its first route left 5059 violations and took 17.1 min, and the antenna repair added one more
pass (21.6 min in all). The `clkbuf_4` tree without the calibration gate left 4179 violations in
13.4 min, then routed twice more after antenna repairs (22.6 min in all). The gate-level run and the
power sessions add well under a minute a run.
