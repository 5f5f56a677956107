#!/usr/bin/env python3
"""Datasheet plots from the column's benches."""

import argparse
import concurrent.futures
import io
import math
import os
import shutil
import subprocess
import sys
import time
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import calibration_bench  # noqa: E402
import fit  # noqa: E402
import inl_post  # noqa: E402
import noise_post  # noqa: E402

readout = inl_post.readout

CONFIG = "signoff/column.toml"
LIMITS = "signoff/column.limits.toml"
BUILD = os.path.join(ROOT, "build", "plots")
PLOTS = os.path.join(ROOT, "doc", "plots")
SIGNOFF_MARK = ".signoff"
PARALLEL_RUNS = 2

VIEW = "OTA and array extracted"
EXTRACTED_CELLS = ("ota", "cds_array")
DPI = 100
PALETTE_COLOURS = 64
LARGEST_PNG = 60_000

# inl bench: forced gain 8, then forced gain 1
INL_CORNER = "tt"
GAIN8_ROWS = range(1, 10)
GAIN1_ROWS = range(10, 19)
INL_AGREEMENT = 1e-4

# settle bench: the second row's transfer from Cin reconnecting at 4.2 us to the S/H sample
SETTLE_CORNER = "ss_cold"
SETTLE_TEMPERATURES = (-40, 105)
SETTLE_START = 12.2e-6
SETTLE_FINAL = 13.59e-6
SETTLE_BAND = 0.6e-3
SETTLE_SHOWN = (11.8e-6, 13.6e-6)
SETTLE_DECK = "plot_run.sp"
SETTLE_LOG = "plot_run.log"
SETTLE_DATA = "settle.dat"
SETTLE_VECTORS = ("col", "out_cds")
SETTLE_AGREEMENT_NS = 2.0

# noise bench: groups in the order they are drawn, adding in power to the total
NOISE_CORNERS = ("tt", "ss_cold", "ff_hot")
NOISE_TEMPERATURE = 105
NOISE_TOTAL = "vn_in_uv"
NOISE_GROUPS = (("vn_column_uv", "pixel and column\nsampled"),
                ("vn_amplifier_uv", "amplifier\nsampled"),
                ("vn_hold_ktc_uv", "S/H kT/C\nsampled"),
                ("vn_follower_uv", "S/H follower\nhold"))
NOISE_AGREEMENT = 0.01

# calibration bench, corrected words of the sweep across the gain switch
CALIBRATION_CORNER = "tt"
CALIBRATION_LOG = "calibration_engine.log"
CALIBRATION_FIGURES = "command.log"
LEAST_SAMPLES = 10

PLOT_COUNT = 4


class PlotError(Exception):
    pass


# read the tools, configuration and logs

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                         "lines.markersize": 3.5})
    return plt


def read_toml(relative):
    path = os.path.join(ROOT, relative)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read {relative}: {error}")


def spec_limit(name, bound):
    for row in read_toml(LIMITS).get("spec", []):
        if row.get("name") == name and bound in row:
            return float(row[bound])
    raise PlotError(f"{LIMITS} has no {bound} for row {name}")


def configured_benches():
    return {bench.get("name") for bench in read_toml(CONFIG).get("bench", [])}


def read_text(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def values_of(path):
    try:
        return noise_post.read_values(path)
    except noise_post.BenchError as error:
        raise PlotError(str(error))


def wanted(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"{path} has no {', '.join(missing)}")
    return [values[name] for name in names]


# find and run the benches

def out_folder(bench, corner):
    return os.path.join(BUILD, f"{bench}_{corner}")


def run_folder(bench, corner, where):
    folder = os.path.join(out_folder(bench, corner), "spec", bench, where)
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}")
    return folder


def check_view(folder):
    """Every drawn cell must have been simulated from its extracted layout."""
    text = read_text(os.path.join(folder, "cells.spice"))
    for cell in EXTRACTED_CELLS:
        if f"* {cell}, extracted by Magic" not in text.splitlines():
            raise PlotError(f"{folder}/cells.spice does not hold {cell} extracted")
    return VIEW


def simulate(bench, corner):
    out = out_folder(bench, corner)
    if os.path.exists(out):
        # Delete only a folder that signoff wrote, because any other may hold someone's work.
        if not os.path.isfile(os.path.join(out, SIGNOFF_MARK)):
            raise PlotError(f"{out} exists and was not written by signoff")
        shutil.rmtree(out)
    os.makedirs(BUILD, exist_ok=True)
    log = f"{out}.log"
    print(f"datasheet_plots: running {bench} at {corner}", flush=True)
    started = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner,
                                 "--samples", "0", "-j", "1", "--out", out],
                                cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise PlotError(f"signoff sim {bench} at {corner} failed (exit {result.returncode}), "
                        f"see {log}")
    print(f"datasheet_plots: {bench} at {corner} done in {time.time() - started:.0f} s",
          flush=True)


# plot the transfer and INL

def transfer(waves):
    """Column step, held output and residual in % of 0.6 V of each forced-gain row."""
    try:
        _, values = inl_post.figures(waves, GAIN8_ROWS, GAIN1_ROWS)
        records = readout.rows_of(waves)
    except readout.ReadoutError as error:
        raise PlotError(str(error))
    curves = {}
    for gain, rows in ((8, GAIN8_ROWS), (1, GAIN1_ROWS)):
        steps = np.array([records[row]["step"] for row in rows])
        held = np.array([records[row]["held"] for row in rows])
        slope, intercept = np.polyfit(steps, held, 1)
        residual = (held - (slope * steps + intercept)) / inl_post.FULL_SCALE * 100
        inl = values[f"inl_g{gain}_pct"]
        if abs(np.max(np.abs(residual)) - inl) > INL_AGREEMENT * max(inl, 1e-3):
            raise PlotError(f"gain-{gain} residual disagrees with the bench's INL {inl:.4g}%")
        curves[gain] = {"step": steps, "held": held, "slope": slope, "intercept": intercept,
                        "residual": residual, "inl": inl}
    return curves


def plot_transfer(plt, curves, title, path):
    figure, axes = plt.subplots(2, 2, figsize=(6.8, 4.2), sharex="col",
                                gridspec_kw={"height_ratios": (3, 2)})
    for column, gain in enumerate((8, 1)):
        curve = curves[gain]
        steps_mv = curve["step"] * 1e3
        line = np.linspace(0, curve["step"].max(), 2)
        top, bottom = axes[0][column], axes[1][column]
        top.plot(line * 1e3, (curve["slope"] * line + curve["intercept"]) * 1e3, "--",
                 color="0.6", linewidth=0.8, label="fitted line")
        top.plot(steps_mv, curve["held"] * 1e3, "o", label="out_ref - out")
        top.set_title(f"gain {gain}, INL {curve['inl']:.3f}% of 0.6 V")
        top.set_ylabel("out_ref - out (mV)")
        top.legend(loc="upper left")
        top.grid(alpha=0.3)
        bottom.axhline(0, color="0.6", linewidth=0.8)
        bottom.plot(steps_mv, curve["residual"], "o-", linewidth=0.8)
        bottom.set_ylabel("residual (% of 0.6 V)")
        bottom.set_xlabel("column step (mV)")
        bottom.grid(alpha=0.3)
    figure.suptitle(title)
    save(plt, figure, path)


def make_transfer(plt):
    folder = run_folder("inl", INL_CORNER, INL_CORNER)
    view = check_view(folder)
    try:
        curves = transfer(readout.load(os.path.join(folder, "inl.dat")))
    except readout.ReadoutError as error:
        raise PlotError(str(error))
    printed = values_of(os.path.join(folder, "post.log"))
    for gain in (8, 1):
        bench_inl, = wanted(printed, [f"inl_g{gain}_pct"], f"{folder}/post.log")
        if abs(bench_inl - curves[gain]["inl"]) > INL_AGREEMENT * max(bench_inl, 1e-3):
            raise PlotError(f"inl.dat gives {curves[gain]['inl']:.6g}% at gain {gain}, "
                            f"the run printed {bench_inl:.6g}%")
        print(f"datasheet_plots: INL gain {gain} {curves[gain]['inl']:.4f}%", flush=True)
    title = f"inl bench at {INL_CORNER}, {view}"
    plot_transfer(plt, curves, title, os.path.join(PLOTS, "transfer_inl.png"))


# plot the settling

def settle_deck(text):
    """The run's deck with a wrdata of the last transient before .endc."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise PlotError(f"the settle deck has {len(ends)} .endc lines, one expected")
    lines.insert(ends[0], f"wrdata {SETTLE_DATA} " + " ".join(f"v({name})"
                                                             for name in SETTLE_VECTORS))
    return "\n".join(lines) + "\n"


def settle_folders():
    return {temperature: run_folder("settle", SETTLE_CORNER,
                                    f"{SETTLE_CORNER}_temp_{temperature}")
            for temperature in SETTLE_TEMPERATURES}


def rerun_settle(folder):
    """Run a copy of the run's deck in its own folder, with the start-up file signoff wrote."""
    with open(os.path.join(folder, SETTLE_DECK), "w") as handle:
        handle.write(settle_deck(read_text(os.path.join(folder, "run.sp"))))
    data = os.path.join(folder, SETTLE_DATA)
    if os.path.exists(data):
        os.remove(data)
    spice = os.path.join(out_folder("settle", SETTLE_CORNER), "spice")
    if not os.path.isfile(os.path.join(spice, ".spiceinit")):
        raise PlotError(f"no .spiceinit in {spice}")
    env = dict(os.environ, SPICE_USERINIT_DIR=spice, PDK="sky130A")
    print(f"datasheet_plots: ngspice {folder}/{SETTLE_DECK}", flush=True)
    with open(os.path.join(folder, SETTLE_LOG), "w") as handle:
        result = subprocess.run(["ngspice", "-b", SETTLE_DECK], cwd=folder, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise PlotError(f"ngspice failed in {folder} (exit {result.returncode}), "
                        f"see {SETTLE_LOG}")


def simulate_settle():
    simulate("settle", SETTLE_CORNER)
    for folder in settle_folders().values():
        rerun_settle(folder)


def settling(waves):
    """Error of out_cds to its final value, and the time of its last exit from the band."""
    try:
        # ask at both ends, so that a run short of either fails here
        final = readout.at(waves, "out_cds", SETTLE_FINAL)
        readout.at(waves, "out_cds", SETTLE_START)
    except readout.ReadoutError as error:
        raise PlotError(str(error))
    time_axis = waves["time"]
    inside = (time_axis >= SETTLE_START) & (time_axis <= SETTLE_FINAL)
    times = time_axis[inside]
    error = np.abs(waves["out_cds"][inside] - final)
    outside = np.nonzero(error > SETTLE_BAND)[0]
    if len(outside) == 0:
        raise PlotError("out_cds never leaves the band, so the step did not happen")
    last = outside[-1]
    if last + 1 >= len(times):
        raise PlotError("out_cds is outside the band at the sample")
    share = (error[last] - SETTLE_BAND) / (error[last] - error[last + 1])
    exit_time = times[last] + share * (times[last + 1] - times[last])
    return {"final": final, "settle_ns": (exit_time - SETTLE_START) * 1e9}


def plot_settling(plt, runs, title, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.2, 4.4), sharex=True)
    for temperature, run in runs.items():
        waves = run["waves"]
        shown = (waves["time"] >= SETTLE_SHOWN[0]) & (waves["time"] <= SETTLE_SHOWN[1])
        time_us = waves["time"][shown] * 1e6
        label = f"{temperature} C, {run['settle_ns']:.0f} ns"
        drawn, = top.plot(time_us, waves["out_cds"][shown], linewidth=0.9, label=label)
        error = np.abs(waves["out_cds"][shown] - run["final"]) * 1e3
        after = (waves["time"][shown] >= SETTLE_START) & (waves["time"][shown] <= SETTLE_FINAL)
        bottom.semilogy(time_us[after], np.maximum(error[after], 1e-4), linewidth=0.9,
                        color=drawn.get_color(), label=label)
        bottom.axvline((SETTLE_START * 1e9 + run["settle_ns"]) / 1e3, color=drawn.get_color(),
                       linestyle=":", linewidth=0.9)
    top.set_ylabel("out_cds (V)")
    top.legend(loc="lower right", title="settled to 0.1%")
    top.grid(alpha=0.3)
    bottom.axhline(SETTLE_BAND * 1e3, color="0.3", linestyle="--", linewidth=0.8,
                   label="0.1% of 0.6 V")
    bottom.axvline(SETTLE_START * 1e6, color="0.6", linewidth=0.8)
    bottom.set_ylim(1e-3, 1e3)
    bottom.set_ylabel("|out_cds - final| (mV)")
    bottom.set_xlabel("time (us), Cin reconnects at 12.2 us and the S/H samples at 13.6 us")
    bottom.legend(loc="upper right")
    bottom.grid(alpha=0.3)
    figure.suptitle(title)
    save(plt, figure, path)


def settle_run(folder):
    """Settling of one run from its data file, which must agree with the run's own figure."""
    try:
        waves = readout.load(os.path.join(folder, SETTLE_DATA), list(SETTLE_VECTORS))
    except readout.ReadoutError as error:
        raise PlotError(str(error))
    run = settling(waves)
    bench_ns, = wanted(values_of(os.path.join(folder, "run.log")), ["settle_ns"],
                       f"{folder}/run.log")
    if abs(run["settle_ns"] - bench_ns) > SETTLE_AGREEMENT_NS:
        raise PlotError(f"{SETTLE_DATA} settles in {run['settle_ns']:.1f} ns, "
                        f"the run printed {bench_ns:.1f} ns")
    run["waves"] = waves
    return run


def make_settling(plt):
    runs = {}
    views = set()
    for temperature, folder in settle_folders().items():
        views.add(check_view(folder))
        runs[temperature] = settle_run(folder)
        print(f"datasheet_plots: settling at {temperature} C "
              f"{runs[temperature]['settle_ns']:.1f} ns", flush=True)
    temperatures = " and ".join(f"{temperature} C" for temperature in runs)
    title = f"settle bench at {SETTLE_CORNER}, {temperatures}, gain 8, {views.pop()}"
    plot_settling(plt, runs, title, os.path.join(PLOTS, "settling.png"))


# plot the noise groups

def noise_groups(values, source):
    """Group figures in drawing order; they must add in power to the total."""
    names = [name for name, _ in NOISE_GROUPS]
    groups = wanted(values, names + [NOISE_TOTAL], source)
    total = groups.pop()
    if total <= 0 or any(value < 0 for value in groups):
        raise PlotError(f"{source}: noise figures not positive")
    summed = math.sqrt(sum(value ** 2 for value in groups))
    if abs(summed - total) > NOISE_AGREEMENT * total:
        raise PlotError(f"{source}: groups add to {summed:.4g} uV, {NOISE_TOTAL} is {total:.4g}")
    return groups, total


def plot_noise(plt, figures, limit, title, path):
    labels = [label for _, label in NOISE_GROUPS] + ["total"]
    positions = np.arange(len(labels))
    width = 0.8 / len(figures)
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    for index, (corner, (groups, total)) in enumerate(figures.items()):
        heights = groups + [total]
        bars = axis.bar(positions + (index - (len(figures) - 1) / 2) * width, heights, width,
                        label=corner)
        axis.bar_label(bars, fmt="%.1f", fontsize=6, padding=1)
    axis.axhline(limit, color="0.3", linestyle="--", linewidth=0.8,
                 label=f"limit {limit:g} uV")
    axis.set_xticks(positions, labels)
    axis.set_ylabel("input-referred noise (uV rms)")
    axis.set_ylim(0, 1.15 * max(limit, max(total for _, total in figures.values())))
    axis.legend(loc="upper left")
    axis.grid(alpha=0.3, axis="y")
    axis.set_title(title)
    save(plt, figure, path)


def make_noise(plt):
    figures = {}
    views = set()
    for corner in NOISE_CORNERS:
        folder = run_folder("noise", corner, f"{corner}_temp_{NOISE_TEMPERATURE}")
        views.add(check_view(folder))
        log = os.path.join(folder, "post.log")
        figures[corner] = noise_groups(values_of(log), log)
        print(f"datasheet_plots: noise at {corner} {figures[corner][1]:.1f} uV", flush=True)
    title = (f"noise bench at {', '.join(NOISE_CORNERS)}, {NOISE_TEMPERATURE} C, gain 8, "
             f"{views.pop()}\ngroups add in power to the total")
    plot_noise(plt, figures, spec_limit("noise", "max"), title,
               os.path.join(PLOTS, "noise_events.png"))


# plot the corrected transfer across the gain switch

def corrected_samples(text, source):
    """Column step, residual in uV at the column and gain-8 flag of every corrected word."""
    try:
        found = fit.figures(text, ["corrected", "black_level"], source)
        black_level = fit.one(found, "black_level", source)
    except fit.FitError as error:
        raise PlotError(str(error))
    samples = found.get("corrected", [])
    if not samples:
        raise PlotError(f"{source} has no corrected samples")
    if any(len(sample) != 4 for sample in samples):
        raise PlotError(f"{source}: a corrected line is not 'column step word gain8'")
    _, step, word, gain8 = np.array(samples).T
    if np.any((gain8 != 0) & (gain8 != 1)):
        raise PlotError(f"{source}: a gain bit is neither 0 nor 1")
    residual = ((word - black_level) * calibration_bench.WORD - step) * 1e6
    return step, residual, gain8 == 1


def threshold_of(text, source):
    try:
        return fit.one(fit.figures(text, ["threshold_mv"], source), "threshold_mv", source) / 1e3
    except fit.FitError as error:
        raise PlotError(str(error))


def switch_window(step, residual, gain8, threshold):
    """Samples beside the switch, each gain with enough of them."""
    near = np.abs(step - threshold) <= calibration_bench.SWEEP_HALF * (1 + 1e-6)
    for flag, name in ((True, "gain-8"), (False, "gain-1")):
        count = np.sum(near & (gain8 == flag))
        if count < LEAST_SAMPLES:
            raise PlotError(f"only {count} {name} samples beside the switch")
    return step[near], residual[near], gain8[near]


def plot_corrected(plt, step, residual, gain8, threshold, title, path):
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    for flag, label in ((True, "gain 8"), (False, "gain 1")):
        chosen = gain8 == flag
        axis.plot(step[chosen] * 1e3, residual[chosen], "o", markersize=2.5, label=label)
    axis.axvline(threshold * 1e3, color="0.3", linestyle="--", linewidth=0.8,
                 label=f"threshold {threshold * 1e3:.3f} mV")
    axis.axhline(0, color="0.6", linewidth=0.8)
    axis.set_xlabel("column step (mV)")
    axis.set_ylabel("corrected word less step (uV at the column)")
    axis.legend(loc="best")
    axis.grid(alpha=0.3)
    axis.set_title(title)
    save(plt, figure, path)


def corrected_run(folder):
    """Corner, view, threshold and the samples beside the switch of one calibration run."""
    corner = os.path.basename(os.path.normpath(folder))
    corners = {row.get("name") for row in read_toml(LIMITS).get("corner", [])}
    if corner not in corners:
        raise PlotError(f"{folder} is not a run folder named after a corner")
    view = check_view(folder)
    log = os.path.join(folder, CALIBRATION_LOG)
    step, residual, gain8 = corrected_samples(read_text(log), log)
    figures = os.path.join(folder, CALIBRATION_FIGURES)
    threshold = threshold_of(read_text(figures), figures)
    shown = switch_window(step, residual, gain8, threshold)
    print(f"datasheet_plots: {len(shown[0])} of {len(step)} corrected samples beside the switch",
          flush=True)
    return {"corner": corner, "view": view, "threshold": threshold, "samples": shown}


def make_corrected(plt, folder):
    run = corrected_run(folder)
    title = (f"calibration bench at {run['corner']}, engine on the model, calibration rows "
             f"on transistors ({run['view']})")
    plot_corrected(plt, *run["samples"], run["threshold"], title,
                   os.path.join(PLOTS, "corrected_switch.png"))


# save and run

def save(plt, figure, path):
    figure.tight_layout()
    os.makedirs(os.path.dirname(path), exist_ok=True)

    # Store a 64-colour palette image, which keeps a line plot near a third of its RGB size.
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS).save(path, optimize=True)
    if not os.path.isfile(path):
        raise PlotError(f"{path} was not written")
    size = os.path.getsize(path)
    if size > LARGEST_PNG:
        raise PlotError(f"{path} is {size} bytes, more than {LARGEST_PNG}")
    print(f"datasheet_plots: wrote {os.path.relpath(path, ROOT)} ({size / 1e3:.0f} kB)",
          flush=True)


def calibration_source(arguments):
    """The calibration run folder to plot, and whether the script must run it first."""
    if arguments.calibration:
        return os.path.abspath(arguments.calibration), False
    if "calibration" not in configured_benches():
        raise PlotError(f"calibration is not a bench in {CONFIG}: give --calibration with the "
                        "folder of a calibration run")
    folder = os.path.join(out_folder("calibration", CALIBRATION_CORNER), "spec", "calibration",
                          CALIBRATION_CORNER)
    return folder, not arguments.reuse


def run_all(jobs):
    """Run the simulations two at a time; every failure is reported."""
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {pool.submit(job): name for name, job in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                future.result()
            except PlotError as error:
                failures.append(f"{futures[future]}: {error}")
    return failures


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from the column's benches.")
    parser.add_argument("--reuse", action="store_true",
                        help="plot from the runs in build/plots without simulating")
    parser.add_argument("--calibration", metavar="DIR",
                        help="run folder of the calibration bench (spec/calibration/CORNER)")
    arguments = parser.parse_args(argv[1:])
    started = time.time()
    failures = []

    # check matplotlib before any run
    try:
        plt = pyplot()
    except PlotError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1

    # find the calibration run
    calibration = None
    try:
        calibration, run_calibration = calibration_source(arguments)
    except PlotError as error:
        failures.append(f"corrected_switch: {error}")
        run_calibration = False

    # simulate, settle first because it is the longest
    if not arguments.reuse:
        jobs = [("settle", simulate_settle), ("inl", lambda: simulate("inl", INL_CORNER))]
        jobs += [(f"noise {corner}", lambda corner=corner: simulate("noise", corner))
                 for corner in NOISE_CORNERS]
        if run_calibration:
            jobs.append(("calibration", lambda: simulate("calibration", CALIBRATION_CORNER)))
        simulated = run_all(jobs)
        failures += simulated
        if simulated:
            for failure in failures:
                print(f"datasheet_plots: error: {failure}", file=sys.stderr)
            return 1

    # draw each plot from its runs
    plots = [("transfer_inl", lambda: make_transfer(plt)),
             ("settling", lambda: make_settling(plt)),
             ("noise_events", lambda: make_noise(plt))]
    if calibration:
        plots.append(("corrected_switch", lambda: make_corrected(plt, calibration)))
    for name, draw in plots:
        try:
            draw()
        except PlotError as error:
            failures.append(f"{name}: {error}")

    for failure in failures:
        print(f"datasheet_plots: error: {failure}", file=sys.stderr)
    print(f"datasheet_plots: {PLOT_COUNT - len(failures)} of {PLOT_COUNT} plots written in "
          f"{time.time() - started:.0f} s", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
