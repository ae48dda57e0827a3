#!/usr/bin/env python3
"""Tests of model/edges.py"""
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import edges  # noqa: E402

FLO = 1.46e9
FRAC = 24123
N = 16 + FRAC / 65536
F_TARGET = 4 * FLO * N / (N - 1)
T0 = 1 / F_TARGET
results = {"passed": 0, "failed": 0}


def check(name, condition, detail=""):
    results["passed" if condition else "failed"] += 1
    print(f"{'pass' if condition else 'FAIL'}: {name} {detail}", flush=True)


def run_edges(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "edges.py"), *args],
                          capture_output=True, text=True)


def figures_of(times, window=100e-9):
    tv = np.linspace(0.0, times[-1], 1000)
    return edges.figures(times, tv, np.full(len(tv), 0.3), FLO, FRAC, window, 5e-12)


# Check the frequency error and its sign
k = np.arange(3000)
slow = figures_of(k * T0 * (1 + 100e-6))
check("a clock 100 ppm slow reads -100 ppm", abs(slow["freq_error_ppm"] + 99.99) < 0.05,
      f"({slow['freq_error_ppm']:.3f})")
fast = figures_of(k * T0 / (1 + 40e-6))
check("a clock 40 ppm fast reads +40 ppm", abs(fast["freq_error_ppm"] - 40.0) < 0.05,
      f"({fast['freq_error_ppm']:.3f})")

# Check the settling time of a decaying phase error, either sign, on any constant phase
tau = 50e-9
expected = tau * math.log(20 / 5)
for sign in (+1, -1):
    times = 37e-12 + k * T0 + sign * 20e-12 * np.exp(-(k * T0) / tau)
    settle = figures_of(times)["settle_ns"] * 1e-9
    check(f"settle of a {'+' if sign > 0 else '-'}20 ps error decaying in 50 ns",
          expected <= settle < expected + T0 + 1e-12, f"({settle * 1e9:.3f} ns, expected {expected * 1e9:.3f})")

# Check the phase step before a release, either sign, and that too few edges before it fail
for step in (+42e-12, -17e-12):
    decay = np.exp(-np.clip(k * T0 - 60e-9, 0.0, None) / 20e-9)
    times = k * T0 + step * decay
    tv = np.linspace(0.0, times[-1], 1000)
    first = edges.figures(times, tv, np.full(len(tv), 0.3), FLO, FRAC, 100e-9, 5e-12, release=60e-9)
    check(f"a {step * 1e12:+.0f} ps step before the release reads as the first error",
          abs(first["first_error_ps"] - step * 1e12) < 0.01, f"({first['first_error_ps']:.3f} ps)")
try:
    edges.figures(k * T0, np.linspace(0.0, k[-1] * T0, 1000), np.full(1000, 0.3), FLO, FRAC, 100e-9, 5e-12,
                  release=0.5e-9)
    check("a release before the fifth edge fails", False)
except SystemExit:
    check("a release before the fifth edge fails", True)

# Check that a lasting error never settles
times = k * T0 + 8e-12 * np.sin(2 * math.pi * k / 50)
settle = figures_of(times)["settle_ns"] * 1e-9
check("a lasting 8 ps wobble never settles", settle >= times[-1] - 100e-9, f"({settle * 1e9:.1f} ns)")

# Check the whole script on a wave file
with tempfile.TemporaryDirectory() as folder:
    wave = os.path.join(folder, "loop_wave.txt")
    # decay in 30 ns, so the late window's own residue stays below 2 fs
    tau = 30e-9
    t = np.arange(0, 400e-9, 1e-12)
    phase = F_TARGET * t + F_TARGET * 30e-12 * np.exp(-t / tau)
    with open(wave, "w") as fh:
        fh.write("time v(clk_out) v(vctl)\n")
        np.savetxt(fh, np.column_stack([t, 0.35 + 0.35 * np.sin(2 * math.pi * phase), np.full(len(t), 0.301)]))
    out = run_edges("--wave", wave, "--flo", str(FLO), "--frac", str(FRAC))
    values = dict(line.split(" = ") for line in out.stdout.splitlines() if " = " in line)
    check("wave file runs", out.returncode == 0, out.stderr.strip()[-200:])
    if out.returncode == 0:
        # an edge runs late by -phase/f, so the error is -30 ps decaying: 5 ps at tau ln 6
        settle = float(values["settle_ns"]) * 1e-9
        check("wave file settle", tau * math.log(6) <= settle < tau * math.log(6) + T0 + 1e-12,
              f"({settle * 1e9:.3f} ns)")
        check("wave file vctl", abs(float(values["vctl_mv"]) - 301.0) < 0.01, f"({values['vctl_mv']})")
        check("wave file frequency", abs(float(values["freq_error_ppm"])) < 0.1, f"({values['freq_error_ppm']})")

    # Check the release at the first IF edge after the release time, and a file without one
    pfd = os.path.join(folder, "pfd_wave.txt")
    tp = np.arange(0, 80e-9, 5e-12)
    ifd = np.where((tp > 61.3e-9) | ((tp > 12e-9) & (tp < 14e-9)), 0.7, 0.0)
    with open(pfd, "w") as fh:
        fh.write("time v(clk_div) v(ifd)\n")
        np.savetxt(fh, np.column_stack([tp, np.zeros(len(tp)), ifd]))
    out = run_edges("--wave", wave, "--flo", str(FLO), "--frac", str(FRAC), "--release", "40e-9", "--release-edge", pfd)
    values = dict(line.split(" = ") for line in out.stdout.splitlines() if " = " in line)
    check("release at the first IF edge after 40 ns", out.returncode == 0 and abs(float(values.get("release_ns", 0)) - 61.3025) < 0.003,
          f"({values.get('release_ns')})")
    flat = os.path.join(folder, "flat.txt")
    with open(flat, "w") as fh:
        np.savetxt(fh, np.column_stack([tp, np.zeros(len(tp)), np.where(tp < 30e-9, ifd, 0.7)]))
    check("no IF edge after the release time fails",
          run_edges("--wave", wave, "--flo", str(FLO), "--frac", str(FRAC), "--release", "40e-9", "--release-edge", flat).returncode != 0)

    # Check that a garbled or missing wave fails
    garbled = os.path.join(folder, "garbled.txt")
    with open(garbled, "w") as fh:
        fh.write("time v(clk_out) v(vctl)\n1e-12 0.1 0.3\nSimulation interrupted due to error\n")
    check("garbled wave fails", run_edges("--wave", garbled, "--flo", str(FLO), "--frac", str(FRAC)).returncode != 0)
    short = os.path.join(folder, "short.txt")
    with open(short, "w") as fh:
        fh.write("1e-12 0.1\n2e-12 0.2\n")
    check("two-column wave fails", run_edges("--wave", short, "--flo", str(FLO), "--frac", str(FRAC)).returncode != 0)
    missing = os.path.join(folder, "none.txt")
    check("missing wave fails", run_edges("--wave", missing, "--flo", str(FLO), "--frac", str(FRAC)).returncode != 0)

    # Check the table reader: a header, blank lines and extra columns, then a bad line named
    def read(name, text):
        path = os.path.join(folder, name)
        with open(path, "w") as fh:
            fh.write(text)
        try:
            return edges.read_columns(path, 3)
        except SystemExit as error:
            return str(error)

    table = read("clean.txt", " time a b c\n1e-12 0.1 0.3 9\n\n2e-12 -0.2 0.4 9\n")
    check("a table with a header, a blank line and a fourth column reads as three columns",
          isinstance(table, np.ndarray) and table.tolist() == [[1e-12, 0.1, 0.3], [2e-12, -0.2, 0.4]], f"({table})")
    for name, text, line in (("nan.txt", "1 2 3\n4 5 6\n7 nan 9\n", "line 3 has not 3"),
                             ("inf.txt", "1 2 3 inf\n4 5 6 7\n", "line 1 has not 3"),
                             ("text.txt", "t a b\n1 2 3\nx y z\n4 5 6\n", "line 3 is not numeric"),
                             ("ragged.txt", "1 2 3\n4 5\n6 7 8\n", "line 2 has not 3"),
                             ("one.txt", "t a b\n1 2 3\n", "holds no data")):
        message = read(name, text)
        check(f"a table with {name[:-4]} fails at its line", isinstance(message, str) and line in message,
              f"({message})")

print(f"{results['passed']} passed, {results['failed']} failed")
sys.exit(1 if results["failed"] else 0)
