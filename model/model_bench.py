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

TRANSFER_ROWS = 9
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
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


def fit_blocks(env):
    """Model parameters of the OTA, the array, the S/H and the comparator from block runs at
    this corner."""
    ota = run_deck(env, "ota_open_loop", os.path.join(HERE, "decks", "ota_open_loop.spice"),
                   ["ota_a0", "unit_f", "ota_out_high_v", "ota_out_low_v"])
    a0 = fit.one(ota, "ota_a0", "ota_open_loop")
    unit = fit.one(ota, "unit_f", "ota_open_loop")
    vref = 0.75
    parameters = {"a0": a0, "unit_f": unit,
                  "cds_high": fit.one(ota, "ota_out_high_v", "ota_open_loop") - vref,
                  "cds_low": fit.one(ota, "ota_out_low_v", "ota_open_loop") - vref}
    network = fit.array_network(env["SIGNOFF_NETLIST"], unit)
    parameters.update(network)

    sweep = run_deck(env, "sh_sweep", os.path.join(HERE, "decks", "sh_sweep.spice"), ["sh_point"])
    if "sh_point" not in sweep:
        raise fit.FitError("sh_sweep: no sh_point lines")
    parameters.update(fit.sh_parameters(sweep["sh_point"]))

    threshold = run_deck(env, "threshold", os.path.join(ROOT, "benches", "threshold.spice"),
                         ["decision_mv"])
    parameters["threshold"] = fit.one(threshold, "decision_mv", "threshold") / 1000.0
    return parameters


def column_rows(env, parameters):
    """Calibration rows of the column through its vcal gate: offsets and gains at out_cds."""
    run_deck(env, "calibration_rows", os.path.join(HERE, "decks", "calibration_rows.spice"), [])
    waves = load(os.path.join(env["SIGNOFF_DIR"], "calibration_rows.dat"),
                 ["col", "out_cds", "vref", "out", "out_ref", "gain8"])
    rows = fit.calibration_rows(waves, float(env["SIGNOFF_VDD"]))
    network = {name: parameters[name] for name in ("cin", "cf8", "cf1", "cp")}
    parameters.update(fit.column_parameters(rows, network, parameters["a0"]))
    return rows


def sv_parameters(parameters):
    names = {"CIN": "cin", "CF8": "cf8", "CF1": "cf1", "CP": "cp", "A0": "a0",
             "LOSS8": "loss8", "LOSS1": "loss1", "VOS8": "vos8", "VOS1": "vos1",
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
    column_rows(env, parameters)

    run_deck(env, "column_transfer", os.path.join(HERE, "decks", "column_transfer.spice"), [])
    waves = load(os.path.join(env["SIGNOFF_DIR"], "column_transfer.dat"),
                 ["col", "out", "out_ref", "gain8"])
    records = fit.transfer_rows(waves, TRANSFER_ROWS, vdd)
    outputs = run_model(env, parameters, [(r["reset"], r["signal"]) for r in records])
    error, row = fit.transfer_error(records, outputs)

    for record, (v_out, _) in zip(records, outputs):
        step = 1000 * (record["reset"] - record["signal"])
        mean = 1000 * float(record["held"].mean())
        print(f"row {record['row']}: column step {step:.3f} mV, transistors {mean:.3f} mV, "
              f"model {1000 * v_out:.3f} mV")
    print(f"cap_ratio8 = {parameters['cin'] / parameters['cf8']:.5f}")
    print(f"ota_a0 = {parameters['a0']:.1f}")
    print(f"gain8_fit = {parameters['gain8']:.5f}")
    print(f"gain1_fit = {parameters['gain1']:.5f}")
    print(f"loss8_pct = {100 * parameters['loss8']:.4f}")
    print(f"vos8_mv = {1000 * parameters['vos8']:.3f}")
    print(f"vos1_mv = {1000 * parameters['vos1']:.3f}")
    print(f"sh_gain_fit = {parameters['sh_gain']:.5f}")
    print(f"pedestal_fit_mv = {1000 * parameters['pedestal']:.3f}")
    print(f"threshold_fit_mv = {1000 * parameters['threshold']:.3f}")
    print(f"worst_row = {row}")
    print(f"error_mv = {1000 * error:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fit.FitError, ReadoutError, subprocess.CalledProcessError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
