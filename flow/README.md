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
leaves out (51 of 33838 pins on the clock-gated engine). The figure is the
normal window, because the engine calibrates only on request and corrects codes the rest of the time.

## Results

`flow/cal_flow.sh` on the clock-gated engine with its black level (the RTL of commit 53fa949) gave:

| figure | value |
|---|---|
| `setup_slack_ns` | 1.0368 |
| `hold_slack_ns` | 0.1136 |
| `drc_violations` | 0 |
| `antenna_violations` | 0 |
| `gate_bench_failures` | 0 |
| `engine_power_per_column_uw` | 42.99 |
| `engine_calibration_power_per_column_uw` | 43.43 |
| `engine_area_per_column_um2` | 7202.1 |

The power of the normal window (687.8 uW for 16 columns) divides as follows:

| part | cells | power (uW) | per column (uW) |
|---|---|---|---|
| clock buffers of the ungated clock (`clk`, `clk_regs`) | 19 | 281.6 | 17.6 |
| delay buffers that CTS adds to balance the gated trees (`delaybuf_*`) | 13 | 148.1 | 9.3 |
| clock buffers behind the clock gates | 242 | 31.5 | 2.0 |
| dummy clock loads (`clkload*`) | 164 | 33.7 | 2.1 |
| clock gates (`dlclkp_2`) | 41 | 54.2 | 3.4 |
| flip-flops | 1446 | 88.4 | 5.5 |
| other logic | | 50.3 | 3.1 |

Every clock buffer is a `clkbuf_16`, the only buffer type that CTS chose (CTS-0052 in
`logs/.../4_1_cts.log`). The ungated trunk and the delay buffers draw two thirds of the total, while
the registers behind the clock gates and their buffers draw little. `report_power` puts 79.8 % in its
clock group, 12.9 % in sequential cells and 7.3 % in combinational cells. The same flow on the
engine before clock gating gave 486.66 uW a column in the normal window and 488.90 uW in the
calibration window, and 7134.8 um2 a column. The clock group then drew 51 % of the power and the
sequential cells 48 %, because every flip-flop took the clock on every edge.

## Run time

On this machine, with two threads, `cal_flow` took:

| step | engine before clock gating | clock-gated engine |
|---|---|---|
| flow to the final report | 13.2 min wall, 23 CPU-min | 19.4 and 24.7 min wall, 35 and 45 CPU-min |
| gate-level compile and run | 53 s | 6 s |
| dump split | 6 s | 2 s |
| two power sessions | 16 s wall, 19 CPU-s | 14 s wall, 19 CPU-s |

The detailed router takes most of the clock-gated engine's time: on the 24.7 min run, its first route
left 3885 violations to repair, and the antenna repair then routed three more times (20 min in all).
The gate-level run and the power sessions add well under a minute a run. Under signoff
(`signoff sim signoff/column.toml cal_flow`), the whole command on the clock-gated engine took
25.0 min wall and 45 CPU-min, against the bench's time-out of 30 minutes, and gave the figures above.
