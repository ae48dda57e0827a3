#!/usr/bin/env python3
"""Papyx loop and noise budget"""
import argparse
import json
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
BAND_LOW, BAND_HIGH = 1e4, 1e8

REQUIRED = ["flo_hz", "frac", "temp", "f_target_hz", "kvco_hz_per_v", "icp_a", "r1_ohm", "c1_f", "c2_f",
            "td_s", "t_pfd_s", "if_amp_v", "products", "noise"]


class BlocksError(Exception):
    pass


def load_blocks(path):
    try:
        with open(path) as handle:
            blocks = json.load(handle)
    except (OSError, ValueError) as error:
        raise BlocksError(f"{path}: {error}")
    if not isinstance(blocks, dict):
        raise BlocksError(f"{path}: not a table of figures")
    missing = [key for key in REQUIRED if key not in blocks]
    if missing:
        raise BlocksError(f"{path}: no {', '.join(missing)}")
    for key in REQUIRED:
        value = blocks[key]
        if key not in ("products", "noise") and not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise BlocksError(f"{path}: {key} is not a number: {value!r}")
    for key in ("kvco_hz_per_v", "icp_a", "r1_ohm", "c1_f", "c2_f", "t_pfd_s"):
        if blocks[key] <= 0:
            raise BlocksError(f"{path}: {key} must be positive, not {blocks[key]}")
    return blocks


def worst(values, key=abs):
    """The value of largest size; the first of equals"""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=key)


# Loop

def loop_from_blocks(blocks, delay=True):
    n = 16 + blocks["frac"] / 65536
    return {
        "icp": blocks["icp_a"],
        "kvco": 2 * math.pi * blocks["kvco_hz_per_v"],
        "r1": blocks["r1_ohm"], "c1": blocks["c1_f"], "c2": blocks["c2_f"],
        "beta": 1 - 1 / n,
        "n": n,
        "td": blocks["t_pfd_s"] / 2 + blocks["td_s"] if delay else 0.0,
    }


def impedance(s, loop):
    """Z(s) of R1-C1 parallel to C2"""
    r1, c1, c2 = loop["r1"], loop["c1"], loop["c2"]
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(f, loop):
    """H_ol(s) = (I_cp/2pi) Z(s) (K_vco/s) beta exp(-s T_d), K_vco in rad/s/V"""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return loop["icp"] / (2 * math.pi) * impedance(s, loop) * loop["kvco"] / s * loop["beta"] * np.exp(-s * loop["td"])


def bandwidth(loop):
    """Unity-gain frequency of |H_ol|, by bisection on a log scale"""
    low, high = 1e3, 1e11
    if abs(open_loop(low, loop)) < 1 or abs(open_loop(high, loop)) > 1:
        raise ValueError("no unity-gain crossing between 1 kHz and 100 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, loop)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(loop):
    return 180 + math.degrees(np.angle(open_loop(bandwidth(loop), loop)))


def divider_only(loop):
    """The same loop with divider-only feedback: beta = 1/N, filter scaled by N-1 for equal bandwidth"""
    scale = loop["beta"] / (1 / loop["n"])
    other = dict(loop)
    other.update(beta=1 / loop["n"], r1=loop["r1"] * scale, c1=loop["c1"] / scale, c2=loop["c2"] / scale)
    return other


def closed(f, loop):
    h = open_loop(f, loop)
    return h / (1 + h), 1 / (1 + h)


# Noise sources, each as output phase noise in rad^2/Hz (single-sided)

def mash_phase(f, loop, f_pfd):
    """MASH 1-1 quantisation noise as divider phase, in rad^2/Hz at the PFD"""
    shaping = (2 * np.sin(np.pi * f / f_pfd)) ** 2
    return (2 * np.pi / loop["n"]) ** 2 * shaping * (1 / 12) * 2 / f_pfd


def mash_output(f, loop, f_pfd):
    low_pass, _ = closed(f, loop)
    return mash_phase(f, loop, f_pfd) * np.abs(low_pass / loop["beta"]) ** 2


def mash_lines(blocks, loop, f_pfd):
    """Output phase lines of the MASH's own sequence (rtl/mash2.sv), one whole period, through the loop"""
    from spur import mash_digits, mash_offsets
    word = blocks["frac"]
    offsets = mash_offsets(mash_digits([word])[word], word, 1 << 17).astype(float)
    error = offsets - blocks["frac"] / 65536
    phase = 2 * np.pi / loop["n"] * np.cumsum(error)
    spectrum = np.fft.rfft(phase - phase.mean()) / len(phase)
    power = 2 * np.abs(spectrum[1:]) ** 2
    f = np.arange(1, len(spectrum)) * f_pfd / len(phase)
    low_pass, _ = closed(f, loop)
    return f, power * np.abs(low_pass / loop["beta"]) ** 2


def integrate(f, density):
    return float(np.trapezoid(density, f))


def dsm_gain_db(loop, f_pfd, f):
    dual = integrate(f, mash_output(f, loop, f_pfd))
    single = integrate(f, mash_output(f, divider_only(loop), f_pfd))
    return 10 * math.log10(single / dual)


def ring_free(f, blocks):
    """Free-running ring phase noise from its ISF and the stage noise at the cycle's bias points"""
    noise = blocks["noise"]
    isf = np.array(noise["isf"]["isf"], dtype=float)
    stage = np.array(noise["ring_stage_a2_per_hz"], dtype=float)
    phases = np.unique(stage[:, 0])
    order = np.argsort(isf[:, 0])
    x_isf = np.concatenate([isf[order, 0] - 1, isf[order, 0], isf[order, 0] + 1])
    h_isf = np.tile(isf[order, 1], 3)
    white = np.zeros(len(f))
    flicker_root = np.zeros(len(f))
    for x in phases:
        rows = stage[stage[:, 0] == x]
        rows = rows[np.argsort(rows[:, 1])]
        h = np.interp(x, x_isf, h_isf)
        density = np.exp(np.interp(np.log(f), np.log(rows[:, 1]), np.log(np.maximum(rows[:, 2], 1e-60))))
        floor = rows[-1, 2]
        white += h * h * floor
        flicker_root += h * np.sqrt(np.maximum(density - floor, 0))
    white /= len(phases)
    flicker_root /= len(phases)
    # three identical stages, each node with its own noise
    return 3 * (white + flicker_root ** 2) / (2 * np.pi * f) ** 2


def budget(blocks, f=None):
    loop = loop_from_blocks(blocks)
    if f is None:
        f = np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), 2001)
    noise = blocks["noise"]
    f_pfd = 1 / blocks["t_pfd_s"]
    kelvin = blocks["temp"] + 273.15
    low_pass, high_pass = closed(f, loop)
    forward = np.abs(low_pass / loop["beta"]) ** 2
    s = 2j * np.pi * f
    sources = {}

    sources["ring"] = ring_free(f, blocks) * np.abs(high_pass) ** 2

    # pump noise while UP and DN overlap, scaled by that share of the PFD period
    cp = np.array(noise["cp_a2_per_hz"], dtype=float)
    duty = noise["pfd_reset_s"] / blocks["t_pfd_s"]
    cp_density = np.exp(np.interp(np.log(f), np.log(cp[:, 0]), np.log(cp[:, 1]))) * duty
    sources["cp"] = cp_density * (2 * np.pi / loop["icp"]) ** 2 * forward

    # R1 thermal noise reaching vctl through C1 and C2, then the ring's gain inside the loop
    z1 = 1 / (s * loop["c1"])
    z2 = 1 / (s * loop["c2"])
    divider = z2 / (loop["r1"] + z1 + z2)
    sources["r1"] = 4 * BOLTZMANN * kelvin * loop["r1"] * np.abs(divider * loop["kvco"] / s * high_pass) ** 2

    # mixer and limiter: voltage noise at the limiter input against the IF's slope, sampled at f_PFD
    sigma_v2 = (noise["lim_out_noise_v"] / noise["lim_gain"]) ** 2 + BOLTZMANN * kelvin / noise["sample_cap_f"]
    sigma_phase2 = sigma_v2 / blocks["if_amp_v"] ** 2
    sources["hm_lim"] = np.full(len(f), sigma_phase2 * 2 / f_pfd) * forward

    # MASH lines from its own sequence: summed as lines, shown as a density over 20 bins a decade
    line_f, line_power = mash_lines(blocks, loop, f_pfd)
    inside = (line_f >= BAND_LOW) & (line_f <= BAND_HIGH)
    mash_power = float(line_power[inside].sum())
    edges = np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), 81)
    which = np.digitize(line_f, edges) - 1
    binned = np.array([line_power[which == k].sum() / (edges[k + 1] - edges[k]) for k in range(80)])
    centres = np.sqrt(edges[1:] * edges[:-1])
    sources["mash"] = np.exp(np.interp(np.log(f), np.log(centres), np.log(np.maximum(binned, 1e-40))))

    f_out = blocks["f_target_hz"]
    jitter = {name: math.sqrt(integrate(f, density)) / (2 * math.pi * f_out) for name, density in sources.items()}
    jitter["mash"] = math.sqrt(mash_power) / (2 * math.pi * f_out)
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return f, sources, jitter, total


def main():
    parser = argparse.ArgumentParser(description="papyx loop and noise budget")
    parser.add_argument("blocks")
    parser.add_argument("--table", help="write phase noise by source to this file")
    args = parser.parse_args()
    try:
        blocks = load_blocks(args.blocks)
        loop = loop_from_blocks(blocks)
        bare = loop_from_blocks(blocks, delay=False)
        f_pfd = 1 / blocks["t_pfd_s"]
        grid = np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), 2001)
        bw = bandwidth(loop)
        pm = phase_margin(loop)
        pm_bare = phase_margin(bare)
        bw_divider = bandwidth(divider_only(loop))
        gain = dsm_gain_db(loop, f_pfd, grid)
        f, sources, jitter, total = budget(blocks, grid)
        pushing = blocks["noise"]["isf"]["pushing_hz_per_v"]
        product = worst((p["level_dbc"] for p in blocks["products"]), key=lambda level: level)
    except (BlocksError, KeyError, ValueError, TypeError, IndexError, SystemExit) as error:
        sys.exit(f"budget.py: {error}")

    print(f"bw_mhz = {bw / 1e6:.3f}")
    print(f"pm_deg = {pm:.2f}")
    print(f"pm_nodelay_deg = {pm_bare:.2f}")
    print(f"td_ns = {loop['td'] * 1e9:.3f}")
    print(f"bw_divider_only_mhz = {bw_divider / 1e6:.3f}")
    print(f"dsm_gain_db = {gain:.2f}")
    print(f"jitter_ps = {total * 1e12:.3f}")
    print("jitter_note = estimate: ring from its ISF and .noise at the cycle's bias points, pump, R1, "
          "mixer and limiter from .noise, the MASH's own sequence from its RTL; device noise from BSIM-CMG "
          "defaults (the ASAP7 cards leave their noise sections empty); LO noiseless; 10 kHz to 100 MHz")
    for name, value in jitter.items():
        print(f"jitter_{name}_ps = {value * 1e12:.3f}")
    print(f"supply_pushing_mhz_per_mv = {pushing / 1e9:.3f}")
    print(f"product_worst_dbc = {product:.2f}")
    if args.table:
        with open(args.table, "w") as handle:
            handle.write("# f_hz " + " ".join(sources) + " (output phase noise, rad^2/Hz, estimate)\n")
            for i, frequency in enumerate(f):
                handle.write(f"{frequency:.6e} " + " ".join(f"{sources[name][i]:.6e}" for name in sources) + "\n")


if __name__ == "__main__":
    main()
