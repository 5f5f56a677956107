#!/usr/bin/env python3
"""Gain-8 read noise from the noise bench"""

import cmath
import math
import os
import re
import sys

GAIN = 8.0
PILOT_OHMS = 1e9
LIST_LENGTH = 6

# runs, in the order the deck writes them
RUNS = ("reset", "park", "transfer", "hold")

# fully-on nfet_g5v0d10v5 switches and the pilot resistor across each
SWITCHES = {
    "rpilot_tg": "m.xarray.xsn.msky130_fd_pr__nfet_g5v0d10v5",
    "rpilot_sink": "m.xsink.xmgs.msky130_fd_pr__nfet_g5v0d10v5",
    "rpilot_sel": "m.xpixel.xmsel.msky130_fd_pr__nfet_g5v0d10v5",
    "rpilot_bias": "m.xbias.xmct.msky130_fd_pr__nfet_g5v0d10v5",
}

HOLD_SWITCH = "m.xsh.xmgate.msky130_fd_pr__nfet_01v8"
COLUMN_BLOCKS = ("xpixel", "xsink", "xbias", "xline")

NUMBER = r"([-+0-9.eE]+|-?nan|-?inf)"


class BenchError(Exception):
    pass


def read_values(path):
    """Read 'name = number' lines; every number must be finite."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\S+)\s*=\s*" + NUMBER + r"\s*$", line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}: {match.group(1)} is not a number")
            if not math.isfinite(value):
                raise BenchError(f"{path}: {match.group(1)} = {value}")
            values[match.group(1)] = value
    if not values:
        raise BenchError(f"{path} holds no values")
    return values


def device_shares(values, path):
    """Split onoise_total (V^2) into one share per device, with the channel noise apart."""
    if "onoise_total" not in values:
        raise BenchError(f"{path} has no onoise_total")
    shares = {}
    channel = {}
    for name, value in values.items():
        mos = re.match(r"^onoise_total\.(m\..*\.msky130_fd_pr__\w+?)(?:\.(\w+))?$", name)
        resistor = re.match(r"^onoise_total_(r[\w.]+)$", name)
        if mos and mos.group(2) is None:
            shares[mos.group(1)] = value
        elif mos and mos.group(2) == "id":
            channel[mos.group(1)] = value
        elif resistor and not re.search(r"_(thermal|1overf)$", name):
            shares[resistor.group(1)] = value
    total = values["onoise_total"]
    scale = sum(abs(value) for value in shares.values())
    if not shares or abs(sum(shares.values()) - total) > 1e-6 * scale:
        raise BenchError(f"{path}: device shares do not add up to onoise_total")
    return shares, channel


def correct_switches(shares, channel, gds, path):
    """Replace each switch's channel noise by 4kT gds through its pilot's transfer."""
    for pilot, device in SWITCHES.items():
        if pilot not in shares or device not in shares or device not in channel:
            raise BenchError(f"{path}: no share for {pilot} or {device}")
        key = f"@{device}[gds]"
        if key not in gds or gds[key] <= 0:
            raise BenchError(f"{path}: no gds for {device}")
        shares[device] += shares[pilot] * PILOT_OHMS * gds[key] - channel[device]
        shares[pilot] = 0.0
    return shares


def group(name):
    block = name.split(".")[1] if "." in name else ""
    if block in COLUMN_BLOCKS:
        return "column"
    if block == "xsh":
        return "sample_hold"
    return "amplifier"


def group_totals(shares):
    totals = {"column": 0.0, "amplifier": 0.0, "sample_hold": 0.0}
    for name, value in shares.items():
        totals[group(name)] += value
    return totals


def check_negative(shares, run):
    """Tolerate small negative shares, which are rounding, and refuse large ones."""
    total = sum(shares.values())
    negative = {name: value for name, value in shares.items() if value < 0}
    if total <= 0 or -sum(negative.values()) > 0.01 * total:
        names = ", ".join(sorted(negative))
        raise BenchError(f"{run}: negative noise from {names}")


def hold_parameters(ac):
    """Hold capacitance, track capacitance and S/H gain from the AC measures."""
    needed = ("track_charge_re", "track_charge_im", "track_gate_re", "track_gate_im",
              "track_plate_re", "track_plate_im", "hold_charge_re", "hold_charge_im",
              "hold_gate_re", "hold_gate_im", "follower_gain")
    for name in needed:
        if name not in ac:
            raise BenchError(f"AC measure {name} is missing")
    track_charge = complex(ac["track_charge_re"], ac["track_charge_im"])
    track_gate = complex(ac["track_gate_re"], ac["track_gate_im"])
    track_plate = complex(ac["track_plate_re"], ac["track_plate_im"])
    hold_charge = complex(ac["hold_charge_re"], ac["hold_charge_im"])
    hold_gate = complex(ac["hold_gate_re"], ac["hold_gate_im"])
    if abs(hold_gate) == 0 or abs(track_plate) == 0:
        raise BenchError("AC measures of the hold node are zero")
    node_pf = (hold_charge / hold_gate).real
    hold_pf = ((node_pf * track_gate - track_charge) / track_plate).real
    gain = ac["follower_gain"] * hold_pf / node_pf
    if not (0.2 < hold_pf < 5 and hold_pf < node_pf < 5 * hold_pf and 0.5 < gain < 1.05):
        raise BenchError(f"implausible S/H: C_H {hold_pf} pF, node {node_pf} pF, gain {gain}")
    return hold_pf, node_pf, gain


def analyse(folder):
    ac = read_values(os.path.join(folder, "noise_ac.txt"))
    for name in ("park_parasitic", "transfer_parasitic"):
        if name not in ac:
            raise BenchError(f"AC measure {name} is missing")
    if not (0 <= ac["park_parasitic"] < 0.5 and 0 <= ac["transfer_parasitic"] < 4):
        raise BenchError("implausible summing-node parasitics")
    hold_pf, node_pf, sh_gain = hold_parameters(ac)

    groups = {}
    shares_by_run = {}
    for run in RUNS:
        path = os.path.join(folder, f"noise_{run}.txt")
        shares, channel = device_shares(read_values(path), path)
        gds = read_values(os.path.join(folder, f"noise_{run}_op.txt"))
        shares = correct_switches(shares, channel, gds, path)
        if run == "hold":
            # The hold switch is open during conversion; its noise was sampled in the transfer run.
            shares[HOLD_SWITCH] = 0.0
        check_negative(shares, run)
        groups[run] = group_totals(shares)
        shares_by_run[run] = shares

    # Weights at the input, from charge on the summing node (Cin = 8C, Cf = C, 7C parked):
    # reset   charge frozen by phi_r, per Cin; 7/8 of it leaves with 7C, so 1/8 remains
    # park    charge on 7C when phi_az falls, per 7C; 7C/Cf/8 = 7/8
    # transfer  hold-node charge per pF, divided by C_H and the gain
    # hold    follower output, divided by the S/H gain and the gain
    weight = {
        "reset": 1 / GAIN,
        "park": (GAIN - 1) / GAIN,
        "transfer": 1 / (GAIN * hold_pf),
        "hold": 1 / (GAIN * sh_gain),
    }

    def input_uv(power):
        return 1e6 * math.sqrt(max(power, 0.0))

    # phi_r and phi_az fall 0.1 us apart, well inside the correlation time of most column
    # noise, so the column line's two samples are added in amplitude, an upper bound.
    reset, park, transfer, hold = (groups[run] for run in RUNS)
    events = {
        "vn_phi_r_uv": input_uv(weight["reset"] ** 2 * (reset["amplifier"] + reset["sample_hold"])),
        "vn_column_at_reset_uv": input_uv(weight["reset"] ** 2 * reset["column"])
                                 + input_uv(weight["park"] ** 2 * park["column"]),
        "vn_park_7c_uv": input_uv(weight["park"] ** 2 * (park["amplifier"] + park["sample_hold"])),
        "vn_column_transfer_uv": input_uv(weight["transfer"] ** 2 * transfer["column"]),
        "vn_ota_transfer_uv": input_uv(weight["transfer"] ** 2 * transfer["amplifier"]),
        "vn_hold_ktc_uv": input_uv(weight["transfer"] ** 2 * transfer["sample_hold"]),
        "vn_follower_uv": input_uv(weight["hold"] ** 2 * sum(hold.values())),
    }
    total = math.sqrt(sum(value ** 2 for value in events.values()))
    figures = {"vn_in_uv": total}
    figures.update(events)
    figures["inv_beta8"] = GAIN + 1 + ac["transfer_parasitic"]
    figures["sh_gain"] = sh_gain
    figures["hold_cap_pf"] = hold_pf
    return figures, shares_by_run, weight


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"noise_post: reading {folder}")
    try:
        figures, shares_by_run, weight = analyse(folder)
    except BenchError as error:
        print(f"noise_post: error: {error}", file=sys.stderr)
        return 1

    # list the largest devices of each run, referred to the input
    for run in RUNS:
        shares = shares_by_run[run]
        largest = sorted(shares, key=lambda name: -shares[name])[:LIST_LENGTH]
        print(f"largest in {run} (uV at the input):")
        for name in largest:
            value = 1e6 * weight[run] * math.sqrt(max(shares[name], 0.0))
            print(f"  {name:58s} {value:8.2f}")

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
