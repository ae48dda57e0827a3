#!/usr/bin/env python3
"""Tests of model/spur.py and model/injection.py"""
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import injection  # noqa: E402
import spur  # noqa: E402

EXAMPLE = os.path.join(ROOT, "tests", "cases", "blocks_tt_example.json")
results = {"passed": 0, "failed": 0}


def check(name, condition, detail=""):
    results["passed" if condition else "failed"] += 1
    print(f"{'pass' if condition else 'FAIL'}: {name} {detail}", flush=True)


# Check a known phase modulation, on a bin and between bins, beside a smaller one
rate = 380e6
k = np.arange(1 << 16)
for frequency in (rate * 300 / len(k), 2.4321e6):
    amplitude = 0.02
    phase = amplitude * np.sin(2 * math.pi * frequency * k / rate) + 0.004 * np.sin(2 * math.pi * 4.1e6 * k / rate)
    dbc, found = spur.largest_line(phase, rate, 0.0, 12e6)
    expected = 20 * math.log10(amplitude / 2)
    check(f"0.02 rad at {frequency / 1e6:.4f} MHz reads {expected:.2f} dBc", abs(dbc - expected) < 0.5,
          f"({dbc:.2f} dBc at {found / 1e6:.4f} MHz)")
    check(f"0.02 rad at {frequency / 1e6:.4f} MHz is found there", abs(found - frequency) < 2 * rate / len(k))

# Check that a line above the band is left out
phase = 0.02 * np.sin(2 * math.pi * 20e6 * k / rate) + 0.001 * np.sin(2 * math.pi * 3e6 * k / rate)
dbc, found = spur.largest_line(phase, rate, 0.0, 12e6)
check("a line above the band is left out", abs(found - 3e6) < 2 * rate / len(k) and abs(dbc + 66.02) < 0.5,
      f"({dbc:.2f} dBc at {found / 1e6:.3f} MHz)")

# Check the worst in both orders
rows = [(-50.0, 1, 1e6), (-38.0, 2, 2e6), (-45.0, 3, 3e6)]
check("worst of unequal rows", spur.worst(rows)[1] == 2)
check("worst of the rows reversed", spur.worst(rows[::-1])[1] == 2)

# Check the loop: a slow IF edge wobble reaches the output at N/(N-1)
blocks = spur.load_blocks(EXAMPLE)
blocks = dict(blocks, products=[])
loop = spur.Loop(blocks, 24123, 8)
count = 1 << 15
amplitude = 0.01
offset = loop.f_pfd * 40 / count
drive = amplitude * np.sin(2 * math.pi * offset * np.arange(count) / loop.f_pfd) / (2 * math.pi * loop.f_pfd)
phase, _ = loop.respond(drive)
dbc, found = spur.largest_line(phase[count // 4:], loop.f_pfd, 0.0, 2 * loop.f_c)
expected = 20 * math.log10(amplitude / 2 * loop.n / (loop.n - 1))
check("an IF wobble of 0.01 rad at 0.46 MHz reaches the output at N/(N-1)", abs(dbc - expected) < 0.5,
      f"({dbc:.2f} dBc, expected {expected:.2f})")

# Check the sign of the loop: IF edges 10 ps late advance the output by 2 pi f_out 10 ps/(N-1)
phase, error = loop.respond(np.full(20000, 10e-12))
expected = 2 * math.pi * loop.f_out * 10e-12 / (loop.n - 1)
check("IF edges 10 ps late advance the output", abs(phase[-1] / expected - 1) < 0.02 and abs(error[-1]) < 0.1e-12,
      f"(phase {phase[-1]:.4f} rad, expected {expected:.4f}, error {error[-1] * 1e12:.3f} ps)")

# Check the margin by injection against the loop's own formula, without delay
blocks_no_delay = dict(blocks, td_s=0.0)
loop = spur.Loop(blocks_no_delay, 24123, 8)
gain, frequency = injection.crossover(loop, loop.f_c / 8, loop.f_c * 8)
s = 2j * math.pi * frequency
r1, c1, c2 = loop.r1, loop.c1, loop.c2
impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
formula = loop.icp / (2 * math.pi) * impedance * 2 * math.pi * loop.kvco / s * loop.beta
check("injection agrees with the continuous gain within 3 %", abs(abs(gain) / abs(formula) - 1) < 0.03,
      f"(|H| {abs(gain):.4f} against {abs(formula):.4f} at {frequency / 1e6:.3f} MHz)")

# Check that a missing or garbled block file fails
with tempfile.TemporaryDirectory() as folder:
    garbled = os.path.join(folder, "blocks.json")
    with open(garbled, "w") as fh:
        fh.write("{\"flo_hz\": 1.46e9,")
    for path, name in ((os.path.join(folder, "none.json"), "missing"), (garbled, "garbled")):
        run = subprocess.run([sys.executable, os.path.join(ROOT, "model", "spur.py"), path, "--words", "low"],
                             capture_output=True, text=True)
        check(f"{name} blocks.json fails", run.returncode != 0, run.stderr.strip()[-120:])

print(f"{results['passed']} passed, {results['failed']} failed")
sys.exit(1 if results["failed"] else 0)
