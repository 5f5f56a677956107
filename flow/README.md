# Calibration engine flow

The calibration engine (`rtl/*.sv`, top `cal_engine` with COLUMNS = 16) is taken through the stock
OpenROAD flow for sky130hd in `$FLOW_HOME`, from synthesis to the final report. The routed design is
then timed again with OpenSTA, one corner at a time, against the committed SDC and the flow's
extracted parasitics. Signoff reads the figures as the `cal_flow` bench of `signoff/column.toml`.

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

`flow/flow_post.py` reads them from `sta/slow.rpt`, `sta/fast.rpt`, the router's DRC report, its
antenna report and its metrics. It fails with no figure printed when a file is missing or a line is
not understood, when a corner's report is absent or names another corner, when a loaded net has no
parasitics, or when a report and its metric disagree.

## Constraints

`flow/constraint.sdc` is read by the flow and again by each timing session.

| item | value |
|---|---|
| clock `clk` | 20 ns (50 MHz) |
| uncertainty | 0.2 ns setup, 0.05 ns hold |
| derate | 0.95 early, 1.05 late, on cells and nets |
| input delay | 6 ns max, 0 min |
| output delay | 6 ns max, 0 min |
| input driver | `sky130_fd_sc_hd__buf_4` |
| output load | 10 fF |

Port delays count from the mean clock arrival at the registers once the clock tree is built
(`/opt/signoff/sdc.tcl`), so the flow reads the SDC again after the tree (`flow/post_cts.tcl`) before it
repairs timing. The reset `rst_n` is timed like the other inputs, through recovery and removal checks.

## Corners

| corner | Liberty | parasitics |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_100C_1v60` | OpenRCX, the platform's rules |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | the same |

The platform has one set of extraction rules, so both corners use the same SPEF.

## Flow settings

| setting | value | reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | SystemVerilog through Yosys's built-in `read_slang` |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40 %, 0.47 | an even placement routes in half the time of the default density |
| `CELL_PAD_IN_SITES_*_PLACEMENT` | 1 | pin access takes a minute instead of three |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | half of met1 and 40 % of met2 kept for pin access |
| `SETUP_MOVE_SEQUENCE` | no `buffer` move | setup repair built a chain of 40 buffers in series on one path |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | timing repaired after the SDC is read again |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.2 ns, 0.1 ns | margin for the difference between the flow's parasitics and the final ones |
| `ABC_CLOCK_PERIOD_IN_PS` | 20000 | the SDC gives the period as a variable, which the flow can't read |

The router usually leaves a few antenna violations that the flow then repairs with diodes and a
second detailed route, which adds about two minutes. The stock `make lvs` does not work as installed
and is not run.
