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

# Check the recursion against the filter's capacitor voltages stepped as two half cycles
def voltage_form(loop, drive):
    ctotal = loop.c1 + loop.c2
    tau = loop.r1 * loop.c1 * loop.c2 / ctotal
    up = loop.icp * (1.0 + loop.mismatch / 2.0)
    down = loop.icp * (1.0 - loop.mismatch / 2.0)
    fixed = (up - down) * spur.RESET_OVERLAP_S + loop.leak * loop.period
    scale = (loop.n - 1.0) / loop.f_out
    theta = v1 = v2 = 0.0
    phase, errors = [], []
    for value in drive:
        error = value - scale * theta
        charge = (up if error > 0.0 else down) * error + fixed
        for span, kick in ((loop.delay, charge), (loop.period - loop.delay, 0.0)):
            mean = (loop.c1 * v1 + loop.c2 * v2) / ctotal
            split = (v2 - v1) * loop.c1 / ctotal
            theta += loop.kvco * (mean * span + split * tau * (1.0 - math.exp(-span / tau)))
            v2 = mean + split * math.exp(-span / tau)
            v1 = mean - (v2 - mean) * loop.c2 / loop.c1
            v2 += kick / loop.c2
        phase.append(2.0 * math.pi * theta)
        errors.append(error)
    return np.array(phase), np.array(errors)


loop = spur.Loop(blocks, 24123, 8)
loop.mismatch, loop.leak = 0.05, 2e-9
rng = np.random.default_rng(7)
count = 20000
drive = -np.cumsum(rng.integers(-1, 3, count) - (loop.n - 16.0)) / loop.f_out + 3e-12 * np.sin(0.01 * np.arange(count))
phase, error = loop.respond(drive)
reference, reference_error = voltage_form(loop, drive)
phase_gap = np.max(np.abs(phase - reference)) / np.max(np.abs(reference))
error_gap = np.max(np.abs(error - reference_error)) / np.max(np.abs(reference_error))
check("the recursion equals the capacitor voltages stepped in two half cycles within 1e-9",
      phase_gap < 1e-9 and error_gap < 1e-9 and min(np.sum(error > 0), np.sum(error < 0)) > count // 10,
      f"(phase {phase_gap:.1e}, error {error_gap:.1e} of full scale, {np.sum(error > 0)} UP cycles)")

# Check the MASH sequences of the Verilator build against Icarus running model/mash2_seq.sv
chosen = [1, 24123, 65535]
digits = spur.mash_digits(chosen)
clocks = spur.PERIOD + 2 * spur.TRANSIENT
for word in chosen:
    run = subprocess.run(["vvp", "-n", os.path.join(ROOT, "build", "cosim", "mash2_seq.vvp"), f"+frac={word}",
                          f"+count={clocks}"], capture_output=True, text=True)
    icarus = "".join(run.stdout.split())
    check(f"word {word}: mash2_words gives Icarus's {clocks} digits", run.returncode == 0 and digits[word] == icarus,
          f"({len(digits[word])} and {len(icarus)} digits)")
    offsets = spur.mash_offsets(digits[word], word, 3 * spur.PERIOD)
    check(f"word {word}: the offsets average the word", offsets.sum() == 6 * word, f"({offsets.sum() / 6})")

# Check that a failed, short or garbled MASH run fails
with tempfile.TemporaryDirectory() as folder:
    real = spur.MASH
    for name, script in (("a failed run", "exit 3"),
                         ("a short run", "echo 'word 5'; echo 1111; echo end"),
                         ("a run of another word", f"echo 'word 6'; {real} {clocks} 5 | tail -n +2"),
                         ("a run with a stray digit", f"{real} {clocks} 5 | sed '3s/1/4/'"),
                         ("a run without its end", f"{real} {clocks} 5 | head -n -1")):
        spur.MASH = os.path.join(folder, "mash")
        with open(spur.MASH, "w") as fh:
            fh.write(f"#!/bin/sh\n{script}\n")
        os.chmod(spur.MASH, 0o755)
        try:
            spur.mash_digits([5])
            check(f"{name} fails", False)
        except SystemExit as error:
            check(f"{name} fails", True, f"({error})")
    spur.MASH = real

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
