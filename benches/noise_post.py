#!/usr/bin/env python3
"""Gain-8 read noise from the noise bench"""

import math
import os
import re
import sys

import numpy as np

GAIN = 8.0
PILOT_OHMS = 1e9
LIST_LENGTH = 8

# runs, in the order the deck writes them
RUNS = ("reset", "park", "transfer", "hold")
SAMPLED = ("reset", "park", "transfer")

# sampling instants in the row
T_RESET = 2.4e-6
T_PARK = 2.5e-6
T_SIGNAL = 5.6e-6

# Sign of each sampled run in the held output. .noise gives magnitudes only, so each device's
# transfers to the three probes are taken in phase and with the signs that the column line and
# the OTA input have, for which the held output is |A_t - A_r - A_p| with every A positive.
SIGNS = {"reset": -1.0, "park": -1.0, "transfer": 1.0}

# Integration grid: (lower edge, upper edge, linear step in Hz, or 0 for a log grid).
# A cross term between two instants is kept on a tier only where the step resolves its
# period, and above that it has averaged out. Every band edge below is a grid point.
F_LOW = 10.0
F_HIGH = 10e9
GRID = ((F_LOW, 10e3, 0.0), (10e3, 100e3, 500.0), (100e3, 20e6, 2.5e3), (20e6, 1e9, 50e3),
        (1e9, F_HIGH, 0.0))
LOG_POINTS = 100
STEPS_PER_PERIOD = 20

# bands of the printed breakdown
BANDS = (10.0, 1e3, 10e3, 100e3, 1e6, 10e6)

# Fully-on nfet_g5v0d10v5 switches: the pilot resistor across each, the devices that make the
# switch (a pattern, since the drawn column switch is extracted as numbered fingers), and the
# device whose gds stands for them. The column switch's gds comes from a bench replica at its bias.
SWITCHES = {
    "rpilot_tg": (r"m\.xarray\.[^.]+\.msky130_fd_pr__nfet_g5v0d10v5",
                  "m.xtgreplica.msky130_fd_pr__nfet_g5v0d10v5"),
    "rpilot_sink": (r"m\.xsink\.xmgs\.msky130_fd_pr__nfet_g5v0d10v5",
                    "m.xsink.xmgs.msky130_fd_pr__nfet_g5v0d10v5"),
    "rpilot_sel": (r"m\.xpixel\.xmsel\.msky130_fd_pr__nfet_g5v0d10v5",
                   "m.xpixel.xmsel.msky130_fd_pr__nfet_g5v0d10v5"),
    "rpilot_bias": (r"m\.xbias\.xmct\.msky130_fd_pr__nfet_g5v0d10v5",
                    "m.xbias.xmct.msky130_fd_pr__nfet_g5v0d10v5"),
}

HOLD_SWITCH = "m.xsh.xmgate.msky130_fd_pr__nfet_01v8"
COLUMN_BLOCKS = ("xpixel", "xsink", "xbias", "xline")
PIXEL_BLOCK = "xpixel"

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


def read_raw(path):
    """Read a real binary raw file of ngspice into {vector name: array}."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    try:
        header = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise BenchError(f"{path}: garbled header")

    # parse the header
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith("\t"):
            parts = line.split("\t")
            if len(parts) < 4 or parts[1] != str(len(names)):
                raise BenchError(f"{path}: garbled variable line {line.strip()!r}")
            names.append(parts[2])
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no variable or point count")
    if fields.get("Flags") != "real":
        raise BenchError(f"{path}: flags {fields.get('Flags')!r}, real expected")
    if count != len(names) or count < 2 or points < 2 or names[0] != "frequency":
        raise BenchError(f"{path}: header lists {len(names)} of {count} variables")
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: repeated variable names")

    # check the size before reading the values
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise BenchError(f"{path}: {len(body)} bytes of values, {8 * count * points} expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: values that are not finite")
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    frequency = vectors["frequency"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path}: frequencies not positive and rising")
    return vectors


def device_spectra(vectors, path):
    """Split the noise vectors into one spectrum per device and each device's generators."""
    if "onoise_spectrum" not in vectors:
        raise BenchError(f"{path} has no onoise_spectrum")
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}

    # A generator is a device's name with a suffix after '.' (MOS) or '_' (resistor).
    devices = {}
    generators = {}
    for name in names:
        prefix = next((name.rpartition(mark)[0] for mark in "._"
                       if name.rpartition(mark)[0] in names), None)
        if prefix:
            suffix = name[len(prefix) + 1:]
            generators.setdefault(prefix[len("onoise") + 1:], {})[suffix] = vectors[name]
        else:
            devices[name[len("onoise") + 1:]] = vectors[name]
    if not devices:
        raise BenchError(f"{path} has no device spectra")

    # the devices must add up to the output noise
    total = vectors["onoise_spectrum"]
    magnitude = sum(np.abs(spectrum) for spectrum in devices.values())
    if np.any(np.abs(sum(devices.values()) - total) > 1e-6 * magnitude + 1e-300):
        raise BenchError(f"{path}: device spectra do not add up to onoise_spectrum")
    return devices, generators


def correct_switches(devices, generators, gds, path):
    """Replace each switch's channel noise by 4kT gds through its pilot's transfer."""
    for pilot, (pattern, reference) in SWITCHES.items():
        fingers = sorted(name for name in devices if re.fullmatch(pattern, name))
        if pilot not in devices or not fingers:
            raise BenchError(f"{path}: no spectrum for {pilot} or {pattern}")
        if any("id" not in generators.get(finger, {}) for finger in fingers):
            raise BenchError(f"{path}: no channel noise for {pattern}")
        key = f"@{reference}[gds]"
        if key not in gds or gds[key] <= 0:
            raise BenchError(f"{path}: no gds for {reference}")

        # Book the whole channel on the first finger, and take every finger's own out.
        channel = devices[pilot] * PILOT_OHMS * gds[key]
        for finger in fingers:
            devices[finger] = devices[finger] - generators[finger]["id"]
        devices[fingers[0]] = devices[fingers[0]] + channel
        devices[pilot] = np.zeros_like(devices[pilot])
    return devices


def check_negative(devices, frequency, run):
    """Tolerate small negative spectra, which are rounding, and refuse large ones."""
    total = sum(np.trapezoid(spectrum, frequency) for spectrum in devices.values())
    negative = {name: np.trapezoid(np.minimum(spectrum, 0.0), frequency)
                for name, spectrum in devices.items() if np.any(spectrum < 0)}
    if total <= 0 or -sum(negative.values()) > 0.01 * total:
        names = ", ".join(sorted(negative))
        raise BenchError(f"{run}: negative noise from {names}")
    return {name: np.maximum(spectrum, 0.0) for name, spectrum in devices.items()}


def group(name):
    block = name.split(".")[1] if "." in name else ""
    if block in COLUMN_BLOCKS:
        return "column"
    if block == "xsh":
        return "sample_hold"
    return "amplifier"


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


def event_weights(ac, hold_pf, sh_gain):
    """Input-referred weight of each run's probe."""
    for name in ("park_parasitic", "transfer_parasitic"):
        if name not in ac:
            raise BenchError(f"AC measure {name} is missing")
    if not (0 <= ac["park_parasitic"] < 0.5 and 0 <= ac["transfer_parasitic"] < 4):
        raise BenchError("implausible summing-node parasitics")
    plate = (ac["transfer_parasitic"] - GAIN * ac["park_parasitic"]) / (GAIN - 1)
    if not 0 <= plate < 0.1:
        raise BenchError(f"implausible 7C plate parasitic {plate}")

    # The reset charge is shared over Cin, C and 7C until phi_az falls, and 7C leaves with
    # (7C + its plate parasitic)/8C of it, so only (1 - 7 plate)/8 stays. With 1/8 a DC shift
    # of the column line would not cancel.
    return {
        "reset": (1 - (GAIN - 1) * plate) / GAIN,
        "park": (GAIN - 1) / GAIN,
        "transfer": 1 / (GAIN * hold_pf),
        "hold": 1 / (GAIN * sh_gain),
    }


class Grid:
    """Fine integration grid and the cross terms that each of its tiers resolves."""

    def __init__(self, tiers=GRID):
        self.tiers = []
        for low, high, step in tiers:
            if step > 0:
                points = np.linspace(low, high, int(round((high - low) / step)) + 1)
            else:
                count = int(math.ceil(LOG_POINTS * math.log10(high / low)))
                points = np.geomspace(low, high, count + 1)
            self.tiers.append((points, np.max(np.diff(points))))
        self.low = tiers[0][0]
        self.high = tiers[-1][1]

    def resolves(self, largest_step, lag):
        return lag * largest_step * STEPS_PER_PERIOD <= 1.0

    def resample(self, frequency, spectrum):
        """Log-log interpolation of one spectrum onto each tier."""
        log_spectrum = np.log(np.maximum(spectrum, 1e-300))
        log_frequency = np.log(frequency)
        return [np.exp(np.interp(np.log(points), log_frequency, log_spectrum))
                for points, _ in self.tiers]

    def integrate(self, tier_values, band_edges=BANDS):
        """Integral of tier values, split into bands at the given edges."""
        bands = np.zeros(len(band_edges))
        for (points, _), values in zip(self.tiers, tier_values):
            areas = 0.5 * (values[1:] + values[:-1]) * np.diff(points)
            middle = 0.5 * (points[1:] + points[:-1])
            index = np.clip(np.searchsorted(band_edges, middle, side="right") - 1, 0, None)
            bands += np.bincount(index, weights=areas, minlength=len(band_edges))
        return bands


def sampled_power(grid, amplitudes):
    """Integrate |sum of signed amplitudes at their instants|^2 over the grid, by band.

    amplitudes maps each sampled run to its input-referred amplitude on every tier."""
    times = {"reset": T_RESET, "park": T_PARK, "transfer": T_SIGNAL}
    runs = [run for run in SAMPLED if run in amplitudes]
    tier_values = []
    for index, (points, step) in enumerate(grid.tiers):
        omega = 2 * math.pi * points
        values = sum(amplitudes[run][index] ** 2 for run in runs)
        for first, run_a in enumerate(runs):
            for run_b in runs[first + 1:]:
                lag = abs(times[run_a] - times[run_b])
                if not grid.resolves(step, lag):
                    continue
                product = amplitudes[run_a][index] * amplitudes[run_b][index]
                values = values + 2 * SIGNS[run_a] * SIGNS[run_b] * product * np.cos(omega * lag)
        tier_values.append(values)
    return grid.integrate(tier_values)


def load_run(folder, run):
    path = os.path.join(folder, f"noise_{run}.raw")
    vectors = read_raw(path)
    devices, generators = device_spectra(vectors, path)
    gds = read_values(os.path.join(folder, f"noise_{run}_op.txt"))
    devices = correct_switches(devices, generators, gds, path)
    if run == "hold":
        # The hold switch is open during conversion; its noise was sampled in the transfer run.
        if HOLD_SWITCH not in devices:
            raise BenchError(f"{path} has no {HOLD_SWITCH}")
        devices[HOLD_SWITCH] = np.zeros_like(vectors["frequency"])
    frequency = vectors["frequency"]
    devices = check_negative(devices, frequency, run)
    totals = read_values(os.path.join(folder, f"noise_{run}_total.txt"))
    if "onoise_total" not in totals:
        raise BenchError(f"noise_{run}_total.txt has no onoise_total")
    return frequency, vectors["onoise_spectrum"], devices, totals["onoise_total"]


def load_spectra(folder, grid):
    """Corrected device spectra of every run, on one frequency grid that covers the band."""
    spectra = {}
    frequency = None
    for run in RUNS:
        run_frequency, output, devices, total = load_run(folder, run)
        if frequency is None:
            frequency = run_frequency
        elif len(run_frequency) != len(frequency) or np.any(run_frequency != frequency):
            raise BenchError(f"noise_{run}.raw has a frequency grid of its own")
        if frequency[0] > grid.low * (1 + 1e-9) or frequency[-1] < grid.high * (1 - 1e-9):
            raise BenchError(f"noise_{run}.raw covers {frequency[0]:g} to {frequency[-1]:g} Hz,"
                             f" not {grid.low:g} to {grid.high:g} Hz")

        # The grid must give back ngspice's own integral of the same spectrum.
        if np.any(output <= 0):
            raise BenchError(f"noise_{run}.raw: output noise not positive")
        integral = grid.integrate(grid.resample(frequency, output)).sum()
        if abs(integral - total) > 0.01 * total:
            raise BenchError(f"{run}: spectrum integrates to {integral:.4g} V^2,"
                             f" ngspice to {total:.4g} V^2")
        spectra[run] = devices
    return frequency, spectra


def device_bands(grid, frequency, spectra, weight):
    """Input-referred power of each device by band, sampled runs coherent, hold run apart."""
    names = sorted(set().union(*(spectra[run] for run in RUNS)))
    silent = np.zeros_like(frequency)
    bands = {}
    for name in names:
        amplitudes = {}
        for run in SAMPLED:
            spectrum = spectra[run].get(name, silent)
            if np.any(spectrum > 0):
                amplitudes[run] = [weight[run] * np.sqrt(values)
                                   for values in grid.resample(frequency, spectrum)]
        sampled = sampled_power(grid, amplitudes) if amplitudes else np.zeros(len(BANDS))

        spectrum = spectra["hold"].get(name, silent)
        held = np.zeros(len(BANDS))
        if np.any(spectrum > 0):
            held = weight["hold"] ** 2 * grid.integrate(grid.resample(frequency, spectrum))
        bands[name] = {"sampled": sampled, "hold": held}
    return bands


def analyse(folder):
    ac = read_values(os.path.join(folder, "noise_ac.txt"))
    hold_pf, node_pf, sh_gain = hold_parameters(ac)
    weight = event_weights(ac, hold_pf, sh_gain)
    grid = Grid()
    frequency, spectra = load_spectra(folder, grid)
    bands = device_bands(grid, frequency, spectra, weight)

    # figures, input referred
    def total_uv(select, parts=("sampled", "hold")):
        power = sum(bands[name][part].sum() for name in bands if select(name) for part in parts)
        return 1e6 * math.sqrt(max(power, 0.0))

    def in_group(wanted):
        return lambda name: group(name) == wanted

    def every(name):
        return True

    def outside_pixel(name):
        return name.split(".")[1:2] != [PIXEL_BLOCK]

    figures = {
        "vn_in_uv": total_uv(every),
        "vn_column_uv": total_uv(in_group("column"), ("sampled",)),
        "vn_amplifier_uv": total_uv(in_group("amplifier"), ("sampled",)),
        "vn_hold_ktc_uv": total_uv(in_group("sample_hold"), ("sampled",)),
        "vn_follower_uv": total_uv(every, ("hold",)),
        "vn_column_only_uv": total_uv(outside_pixel),
        "inv_beta8": GAIN + 1 + ac["transfer_parasitic"],
        "sh_gain": sh_gain,
        "hold_cap_pf": hold_pf,
        "reset_weight": weight["reset"],
    }
    return figures, bands


def largest(bands, count=LIST_LENGTH):
    """Device names by total input-referred power, largest first."""
    power = {name: parts["sampled"].sum() + parts["hold"].sum() for name, parts in bands.items()}
    return sorted(power, key=lambda name: (-power[name], name))[:count]


def band_label(edge):
    for unit, scale in (("GHz", 1e9), ("MHz", 1e6), ("kHz", 1e3), ("Hz", 1.0)):
        if edge >= scale:
            return f"{edge / scale:g} {unit}"
    return f"{edge:g} Hz"


def print_table(title, rows):
    labels = [band_label(edge) for edge in BANDS]
    print(f"{title} (uV rms at the input; bands from the edge given, adding in power):")
    print(f"  {'':58s} {'total':>8s} " + " ".join(f"{label:>8s}" for label in labels))
    for name, power in rows:
        values = " ".join(f"{1e6 * math.sqrt(max(value, 0.0)):8.2f}" for value in power)
        print(f"  {name:58s} {1e6 * math.sqrt(max(power.sum(), 0.0)):8.2f} {values}")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"noise_post: reading {folder}")
    try:
        figures, bands = analyse(folder)
    except BenchError as error:
        print(f"noise_post: error: {error}", file=sys.stderr)
        return 1

    # list the largest devices and the groups by band
    rows = [(f"{name} ({group(name)})", bands[name]["sampled"] + bands[name]["hold"])
            for name in largest(bands)]
    print_table("largest devices", rows)
    groups = []
    for name in ("column", "amplifier", "sample_hold"):
        power = sum(parts["sampled"] for device, parts in bands.items() if group(device) == name)
        groups.append((f"{name}, sampled runs", power))
    groups.append(("all, hold run", sum(parts["hold"] for parts in bands.values())))
    print_table("groups", groups)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
