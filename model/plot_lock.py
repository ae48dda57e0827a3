#!/usr/bin/env python3
"""Lock transient of a papyx loop run: vctl, the output's frequency error (mean over
successive runs of 128 output periods) and its timing error against the ideal clock
(model/edges.py's definitions), from the deck's wrdata file.
  python3 model/plot_lock.py WAVE.txt OUT.png --flo 1.46e9 --frac 24123 [--title TEXT]"""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from edges import read_columns, rising_edges  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("wave")
    ap.add_argument("png")
    ap.add_argument("--flo", type=float, required=True)
    ap.add_argument("--frac", type=float, required=True)
    ap.add_argument("--window", type=float, default=100e-9)
    ap.add_argument("--title", default="behavioural loop, tt")
    a = ap.parse_args()
    d = read_columns(a.wave, 3)
    t, vout, vctl = d[:, 0], d[:, 1], d[:, 2]
    late = t >= t[-1] - a.window
    e = rising_edges(t, vout, 0.5 * (vout[late].min() + vout[late].max()))
    n = 16 + a.frac / 65536
    t0 = (n - 1) / (4 * n * a.flo)
    k = np.arange(len(e))
    kl = e >= t[-1] - a.window
    err = e - (np.mean(e[kl] - k[kl] * t0) + k * t0)
    # frequency error over successive runs of 128 output periods (eight PFD periods, 21 ns)
    runs = (len(e) - 1) // 128
    ends = e[: runs * 128 + 1 : 128]
    f_run = 128 / np.diff(ends)
    ppm = (f_run * t0 - 1) * 1e6
    fig, (ax1, ax3, ax2) = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    step = max(1, len(t) // 4000)
    ax1.plot(t[::step] * 1e9, vctl[::step] * 1e3, lw=0.8)
    ax1.set_ylabel("vctl [mV]")
    ax1.set_title(a.title)
    ax1.grid(alpha=0.3)
    ax3.plot(0.5 * (ends[1:] + ends[:-1]) * 1e9, ppm, lw=0.8)
    ax3.set_ylabel("freq. error [ppm]")
    ax3.set_ylim(-3e4, 3e4)
    ax3.set_yscale("symlog", linthresh=100)
    ax3.grid(alpha=0.3)
    ax2.semilogy(e * 1e9, np.abs(err) * 1e12 + 1e-3, ".", ms=1)
    ax2.axhline(5, color="r", lw=0.8)
    ax2.set_ylim(0.01, 1e4)
    ax2.set_ylabel("|timing error| [ps]")
    ax2.set_xlabel("time [ns]")
    ax2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.png, dpi=90)


if __name__ == "__main__":
    main()
