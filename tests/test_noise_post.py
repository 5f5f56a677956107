"""Noise figures from synthetic and real noise spectra."""

import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import noise_post  # noqa: E402

CASES = os.path.join(HERE, "cases")
BOLTZMANN = 1.380649e-23
EULER_GAMMA = 0.5772156649015329

FREQUENCY = np.geomspace(10.0, 10e9, 181)
BANDWIDTH = 10e9 - 10.0

COLUMN = "m.xpixel.xmsf.msky130_fd_pr__nfet_g5v0d10v5"
SINK = "m.xsink.xms1.msky130_fd_pr__nfet_g5v0d10v5"
AMPLIFIER = "m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt"
RESISTOR = "r.xarray.xr7.x0.rbody"
FOLLOWER = "m.xsh.xmf1.msky130_fd_pr__pfet_01v8_lvt"

# C_H 0.5 pF, node 0.6 pF, S/H gain 0.96 x 0.5 / 0.6 = 0.8, 7C plate parasitic
# (0.22 - 8 x 0.01)/7 = 0.02, so the reset weight is (1 - 7 x 0.02)/8 = 0.1075
AC = {
    "park_parasitic": 0.01, "transfer_parasitic": 0.22,
    "track_charge_re": -0.5, "track_charge_im": 0.0,
    "track_gate_re": 0.0, "track_gate_im": 0.0,
    "track_plate_re": 1.0, "track_plate_im": 0.0,
    "hold_charge_re": 0.6, "hold_charge_im": 0.0,
    "hold_gate_re": 1.0, "hold_gate_im": 0.0,
    "follower_gain": 0.96,
}
RESET_WEIGHT = 0.1075
PARK_WEIGHT = 0.875
TRANSFER_WEIGHT = 0.25
HOLD_WEIGHT = 0.15625

# White spectra in one run each, in V^2/Hz at the probe, so that no run is coherent with
# another; each gives 10 uV at the input over 10 Hz to 10 GHz.
UNIT = 10e-6 ** 2
WHITE = UNIT / BANDWIDTH

# Every switch reads 3e-22 V^2/Hz of 1/f noise and -1e-22 V^2/Hz of channel noise, and its
# pilot 1e-28 V^2/Hz, so with 1 GOhm and 1 mS the switch is corrected to 4e-22 V^2/Hz.
SWITCH = 4e-22 * BANDWIDTH
SHARES = {
    "reset": {AMPLIFIER: WHITE / RESET_WEIGHT ** 2},
    "park": {RESISTOR: WHITE / PARK_WEIGHT ** 2},
    "transfer": {COLUMN: 4 * WHITE / TRANSFER_WEIGHT ** 2,
                 noise_post.HOLD_SWITCH: WHITE / TRANSFER_WEIGHT ** 2},
    "hold": {FOLLOWER: WHITE / HOLD_WEIGHT ** 2, noise_post.HOLD_SWITCH: 1e-6},
}


def column_weighting(frequency, reset_lag=3.2e-6, park_lag=3.1e-6, reset=0.125, park=0.875):
    """|1 - reset e^(-jw reset_lag) - park e^(-jw park_lag)|^2, written out."""
    omega = 2 * math.pi * frequency
    return np.abs(1 - reset * np.exp(-1j * omega * reset_lag)
                  - park * np.exp(-1j * omega * park_lag)) ** 2


def cosine_integral(x):
    """Ci(x) by its series below 4 and its asymptotic expansion above 1000."""
    if x < 4:
        total = EULER_GAMMA + math.log(x)
        term = 1.0
        for n in range(1, 40):
            term *= -x * x / ((2 * n - 1) * (2 * n))
            total += term / (2 * n)
        return total
    if x > 1000:
        return (math.sin(x) / x * (1 - 2 / x ** 2 + 24 / x ** 4)
                - math.cos(x) / x ** 2 * (1 - 6 / x ** 2 + 120 / x ** 4))
    raise ValueError(f"Ci({x}) is outside the ranges used here")


def flicker_weighted(low, high, terms):
    """Integral of (1/f) (c0 + sum of 2 c cos(2 pi f lag)) from low to high, closed form.

    terms lists (c, lag) pairs; c0 is the sum of squares passed first with lag 0."""
    total = 0.0
    for coefficient, lag in terms:
        if lag == 0:
            total += coefficient * math.log(high / low)
        else:
            phase = 2 * math.pi * lag
            total += 2 * coefficient * (cosine_integral(phase * high) - cosine_integral(phase * low))
    return total


def pole_weighted(low, high, corner, terms):
    """Integral of 1/(1 + (f/corner)^2) (c0 + sum of 2 c cos(2 pi f lag)), closed form."""
    total = 0.0
    for coefficient, lag in terms:
        if lag == 0:
            total += coefficient * corner * (math.atan(high / corner) - math.atan(low / corner))
        else:
            # Below 10 Hz the cosine is 1 to 1e-7, and above 10 GHz the pole leaves nothing.
            whole = math.pi * corner / 2 * math.exp(-2 * math.pi * corner * lag)
            total += 2 * coefficient * (whole - corner * math.atan(low / corner))
    return total


def column_terms(reset_lag=3.2e-6, park_lag=3.1e-6, reset=0.125, park=0.875):
    return [(1 + reset ** 2 + park ** 2, 0), (-reset, reset_lag), (-park, park_lag),
            (reset * park, abs(reset_lag - park_lag))]


def power_law_integral(frequency, spectrum):
    """ngspice's own rule: each segment a power law between its end points."""
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], spectrum[:-1], spectrum[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def write_raw(path, vectors):
    """Write vectors as ngspice writes a binary noise spectrum, frequency first."""
    names = ["frequency"] + [name for name in vectors if name != "frequency"]
    points = len(vectors["frequency"])
    lines = ["Title: synthetic noise bench", "Date: none",
             "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "frequency grid=3" if index == 0 else "voltage^2-density"
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(table.astype("<f8").tobytes())


def write_values(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {float(value)!r}\n")


# one device per switch, named as the schematic or the extraction names it
SWITCH_DEVICES = {
    "rpilot_tg": "m.xarray.x10.msky130_fd_pr__nfet_g5v0d10v5",
    "rpilot_sink": "m.xsink.xmgs.msky130_fd_pr__nfet_g5v0d10v5",
    "rpilot_sel": "m.xpixel.xmsel.msky130_fd_pr__nfet_g5v0d10v5",
    "rpilot_bias": "m.xbias.xmct.msky130_fd_pr__nfet_g5v0d10v5",
}


def vector_name(device):
    return f"onoise.{device}" if device.startswith("m.") else f"onoise_{device}"


def write_run(folder, run, spectra, frequency=FREQUENCY):
    """Write one run's spectrum file, its total and its switch conductances."""
    vectors = {"frequency": frequency, "inoise_spectrum": np.ones_like(frequency)}
    for device, spectrum in spectra.items():
        spectrum = np.broadcast_to(np.asarray(spectrum, dtype=float), frequency.shape)
        vectors[vector_name(device)] = spectrum
        separator = "." if device.startswith("m.") else "_"
        generator = "id" if device.startswith("m.") else "thermal"
        vectors[vector_name(device) + separator + generator] = spectrum

    # switches and pilots
    for pilot, switch in SWITCH_DEVICES.items():
        vectors[vector_name(switch)] = np.full_like(frequency, 2e-22)
        vectors[vector_name(switch) + ".id"] = np.full_like(frequency, -1e-22)
        vectors[vector_name(switch) + ".1overf"] = np.full_like(frequency, 3e-22)
        vectors[vector_name(pilot)] = np.full_like(frequency, 1e-28)
        vectors[vector_name(pilot) + "_thermal"] = np.full_like(frequency, 1e-28)
    devices = [name for name in vectors if name.startswith("onoise")
               and not name.endswith((".id", ".1overf", "_thermal"))]
    vectors["onoise_spectrum"] = sum(vectors[name] for name in devices)

    write_raw(os.path.join(folder, f"noise_{run}.raw"), vectors)
    total = power_law_integral(frequency, vectors["onoise_spectrum"])
    write_values(os.path.join(folder, f"noise_{run}_total.txt"), {"onoise_total": total})
    gds = {f"@{reference}[gds]": 1e-3 for _, reference in noise_post.SWITCHES.values()}
    write_values(os.path.join(folder, f"noise_{run}_op.txt"), gds)


def write_bench(folder, shares=SHARES):
    write_values(os.path.join(folder, "noise_ac.txt"), AC)
    for run in noise_post.RUNS:
        spectra = {noise_post.HOLD_SWITCH: 0.0}
        spectra.update(shares.get(run, {}))
        write_run(folder, run, spectra)


def run_main(folder):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        code = noise_post.main(["noise_post.py", folder])
    return code, output.getvalue()


def figure(output, name):
    lines = [text for text in output.splitlines() if text.startswith(f"{name} = ")]
    if len(lines) != 1:
        raise AssertionError(f"{name} printed {len(lines)} times")
    return float(lines[0].split("=")[1])


def amplitudes(grid, spectrum, weights):
    """Amplitude of one spectrum in each sampled run, on every tier."""
    resampled = grid.resample(FREQUENCY, spectrum)
    return {run: [weight * np.sqrt(values) for values in resampled]
            for run, weight in weights.items()}


COLUMN_PATTERN = {"reset": 0.125, "park": 0.875, "transfer": 1.0}


class Integration(unittest.TestCase):

    def setUp(self):
        self.grid = noise_post.Grid()

    def test_white_unweighted(self):
        print("noise_post: a white spectrum integrates to its density times the band")
        power = self.grid.integrate(self.grid.resample(FREQUENCY, np.full(181, 2e-18)))
        self.assertAlmostEqual(power.sum() / (2e-18 * BANDWIDTH), 1.0, places=9)
        self.assertAlmostEqual(power[0] / (2e-18 * (1e3 - 10)), 1.0, places=9)
        self.assertAlmostEqual(power[-1] / (2e-18 * (10e9 - 10e6)), 1.0, places=9)

    def test_flicker_unweighted(self):
        print("noise_post: a 1/f spectrum integrates to K ln(1e9)")
        power = self.grid.integrate(self.grid.resample(FREQUENCY, 1e-12 / FREQUENCY)).sum()
        self.assertAlmostEqual(power / (1e-12 * math.log(1e9)), 1.0, delta=2e-4)

    def test_white_weighted(self):
        print("noise_post: a white column source seen three times adds its sampled powers")
        power = noise_post.sampled_power(
            self.grid, amplitudes(self.grid, np.full(181, 1e-18), COLUMN_PATTERN)).sum()
        expected = 1e-18 * (1 + 0.125 ** 2 + 0.875 ** 2) * BANDWIDTH
        self.assertAlmostEqual(power / expected, 1.0, delta=1e-3)

    def test_flicker_weighted(self):
        print("noise_post: CDS of a 1/f column source against the cosine-integral form")
        power = noise_post.sampled_power(
            self.grid, amplitudes(self.grid, 1e-12 / FREQUENCY, COLUMN_PATTERN)).sum()
        expected = 1e-12 * flicker_weighted(10.0, 10e9, column_terms())
        self.assertAlmostEqual(power / expected, 1.0, delta=1e-3)

        # the same integral, quadrature of the written-out weighting on a much finer grid
        fine = np.concatenate([np.geomspace(10.0, 1e4, 20001),
                               np.linspace(1e4, 1e8, 4000001)[1:]])
        slow = np.trapezoid(1e-12 / fine * column_weighting(fine), fine)
        slow += 1e-12 * (1 + 0.125 ** 2 + 0.875 ** 2) * math.log(10e9 / 1e8)
        self.assertAlmostEqual(power / slow, 1.0, delta=1e-3)

        # CDS removes much of the 1/f noise that the three samples hold apart
        single = 1e-12 * math.log(1e9)
        self.assertLess(power, 0.7 * 1.78125 * single)

    def test_pole_weighted(self):
        print("noise_post: CDS of a 50 kHz one-pole column source against its closed form")
        spectrum = 1e-15 / (1 + (FREQUENCY / 50e3) ** 2)
        power = noise_post.sampled_power(
            self.grid, amplitudes(self.grid, spectrum, COLUMN_PATTERN)).sum()
        expected = 1e-15 * pole_weighted(10.0, 10e9, 50e3, column_terms())
        self.assertAlmostEqual(power / expected, 1.0, delta=1e-3)

    def test_swapped_instants(self):
        print("noise_post: exchanging the reset and park instants moves the figure as predicted")
        spectrum = 1e-15 / (1 + (FREQUENCY / 50e3) ** 2)
        source = amplitudes(self.grid, spectrum, COLUMN_PATTERN)
        right = noise_post.sampled_power(self.grid, source).sum()
        saved = (noise_post.T_RESET, noise_post.T_PARK)
        try:
            noise_post.T_RESET, noise_post.T_PARK = saved[1], saved[0]
            swapped = noise_post.sampled_power(self.grid, source).sum()
        finally:
            noise_post.T_RESET, noise_post.T_PARK = saved

        expected_right = 1e-15 * pole_weighted(10.0, 10e9, 50e3, column_terms())
        expected_swapped = 1e-15 * pole_weighted(10.0, 10e9, 50e3, column_terms(3.1e-6, 3.2e-6))
        self.assertAlmostEqual(right / expected_right, 1.0, delta=1e-3)
        self.assertAlmostEqual(swapped / expected_swapped, 1.0, delta=1e-3)

        # the exchange raises the power by 1.4%, ten times the tolerance above
        change = expected_swapped / expected_right - 1
        self.assertAlmostEqual(change, 0.0141, delta=0.0005)
        self.assertAlmostEqual((swapped / right - 1) / change, 1.0, delta=0.05)

    def test_swapped_weights(self):
        print("noise_post: exchanging 1/8 and 7/8 matches the exchanged closed form")
        spectrum = 1e-15 / (1 + (FREQUENCY / 50e3) ** 2)
        swapped = {"reset": 0.875, "park": 0.125, "transfer": 1.0}
        power = noise_post.sampled_power(self.grid, amplitudes(self.grid, spectrum, swapped)).sum()
        terms = column_terms(reset=0.875, park=0.125)
        self.assertAlmostEqual(power / (1e-15 * pole_weighted(10.0, 10e9, 50e3, terms)), 1.0,
                               delta=1e-3)
        right = 1e-15 * pole_weighted(10.0, 10e9, 50e3, column_terms())
        self.assertGreater(abs(power / right - 1), 0.01)

    def test_one_sample(self):
        print("noise_post: a source seen at one instant keeps its whole 1/f noise")
        power = noise_post.sampled_power(
            self.grid, amplitudes(self.grid, 1e-12 / FREQUENCY, {"park": 0.5})).sum()
        self.assertAlmostEqual(power / (0.25e-12 * math.log(1e9)), 1.0, delta=2e-4)


class RealRawFile(unittest.TestCase):

    def test_resistor_shares(self):
        print("noise_post: an ngspice RC spectrum splits kT/C 3:1 between its resistors")
        vectors = noise_post.read_raw(os.path.join(CASES, "noise_rc_raw.bin"))
        devices, generators = noise_post.device_spectra(vectors, "noise_rc_raw.bin")
        self.assertEqual(sorted(devices), ["r1", "r2"])
        self.assertEqual(sorted(generators["r1"]), ["1overf", "thermal"])
        grid = noise_post.Grid()
        ktc = BOLTZMANN * 300.15 / 1e-9
        shares = {name: grid.integrate(grid.resample(vectors["frequency"], spectrum)).sum()
                  for name, spectrum in devices.items()}
        self.assertAlmostEqual(shares["r1"] / ktc, 0.75, delta=0.002)
        self.assertAlmostEqual(shares["r2"] / ktc, 0.25, delta=0.001)

    def test_truncated(self):
        print("noise_post: a truncated ngspice raw file is refused")
        folder = tempfile.mkdtemp()
        try:
            path = os.path.join(folder, "noise_rc_raw.bin")
            with open(os.path.join(CASES, "noise_rc_raw.bin"), "rb") as handle:
                data = handle.read()
            with open(path, "wb") as handle:
                handle.write(data[:-8])
            with self.assertRaises(noise_post.BenchError):
                noise_post.read_raw(path)
        finally:
            shutil.rmtree(folder)


class Switches(unittest.TestCase):

    def test_channel_replaced(self):
        print("noise_post: a switch's channel noise becomes 4kT gds through its pilot")
        devices = {}
        generators = {}
        gds = {}
        for index, (pilot, switch) in enumerate(SWITCH_DEVICES.items()):
            devices[switch] = np.full(3, 5e-20 - 2e-20)
            generators[switch] = {"id": np.full(3, -2e-20), "1overf": np.full(3, 5e-20)}
            devices[pilot] = np.full(3, (index + 1) * 1e-26)
            gds[f"@{noise_post.SWITCHES[pilot][1]}[gds]"] = 2e-3
        noise_post.correct_switches(devices, generators, gds, "synthetic")
        for index, (pilot, switch) in enumerate(SWITCH_DEVICES.items()):
            expected = 5e-20 + (index + 1) * 1e-26 * 1e9 * 2e-3
            np.testing.assert_allclose(devices[switch], expected, rtol=1e-12)
            np.testing.assert_array_equal(devices[pilot], 0.0)

    def test_fingers_of_one_switch(self):
        print("noise_post: every finger of an extracted switch loses its channel, added once")
        fingers = ["m.xarray.x17.msky130_fd_pr__nfet_g5v0d10v5",
                   "m.xarray.x4.msky130_fd_pr__nfet_g5v0d10v5"]
        devices = {"rpilot_tg": np.full(3, 1e-26)}
        generators = {}
        for finger, channel in zip(fingers, (-1e-20, -3e-20)):
            devices[finger] = np.full(3, 4e-20 + channel)
            generators[finger] = {"id": np.full(3, channel), "1overf": np.full(3, 4e-20)}
        for pilot, switch in SWITCH_DEVICES.items():
            if pilot != "rpilot_tg":
                devices[switch] = np.ones(3)
                generators[switch] = {"id": np.zeros(3)}
                devices[pilot] = np.zeros(3)
        gds = {f"@{reference}[gds]": 2e-3 for _, reference in noise_post.SWITCHES.values()}
        noise_post.correct_switches(devices, generators, gds, "synthetic")
        total = sum(devices[finger] for finger in fingers)
        np.testing.assert_allclose(total, 8e-20 + 1e-26 * 1e9 * 2e-3, rtol=1e-12)
        np.testing.assert_allclose(devices[fingers[1]], 4e-20, rtol=1e-12)

    def test_missing_gds(self):
        print("noise_post: a switch without gds gives no figure")
        pilot, switch = next(iter(SWITCH_DEVICES.items()))
        devices = {switch: np.ones(3), pilot: np.ones(3)}
        with self.assertRaises(noise_post.BenchError):
            noise_post.correct_switches(devices, {switch: {"id": np.ones(3)}}, {}, "synthetic")

    def test_missing_switch(self):
        print("noise_post: a run without the column switch's devices gives no figure")
        devices = {"rpilot_tg": np.ones(3), "m.xarray.x3.msky130_fd_pr__nfet_01v8": np.ones(3)}
        gds = {f"@{reference}[gds]": 2e-3 for _, reference in noise_post.SWITCHES.values()}
        with self.assertRaises(noise_post.BenchError):
            noise_post.correct_switches(devices, {}, gds, "synthetic")


class SyntheticBench(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        write_bench(self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)


class KnownAnswer(SyntheticBench):

    def test_groups(self):
        print("noise_post: groups of a synthetic bench")
        figures, _ = noise_post.analyse(self.folder)
        self.assertAlmostEqual(figures["reset_weight"], RESET_WEIGHT, places=12)
        self.assertAlmostEqual(figures["hold_cap_pf"], 0.5, places=9)
        self.assertAlmostEqual(figures["sh_gain"], 0.8, places=9)
        self.assertAlmostEqual(figures["inv_beta8"], 9.22, places=9)

        # Corrected switches are in every run; the column group holds three of them, the
        # amplifier one.
        sampled_switch = SWITCH * (RESET_WEIGHT ** 2 + PARK_WEIGHT ** 2 + TRANSFER_WEIGHT ** 2)
        column = 4 * UNIT + 3 * sampled_switch
        amplifier = 2 * UNIT + sampled_switch
        hold = UNIT + 4 * SWITCH * HOLD_WEIGHT ** 2
        self.assertAlmostEqual(figures["vn_column_uv"], 1e6 * math.sqrt(column), delta=0.01)
        self.assertAlmostEqual(figures["vn_amplifier_uv"], 1e6 * math.sqrt(amplifier), delta=0.01)
        self.assertAlmostEqual(figures["vn_hold_ktc_uv"], 10.0, delta=0.01)
        self.assertAlmostEqual(figures["vn_follower_uv"], 1e6 * math.sqrt(hold), delta=0.01)

        total = column + amplifier + UNIT + hold
        self.assertAlmostEqual(figures["vn_in_uv"], 1e6 * math.sqrt(total), delta=0.01)

        # without the pixel: follower and select switch (the select switch is in every run)
        pixel = 4 * UNIT + sampled_switch + SWITCH * HOLD_WEIGHT ** 2
        self.assertAlmostEqual(figures["vn_column_only_uv"], 1e6 * math.sqrt(total - pixel),
                               delta=0.01)

    def test_printed(self):
        print("noise_post: printed figures of a synthetic bench")
        code, output = run_main(self.folder)
        self.assertEqual(code, 0)
        figures, _ = noise_post.analyse(self.folder)
        self.assertAlmostEqual(figure(output, "vn_in_uv"), figures["vn_in_uv"], delta=0.01)
        self.assertIn("largest devices", output)
        self.assertIn(COLUMN, output)

    def test_reset_and_park_weights(self):
        print("noise_post: the same source at reset and at park differs by 0.875/0.1075")
        quiet = {run: {} for run in noise_post.RUNS}
        at_reset = dict(quiet, reset={AMPLIFIER: 1e-20})
        at_park = dict(quiet, park={AMPLIFIER: 1e-20})
        write_bench(self.folder, at_reset)
        reset_bands = noise_post.analyse(self.folder)[1][AMPLIFIER]["sampled"].sum()
        write_bench(self.folder, at_park)
        park_bands = noise_post.analyse(self.folder)[1][AMPLIFIER]["sampled"].sum()
        self.assertAlmostEqual(reset_bands / (1e-20 * BANDWIDTH * RESET_WEIGHT ** 2), 1.0, delta=1e-6)
        self.assertAlmostEqual(park_bands / reset_bands, (PARK_WEIGHT / RESET_WEIGHT) ** 2, delta=1e-6)

    def test_flicker_column_source(self):
        print("noise_post: a 1/f column source through the probes of a synthetic bench")
        # probe values chosen so that each run's weight gives the column pattern
        spectrum = 1e-12 / FREQUENCY
        shares = {
            "reset": {SINK: spectrum * (0.125 / RESET_WEIGHT) ** 2},
            "park": {SINK: spectrum * (0.875 / PARK_WEIGHT) ** 2},
            "transfer": {SINK: spectrum / TRANSFER_WEIGHT ** 2},
        }
        write_bench(self.folder, shares)
        power = noise_post.analyse(self.folder)[1][SINK]["sampled"].sum()
        expected = 1e-12 * flicker_weighted(10.0, 10e9, column_terms())
        self.assertAlmostEqual(power / expected, 1.0, delta=1e-3)


class Largest(unittest.TestCase):

    def bands(self, first, second):
        zero = np.zeros(len(noise_post.BANDS))
        one = np.array([first] + [0.0] * (len(noise_post.BANDS) - 1))
        two = np.array([second] + [0.0] * (len(noise_post.BANDS) - 1))
        return {"first": {"sampled": one, "hold": zero}, "second": {"sampled": zero, "hold": two}}

    def test_both_orders(self):
        print("noise_post: the largest device leads the list in either order")
        self.assertEqual(noise_post.largest(self.bands(2.0, 1.0)), ["first", "second"])
        self.assertEqual(noise_post.largest(self.bands(1.0, 2.0)), ["second", "first"])
        self.assertEqual(noise_post.largest(self.bands(1.0, 2.0), count=1), ["second"])


class BadInput(SyntheticBench):

    def assert_no_figure(self):
        code, output = run_main(self.folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("vn_in_uv", output)

    def path(self, name):
        return os.path.join(self.folder, name)

    def test_missing_run(self):
        print("noise_post: a missing run gives no figure")
        os.remove(self.path("noise_park.raw"))
        self.assert_no_figure()

    def test_missing_hold_switch(self):
        print("noise_post: a hold run without the hold switch gives no figure")
        shares = dict(SHARES, hold={FOLLOWER: WHITE / HOLD_WEIGHT ** 2})
        write_run(self.folder, "hold", shares["hold"])
        self.assert_no_figure()

    def test_missing_total(self):
        print("noise_post: a missing total gives no figure")
        os.remove(self.path("noise_hold_total.txt"))
        self.assert_no_figure()

    def test_truncated_raw(self):
        print("noise_post: a truncated spectrum file gives no figure")
        with open(self.path("noise_transfer.raw"), "rb") as handle:
            data = handle.read()
        with open(self.path("noise_transfer.raw"), "wb") as handle:
            handle.write(data[:-100])
        self.assert_no_figure()

    def test_extra_bytes(self):
        print("noise_post: a spectrum file with bytes past its values gives no figure")
        with open(self.path("noise_hold.raw"), "ab") as handle:
            handle.write(bytes(8 * 12))
        self.assert_no_figure()

    def test_garbled_header(self):
        print("noise_post: a garbled header gives no figure")
        with open(self.path("noise_reset.raw"), "rb") as handle:
            data = handle.read()
        with open(self.path("noise_reset.raw"), "wb") as handle:
            handle.write(data.replace(b"No. Points: 181", b"No. Points: many", 1))
        self.assert_no_figure()

    def test_nan_spectrum(self):
        print("noise_post: a nan in a spectrum gives no figure")
        vectors = noise_post.read_raw(self.path("noise_park.raw"))
        vectors[vector_name(RESISTOR)][40] = float("nan")
        write_raw(self.path("noise_park.raw"), vectors)
        self.assert_no_figure()

    def test_spectra_do_not_add_up(self):
        print("noise_post: device spectra that miss the output noise give no figure")
        vectors = noise_post.read_raw(self.path("noise_transfer.raw"))
        vectors[vector_name(COLUMN)] = 2 * vectors[vector_name(COLUMN)]
        write_raw(self.path("noise_transfer.raw"), vectors)
        self.assert_no_figure()

    def test_total_does_not_match(self):
        print("noise_post: a spectrum that misses ngspice's total gives no figure")
        write_values(self.path("noise_reset_total.txt"), {"onoise_total": 3e-7})
        self.assert_no_figure()

    def test_large_negative_share(self):
        print("noise_post: an uncorrected negative share gives no figure")
        shares = dict(SHARES)
        cascode = "m.xsink.xmc1.msky130_fd_pr__nfet_g5v0d10v5"
        shares["hold"] = dict(SHARES["hold"], **{cascode: -0.5 * WHITE / HOLD_WEIGHT ** 2})
        write_bench(self.folder, shares)
        self.assert_no_figure()

    def test_band_too_high(self):
        print("noise_post: spectra that start at 156 kHz give no figure")
        frequency = np.geomspace(156.25e3, 10e9, 95)
        for run in noise_post.RUNS:
            spectra = {device: np.full_like(frequency, value)
                       for device, value in SHARES.get(run, {}).items()}
            write_run(self.folder, run, spectra, frequency)
        self.assert_no_figure()


if __name__ == "__main__":
    unittest.main()
