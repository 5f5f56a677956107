"""Noise figures from synthetic noise bench dumps."""

import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import noise_post  # noqa: E402

PICO = 1e-12
COLUMN = "m.xpixel.xmsf.msky130_fd_pr__nfet_g5v0d10v5"
AMPLIFIER = "m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt"
FOLLOWER = "m.xsh.xmf1.msky130_fd_pr__pfet_01v8_lvt"

# Every switch reads -1 pV^2 of channel noise; its pilot gives 1e-18 V^2 x 1 GOhm x 1 mS,
# so each one is corrected to +1 pV^2. One switch is in the amplifier, three in the column.
SHARES = {
    "reset": {COLUMN: 61 * PICO, AMPLIFIER: 6399 * PICO},
    "park": {COLUMN: 6397 * PICO, AMPLIFIER: 1599 * PICO},
    "transfer": {COLUMN: 25597 * PICO, AMPLIFIER: 6399 * PICO, FOLLOWER: 1000 * PICO,
                 noise_post.HOLD_SWITCH: 600 * PICO},
    "hold": {COLUMN: -3 * PICO, AMPLIFIER: -1 * PICO, FOLLOWER: 4096 * PICO,
             noise_post.HOLD_SWITCH: 1e-6},
}

AC = {
    "park_parasitic": 0.01, "transfer_parasitic": 0.3,
    "track_charge_re": -1.0, "track_charge_im": 0.0,
    "track_gate_re": 0.0, "track_gate_im": 0.0,
    "track_plate_re": 1.0, "track_plate_im": 0.0,
    "hold_charge_re": 1.2, "hold_charge_im": 0.0,
    "hold_gate_re": 1.0, "hold_gate_im": 0.0,
    "follower_gain": 0.96,
}


def write_values(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value!r}\n")


def write_bench(folder):
    """Write the dumps that the deck leaves, with a known answer."""
    write_values(os.path.join(folder, "noise_ac.txt"), AC)
    for run, devices in SHARES.items():
        values = {"inoise_total": 1.0}
        for device, share in devices.items():
            values[f"onoise_total.{device}"] = share
            values[f"onoise_total.{device}.id"] = share
        for pilot, switch in noise_post.SWITCHES.items():
            values[f"onoise_total.{switch}"] = -PICO
            values[f"onoise_total.{switch}.id"] = -PICO
            values[f"onoise_total.{switch}.1overf"] = 0.0
            values[f"onoise_total_{pilot}"] = 1e-18
            values[f"onoise_total_{pilot}_thermal"] = 1e-18
        values["onoise_total_rref"] = 0.0
        switches = len(noise_post.SWITCHES) * (1e-18 - PICO)
        values["onoise_total"] = sum(devices.values()) + switches
        write_values(os.path.join(folder, f"noise_{run}.txt"), values)
        gds = {f"@{switch}[gds]": 1e-3 for switch in noise_post.SWITCHES.values()}
        write_values(os.path.join(folder, f"noise_{run}_op.txt"), gds)


def run_main(folder):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        code = noise_post.main(["noise_post.py", folder])
    return code, output.getvalue()


class SyntheticBench(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        write_bench(self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)


class KnownAnswer(SyntheticBench):

    def test_events(self):
        print("noise_post: events of a synthetic bench")
        figures, _, _ = noise_post.analyse(self.folder)
        # reset 64 and 6400 pV^2 at 1/8, park 6400 and 1600 pV^2 at 7/8
        self.assertAlmostEqual(figures["vn_phi_r_uv"], 10.0, places=6)
        self.assertAlmostEqual(figures["vn_column_at_reset_uv"], 1.0 + 70.0, places=6)
        self.assertAlmostEqual(figures["vn_park_7c_uv"], 35.0, places=6)
        # C_H 1.0 pF: 25600, 6400 and 1600 pV^2 at 1/8
        self.assertAlmostEqual(figures["hold_cap_pf"], 1.0, places=9)
        self.assertAlmostEqual(figures["vn_column_transfer_uv"], 20.0, places=6)
        self.assertAlmostEqual(figures["vn_ota_transfer_uv"], 10.0, places=6)
        self.assertAlmostEqual(figures["vn_hold_ktc_uv"], 5.0, places=6)
        # S/H gain 0.96 x 1.0 / 1.2 = 0.8, 4096 pV^2 at 1/6.4, hold switch left out
        self.assertAlmostEqual(figures["sh_gain"], 0.8, places=9)
        self.assertAlmostEqual(figures["vn_follower_uv"], 10.0, places=6)
        self.assertAlmostEqual(figures["inv_beta8"], 9.3, places=9)

    def test_total(self):
        print("noise_post: total of a synthetic bench")
        code, output = run_main(self.folder)
        self.assertEqual(code, 0)
        expected = math.sqrt(10**2 + 71**2 + 35**2 + 20**2 + 10**2 + 5**2 + 10**2)
        line = [text for text in output.splitlines() if text.startswith("vn_in_uv = ")]
        self.assertEqual(len(line), 1)
        self.assertAlmostEqual(float(line[0].split("=")[1]), expected, places=2)


class BadInput(SyntheticBench):

    def assert_no_figure(self):
        code, output = run_main(self.folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("vn_in_uv", output)

    def test_missing_run(self):
        print("noise_post: a missing run gives no figure")
        os.remove(os.path.join(self.folder, "noise_park.txt"))
        self.assert_no_figure()

    def test_nan_share(self):
        print("noise_post: a nan share gives no figure")
        path = os.path.join(self.folder, "noise_transfer.txt")
        with open(path, "a") as handle:
            handle.write("onoise_total.m.xarray.xrn.msky130_fd_pr__nfet_01v8 = -nan\n")
        self.assert_no_figure()

    def test_shares_do_not_add_up(self):
        print("noise_post: shares that miss the total give no figure")
        path = os.path.join(self.folder, "noise_reset.txt")
        with open(path) as handle:
            text = handle.read().replace(f"onoise_total.{COLUMN} = ", f"onoise_total.{COLUMN} = 2*")
        with open(path, "w") as handle:
            handle.write(text.replace(f"onoise_total.{COLUMN} = 2*", "garbled = "))
        self.assert_no_figure()

    def test_large_negative_share(self):
        print("noise_post: an uncorrected negative share gives no figure")
        path = os.path.join(self.folder, "noise_hold.txt")
        values = noise_post.read_values(path)
        cascode = "m.xsink.xmc1.msky130_fd_pr__nfet_g5v0d10v5"
        values[f"onoise_total.{cascode}"] = -500 * PICO
        values["onoise_total"] -= 500 * PICO
        write_values(path, values)
        self.assert_no_figure()

if __name__ == "__main__":
    unittest.main()
