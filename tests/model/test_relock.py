#!/usr/bin/env python3
"""Tests of model/relock.py"""
import contextlib
import io
import json
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import relock  # noqa: E402

EXAMPLE = os.path.join(ROOT, "tests", "cases", "blocks_tt_example.json")
results = {"passed": 0, "failed": 0}


def check(name, condition, detail=""):
    results["passed" if condition else "failed"] += 1
    print(f"{'pass' if condition else 'FAIL'}: {name} {detail}", flush=True)


def run(path):
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "relock.py"), path, "--seed", "1"],
                          capture_output=True, text=True)


# Check that a missing, garbled or incomplete block file fails before any simulation
with tempfile.TemporaryDirectory() as folder:
    missing = run(os.path.join(folder, "blocks.json"))
    check("missing blocks.json fails", missing.returncode != 0 and "ngspice" not in missing.stdout,
          missing.stderr.strip()[-100:])
    garbled = os.path.join(folder, "garbled.json")
    with open(garbled, "w") as fh:
        fh.write("corner tt\n")
    check("garbled blocks.json fails", run(garbled).returncode != 0)
    with open(EXAMPLE) as fh:
        blocks = json.load(fh)
    del blocks["cmp_offset_worst_v"]
    partial = os.path.join(folder, "partial.json")
    with open(partial, "w") as fh:
        json.dump(blocks, fh)
    out = run(partial)
    check("blocks.json without the comparator's offset fails", out.returncode != 0 and "cmp_offset" in out.stderr,
          out.stderr.strip()[-100:])

# Check the wake sequence against the sequencer's own waits
with open(EXAMPLE) as fh:
    blocks = json.load(fh)
waits = relock.sequencer_waits()
stimulus = relock.wake_stimulus(blocks, 1, 1.2e-6)
cycle = 4 / blocks["flo_hz"]
order = [stimulus[key] for key in ("t_bias_on", "t_ring_on", "t_div_release", "t_pump_on")]
check("wake steps come in order", order == sorted(order) and len(set(order)) == 4, f"({order})")
ring_wait = (stimulus["t_ring_on"] - stimulus["t_bias_on"]) / cycle
check("the ring waits BIAS_WAIT + 1 LO/4 cycles after the bias", abs(ring_wait - waits["BIAS_WAIT"] - 1) < 1e-6,
      f"({ring_wait:.3f} cycles)")
check("the pump closes the loop with the preset opening", stimulus["t_pump_on"] == stimulus["t_preset_open"])
check("the preset carries the comparator's offset",
      stimulus["preset"] == "lock" and stimulus["preset_offset_v"] == blocks["cmp_offset_worst_v"])

# Check the postfilter poles against the image level, and their floor for an image out of reach
STIMULUS = os.path.join(ROOT, "tests", "cases", "loop_tt.tcl")


def postfilter(blocks, folder):
    path = os.path.join(folder, "blocks.json")
    with open(path, "w") as fh:
        json.dump(blocks, fh)
    deck = subprocess.run(["tclsh", os.path.join(ROOT, "scripts", "loopdeck.tcl"), "--core", "behavioural",
                           "--stimulus", STIMULUS, "--blocks", path, "--out", folder], capture_output=True, text=True)
    if deck.returncode != 0:
        raise SystemExit(f"test_relock.py: loopdeck.tcl failed: {deck.stderr.strip()}")
    with open(os.path.join(folder, "loop.sp")) as fh:
        fpost = float(re.search(r"fpost=(\S+)", fh.read()).group(1))
    return fpost, deck.stdout


with tempfile.TemporaryDirectory() as folder:
    fif = 1.0 / blocks["t_pfd_s"]
    image = next(p for p in blocks["products"] if "image" in p["name"].lower())
    fpost, out = postfilter(blocks, folder)
    rejection = 30 * math.log10((1 + (image["f_hz"] / fpost) ** 2) / (1 + (fif / fpost) ** 2))
    check("the poles put the image at its measured level", abs(rejection + image["level_dbc"]) < 0.1 and "image" not in out,
          f"({-rejection:.2f} dBc, measured {image['level_dbc']:.2f})")
    deep = json.loads(json.dumps(blocks))
    for product in deep["products"]:
        if "image" in product["name"].lower():
            product["level_dbc"] = -80.0
    fpost, out = postfilter(deep, folder)
    check("an image out of reach keeps the poles above f_IF/4.5 and says so",
          fpost > fif / 4.5 * 0.999 and "image modelled" in out, f"(fpost {fpost / 1e6:.1f} MHz)")

# Check the kick that the ring's start gives its track node: the ring wakes off by the node's
# gain times the kick, restored with the low-pass's time constant
with tempfile.TemporaryDirectory() as folder:
    kicked = json.loads(json.dumps(blocks))
    kicked["track_hold"] = {"level_v": 0.3, "kick_v": -4e-4, "cap_f": 10e-12, "tau_s": 4e-6, "hz_per_v": 5e9}
    blocks_path = os.path.join(folder, "blocks.json")

    def kick_deck(figures):
        with open(blocks_path, "w") as fh:
            json.dump(figures, fh)
        return subprocess.run(["tclsh", os.path.join(ROOT, "scripts", "loopdeck.tcl"), "--core", "behavioural",
                               "--stimulus", STIMULUS, "--blocks", blocks_path, "--out", folder],
                              capture_output=True, text=True)

    deck = kick_deck(kicked)
    with open(os.path.join(folder, "loop.sp")) as fh:
        text = fh.read()
    wake = float(re.search(r"track_wake=(\S+)", text).group(1))
    tau = float(re.search(r"track_tau=(\S+)", text).group(1))
    check("the ring wakes off by the kick times the node's gain", deck.returncode == 0 and abs(wake + 0.002) < 1e-12
          and abs(tau - 4e-6) < 1e-15, f"({wake} GHz, {tau} s)")
    del kicked["track_hold"]
    check("a behavioural core without the track node's figures fails", kick_deck(kicked).returncode != 0)

# Check that the full-length run is made only after a first run that has not settled before its
# fit window, and that the figures come from the last run
def wake(settles):
    stops = []

    def run_deck(blocks_path, blocks, text, folder):
        stops.append(float(re.search(r"^t_stop (\S+)$", text, re.M).group(1)))
        return {"flo_hz": str(blocks["flo_hz"]), "frac": str(blocks["frac"]), "preset": "160",
                "restart_phase_cycles": "0.25"}

    def edge_figures(folder, flo, frac, window):
        return {"freq_error_ppm": 0.0, "vctl_mv": 400.0, "settle_ns": settles[len(stops) - 1], "jitter_rms_ps": 0.1}

    saved = relock.run_deck, relock.edge_figures
    relock.run_deck, relock.edge_figures = run_deck, edge_figures
    out = io.StringIO()
    try:
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(out):
            relock.main([EXAMPLE, "--out", folder])
    finally:
        relock.run_deck, relock.edge_figures = saved
    return stops, out.getvalue()


stops, out = wake([500.0])
check("a wake settled at 500 ns runs once for 950 ns", stops == [0.95e-6] and "relock_us = 0.5000" in out
      and "not settled" not in out, f"({stops})")
stops, out = wake([870.0, 950.0])
check("a wake settled at 870 ns of 950 runs again for 1200 ns and reads that run",
      stops == [0.95e-6, 1.2e-6] and "relock_us = 0.9500" in out and "fit window 1100-1200 ns" in out
      and "not settled before the fit window\n" not in out, f"({stops})")
stops, out = wake([880.0, 1150.0])
check("a wake that never settles says so after its full-length run",
      stops == [0.95e-6, 1.2e-6] and "relock: not settled before the fit window\n" in out and "relock_us = 1.1500" in out,
      f"({stops})")

print(f"{results['passed']} passed, {results['failed']} failed")
sys.exit(1 if results["failed"] else 0)
