#!/usr/bin/env python3
"""papyx lock figures from output edges"""
import argparse
import sys
import warnings

import numpy as np


def rising_edges(t, v, vth):
    """Times where v crosses vth upwards, linearly interpolated."""
    below = v[:-1] < vth
    above = v[1:] >= vth
    i = np.nonzero(below & above)[0]
    return t[i] + (vth - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def time_average(t, v, t0):
    """Mean of v over [t0, t_end], trapezoidal on the simulator's own time points."""
    keep = t >= t0
    tt, vv = t[keep], v[keep]
    return np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (tt[-1] - tt[0])


def read_columns(path, columns):
    """Numeric rows of a text file; only the first line may be a header."""
    try:
        fh = open(path)
    except OSError as error:
        raise SystemExit(f"edges.py: cannot read {path}: {error}")
    with fh:
        # read a clean table in one call, and any other line by line so that the bad line is named
        header = 0
        try:
            [float(x) for x in fh.readline().split()]
        except ValueError:
            header = 1
        fh.seek(0)
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                table = np.loadtxt(fh, skiprows=header, comments=None, ndmin=2)
        except ValueError:
            table = None
        if table is not None and table.shape[0] >= 2 and table.shape[1] >= columns and np.all(np.isfinite(table)):
            return table[:, :columns]

        fh.seek(0)
        rows = []
        for number, line in enumerate(fh, 1):
            parts = line.split()
            if not parts:
                continue
            try:
                row = [float(x) for x in parts]
            except ValueError:
                if number == 1:
                    continue
                raise SystemExit(f"edges.py: {path} line {number} is not numeric: {line.strip()[:60]}")
            if len(row) < columns or not np.all(np.isfinite(row)):
                raise SystemExit(f"edges.py: {path} line {number} has not {columns} finite columns")
            rows.append(row[:columns])
    if len(rows) < 2:
        raise SystemExit(f"edges.py: {path} holds no data")
    return np.array(rows)


def first_rise(path, after):
    """The first rising edge after a time of the last column of a wrdata file (time, ..., x)."""
    data = read_columns(path, 3)
    t, x = data[:, 0], data[:, -1]
    keep = t > after
    if np.count_nonzero(keep) < 2:
        raise SystemExit(f"edges.py: {path} ends before {after:g} s")
    vth = 0.5 * (x.min() + x.max())
    rises = rising_edges(t[keep], x[keep], vth)
    if len(rises) == 0:
        raise SystemExit(f"edges.py: {path} has no rising edge after {after:g} s")
    return rises[0]


def figures(edges, tv, vctl, flo, frac, window, tol, release=None):
    """Frequency error, vctl, settling and jitter against the fixed reference period.

    The reference period is T0 = (N-1)/(4 N f_LO). Only a constant phase t_c is fitted, as the
    mean of t_k - k T0 over the late window, and e_k = t_k - (t_c + k T0) with k counting every
    edge from the start. settle_ns is the first edge after which |e_k| <= tol for good. With a
    release time, first_error_ps is the mean e_k over the 2 ns before it: the phase step that
    the loop has to remove.
    """
    n_div = 16.0 + frac / 65536.0
    f_target = 4.0 * flo * n_div / (n_div - 1.0)
    t0 = 1.0 / f_target
    t_end = tv[-1]
    late = edges >= t_end - window
    if np.count_nonzero(late) < 10:
        raise SystemExit("edges.py: fewer than 10 edges in the late window")
    k = np.arange(len(edges), dtype=float)
    slope, _ = np.polyfit(k[late], edges[late], 1)
    freq_error_ppm = (1.0 / slope / f_target - 1.0) * 1e6
    tc = np.mean(edges[late] - k[late] * t0)
    err = edges - (tc + k * t0)
    bad = np.nonzero(np.abs(err) > tol)[0]
    if len(bad) == 0:
        settle = edges[0]
    elif bad[-1] + 1 < len(edges):
        settle = edges[bad[-1] + 1]
    else:
        settle = t_end            # never settled
    result = {
        "f_target_ghz": f_target / 1e9,
        "f_out_ghz": 1.0 / slope / 1e9,
        "freq_error_ppm": freq_error_ppm,
        "vctl_mv": 1e3 * time_average(tv, vctl, t_end - window),
        "settle_ns": settle * 1e9,
        "jitter_rms_ps": 1e12 * np.std(err[late]),
        "jitter_pp_ps": 1e12 * np.ptp(err[late]),
        "edges_late": float(np.count_nonzero(late)),
    }
    if release is not None:
        before = (edges > release - 2e-9) & (edges <= release)
        if np.count_nonzero(before) < 5:
            raise SystemExit(f"edges.py: fewer than 5 edges in the 2 ns before the release at {release:g} s")
        result["first_error_ps"] = 1e12 * np.mean(err[before])
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description="lock figures of a papyx loop run from its output edges")
    ap.add_argument("--wave", help="wrdata file: time, output tap, vctl")
    ap.add_argument("--edges", help="rising-edge times, one a line [s]")
    ap.add_argument("--vctl", help="with --edges: time, vctl columns")
    ap.add_argument("--vth", type=float, help="edge threshold [V] (default: mid-swing)")
    ap.add_argument("--flo", type=float, required=True, help="LO frequency [Hz]")
    ap.add_argument("--frac", type=float, required=True, help="fractional word F (0..65535)")
    ap.add_argument("--window", type=float, default=100e-9, help="late window [s]")
    ap.add_argument("--tol", type=float, default=5e-12, help="settling band [s]")
    ap.add_argument("--release", type=float, help="release time of the loop [s], for first_error_ps")
    ap.add_argument("--release-edge", help="with --release: a wrdata file (time, clk_div, ifd) whose first "
                    "ifd edge after that time is the release, printed as release_ns")
    ap.add_argument("--write-edges", help="also write the edge times to this file")
    a = ap.parse_args(argv)

    if a.wave:
        d = read_columns(a.wave, 3)
        t, vout, vctl = d[:, 0], d[:, 1], d[:, 2]
        tv = t
        if a.vth is None:
            late = t >= t[-1] - a.window
            a.vth = 0.5 * (vout[late].min() + vout[late].max())
        edges = rising_edges(t, vout, a.vth)
    elif a.edges and a.vctl:
        edges = read_columns(a.edges, 1)[:, 0]
        d = read_columns(a.vctl, 2)
        tv, vctl = d[:, 0], d[:, 1]
    else:
        ap.error("give --wave, or --edges with --vctl")
    if a.release_edge:
        if a.release is None:
            ap.error("--release-edge goes with --release")
        a.release = first_rise(a.release_edge, a.release)
        print(f"release_ns = {a.release * 1e9:.6g}")
    if a.write_edges:
        np.savetxt(a.write_edges, edges, fmt="%.15e")
    for name, value in figures(edges, tv, vctl, a.flo, a.frac, a.window, a.tol, a.release).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
