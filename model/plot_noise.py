#!/usr/bin/env python3
"""Phase noise by source"""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

parser = argparse.ArgumentParser(description="plot the budget's phase noise by source")
parser.add_argument("table", help="the table that model/budget.py --table writes")
parser.add_argument("png")
parser.add_argument("--title", default="papyx output phase noise by source (estimate)")
args = parser.parse_args()

# Read the sources' names from the header, then their columns
with open(args.table) as handle:
    header = handle.readline().lstrip("#").split("(")[0].split()
data = np.loadtxt(args.table)
names = header[1:]
if len(names) != data.shape[1] - 1:
    raise SystemExit(f"plot_noise.py: {args.table} has {data.shape[1] - 1} columns for {len(names)} names")
f = data[:, 0]

# Plot each source as single-sideband phase noise, L = S_phi/2; the parts of one block (ring_own,
# ring_shared) share a colour, the second dashed
figure, axes = plt.subplots(figsize=(7, 4.5))
colours = {}
for i, name in enumerate(names):
    block = name.split("_")[0] if name.startswith("ring_") else name
    style = {"color": colours[block], "linestyle": "--"} if block in colours else {}
    line, = axes.semilogx(f, 10 * np.log10(np.maximum(data[:, i + 1] / 2, 1e-30)), label=name, **style)
    colours.setdefault(block, line.get_color())
axes.semilogx(f, 10 * np.log10(data[:, 1:].sum(axis=1) / 2), "k", linewidth=2, label="total")
axes.set_xlabel("offset frequency (Hz)")
axes.set_ylabel("L(f) (dBc/Hz)")
axes.set_ylim(-180, -60)
axes.grid(True, which="both", alpha=0.3)
axes.legend()
axes.set_title(args.title, fontsize=10)
figure.tight_layout()
figure.savefig(args.png, dpi=120)
print(f"phase noise plot: {args.png}")
