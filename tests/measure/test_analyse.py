#!/usr/bin/env python3
"""Tests of scripts/measure/analyse.py"""
import json
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts", "measure"))
import analyse  # noqa: E402

results = {"passed": 0, "failed": 0}


def check(name, condition, detail=""):
    results["passed" if condition else "failed"] += 1
    print(f"{'pass' if condition else 'FAIL'}: {name} {detail}", flush=True)


# Count the cycles of a ring train between its edges
ring = 1e-9 + np.arange(400) * 178e-12
count = analyse.phase_at(ring, np.array([ring[10], ring[10] + 89e-12]))
check("a ring's cycle count at an edge and half a period later", np.allclose(count, [10, 10.5]), f"({count})")

# Keep only the IF edges that the ring train spans, after the start
times = np.array([0.5e-9, 20e-9, 40e-9, 60e-9, ring[-1] - 1e-12, ring[-1] + 50e-12, 80e-9])
kept = analyse.within(ring, times, 10e-9)
check("IF edges before the start or past the ring's last edge are dropped",
      np.array_equal(kept, times[1:5]), f"({kept * 1e9} ns)")
late = analyse.phase_at(ring, np.array([ring[-1] + 150e-12]))[0]
check("past the ring's last edge the count would hold, not run on", late == len(ring) - 1, f"({late})")
check("an empty list of IF edges stays empty", len(analyse.within(ring, np.array([]), 0.0)) == 0)


# A front-end wave with known lines: the IF at the limiter's input, and the held sample as a
# staircase at f_LO whose IF line is the sampled amplitude times sinc(f_IF/f_LO)
F_LO, F_RING, VDD = 1.32e9, 5.65e9, 0.7
F_IF = F_RING - 4 * F_LO
WINDOWS = {"t_en": 0.1e-9, "t_win0": 40e-9, "t_win1": 54e-9, "t_lag0": 40e-9, "t_step": 54e-9,
           "t_settle": 2.5e-9, "t_end": 68e-9}


def square(phase):
    return VDD / 2 + 0.3 * np.tanh(5 * np.sin(phase))


def frontend_run(folder, if_amp, held_amp):
    t = np.arange(0, WINDOWS["t_end"], 3e-12)
    f_ring = np.where(t < WINDOWS["t_step"], F_RING, F_RING + 100e6)
    ring_phase = 2 * np.pi * np.concatenate([[0], np.cumsum(f_ring[:-1] * np.diff(t))])
    if_phase = ring_phase - 2 * np.pi * 4 * F_LO * t
    limiter = (VDD / 2 + if_amp * np.sin(2 * np.pi * F_IF * t) + 0.2 * if_amp * np.sin(2 * np.pi * (F_LO - F_IF) * t)
               + 0.1 * if_amp * np.sin(2 * np.pi * (2 * F_LO - F_IF) * t) + 0.05 * if_amp * np.sin(4 * np.pi * F_IF * t))
    pulse = np.where(np.mod(if_phase / (2 * np.pi), 1) < 60e-12 * F_IF, VDD, 0.0)
    sampled = np.floor(t * F_LO) / F_LO
    held = held_amp * np.sin(2 * np.pi * F_IF * sampled)
    common = 0.02 * np.sin(2 * np.pi * 50e6 * t)
    columns = [t, square(ring_phase), square(if_phase), limiter, square(ring_phase / 16), pulse, pulse,
               VDD / 2 + common + held / 2, VDD / 2 + common - held / 2]
    wave = os.path.join(folder, f"wave_{if_amp}_{held_amp}.txt")
    np.savetxt(wave, np.array(columns).T)
    params = os.path.join(folder, "frontend.json")
    with open(params, "w") as handle:
        json.dump(dict(WINDOWS, vdd=VDD, flo_hz=F_LO), handle)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure", "analyse.py"), "frontend", wave, params],
                         capture_output=True, text=True)
    if run.returncode != 0:
        return {"error": run.stdout + run.stderr}
    return json.loads(run.stdout)


with tempfile.TemporaryDirectory() as folder:
    expected = 20e-3 * np.sinc(F_IF / F_LO)
    one = frontend_run(folder, 4e-3, 20e-3)
    check("the front end runs on a synthetic wave", "if_sample_amp_v" in one, one.get("error", ""))
    if "if_sample_amp_v" in one:
        check("the IF at the limiter's input is its own line", abs(one["if_amp_v"] / 4e-3 - 1) < 1e-3,
              f"({one['if_amp_v'] * 1e3:.4f} mV for 4 mV)")
        check("the held IF is the sample's amplitude times sinc(f_IF/f_LO)", abs(one["if_sample_amp_v"] / expected - 1) < 0.01,
              f"({one['if_sample_amp_v'] * 1e3:.4f} mV for {expected * 1e3:.4f} mV)")
        products = {p["name"]: p["level_dbc"] for p in one["products"]}
        check("the image is listed at its level", abs(products.get("image", 0) + 13.98) < 0.05, f"({products.get('image')} dBc)")
        check("the hold's image at 2 f_LO - f_IF is listed at its level", abs(products.get("2lo-1if", 0) + 20) < 0.05,
              f"({products.get('2lo-1if')} dBc)")
        check("the IF's own harmonic is not a product", not any(abs(p["f_hz"] - 2 * F_IF) < 1e6 for p in one["products"]))
        two = frontend_run(folder, 4e-3, 40e-3)
        ratio = two["if_sample_amp_v"] / one["if_sample_amp_v"]
        check("twice the held sample doubles the held IF and leaves the limiter's", abs(ratio - 2) < 1e-3
              and abs(two["if_amp_v"] / one["if_amp_v"] - 1) < 1e-6, f"({ratio:.5f})")


# finish lifts the held IF to the top level and needs it, and the shared node's noise
def finish_run(folder, drop_frontend=None, drop_noise=None):
    blocks = {key: 1.0 for key in analyse.REQUIRED if key not in ("noise", "products", "td_s", "if_amp_v",
                                                                   "if_sample_amp_v", "div_delay_s", "ring_startup_s")}
    blocks["noise"] = {key: 1.0 for key in analyse.NOISE_REQUIRED}
    blocks["frontend"] = {"td_s": 1e-9, "if_amp_v": 4e-3, "if_sample_amp_v": 17e-3, "products": [], "div_delay_s": 5e-11,
                          "ring_startup_s": 1e-9, "pfd_reset_s": 5e-11, "f_ring_hz": F_RING, "f_if_hz": F_IF}
    blocks["frontend"].pop(drop_frontend, None)
    blocks["noise"].pop(drop_noise, None)
    path = os.path.join(folder, "blocks.json")
    with open(path, "w") as handle:
        json.dump(blocks, handle)
    try:
        analyse.finish(path)
    except SystemExit as stop:
        return str(stop)
    return json.load(open(path))


with tempfile.TemporaryDirectory() as folder:
    done = finish_run(folder)
    check("finish lifts the held IF to the top level", isinstance(done, dict) and done.get("if_sample_amp_v") == 17e-3)
    failed = finish_run(folder, drop_frontend="if_sample_amp_v")
    check("finish fails without the held IF", isinstance(failed, str) and "if_sample_amp_v" in failed, f"({failed})")
    failed = finish_run(folder, drop_noise="ring_shared_a2_per_hz")
    check("finish fails without the shared node's noise", isinstance(failed, str) and "ring_shared" in failed, f"({failed})")

print(f"{results['passed']} passed, {results['failed']} failed")
sys.exit(1 if results["failed"] else 0)
