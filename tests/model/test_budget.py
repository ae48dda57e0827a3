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


ROWS_F = np.logspace(3, 10, 29)
KT_25C = budget.BOLTZMANN * 298.15


def isf_rows(dc, first, third, count=48):
    # an ISF of a mean, a fundamental and a third harmonic, at points that the grids all contain
    x = np.arange(count) / count
    return [[p, dc + first * math.cos(2 * math.pi * p) + third * math.cos(6 * math.pi * p)] for p in x]


def noise_rows(white, flicker, shape=lambda x: 1.0, count=16):
    # density white + flicker at 1 MHz falling as 1/f, times shape(x), at each of count bias points
    rows = []
    for x in np.arange(count) / count:
        for f in ROWS_F:
            rows.append([x, f, shape(x) * (white + flicker * 1e6 / f)])
    return rows


def floor_and_excess(white, flicker, f):
    # what the budget takes as white (the top frequency's density) and the rest at f
    floor = white + flicker * 1e6 / ROWS_F[-1]
    return floor, flicker * 1e6 * (1 / f - 1 / ROWS_F[-1])


def vsn_rows(white, flicker):
    # the shared node's noise current, white plus flicker at 1 MHz falling as 1/f, and its flicker part
    return [[f, white + flicker * 1e6 / f, flicker * 1e6 / f] for f in ROWS_F]


def synthetic():
    # every figure the budget reads, for a type II loop near 8.6 MHz at f_LO 1.32 GHz; vctl's pull
    # on vsn times the pushing there gives the measured 2.2 GHz/V, and the ISF's mean (dc) the
    # pushing at n1
    n = 16 + 24123 / 65536
    return {"flo_hz": 1.32e9, "frac": 24123, "temp": 25.0, "f_target_hz": 4 * 1.32e9 * n / (n - 1),
            "kvco_hz_per_v": 2.2e9, "kvco_chord_hz_per_v": 1.9e9, "icp_a": 9e-6, "r1_ohm": 2800.0, "c1_f": 38e-12, "c2_f": 1e-30,
            "td_s": 0.0, "t_pfd_s": (n - 1) / (4 * 1.32e9), "if_amp_v": 5e-3, "if_sample_amp_v": 20e-3, "ring_power_w": 2e-3,
            "products": [{"name": "image", "f_hz": 1e9, "level_dbc": -30.0}],
            "noise": {"isf": {"isf": isf_rows(-1e15, 2e15, 5e14), "pushing_hz_per_v": 4e9},
                      "cp_a2_per_hz": [[1e3, 1e-24], [1e10, 1e-24]], "pfd_reset_s": 50e-12,
                      "ring_stage_a2_per_hz": noise_rows(1e-23, 1e-22),
                      "ring_shared_a2_per_hz": noise_rows(2e-24, 5e-22),
                      "ring_vctl_pull_a_per_v": [[x, -5e-6] for x in np.arange(16) / 16],
                      "push": {"f_hz": 5.6e9, "vsn_v": 0.08, "vsn_ripple_v": 0.04, "current_a": 1e-7,
                               "vsn_hz_per_a": -1.6e13, "n1_hz_per_a": -1e15 / (2 * math.pi)},
                      "ring_vsn_a2_per_hz": vsn_rows(4e-22, 5e-23), "ring_vsn_pull_a_per_v": -2.2e9 / 1.6e13,
                      "lim_gain": 10.0, "lim_out_noise_v": 1e-3, "sample_cap_f": 10e-15}}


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


class Ring(unittest.TestCase):
    def blocks(self, shared, isf=None):
        blocks = synthetic()
        blocks["noise"]["ring_shared_a2_per_hz"] = shared
        if isf is not None:
            blocks["noise"]["isf"]["isf"] = isf
        return blocks

    def test_own_noise_as_three_independent_stages(self):
        # white own noise S: 3 S <isf^2> / w^2, the mean over 16 points exact for these harmonics
        dc, first, third = -1e15, 2e15, 5e14
        blocks = synthetic()
        blocks["noise"]["ring_stage_a2_per_hz"] = noise_rows(1e-23, 0.0)
        f = ROWS_F[:-1]
        want = 3 * 1e-23 * (dc ** 2 + first ** 2 / 2 + third ** 2 / 2) / (2 * math.pi * f) ** 2
        got = budget.ring_own(f, blocks)
        print(f"own noise at 1 MHz: {got[12]:.4e}, by hand {want[12]:.4e} rad^2/Hz")
        np.testing.assert_allclose(got, want, rtol=1e-9)

    def test_shared_node_through_its_pushing(self):
        # a slow current i into vsn moves the frequency by K i, so the phase noise is K^2 S / f^2
        blocks = synthetic()
        f = ROWS_F
        white, flicker = 4e-22, 5e-23
        push = blocks["noise"]["push"]["vsn_hz_per_a"]
        want = push ** 2 * (white + flicker * 1e6 / f) / f ** 2
        got = budget.ring_shared(f, blocks)
        print(f"shared noise at 1 MHz: {got[12]:.4e}, by hand {want[12]:.4e} rad^2/Hz")
        np.testing.assert_allclose(got, want, rtol=1e-9)

    def test_flicker_ten_db_higher(self):
        # only the flicker part of the shared node grows tenfold; the stage's rise above its floor does too
        blocks = synthetic()
        f = ROWS_F[:-1]
        white, flicker = 4e-22, 5e-23
        push = blocks["noise"]["push"]["vsn_hz_per_a"]
        want = push ** 2 * (white + 10 * flicker * 1e6 / f) / f ** 2
        np.testing.assert_allclose(budget.ring_shared(f, blocks, flicker=10.0), want, rtol=1e-9)
        blocks["noise"]["ring_stage_a2_per_hz"] = noise_rows(0.0, 1e-22)
        floor, _ = floor_and_excess(0.0, 1e-22, f)
        dc, first, third = -1e15, 2e15, 5e14
        white = 3 * floor * (dc ** 2 + first ** 2 / 2 + third ** 2 / 2) / (2 * math.pi * f) ** 2
        own = budget.ring_own(f, blocks)
        louder = budget.ring_own(f, blocks, flicker=10.0)
        print(f"own noise with flicker 10 dB higher: {louder[12] / own[12]:.4f} times at 1 MHz")
        np.testing.assert_allclose(louder - white, 10 * (own - white), rtol=1e-9)

    def test_flicker_sensitivity_leaves_white_sources(self):
        # a flat pump density and the white shared node leave the jitter as it was
        blocks = synthetic()
        blocks["noise"]["ring_vsn_a2_per_hz"] = vsn_rows(4e-22, 0.0)
        blocks["noise"]["ring_stage_a2_per_hz"] = noise_rows(1e-23, 0.0)
        _, _, jitter, total = budget.budget(blocks)
        _, _, louder, total_louder = budget.budget(blocks, flicker=10.0)
        self.assertAlmostEqual(total_louder / total, 1, places=9)
        blocks["noise"]["cp_a2_per_hz"] = [[f, 1e-24 * (1 + 1e6 / f)] for f in ROWS_F]
        _, _, jitter, _ = budget.budget(blocks)
        _, _, louder, _ = budget.budget(blocks, flicker=10.0)
        print(f"pump with 1/f: {louder['cp'] / jitter['cp']:.4f} times the jitter with flicker 10 dB higher")
        self.assertGreater(louder["cp"] / jitter["cp"], 1.1)

    def test_twice_the_shared_amplitude_shows(self):
        blocks = synthetic()
        double = synthetic()
        double["noise"]["ring_vsn_a2_per_hz"] = [[f, 4 * s, 4 * k] for f, s, k in blocks["noise"]["ring_vsn_a2_per_hz"]]
        f = np.logspace(4, 8, 201)
        ratio = budget.ring_shared(f, double) / budget.ring_shared(f, blocks)
        print(f"twice the shared amplitude: {ratio.min():.6f} to {ratio.max():.6f} times the phase noise")
        np.testing.assert_allclose(ratio, 4, rtol=1e-9)
        np.testing.assert_allclose(budget.ring_own(f, double), budget.ring_own(f, blocks), rtol=1e-12)
        _, _, jitter, _ = budget.budget(blocks)
        _, _, jitter_double, _ = budget.budget(double)
        self.assertAlmostEqual(jitter_double["ring_shared"] / jitter["ring_shared"], 2, places=6)
        self.assertAlmostEqual(jitter_double["ring_own"] / jitter["ring_own"], 1, places=9)

    def test_ring_gain_from_the_shared_node(self):
        # vctl's current into the held vsn times the pushing there
        blocks = synthetic()
        got = budget.kvco_from_shared(blocks)
        print(f"ring gain from the shared node: {got / 1e9:.4f} GHz/V, measured 2.2 GHz/V")
        self.assertAlmostEqual(got / 2.2e9, 1, places=9)

    def test_ring_gain_at_frozen_points(self):
        # a constant pull G against the ISF above: K = 3 dc G / 2 pi
        blocks = synthetic()
        want = 3 * -1e15 * -5e-6 / (2 * math.pi)
        got = budget.kvco_frozen(blocks)
        print(f"ring gain at frozen points: {got / 1e9:.4f} GHz/V, by hand {want / 1e9:.4f} GHz/V")
        self.assertAlmostEqual(got / want, 1, places=9)

    def test_isf_mean_against_the_pushing_at_n1(self):
        # the ISF's mean is its dc term, whatever its harmonics; a mean 20 % high must show
        blocks = synthetic()
        self.assertAlmostEqual(budget.isf_dc_ratio(blocks), 1, places=9)
        blocks["noise"]["isf"]["isf"] = isf_rows(-1.2e15, 2e15, 5e14)
        self.assertAlmostEqual(budget.isf_dc_ratio(blocks), 1.2, places=9)

    def test_uneven_bias_points_fail(self):
        blocks = synthetic()
        blocks["noise"]["ring_stage_a2_per_hz"] = [row for row in blocks["noise"]["ring_stage_a2_per_hz"]
                                                   if row[0] != 0.25]
        with self.assertRaises(ValueError):
            budget.ring_own(ROWS_F, blocks)


class FreeRunning(unittest.TestCase):
    def test_phase_noise_and_figure_of_merit_follow_the_ring_terms(self):
        # L(1 MHz) is half the single-sided density of the ring's two terms; the figure of merit
        # takes 20 log(f0 / 1 MHz) off it and adds the power in dBm
        blocks = synthetic()
        f = np.array([1e6])
        density = float((budget.ring_own(f, blocks) + budget.ring_shared(f, blocks))[0])
        level, power, fom = budget.ring_free_running(blocks)
        self.assertAlmostEqual(level, 10 * math.log10(density / 2), places=9)
        self.assertEqual(power, 2e-3)
        self.assertAlmostEqual(fom, level - 20 * math.log10(blocks["f_target_hz"] / 1e6) + 10 * math.log10(2), places=9)

    def test_a_ring_without_its_power_fails(self):
        blocks = synthetic()
        blocks["ring_power_w"] = 0.0
        with self.assertRaises(budget.BlocksError):
            budget.ring_free_running(blocks)


class MixerAndLimiter(unittest.TestCase):
    def by_hand(self, blocks):
        # kT/C over the held IF plus the limiter's input noise over its IF, white at f_PFD, through
        # the type II loop's low-pass (C2 next to nothing) and back to the output by 1/beta
        n = 16 + blocks["frac"] / 65536
        beta = 1 - 1 / n
        sampler = KT_25C / blocks["noise"]["sample_cap_f"] / blocks["if_sample_amp_v"] ** 2
        limiter = (blocks["noise"]["lim_out_noise_v"] / blocks["noise"]["lim_gain"] / blocks["if_amp_v"]) ** 2
        f = np.logspace(4, 8, 2001)
        s = 2j * math.pi * f
        kvco = 2 * math.pi * blocks["kvco_hz_per_v"]
        r1, c1 = blocks["r1_ohm"], blocks["c1_f"]
        delay = blocks["t_pfd_s"] / 2 + blocks["td_s"]
        gain = blocks["icp_a"] / (2 * math.pi) * (1 + s * r1 * c1) / (s * c1) * kvco / s * beta * np.exp(-s * delay)
        forward = np.abs(gain / (1 + gain) / beta) ** 2
        density = (sampler + limiter) * 2 * blocks["t_pfd_s"] * forward
        return math.sqrt(np.trapezoid(density, f)) / (2 * math.pi * blocks["f_target_hz"])

    def balanced(self):
        # the limiter's term set equal to kT/C over the held IF
        blocks = synthetic()
        noise = blocks["noise"]
        noise["lim_out_noise_v"] = (noise["lim_gain"] * blocks["if_amp_v"]
                                    * math.sqrt(KT_25C / noise["sample_cap_f"]) / blocks["if_sample_amp_v"])
        return blocks

    def jitter(self, blocks):
        return budget.budget(blocks)[2]["hm_lim"]

    def test_against_the_formula(self):
        blocks = synthetic()
        got, want = self.jitter(blocks), self.by_hand(blocks)
        print(f"hm_lim: {got * 1e12:.4f} ps, by hand {want * 1e12:.4f} ps")
        self.assertAlmostEqual(got / want, 1, places=6)

    def test_twice_the_held_if(self):
        blocks = self.balanced()
        before = self.jitter(blocks)
        blocks["if_sample_amp_v"] *= 2
        after = self.jitter(blocks)
        print(f"hm_lim with twice the held IF: {after / before:.6f} of before (sqrt(5/8) = {math.sqrt(5 / 8):.6f})")
        self.assertAlmostEqual(after / before, math.sqrt(5 / 8), places=6)
        self.assertAlmostEqual(after / self.by_hand(blocks), 1, places=6)

    def test_twice_the_if_at_the_limiter(self):
        blocks = self.balanced()
        before = self.jitter(blocks)
        blocks["if_amp_v"] *= 2
        after = self.jitter(blocks)
        print(f"hm_lim with twice the IF at the limiter: {after / before:.6f} of before")
        self.assertAlmostEqual(after / before, math.sqrt(5 / 8), places=6)

    def test_kt_over_c_against_the_limiter_if_is_rejected(self):
        # kT/C over the IF at the limiter, a quarter of the held IF here, gives a larger figure
        blocks = synthetic()
        wrong = dict(blocks, if_sample_amp_v=blocks["if_amp_v"])
        got, old = self.jitter(blocks), self.by_hand(wrong)
        print(f"hm_lim: {got * 1e12:.4f} ps, with kT/C over the limiter's IF {old * 1e12:.4f} ps")
        self.assertGreater(old / got, 1.5)
        self.assertAlmostEqual(got / self.by_hand(blocks), 1, places=6)


class Agreement(unittest.TestCase):
    def run_budget(self, blocks):
        handle = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        json.dump(blocks, handle)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        result = subprocess.run([sys.executable, BUDGET, handle.name], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        return dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)

    def test_note_names_a_disagreement(self):
        # the shared node's path 20 % above the measured slope is stated in the row's note
        blocks = synthetic()
        blocks["noise"]["ring_vsn_pull_a_per_v"] *= 1.2
        figures = self.run_budget(blocks)
        print(f"kvco_isf_ratio = {figures['kvco_isf_ratio']}")
        self.assertIn("outside 15%", figures["jitter_note"])

    def test_note_names_an_isf_off_its_pushing(self):
        blocks = synthetic()
        blocks["noise"]["push"]["n1_hz_per_a"] /= 1.2
        figures = self.run_budget(blocks)
        print(f"isf_dc_ratio = {figures['isf_dc_ratio']}")
        self.assertIn("ISF's mean gives 1.20 times", figures["jitter_note"])

    def test_note_is_quiet_within_the_limit(self):
        blocks = synthetic()
        blocks["noise"]["ring_vsn_pull_a_per_v"] *= 1.1
        self.assertNotIn("outside", self.run_budget(blocks)["jitter_note"])

    def test_missing_chord_fails(self):
        blocks = synthetic()
        del blocks["kvco_chord_hz_per_v"]
        handle = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        json.dump(blocks, handle)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        result = subprocess.run([sys.executable, BUDGET, handle.name], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("kvco_chord_hz_per_v", result.stderr)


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
                "t_pfd_s": 2.9e-9, "if_amp_v": 0.01, "if_sample_amp_v": 0.03, "products": [], "noise": {}}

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

    def test_missing_held_if(self):
        blocks = self.good()
        del blocks["if_sample_amp_v"]
        with self.assertRaises(budget.BlocksError):
            budget.load_blocks(self.write(json.dumps(blocks)))

    def test_zero_held_if(self):
        blocks = self.good()
        blocks["if_sample_amp_v"] = 0
        with self.assertRaises(budget.BlocksError):
            budget.load_blocks(self.write(json.dumps(blocks)))

    def test_command_fails_without_the_shared_noise(self):
        blocks = synthetic()
        del blocks["noise"]["ring_shared_a2_per_hz"]
        result = subprocess.run([sys.executable, BUDGET, self.write(json.dumps(blocks))], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ring_shared_a2_per_hz", result.stderr)
        self.assertNotIn("jitter_ps", result.stdout)

    def test_command_prints_every_share_and_the_table(self):
        path = self.write(json.dumps(synthetic()))
        table = path + ".txt"
        self.addCleanup(lambda: os.path.exists(table) and os.unlink(table))
        result = subprocess.run([sys.executable, BUDGET, path, "--table", table], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ", 1) for line in result.stdout.splitlines() if " = " in line)
        for name in ("ring", "ring_own", "ring_shared", "cp", "r1", "hm_lim", "mash", "flicker_10db"):
            self.assertIn(f"jitter_{name}_ps", figures)
        for name in ("kvco_local_ghz_per_v", "kvco_chord_ghz_per_v", "kvco_isf_ghz_per_v", "kvco_isf_ratio",
                     "kvco_frozen_ghz_per_v", "isf_dc_ratio"):
            self.assertIn(name, figures)
        self.assertAlmostEqual(float(figures["kvco_isf_ratio"]), 1, places=3)
        self.assertNotIn("outside", figures["jitter_note"])
        self.assertGreater(float(figures["jitter_flicker_10db_ps"]), float(figures["jitter_ps"]))
        ring = math.hypot(float(figures["jitter_ring_own_ps"]), float(figures["jitter_ring_shared_ps"]))
        self.assertAlmostEqual(float(figures["jitter_ring_ps"]), ring, delta=0.002)
        parts = ("ring_own", "ring_shared", "cp", "r1", "hm_lim", "mash")
        total = math.sqrt(sum(float(figures[f"jitter_{name}_ps"]) ** 2 for name in parts))
        self.assertAlmostEqual(float(figures["jitter_ps"]), total, delta=0.003)
        with open(table) as handle:
            header = handle.readline().lstrip("#").split("(")[0].split()
        print(f"table columns: {' '.join(header)}")
        self.assertEqual(header, ["f_hz", *parts])
        plot = subprocess.run([sys.executable, os.path.join(os.path.dirname(BUDGET), "plot_noise.py"), table, table + ".png"],
                              capture_output=True, text=True)
        self.addCleanup(lambda: os.path.exists(table + ".png") and os.unlink(table + ".png"))
        self.assertEqual(plot.returncode, 0, plot.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
