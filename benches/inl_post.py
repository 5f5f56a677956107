#!/usr/bin/env python3
"""INL figures from the forced-gain level sweep."""

import sys

import numpy as np

import readout_post as readout

FULL_SCALE = 0.6
LEVELS = 9
# least top level a gain must reach at the column: 3 mV under the 63 mV gain decision, and 10 mV
# under full scale
REACH = {"g8": 0.063 - 0.003, "g1": 0.590}


def best_fit_inl(steps, held):
    """Greatest distance from the least-squares line, in % of 0.6 V."""
    steps, held = np.asarray(steps, float), np.asarray(held, float)
    if len(steps) < LEVELS:
        raise readout.ReadoutError(f"{len(steps)} levels, at least {LEVELS} needed")
    if np.ptp(steps) <= 0:
        raise readout.ReadoutError("the levels do not span a range")
    slope, intercept = np.polyfit(steps, held, 1)
    residual = held - (slope * steps + intercept)
    return float(np.max(np.abs(residual)) / FULL_SCALE * 100), float(slope)


def figures(waves, gain8_rows, gain1_rows):
    records = readout.rows_of(waves)
    if len(records) < gain8_rows[-1] + 1 or len(records) < gain1_rows[-1] + 1:
        raise readout.ReadoutError(f"only {len(records)} rows in the run")
    values = {}
    lines = []
    for name, rows, forced in (("g8", gain8_rows, True), ("g1", gain1_rows, False)):
        chosen = [records[row] for row in rows]
        for record in chosen:
            lines.append("row {:2d} gain8 {:d} step {:8.3f} mV held {:8.3f} mV".format(
                record["row"], int(record["gain8"]), record["step"] * 1e3, record["held"] * 1e3))
            if record["gain8"] != forced:
                raise readout.ReadoutError(f"row {record['row']} did not take its forced gain")
        steps = [r["step"] for r in chosen]
        top = reached(steps, REACH[name], name)
        inl, slope = best_fit_inl(steps, [r["held"] for r in chosen])
        values[f"inl_{name}_pct"] = inl
        values[f"slope_{name}"] = slope
        values[f"inl_{name}_top_mv"] = top * 1e3
    return lines, values


def reached(steps, end, name):
    """Largest column step of one gain's levels, which must reach end."""
    top = float(np.max(steps))
    # round to 1 uV so that a level on the end counts as reaching it
    if round(top, 6) < round(end, 6):
        raise readout.ReadoutError(f"{name} levels reach {top * 1e3:.3f} mV at the column, "
                                   f"short of {end * 1e3:.1f} mV")
    return top


def main(argv):
    return readout.report("inl", "inl.dat",
                          lambda waves: figures(waves, range(1, 10), range(10, 19)), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
