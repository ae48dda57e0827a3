#!/usr/bin/env python3
"""Tests of the tracking model"""
import json
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
TRACK = os.path.join(HERE, "..", "..", "model", "track.py")
sys.path.insert(0, os.path.dirname(TRACK))

import budget  # noqa: E402
import track  # noqa: E402

F_LO = 1.46e9
FRAC = 24123


def blocks():
    n = 16 + FRAC / 65536
    return {"corner": "tt", "flo_hz": F_LO, "frac": FRAC, "temp": 25, "f_target_hz": 4 * F_LO * n / (n - 1),
            "kvco_hz_per_v": 1.56e9, "icp_a": 9.84e-6, "r1_ohm": 2800.0, "c1_f": 38e-12, "c2_f": 1.52e-12,
            "td_s": 1.85e-9, "t_pfd_s": (n - 1) / (4 * F_LO), "if_amp_v": 3.4e-3, "if_sample_amp_v": 12e-3,
            "products": [], "noise": {},
            "vctl_lock_v": 0.382, "dac_zero_v": 0.1402, "dac_lsb_v": 0.001755, "cmp_offset_worst_v": 0.0089}


def setup(figures, lsb_mhz=0.5, drift=-1400.0, period=64):
    return {"step_s": 4 / F_LO, "period": period, "latency": 4, "f_hz": figures["f_target_hz"],
            "kvco_hz_per_v": figures["kvco_hz_per_v"], "drift_ppm_per_c": drift, "authority": 0.3,
            "lsb_hz": lsb_mhz * 1e6, "vctl_lock_v": figures["vctl_lock_v"],
            "threshold_v": figures["dac_zero_v"] + 120 * figures["dac_lsb_v"] + figures["cmp_offset_worst_v"]}


class Loop(unittest.TestCase):
    def test_state_matrices_agree_with_the_budget(self):
        # theta / f_free = (2 pi / s) / (1 + H_ol): budget.py's loop, its delay as a Pade section
        loop = budget.loop_from_blocks(blocks())
        f = np.array([1e5, 1e6, 6e6, 3e7])
        expected = 2 * math.pi / (2j * math.pi * f) * budget.closed(f, loop)[1]
        ratio = track.response(loop, f) / expected
        self.assertTrue(np.allclose(ratio, 1, atol=1e-4), ratio)

    def test_frequency_step_against_the_textbook_loop(self):
        # C2 next to nothing and no delay: theta(t) = 2 pi df (exp(p1 t) - exp(p2 t)) / (p1 - p2)
        loop = budget.loop_from_blocks(blocks(), delay=False)
        loop["c2"] = loop["c1"] * 1e-5
        gain = loop["icp"] * loop["beta"] * loop["kvco"] / (2 * math.pi * loop["c1"])
        tau = loop["r1"] * loop["c1"]
        p1, p2 = np.roots([1, gain * tau, gain])
        step = 4 / F_LO
        stepper = track.Stepper(loop, step, 400)
        states = stepper.run(np.zeros(5), 400, (1e6, 0.0))
        t = np.arange(1, 401) * step
        expected = np.real(2 * math.pi * 1e6 * (np.exp(p1 * t) - np.exp(p2 * t)) / (p1 - p2))
        self.assertAlmostEqual(states[:, 2].max() / expected.max(), 1, delta=0.01)
        self.assertGreater(states[:, 2].max(), 0)

    def test_ramp_leaves_a_constant_phase(self):
        # a ring slowing at r Hz/s leaves theta = 2 pi r / K, K = I_cp beta K_vco / (2 pi (C1 + C2))
        loop = budget.loop_from_blocks(blocks())
        gain = loop["icp"] * loop["beta"] * loop["kvco"] / (2 * math.pi * (loop["c1"] + loop["c2"]))
        step = 4 / F_LO
        rate = -1.1e12
        stepper = track.Stepper(loop, step, 3000)
        states = stepper.run(np.zeros(5), 3000, (0.0, 0.0), (rate * step, 0.0))
        self.assertAlmostEqual(states[-1, 2] / (2 * math.pi * rate / gain), 1, delta=0.005)

    def test_offset_moves_vctl_by_the_ring_gain(self):
        figures = blocks()
        loop = budget.loop_from_blocks(figures)
        stepper = track.Stepper(loop, 4 / F_LO, 3000)
        for inputs in ((10e6, 0.0), (0.0, 10e6)):
            states = stepper.run(np.zeros(5), 3000, inputs)
            self.assertAlmostEqual(states[-1, 1] / (-10e6 / figures["kvco_hz_per_v"]), 1, delta=1e-3)

    def test_filtered_track_step_becomes_a_ramp(self):
        # through tau = 50 us, a 1 MHz step reaches the ring as a ramp of 0.02 MHz/us at first, so the
        # phase peaks near 2 pi r / K instead of the unfiltered step's few picoseconds
        loop = budget.loop_from_blocks(blocks())
        gain = loop["icp"] * loop["beta"] * loop["kvco"] / (2 * math.pi * (loop["c1"] + loop["c2"]))
        stepper = track.Stepper(loop, 4 / F_LO, 2000, tau=50e-6)
        states = stepper.run(np.zeros(6), 2000, (0.0, 1e6))
        self.assertAlmostEqual(states[:, 2].max() / (2 * math.pi * 1e6 / 50e-6 / gain), 1, delta=0.03)
        unfiltered = track.Stepper(loop, 4 / F_LO, 2000).run(np.zeros(5), 2000, (0.0, 1e6))
        self.assertGreater(unfiltered[:, 2].max(), 10 * states[:, 2].max())


class Tracking(unittest.TestCase):
    def test_word_takes_up_a_temperature_step(self):
        # 10 C of heating in one period, then a hold: the word carries the drift and the move
        # from the locked vctl to the comparator's level, to within two steps
        figures = blocks()
        conditions = setup(figures)
        loop = budget.loop_from_blocks(figures)
        period = conditions["period"]
        points = [(0, 25.0), (period, 35.0), (900 * period, 35.0)]
        result = track.simulate(loop, conditions, points)
        drift_hz = conditions["drift_ppm_per_c"] * 1e-6 * conditions["f_hz"] * 10
        move_hz = (conditions["vctl_lock_v"] - conditions["threshold_v"]) * conditions["kvco_hz_per_v"]
        expected = track.WORD_MID + (move_hz - drift_hz) / conditions["lsb_hz"]
        self.assertGreater(expected, track.WORD_MID + 150)
        self.assertLessEqual(abs(result["word"] - expected), 2)
        self.assertLess(abs(result["vctl"][-1] - conditions["threshold_v"]), 1e-3)
        self.assertFalse(result["saturated"])

    def test_ramps_hold_lock_both_ways(self):
        figures = blocks()
        conditions = setup(figures, drift=-400.0)
        loop = budget.loop_from_blocks(figures)
        step = conditions["step_s"]
        for start, end, rising in ((-20.0, 105.0, True), (105.0, -20.0, False)):
            points, window = track.profile(25.0, start, end, 200e-6 / step, 10e-6 / step, conditions["period"])
            result = track.simulate(loop, conditions, points)
            numbers = track.figures(loop, conditions, points, result, window)
            self.assertEqual(numbers["lock_held"], 1)
            self.assertEqual(numbers["word_saturated"], 0)
            # heating slows the ring, so the word ends higher
            self.assertEqual(result["word"] > track.WORD_MID, rising)
            # a step of 0.5 MHz costs about a picosecond: neither ten times more nor ten times less
            self.assertTrue(0.1 < numbers["track_peak_ps"] < 10, numbers["track_peak_ps"])

    def test_drift_curve_matches_the_slope(self):
        conditions = setup(blocks())
        conditions["drift_curve"] = [(-20.0, 45 * 1400e-6), (105.0, -80 * 1400e-6)]
        for temp in (-20.0, 0.0, 60.0, 105.0):
            self.assertAlmostEqual(track.ring_shift(conditions, temp, 25.0) / (-1400e-6 * conditions["f_hz"] * (temp - 25)), 1,
                                   places=9)
        with self.assertRaises(ValueError):
            track.ring_shift(conditions, 110.0, 25.0)

    def test_timing_error_follows_the_step(self):
        figures = blocks()
        loop = budget.loop_from_blocks(figures)
        peaks = []
        for lsb in (0.25, 0.5):
            conditions = setup(figures, lsb_mhz=lsb)
            conditions["vctl_lock_v"] = conditions["threshold_v"]
            points = [(0, 25.0), (400 * conditions["period"], 25.0)]
            result = track.simulate(loop, conditions, points)
            peaks.append(np.abs(result["phase"][-200 * conditions["period"]:]).max())
        self.assertAlmostEqual(peaks[1] / peaks[0], 2, delta=0.1)


class Figures(unittest.TestCase):
    def test_timing_and_spur_of_a_known_phase(self):
        # a 0.01 rad sine on a 0.02 rad offset: 0.01 / sqrt(2) / (2 pi f) rms, and sidebands at -46 dBc
        figures = blocks()
        conditions = setup(figures)
        loop = budget.loop_from_blocks(figures)
        count = 64 * 400
        cycle = np.arange(count)
        f_tone = 1 / (64 * conditions["step_s"]) / 4
        phase = 0.02 + 0.01 * np.sin(2 * np.pi * f_tone * cycle * conditions["step_s"])
        result = {"vctl": np.full(count, 0.35), "phase": phase, "phase_track": phase, "pfd": phase * loop["beta"],
                  "words": [(0, 2048), (100, 2049)], "saturated": False, "word": 2049}
        numbers = track.figures(loop, conditions, [(0, 25.0), (count, 25.0)], result, (0, count // 2))
        unit = 1e12 / (2 * math.pi * conditions["f_hz"])
        self.assertAlmostEqual(numbers["timing_rms_ps"] / (0.01 / math.sqrt(2) * unit), 1, delta=1e-3)
        self.assertAlmostEqual(numbers["track_peak_ps"] / (0.01 * unit), 1, delta=1e-3)
        self.assertAlmostEqual(numbers["timing_mean_ps"] / (0.02 * unit), 1, delta=1e-3)
        self.assertAlmostEqual(numbers["hold_spur_dbc"], 20 * math.log10(0.01 / 2), delta=0.2)
        self.assertAlmostEqual(numbers["hold_spur_mhz"] * 1e6 / f_tone, 1, delta=0.02)
        self.assertEqual(numbers["word_steps"], 1)


class Input(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def run_track(self, *args):
        return subprocess.run([sys.executable, TRACK, *args, "--ramp-us", "20", "--hold-us", "0"],
                              capture_output=True, text=True)

    def test_good_input_runs(self):
        result = self.run_track(self.write(json.dumps(blocks())), "--drift-ppm-per-c", "-100")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("heat_lock_held = 1", result.stdout)

    def test_missing_figure_fails(self):
        for key in ("c1_f", "dac_zero_v", "vctl_lock_v"):
            figures = blocks()
            del figures[key]
            result = self.run_track(self.write(json.dumps(figures)))
            self.assertNotEqual(result.returncode, 0, key)
            self.assertIn(key, result.stderr)

    def test_garbled_input_fails(self):
        text = json.dumps(blocks())
        for bad in (text[:-20], text.replace('"icp_a": 9.84e-06', '"icp_a": "lots"')):
            result = self.run_track(self.write(bad))
            self.assertNotEqual(result.returncode, 0)
        self.assertNotEqual(self.run_track("/nonexistent/blocks.json").returncode, 0)

    def test_bad_arguments_fail(self):
        path = self.write(json.dumps(blocks()))
        for args in (["--lsb-mhz", "-0.5"], ["--lsb-mhz", "half"], ["--track-period", "4"],
                     ["--drift-ppm-per-c", "nan"], ["--drift-curve=-20:8,x:1"], ["--drift-curve=0:8,105:-11"]):
            self.assertNotEqual(self.run_track(path, *args).returncode, 0, args)


if __name__ == "__main__":
    unittest.main()
