#!/usr/bin/env python3
"""Waveform analysis for the block measurements"""
import json
import sys

import numpy as np


def load(path, columns):
    data = np.loadtxt(path, skiprows=1) if open(path).readline().strip()[0].isalpha() else np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < columns or len(data) < 10:
        sys.exit(f"analyse.py: {path} holds no usable waveform")
    return data


def rising(t, v, level):
    # interpolated rising crossings of level
    above = v >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# Fit sinusoids of known frequencies by least squares, so that lines a few tens of MHz apart
# are not smeared into each other by a short window.
def lines(t, v, frequencies):
    columns = [np.ones_like(t)]
    for f in frequencies:
        columns += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    basis = np.array(columns).T
    coefficients, *_ = np.linalg.lstsq(basis, v, rcond=None)
    pairs = coefficients[1:].reshape(-1, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1])


def phase_at(edges, times):
    # cycle count of an edge train, interpolated at times
    count = np.arange(len(edges), dtype=float)
    return np.interp(times, edges, count)


def within(edges, times, start):
    # Keep the times after start that an edge train spans. np.interp holds its last count past the
    # train's end, so an IF edge after the ring's last edge would read up to a ring cycle late.
    return times[(times > start) & (times >= edges[0]) & (times <= edges[-1])]


def frontend(wave, params):
    p = json.load(open(params))
    data = load(wave, 9)
    t = data[:, 0]
    ring, ifd, lim_in, div, up, dn, hold_p, hold_n = (data[:, i] for i in range(1, 9))
    vh = p["vdd"] / 2
    flo = p["flo_hz"]
    ring_edges = rising(t, ring, vh)
    if_edges = rising(t, ifd, vh)
    div_edges = rising(t, div, vh)
    if len(ring_edges) < 100 or len(if_edges) < 10 or len(div_edges) < 10:
        sys.exit("analyse.py: too few edges in the front-end run (ring, limiter or divider dead)")
    out = {}

    # ring start-up: en edge to the first period within 1 % of the steady one
    periods = np.diff(ring_edges)
    steady = np.median(periods[(ring_edges[1:] > p["t_win0"]) & (ring_edges[1:] < p["t_win1"])])
    good = np.abs(periods / steady - 1) < 0.01
    first = next(i for i in range(len(good)) if good[i:i + 5].all())
    out["ring_startup_s"] = ring_edges[first] - p["t_en"]
    f_ring = 1 / steady
    f_if = f_ring - 4 * flo
    out["f_ring_hz"] = f_ring
    out["f_if_hz"] = f_if

    # lines at the limiter input over the steady window
    w = (t >= p["t_win0"]) & (t <= p["t_win1"])
    tu = np.linspace(p["t_win0"], p["t_win1"], int((p["t_win1"] - p["t_win0"]) / 2e-12))
    vu = np.interp(tu, t[w], lim_in[w])
    fold = lambda f: abs(f - flo * round(f / flo))
    named = [("if", f_if), ("image", flo - f_if), ("lo", flo), ("ring_h2_alias", fold(2 * f_ring)),
             ("ring_h3_alias", fold(3 * f_ring)), ("ring_h5_alias", fold(5 * f_ring))]
    # Every other line n f_LO +- k f_IF is fitted too. Those with n > 0 move the IF's edges and
    # are listed as products; the IF's own harmonics (n = 0) move every rising edge alike.
    extra = []
    for n in range(0, 4):
        for k in range(0, 6):
            for sign in (1, -1):
                f = abs(n * flo + sign * k * f_if)
                if 5e6 < f < 4e9:
                    extra.append((f, n, sign * k))
    chosen = list(named)
    for f, n, k in sorted(extra):
        if all(abs(f - g) > 8e6 for _, g in chosen):
            chosen.append(("%dlo%+dif" % (n, k) if n else "", f))
    amplitudes = lines(tu, vu, [f for _, f in chosen])
    out["if_amp_v"] = amplitudes[0]
    out["products"] = [{"name": name, "f_hz": f, "level_dbc": 20 * np.log10(amplitudes[i] / amplitudes[0])}
                       for i, (name, f) in enumerate(chosen) if i > 0 and name]

    # the IF where the mixer holds its sample, against the same lines
    held = np.interp(tu, t[w], hold_p[w] - hold_n[w])
    out["if_sample_amp_v"] = lines(tu, held, [f for _, f in chosen])[0]

    # group delay of hm and lim: the extra phase lag after the ring's frequency step, against a
    # quadratic drift shared by both sides, because the mixer's common mode is still settling
    ring_after = ring_edges[ring_edges > p["t_step"] + p["t_settle"]]
    step = (len(ring_after) - 1) / (ring_after[-1] - ring_after[0]) - f_ring
    e_all = within(ring_edges, if_edges, p["t_lag0"])
    error = np.arange(len(e_all)) - (phase_at(ring_edges, e_all) - 4 * flo * e_all)
    before = e_all < p["t_step"]
    after = e_all > p["t_step"] + p["t_settle"]
    keep = before | after
    if before.sum() < 3 or after.sum() < 3:
        sys.exit("analyse.py: too few limiter edges around the frequency step")
    since = (e_all[keep] - p["t_step"]) * 1e9
    basis = np.array([np.ones(keep.sum()), since, since ** 2, after[keep].astype(float)]).T
    (offset, drift, bend, jump), *_ = np.linalg.lstsq(basis, error[keep], rcond=None)
    out["td_s"] = -jump / step
    out["f_step_hz"] = step

    # divider delay: its output edge after the last ring edge before it
    d = div_edges[div_edges > p["t_win0"]]
    index = np.searchsorted(ring_edges, d) - 1
    out["div_delay_s"] = float(np.median(d - ring_edges[index]))

    # PFD on-time: the narrowest UP and DN pulses are the reset's own width
    def widths(x):
        hi = rising(t, x, vh)
        lo = rising(t, -x, -vh)
        hi = hi[(hi > p["t_win0"]) & (hi < p["t_win1"])]
        return np.array([lo[lo > h][0] - h for h in hi if (lo > h).any()])
    wu, wd = widths(up), widths(dn)
    out["pfd_reset_s"] = float(min(wu.min(), wd.min())) if len(wu) and len(wd) else float("nan")
    print(json.dumps(out))


def isf(wave, params):
    p = json.load(open(params))
    data = load(wave, 7)
    t = data[:, 0]
    a1, b1, b0, b2, c1 = data[:, 1], data[:, 2], data[:, 3], data[:, 4], data[:, 6]
    vh = p["vdd"] / 2
    ea, eb, ec = rising(t, a1, vh), rising(t, b1, vh), rising(t, c1, vh)
    n = min(len(ea), len(eb), len(ec))
    ea, eb, ec = ea[:n], eb[:n], ec[:n]
    period = np.median(np.diff(eb[(eb > p["t_kick0"] - 1e-9) & (eb < p["t_kick0"])]))
    f = 1 / period
    # ring A kicked by +q against ring C kicked by -q: the shift per coulomb is over 2 q
    shift = np.pi * f * (ec - ea)
    kicks = p["kicks"]
    rows = []
    previous = np.mean(shift[(eb > p["t_kick0"] - 1.5e-9) & (eb < p["t_kick0"] - 0.1e-9)])
    for k, tk in enumerate(kicks):
        t_next = kicks[k + 1] if k + 1 < len(kicks) else p["t_kick_end"]
        sel = (eb > tk + 0.45 * (t_next - tk)) & (eb < t_next - 0.05e-9)
        settled = np.mean(shift[sel])
        last = eb[eb < tk][-1]
        x = ((tk + p["kick_width"] / 2 - last) / period) % 1.0
        rows.append((x, (settled - previous) / p["q_kick"]))
        previous = settled
    rows.sort()
    # bias points of one cycle of ring B: its nodes n0, n1, n2 at 16 phases
    last_edges = eb[eb < p["t_kick0"]][-3:]
    t0 = last_edges[-2]
    points = []
    for j in range(16):
        tj = t0 + j / 16 * period
        points.append([j / 16, float(np.interp(tj, t, b0)), float(np.interp(tj, t, b1)), float(np.interp(tj, t, b2))])
    # supply pushing from ring B's frequency before and after its supply step
    before = eb[(eb > p["t_push"] - 2e-9) & (eb < p["t_push"])]
    after = eb[(eb > p["t_push"] + 0.8e-9)]
    f_before = (len(before) - 1) / (before[-1] - before[0])
    f_after = (len(after) - 1) / (after[-1] - after[0])
    print(json.dumps({"f_hz": f, "isf": rows, "bias_points": points,
                      "pushing_hz_per_v": (f_after - f_before) / p["v_push"]}))


def frequency(t, v, level, start):
    """A ring's frequency from the slope of its edge count after start, by least squares"""
    edges = rising(t, v, level)
    edges = edges[edges > start]
    if len(edges) < 8:
        sys.exit(f"analyse.py: {len(edges)} ring edges after {start * 1e9:.2f} ns (ring dead or run too short)")
    return np.polyfit(edges - edges[0], np.arange(len(edges), dtype=float), 1)[0]


def slope(wave, params):
    p = json.load(open(params))
    data = load(wave, 3)
    t = data[:, 0]
    low, high = (frequency(t, data[:, i], p["vdd"] / 2, p["t_settle"]) for i in (1, 2))
    print(json.dumps({"f_low_hz": low, "f_high_hz": high,
                      "kvco_hz_per_v": (high - low) / (p["v_high"] - p["v_low"])}))


def push(wave, params):
    p = json.load(open(params))
    data = load(wave, 5)
    t = data[:, 0]
    base, shared, node = (frequency(t, data[:, i], p["vdd"] / 2, p["t_settle"]) for i in (1, 2, 3))
    settled = t > p["t_settle"]
    vsn = data[settled, 4]
    print(json.dumps({"f_hz": base, "vsn_v": float(np.trapezoid(vsn, t[settled]) / np.ptp(t[settled])),
                      "vsn_ripple_v": float(np.ptp(vsn)), "current_a": p["current"],
                      "vsn_hz_per_a": (shared - base) / p["current"], "n1_hz_per_a": (node - base) / p["current"]}))


REQUIRED = ["corner", "vdd", "temp", "flo_hz", "frac", "tuning", "band", "icp_code", "preset_word",
            "kvco_trim_hz_per_v", "vctl_lock_v", "kvco_hz_per_v", "kvco_chord_hz_per_v", "f_target_hz", "icp_a",
            "icp_per_code_a", "cp_mismatch", "cp_mismatch_by_vctl", "r1_ohm", "c1_f", "c2_f", "td_s", "t_pfd_s", "if_amp_v",
            "if_sample_amp_v", "products", "div_delay_s", "dac_zero_v", "dac_lsb_v", "dac_settle_s", "bias_startup_s",
            "ring_startup_s", "cmp_offset_worst_v", "track_hold", "ring_power_w", "noise"]


# Of those, what a loop deck leaves out (scripts/measure.tcl --stage loop): the noise budget's parts
NOISE_ONLY = ["cmp_offset_worst_v", "noise"]

NOISE_REQUIRED = ["isf", "cp_a2_per_hz", "ring_stage_a2_per_hz", "ring_shared_a2_per_hz", "ring_vctl_pull_a_per_v",
                  "push", "ring_vsn_a2_per_hz", "ring_vsn_pull_a_per_v", "lim_gain", "lim_out_noise_v", "sample_cap_f"]


def finish(path, stage="blocks"):
    blocks = json.load(open(path))
    frontend = blocks.pop("frontend")
    for key in ("td_s", "if_amp_v", "if_sample_amp_v", "products", "div_delay_s", "ring_startup_s"):
        if key not in frontend:
            sys.exit(f"analyse.py: the front end gave no {key}")
        blocks[key] = frontend[key]
    required = REQUIRED
    if stage == "loop":
        required = [key for key in REQUIRED if key not in NOISE_ONLY]
    else:
        blocks["noise"]["pfd_reset_s"] = frontend["pfd_reset_s"]
        blocks["noise"]["f_ring_hz"] = frontend["f_ring_hz"]
        blocks["noise"]["f_if_hz"] = frontend["f_if_hz"]
    missing = [key for key in required if key not in blocks]
    if stage != "loop":
        missing += [f"noise.{key}" for key in NOISE_REQUIRED if key not in blocks["noise"]]
    if missing:
        sys.exit(f"analyse.py: blocks.json lacks {', '.join(missing)}")
    bad = [key for key, value in blocks.items() if isinstance(value, float) and not np.isfinite(value)]
    if bad:
        sys.exit(f"analyse.py: blocks.json has no finite value for {', '.join(bad)}")
    json.dump(blocks, open(path, "w"), indent=1)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: analyse.py frontend|isf|slope|push WAVE PARAMS, or finish BLOCKS [loop]")
    command = sys.argv[1]
    if command == "frontend":
        frontend(sys.argv[2], sys.argv[3])
    elif command == "isf":
        isf(sys.argv[2], sys.argv[3])
    elif command == "slope":
        slope(sys.argv[2], sys.argv[3])
    elif command == "push":
        push(sys.argv[2], sys.argv[3])
    elif command == "finish":
        if len(sys.argv) > 3 and sys.argv[3] != "loop":
            sys.exit(f"analyse.py: unknown stage {sys.argv[3]}")
        finish(sys.argv[2], *sys.argv[3:4])
    else:
        sys.exit(f"analyse.py: unknown command {command}")
