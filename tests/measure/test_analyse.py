#!/usr/bin/env python3
"""Tests of scripts/measure/analyse.py"""
import os
import sys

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

print(f"{results['passed']} passed, {results['failed']} failed")
sys.exit(1 if results["failed"] else 0)
