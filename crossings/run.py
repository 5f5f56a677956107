#!/usr/bin/env python3
"""Crossing runs of the column."""

import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/column.toml"
OUT = "build/crossings"
BENCHES = ["readout", "settle", "comparator_block", "ota_loop", "column_sink_block",
           "sample_hold_block", "bias_startup"]
# The trim pick runs where the passives pull the bias furthest, and nowhere else.
ONLY_AT = {"trim": ["tt_rclow", "ss_cold"]}
JOBS = 2

FIGURE = re.compile(r"^[A-Za-z_]\w*=\S+$")
UNMET_ROW = re.compile(r"^row (\S+), (?!met )(.*)$", re.M)


def corners(path=CONFIG):
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    return [(corner["name"], corner["temp"]) for corner in config.get("corner", [])]


def included_corners():
    """Corners of the files that the crossing configuration includes, CI's own among them."""
    found = []
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        pending = [tomllib.load(handle).get("include")]
    while pending:
        path = pending.pop()
        if not path:
            continue
        found += corners(path)
        with open(os.path.join(ROOT, path), "rb") as handle:
            pending.append(tomllib.load(handle).get("include"))
    return found


def parse(bench, corner, text, code):
    """Status and figures of one run from signoff's output."""
    result = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (.*)$", re.M)
    lines = result.findall(text)
    figures = {}
    problems = []
    if len(lines) != 1:
        problems.append(f"{len(lines)} result lines")
    else:
        items = lines[0].split(", ")
        if all(FIGURE.match(item) for item in items):
            figures = dict(item.split("=", 1) for item in items)
        else:
            problems.append(lines[0])

    # Rows left unmeasured by a failed run add nothing to its own message.
    for name, verdict in UNMET_ROW.findall(text):
        if figures or not verdict.startswith("not measured"):
            problems.append(f"row {name} {verdict}")
    if code != 0 and not problems:
        problems.append(f"signoff exited with {code}")
    return figures, problems


def run(bench, corner, temp):
    name = f"{bench}.{corner}"
    log = os.path.join(OUT, name + ".log")

    # The corner's own temperature replaces any sweep that a row asks for, so each bench runs once.
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"temp={temp}",
               "--samples", "0", "-j", "1", "--out", os.path.join(OUT, name)]
    print(f"running {bench} at {corner}", flush=True)
    with open(os.path.join(ROOT, log), "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with open(os.path.join(ROOT, log)) as handle:
        text = handle.read()

    figures, problems = parse(bench, corner, text, process.returncode)
    cpu = usage.ru_utime + usage.ru_stime
    status = f"{len(problems)} failures, first: {problems[0]}" if problems else "ok"
    print(f"{bench} at {corner}: {status} ({cpu:.1f} s)", flush=True)
    return {"bench": bench, "corner": corner, "figures": figures, "problems": problems,
            "cpu": cpu, "log": log}


def plan(crossing, included=()):
    """Bench, corner and temperature of every run, in the order they start."""
    temps = dict(included)
    temps.update(crossing)
    jobs = [(bench, corner, temp) for corner, temp in crossing for bench in BENCHES]
    for bench, names in ONLY_AT.items():
        for corner in names:
            if corner not in temps:
                raise SystemExit(f"error: {bench} needs corner {corner}, missing from {CONFIG} and its includes")
            jobs.append((bench, corner, temps[corner]))
    return jobs


def summary(results, all_corners):
    lines = [f"Crossing runs, signoff sim {CONFIG}, one thread a run", ""]
    for bench in BENCHES + list(ONLY_AT):
        corner_names = ONLY_AT.get(bench, all_corners)
        runs = {item["corner"]: item for item in results if item["bench"] == bench}
        names = []
        for corner in corner_names:
            for figure in runs[corner]["figures"]:
                if figure not in names:
                    names.append(figure)
        rows = [["figure"] + corner_names,
                ["status"] + ["ok" if not runs[c]["problems"] else "FAIL" for c in corner_names],
                ["cpu_s"] + [f"{runs[c]['cpu']:.1f}" for c in corner_names]]
        rows += [[name] + [runs[c]["figures"].get(name, "-") for c in corner_names]
                 for name in names]
        widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
        lines.append(bench)
        for row in rows:
            lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        lines.append("")

    failures = [item for item in results if item["problems"]]
    lines.append(f"failures: {len(failures)} of {len(results)} runs")
    for item in failures:
        for problem in item["problems"]:
            lines.append(f"  {item['bench']} at {item['corner']}: {problem} ({item['log']})")
    lines.append(f"CPU: {sum(item['cpu'] for item in results):.0f} s")
    return lines


def main():
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    crossing = corners()
    jobs = plan(crossing, included_corners())
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    lines = summary(results, [corner for corner, _ in crossing])
    path = os.path.join(ROOT, OUT, "summary.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"summary in {os.path.relpath(path, ROOT)}")
    return 1 if any(item["problems"] for item in results) else 0


if __name__ == "__main__":
    sys.exit(main())
