#!/usr/bin/env python3
"""Tests of the loop and noise budget"""
import json
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
BUDGET = os.path.join(HERE, "..", "..", "model", "budget.py")
sys.path.insert(0, os.path.dirname(BUDGET))

import budget  # noqa: E402


def type_two(td=0.0):
    # C2 next to nothing, so the loop is the textbook type II with a closed-form answer
    return {"icp": 10e-6, "kvco": 2 * math.pi * 2e9, "r1": 2800.0, "c1": 38e-12, "c2": 1e-30,
            "beta": 1 - 1 / 16.4, "n": 16.4, "td": td}


def by_hand(loop):
    # |H|^2 = a^2 (1 + w^2 R^2 C1^2) / w^4 = 1, with a = I beta K / (2 pi C1)
    a = loop["icp"] * loop["beta"] * loop["kvco"] / (2 * math.pi * loop["c1"])
    rc = loop["r1"] * loop["c1"]
    w2 = (a * a * rc * rc + math.sqrt(a ** 4 * rc ** 4 + 4 * a * a)) / 2
    w = math.sqrt(w2)
    return w / (2 * math.pi), math.degrees(math.atan(w * rc))


class Loop(unittest.TestCase):
    def test_type_two_bandwidth_and_margin(self):
        loop = type_two()
        f_c, pm = by_hand(loop)
        self.assertAlmostEqual(budget.bandwidth(loop) / f_c, 1, places=4)
        self.assertAlmostEqual(budget.phase_margin(loop), pm, places=2)
        # about 8 MHz: a gain taken in Hz/V instead of rad/s/V would give about 1.2 MHz
        self.assertTrue(7e6 < f_c < 9e6, f_c)

    def test_delay_takes_margin_away(self):
        bare = type_two()
        late = type_two(td=1e-9)
        f_c = budget.bandwidth(bare)
        self.assertAlmostEqual(budget.bandwidth(late) / f_c, 1, places=6)
        self.assertAlmostEqual(budget.phase_margin(late), budget.phase_margin(bare) - 360 * f_c * 1e-9, places=3)

    def test_divider_only_keeps_bandwidth_and_loses_n_minus_one(self):
        loop = type_two()
        other = budget.divider_only(loop)
        self.assertAlmostEqual(budget.bandwidth(other) / budget.bandwidth(loop), 1, places=6)
        f = np.logspace(4, 8, 801)
        gain = budget.dsm_gain_db(loop, 380e6, f)
        self.assertAlmostEqual(gain, 20 * math.log10(loop["n"] - 1), places=2)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(budget.worst([-7.0, 5.0]), -7.0)
        self.assertEqual(budget.worst([5.0, -7.0]), -7.0)
        self.assertEqual(budget.worst([-40.0, -31.0], key=lambda x: x), -31.0)
        self.assertEqual(budget.worst([-31.0, -40.0], key=lambda x: x), -31.0)

    def test_nothing_to_pick(self):
        with self.assertRaises(ValueError):
            budget.worst([])


class Input(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def good(self):
        return {"flo_hz": 1.32e9, "frac": 24123, "temp": 25, "f_target_hz": 5.62e9, "kvco_hz_per_v": 2.2e9,
                "icp_a": 9e-6, "r1_ohm": 2800, "c1_f": 38e-12, "c2_f": 1.52e-12, "td_s": 1e-9,
                "t_pfd_s": 2.9e-9, "if_amp_v": 0.01, "products": [], "noise": {}}

    def test_missing_file(self):
        with self.assertRaises(budget.BlocksError):
            budget.load_blocks("/nonexistent/blocks.json")

    def test_garbled_file(self):
        with self.assertRaises(budget.BlocksError):
            budget.load_blocks(self.write('{"flo_hz": 1.32e9, "frac": '))

    def test_missing_key(self):
        blocks = self.good()
        del blocks["c2_f"]
        with self.assertRaises(budget.BlocksError):
            budget.load_blocks(self.write(json.dumps(blocks)))

    def test_not_a_number(self):
        blocks = self.good()
        blocks["r1_ohm"] = "2.8k"
        with self.assertRaises(budget.BlocksError):
            budget.load_blocks(self.write(json.dumps(blocks)))

    def test_good_file_reads(self):
        self.assertEqual(budget.load_blocks(self.write(json.dumps(self.good())))["frac"], 24123)

    def test_command_fails_on_garbled_file(self):
        result = subprocess.run([sys.executable, BUDGET, self.write("garbled")], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("bw_mhz", result.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
