#!/usr/bin/env python3
"""Simulator tolerance study of the sub-millivolt rows."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/column.toml"
CORNER = "tt"
MOST_JOBS = 2
TIGHTER = 10.0

# row of the specification and the bench that prints its figure
ROWS = [
    ("hold_flat", "readout"),
    ("inl_gain8", "inl"),
    ("inl_gain1", "inl"),
    ("settling_every_corner", "settle"),
    ("comparator_kickback", "comparator_block"),
    ("gain_offset_step", "gain_offset_step"),
    ("supply_step_vdd", "supply_step"),
    ("bus_settle", "bus_settle"),
    ("model_match", "model"),
    ("discontinuity", "calibration"),
    ("discontinuity_transistor", "calibration"),
    ("dark_offset_transistor", "calibration"),
]

# folders of the copy whose reltol settings are rewritten and checked
SETTING_FOLDERS = ["signoff", "benches", "model", "analog"]
SETTING_SUFFIXES = (".spice", ".sp", ".cir", ".py", ".toml", ".sh")
RELTOL = re.compile(r"\breltol\s*=\s*([-+0-9.eE]+)", re.I)
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.I | re.M)
DECK_END = re.compile(r"^\s*\.end\s*$", re.I | re.M)


class StudyError(Exception):
    pass


# configuration

def load_config(root):
    """Rows and benches of the configuration and the files it includes."""
    specs, benches, options = {}, {}, []

    def read(relative):
        path = os.path.join(root, relative)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"cannot read {relative}: {error}")
        if "include" in data:
            read(data["include"])
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        if "options" in data.get("spice", {}):
            options.append(data["spice"]["options"])

    read(CONFIG)
    return specs, benches, options


def base_tolerance(options):
    """The reltol that [spice] options gives every simulation."""
    found = [float(value) for text in options for value in RELTOL.findall(text)]
    if len(found) != 1:
        raise StudyError(f"[spice] options must set reltol exactly once, found {len(found)}")
    return found[0]


def limit_of(spec):
    """Limit text and the magnitude that a change is judged against."""
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    bounds = [abs(value) for value in (low, high) if value is not None and value != 0]
    if not bounds:
        raise StudyError(f"row {spec['name']} has no nonzero limit")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g} {unit}"
    elif high is not None:
        text = f"at most {high:g} {unit}"
    else:
        text = f"at least {low:g} {unit}"
    return text.strip(), min(bounds)


def bench_files(bench):
    """Files that a bench needs: its deck and post script, or its command's script."""
    files = []
    if "deck" in bench:
        files.append(bench["deck"])
    for key in ("post", "command"):
        files += [word for word in bench.get(key, "").split()
                  if word.endswith((".py", ".sh", ".spice"))]
    return files


def plan(root, names):
    """Study rows with figure, limit and bench, failing on any missing row or bench file."""
    specs, benches, options = load_config(root)
    rows = []
    for name, bench_name in ROWS:
        if names and name not in names:
            continue
        if name not in specs:
            raise StudyError(f"no row {name} in {CONFIG}")
        spec = specs[name]
        bench_part, figure = spec["figure"].split(".", 1)
        if bench_part != bench_name or bench_name not in benches:
            raise StudyError(f"row {name} reads {spec['figure']}, not a figure of {bench_name}")
        missing = [path for path in bench_files(benches[bench_name])
                   if not os.path.isfile(os.path.join(root, path))]
        if missing:
            raise StudyError(f"bench {bench_name} of row {name} is missing {', '.join(missing)}")
        text, magnitude = limit_of(spec)
        rows.append({"row": name, "bench": bench_name, "figure": figure, "limit": text,
                     "magnitude": magnitude, "unit": spec.get("unit", ""),
                     "samples": spec.get("samples", 0)})
    unknown = set(names) - {name for name, _ in ROWS}
    if unknown:
        raise StudyError(f"not rows of the study: {', '.join(sorted(unknown))}")
    return rows, base_tolerance(options)


# scratch copies at each tolerance

def copy_tree(source, target):
    """Working tree without build products, plus the drawn cells signoff extracts."""
    if os.path.exists(target):
        shutil.rmtree(target)
    shutil.copytree(source, target, symlinks=True,
                    ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    layout = os.path.join(source, "build", "layout")
    if not os.path.isdir(layout):
        raise StudyError("no build/layout: run make layout first")
    shutil.copytree(layout, os.path.join(target, "build", "layout"))


def setting_files(root):
    for folder in SETTING_FOLDERS:
        for directory, _, names in os.walk(os.path.join(root, folder)):
            for name in sorted(names):
                if name.endswith(SETTING_SUFFIXES):
                    yield os.path.join(directory, name)


def set_tolerance(root, value):
    """Rewrite every reltol setting of the copy to value.
    Returns the count of settings and the files that held another value."""
    count, changed = 0, []
    for path in setting_files(root):
        with open(path) as handle:
            text = handle.read()
        found = RELTOL.findall(text)
        if found:
            count += len(found)
            changed += [(os.path.relpath(path, root), float(old)) for old in found
                        if not same(float(old), value)]
            with open(path, "w") as handle:
                handle.write(RELTOL.sub(f"reltol={value:g}", text))
    return count, changed


def check_settings(root, value):
    """Fail on any reltol setting of the copy other than value."""
    for path in setting_files(root):
        with open(path) as handle:
            for found in RELTOL.findall(handle.read()):
                if not same(float(found), value):
                    raise StudyError(f"{path} sets reltol={found}, not {value:g}")


def short(value):
    """A tolerance as written in the table, 1e-5."""
    mantissa, exponent = f"{value:e}".split("e")
    return mantissa.rstrip("0").rstrip(".") + "e" + str(int(exponent))


def same(first, second):
    return abs(first - second) <= 1e-9 * max(abs(first), abs(second))


# tolerance reaching each simulation

def include_paths(text, directory, root):
    for match in INCLUDE.finditer(text):
        word = match.group(1).strip("\"'")
        for base in (directory, root):
            path = os.path.normpath(os.path.join(base, word))
            if os.path.isfile(path):
                yield path
                break
        else:
            yield None if not os.path.isabs(word) else word


def deck_tolerances(deck, root, inside):
    """reltol values in a deck and the files it includes from inside the given folders."""
    values, seen, queue = [], set(), [deck]
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        with open(path, errors="replace") as handle:
            text = handle.read()
        values += [float(value) for value in RELTOL.findall(text)]
        for included in include_paths(text, os.path.dirname(path), root):
            if included is None:
                raise StudyError(f"{path}: an include cannot be found")
            if any(included.startswith(folder + os.sep) for folder in inside):
                if not os.path.isfile(included):
                    raise StudyError(f"{path}: no file {included}")
                queue.append(included)
    return values


def decks_of(folder):
    for directory, _, names in os.walk(folder):
        for name in sorted(names):
            if name.endswith((".sp", ".spice", ".cir")):
                path = os.path.join(directory, name)
                with open(path, errors="replace") as handle:
                    if DECK_END.search(handle.read()):
                        yield path


def check_run(folder, root, value):
    """Every deck ngspice ran in a run folder sets reltol, and only to value."""
    decks = list(decks_of(os.path.join(folder, "spec")))
    if not decks:
        raise StudyError(f"{folder}: no deck found")
    for deck in decks:
        found = deck_tolerances(deck, root, [os.path.abspath(root), os.path.abspath(folder)])
        if not found:
            raise StudyError(f"{deck}: sets no reltol")
        wrong = [number for number in found if not same(number, value)]
        if wrong:
            raise StudyError(f"{deck}: reltol={wrong[0]:g}, not {value:g}")
    return len(decks)


# signoff output

def parse_figures(output, bench, corner=CORNER):
    """Figures of one bench's summary line in the output of signoff sim, as printed."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", re.M)
    lines = pattern.findall(output)
    if len(lines) != 1:
        raise StudyError(f"{len(lines)} summary lines of {bench} at {corner}, expected 1")
    figures = {}
    for item in lines[0].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item.strip())
        if not match:
            raise StudyError(f"{bench} at {corner}: cannot read '{item.strip()}' in its summary")
        figures[match.group(1)] = match.group(2)
    return figures


def figure_of(output, bench, figure, corner=CORNER):
    """One figure printed once, as a number."""
    figures = parse_figures(output, bench, corner)
    if figure not in figures:
        raise StudyError(f"{bench} at {corner} printed no {figure}")
    try:
        value = float(figures[figure])
    except ValueError:
        raise StudyError(f"{bench} at {corner}: {figure} is '{figures[figure]}', not one number")
    if value != value or value in (float("inf"), float("-inf")):
        raise StudyError(f"{bench} at {corner}: {figure} is {value}")
    return value


# table

def compare(row, loose, tight):
    change = tight - loose
    share = abs(change) / row["magnitude"]
    return change, share, "converged" if share <= 1 / TIGHTER else "needs tighter"


def table(rows, results, loose, tight):
    header = ["row", "figure", "limit", f"at {short(loose)}", f"at {short(tight)}", "change",
              "change/limit", f"CPU s {short(loose)}", f"CPU s {short(tight)}", "verdict"]
    lines = []
    for row in rows:
        first, second = results[row["row"]][loose], results[row["row"]][tight]
        change, share, verdict = compare(row, first["value"], second["value"])
        if verdict == "needs tighter":
            verdict = f"needs {short(tight)}"
        lines.append([row["row"], f"{row['bench']}.{row['figure']}", row["limit"],
                      f"{first['value']:.5g}", f"{second['value']:.5g}", f"{change:+.3g}",
                      f"{share:.3f}", f"{first['cpu']:.0f}", f"{second['cpu']:.0f}", verdict])
    widths = [max(len(text) for text in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    body = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(),
            rule]
    body += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
             for line in lines]
    body.append(rule)
    return "\n".join(body) + "\n"


# runs

def run_bench(tree, bench, rows, value, output, lock):
    """One bench at one tolerance: its CPU seconds and the figures of its rows."""
    folder = os.path.join(output, bench)
    if os.path.exists(folder):
        shutil.rmtree(folder)
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0",
               "-j", "1", "--out", folder]
    with lock:
        print(f"tolerance: {bench} at reltol {short(value)} started", flush=True)
    start = time.monotonic()
    with open(folder + ".log", "w") as log:
        process = subprocess.Popen(command, cwd=tree, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(folder + ".log") as log:
        text = log.read()

    # signoff exits 1 for a missed limit as well, so the figures and the decks decide
    figures = {row["figure"]: figure_of(text, bench, row["figure"]) for row in rows}
    decks = check_run(folder, tree, value)
    with lock:
        found = ", ".join(f"{name} = {number:.5g}" for name, number in figures.items())
        print(f"tolerance: {bench} at reltol {short(value)} gave {found} in {cpu:.0f} s CPU, "
              f"{time.monotonic() - start:.0f} s wall, {decks} decks at reltol {short(value)}",
              flush=True)
    return {"figures": figures, "cpu": cpu}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rows", nargs="*", help="rows to study, all when none is given")
    parser.add_argument("--jobs", "-j", type=int, default=MOST_JOBS)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "tolerance"))
    args = parser.parse_args(argv[1:])
    if not 1 <= args.jobs <= MOST_JOBS:
        print(f"tolerance: at most {MOST_JOBS} simulations at once", file=sys.stderr)
        return 1
    try:
        rows, loose = plan(ROOT, args.rows)
        tight = loose / TIGHTER
        for row in rows:
            if row["samples"]:
                print(f"tolerance: {row['row']} is a row of {row['samples']} mismatch samples, "
                      "studied on the nominal column", flush=True)

        # copy the tree once and make a second copy at the tighter tolerance
        out = os.path.abspath(args.out)
        trees = {value: os.path.join(out, f"reltol_{short(value)}", "tree")
                 for value in (loose, tight)}
        print(f"tolerance: copying the tree to {trees[loose]}", flush=True)
        copy_tree(ROOT, trees[loose])
        copy_tree(trees[loose], trees[tight])

        # set one tolerance throughout each copy
        # A bench that already sets its own tighter reltol runs at the base one in the first
        # copy, so that its row is judged like every other.
        for value, tree in trees.items():
            count, changed = set_tolerance(tree, value)
            if not count:
                raise StudyError("no reltol setting in the tree")
            for path, old in changed:
                if value == loose:
                    print(f"tolerance: {path} sets reltol={short(old)}, run at {short(value)} "
                          "in the first copy", flush=True)
            check_settings(tree, value)

        # run every bench at both tolerances, two at most at once
        lock = threading.Lock()
        benches = list(dict.fromkeys(row["bench"] for row in rows))
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs)
        futures = {pool.submit(run_bench, trees[value], bench,
                               [row for row in rows if row["bench"] == bench], value,
                               os.path.dirname(trees[value]), lock): (bench, value)
                   for bench in benches for value in (loose, tight)}
        runs = {}
        try:
            for future in concurrent.futures.as_completed(futures):
                runs[futures[future]] = future.result()
        finally:
            # Stop queued runs after a failure; the ones under way finish on their own.
            pool.shutdown(wait=True, cancel_futures=True)
        results = {}
        for row in rows:
            results[row["row"]] = {}
            for value in (loose, tight):
                run = runs[row["bench"], value]
                results[row["row"]][value] = {"value": run["figures"][row["figure"]],
                                              "cpu": run["cpu"]}

        text = table(rows, results, loose, tight)
        with open(os.path.join(out, "table.rst"), "w") as handle:
            handle.write(text)
        print(text, end="")
        print(f"tolerance: table in {os.path.join(out, 'table.rst')}")
    except (StudyError, OSError) as error:
        print(f"tolerance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
