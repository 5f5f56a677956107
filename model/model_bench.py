#!/usr/bin/env python3
"""Model against the transistors on the gain-8 transfer."""

import os
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fit  # noqa: E402
from readout_post import load, ReadoutError  # noqa: E402

DECKS = os.path.join(HERE, "decks")
TRANSFER_ROWS = 9
TRANSFER_MARGIN = 0.003
NETWORK_FIGURES = [f"array_{name}{gain}" for gain in (8, 1) for name in ("cin", "cf", "ctotal")]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise fit.FitError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


# simulator tolerance of every deck
# The model's error against the transistors moved by 0.29 mV between reltol 1e-4 and 1e-5, against a
# 1 mV limit, so the model runs at 1e-5. The calibration bench's figures held at 1e-4 and it sets
# its own.
OPTIONS = ".options reltol=1e-5"


def run_deck(env, name, body_path, wanted):
    """Run one deck of model/decks or benches with the corner's header and cells."""
    with open(body_path) as handle:
        title, body = handle.read().split("\n", 1)
    deck = os.path.join(env["SIGNOFF_DIR"], name + ".spice")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {env['SIGNOFF_HEADER']}\n"
                     f".include {env['SIGNOFF_NETLIST']}\n{OPTIONS}\n{body}")
    print(f"model: running {name}", flush=True)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=env["SIGNOFF_DIR"],
                            capture_output=True, text=True)
    print(f"model: {name} took {time.monotonic() - start:.1f} s", flush=True)
    with open(os.path.join(env["SIGNOFF_DIR"], name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise fit.FitError(f"{name}: ngspice exited {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith("error") or "simulation(s) aborted" in line:
            raise fit.FitError(f"{name}: {line.strip()}")
    return fit.figures(result.stdout, wanted, name)


def run_threshold(env):
    """The comparator's trip point, from the decision bench's own deck."""
    found = run_deck(env, "threshold", os.path.join(ROOT, "benches", "threshold.spice"),
                     ["decision_mv"])
    return fit.one(found, "decision_mv", "threshold") / 1000.0


def fit_blocks(env):
    """Model parameters of the OTA, the array, the S/H, the comparator and the CDS amplifier's
    offsets, each from a run of that block at this corner."""
    static = run_deck(env, "blocks_static", os.path.join(DECKS, "blocks_static.spice"),
                      ["ota_a0", "ota_feedback_f", "ota_out_high_v", "ota_out_low_v"] +
                      NETWORK_FIGURES)
    vref = 0.75
    parameters = {"a0": fit.one(static, "ota_a0", "blocks_static"),
                  "cota": fit.one(static, "ota_feedback_f", "blocks_static"),
                  "cds_high": fit.one(static, "ota_out_high_v", "blocks_static") - vref,
                  "cds_low": fit.one(static, "ota_out_low_v", "blocks_static") - vref}
    parameters.update(fit.network(static))

    sweep = run_deck(env, "blocks_sh", os.path.join(DECKS, "blocks_sh.spice"), ["sh_point"])
    if "sh_point" not in sweep:
        raise fit.FitError("blocks_sh: no sh_point lines")
    parameters.update(fit.sh_parameters(sweep["sh_point"]))

    parameters["threshold"] = run_threshold(env)

    cycles = run_deck(env, "blocks_cds", os.path.join(DECKS, "blocks_cds.spice"), ["cds_zero"])
    parameters.update(fit.cds_offsets(cycles.get("cds_zero", []), parameters))
    return parameters


def transfer_steps(threshold):
    """Column steps of the transfer rows, dark to 3 mV under the decision."""
    top = threshold - TRANSFER_MARGIN
    return [top * row / (TRANSFER_ROWS - 1) for row in range(TRANSFER_ROWS)]


def check_top(records, threshold):
    """The top transfer row must land within 1 mV of 3 mV under the decision."""
    top = records[-1]["reset"] - records[-1]["signal"]
    if abs(threshold - TRANSFER_MARGIN - top) > 0.001:
        raise fit.FitError(f"the top transfer row stepped the column by {1000 * top:.2f} mV, "
                           f"not {1000 * (threshold - TRANSFER_MARGIN):.2f} mV")
    return top


def sv_parameters(parameters):
    names = {"CIN8": "cin8", "CF8": "cf8", "CP8": "cp8", "CIN1": "cin1", "CF1": "cf1",
             "CP1": "cp1", "A0": "a0", "COTA": "cota", "VOS8": "vos8", "VOS1": "vos1",
             "CDS_LOW": "cds_low", "CDS_HIGH": "cds_high", "PEDESTAL": "pedestal",
             "SH_GAIN": "sh_gain", "SH_C2": "sh_c2", "SH_C3": "sh_c3",
             "THRESHOLD": "threshold"}
    return ", ".join(f".{key}({parameters[value]:.12e})" for key, value in names.items())


def run_model(env, parameters, inputs):
    """Model outputs (held output, gain bit) for (reset, signal) column levels, in Icarus."""
    folder = env["SIGNOFF_DIR"]
    with open(os.path.join(folder, "column_parameters.svh"), "w") as handle:
        handle.write(f"`define COLUMN_PARAMETERS {sv_parameters(parameters)}\n")
    with open(os.path.join(folder, "model_rows.txt"), "w") as handle:
        for reset, signal in inputs:
            handle.write(f"{reset:.9f} {signal:.9f}\n")
    binary = os.path.join(folder, "model_transfer")
    print("model: compiling the model in Icarus", flush=True)
    subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary,
                    os.path.join(HERE, "column_model.sv"),
                    os.path.join(HERE, "model_transfer_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise fit.FitError(f"vvp exited {result.returncode}: {result.stdout[-300:]}")
    found = fit.figures(result.stdout, ["model_row", "model_rows_done"], "model run")
    rows = found.get("model_row", [])
    if len(rows) != len(inputs) or fit.one(found, "model_rows_done", "model run") != len(inputs):
        raise fit.FitError(f"the model ran {len(rows)} rows of {len(inputs)}")
    return [(values[1], values[2] > 0.5) for values in rows]


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    with open(os.path.join(env["SIGNOFF_DIR"], ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))

    parameters = fit_blocks(env)

    # whole column over the gain-8 range, then the model on the same column levels
    threshold = parameters["threshold"]
    currents = fit.photocurrents(env["SIGNOFF_CORNER"], transfer_steps(threshold))
    fit.write_currents(os.path.join(env["SIGNOFF_DIR"], "transfer_charges.spice"),
                       [f"q{row}" for row in range(1, TRANSFER_ROWS + 1)], currents)
    run_deck(env, "column_transfer", os.path.join(DECKS, "column_transfer.spice"), [])
    waves = load(os.path.join(env["SIGNOFF_DIR"], "column_transfer.dat"),
                 ["col", "out", "out_ref", "gain8"])
    records = fit.transfer_rows(waves, TRANSFER_ROWS, vdd)
    top = check_top(records, threshold)
    outputs = run_model(env, parameters, [(r["reset"], r["signal"]) for r in records])
    error, row = fit.transfer_error(records, outputs)

    for record, (v_out, _) in zip(records, outputs):
        step = 1000 * (record["reset"] - record["signal"])
        mean = 1000 * float(record["held"].mean())
        print(f"row {record['row']}: column step {step:.3f} mV, transistors {mean:.3f} mV, "
              f"model {1000 * v_out:.3f} mV")
    print(f"cap_ratio8 = {parameters['cin8'] / parameters['cf8']:.5f}")
    print(f"cap_ratio1 = {parameters['cin1'] / parameters['cf1']:.5f}")
    print(f"ota_a0 = {parameters['a0']:.1f}")
    print(f"ota_feedback_ff = {1e15 * parameters['cota']:.4f}")
    print(f"gain8_model = {fit.closed_loop_gain(parameters, 8):.5f}")
    print(f"gain1_model = {fit.closed_loop_gain(parameters, 1):.5f}")
    print(f"vos8_mv = {1000 * parameters['vos8']:.3f}")
    print(f"vos1_mv = {1000 * parameters['vos1']:.3f}")
    print(f"sh_gain = {parameters['sh_gain']:.5f}")
    print(f"pedestal_mv = {1000 * parameters['pedestal']:.3f}")
    print(f"threshold_mv = {1000 * threshold:.3f}")
    print(f"top_step_mv = {1000 * top:.3f}")
    print(f"worst_row = {row}")
    print(f"error_mv = {1000 * error:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fit.FitError, ReadoutError, subprocess.CalledProcessError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
