#!/usr/bin/env python3
"""Tuning curves by corner"""
import argparse
import os
import re

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

parser = argparse.ArgumentParser(description="plot every band's tuning curve at tt, ss and ff")
parser.add_argument("osc_runs", help="bench osc's run folder (spec/osc of a signoff run)")
parser.add_argument("png")
parser.add_argument("--limits", default="signoff/papyx.limits.toml", help="the corners' own temperatures")
parser.add_argument("--title", default="ring tuning, every band (bench osc)")
args = parser.parse_args()

# Read each corner's own temperature
with open(args.limits) as handle:
    corners = re.findall(r'\[\[corner\]\]\s*name = "(\w+)".*?\ntemp = (-?\d+)', handle.read(), re.S)
temps = dict(corners)
if set(temps) != {"tt", "ss", "ff"}:
    raise SystemExit(f"plot_tuning.py: {args.limits} gives corners {sorted(temps)}")

# Plot each corner's bands, vctl 0.2 to 0.5 V
figure, axes = plt.subplots(1, 3, figsize=(10, 4), sharey=True)
for axis, corner in zip(axes, ("ss", "tt", "ff")):
    path = os.path.join(args.osc_runs, f"{corner}_temp_{temps[corner]}", "tuning.txt")
    if not os.path.exists(path):
        raise SystemExit(f"plot_tuning.py: no {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3:
        raise SystemExit(f"plot_tuning.py: {path} is not a table of band, vctl, frequency")
    for band in np.unique(data[:, 0]):
        rows = data[data[:, 0] == band]
        axis.plot(rows[:, 1], rows[:, 2], color=plt.cm.viridis(band / 31), linewidth=1)
    axis.axhspan(5.6, 6.8, color="0.85", zorder=0)
    axis.set_title(f"{corner}, {temps[corner]} °C")
    axis.set_xlabel("vctl (V)")
    axis.grid(True, alpha=0.3)
axes[0].set_ylabel("frequency (GHz)")
figure.suptitle(args.title)
figure.tight_layout()
figure.savefig(args.png, dpi=100)
print(f"plot_tuning.py: wrote {args.png}")
