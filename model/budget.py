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
            "td_s", "t_pfd_s", "if_amp_v", "if_sample_amp_v", "products", "noise"]

NOISE_REQUIRED = ["isf", "cp_a2_per_hz", "pfd_reset_s", "ring_stage_a2_per_hz", "ring_shared_a2_per_hz",
                  "ring_vctl_pull_a_per_v", "push", "ring_vsn_a2_per_hz", "ring_vsn_pull_a_per_v",
                  "lim_gain", "lim_out_noise_v", "sample_cap_f"]

# The ring's gain from its shared node may differ this much from its measured slope at the lock,
# and the ISF's mean from the measured shift for a DC current into n1
KVCO_AGREEMENT = 0.15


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
    for key in ("kvco_hz_per_v", "icp_a", "r1_ohm", "c1_f", "c2_f", "t_pfd_s", "if_amp_v", "if_sample_amp_v"):
        if blocks[key] <= 0:
            raise BlocksError(f"{path}: {key} must be positive, not {blocks[key]}")
    return blocks


def check_noise(blocks, path="blocks.json"):
    """The noise figures that budget() reads"""
    noise = blocks["noise"]
    missing = [key for key in NOISE_REQUIRED if key not in noise]
    if missing:
        raise BlocksError(f"{path}: no noise.{', noise.'.join(missing)}")
    for key in ("lim_gain", "lim_out_noise_v", "sample_cap_f"):
        value = noise[key]
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BlocksError(f"{path}: noise.{key} is not a positive number: {value!r}")
    for key in ("vsn_hz_per_a", "n1_hz_per_a", "vsn_v"):
        value = noise["push"].get(key)
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise BlocksError(f"{path}: noise.push.{key} is not a number: {value!r}")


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


def isf_at(blocks, x):
    """The ring's ISF (rad per coulomb into n1) at phases x of its cycle"""
    isf = np.array(blocks["noise"]["isf"]["isf"], dtype=float)
    return np.interp(x, isf[:, 0], isf[:, 1], period=1.0)


def bias_phases(rows):
    """The phases of the bias points, which must be evenly spaced over one cycle"""
    phases = np.unique(rows[:, 0])
    steps = np.diff(np.append(phases, phases[0] + 1))
    if len(phases) < 3 or not np.allclose(steps, 1 / len(phases), atol=1e-6):
        raise ValueError(f"the ring's {len(phases)} bias points are not evenly spaced over one cycle")
    return phases


def log_interp(f, rows_f, rows_s):
    return np.exp(np.interp(np.log(f), np.log(rows_f), np.log(np.maximum(rows_s, 1e-60))))


def point_densities(rows, phases, f, flicker=1.0):
    """At each bias point: the white floor (the density at the top frequency) and the root of the rest
    at f, that rest taken as flicker and scaled in power by flicker"""
    floor = np.zeros(len(phases))
    excess = np.zeros((len(phases), len(f)))
    for i, x in enumerate(phases):
        part = rows[rows[:, 0] == x]
        part = part[np.argsort(part[:, 1])]
        density = log_interp(f, part[:, 1], part[:, 2])
        floor[i] = part[-1, 2]
        excess[i] = np.sqrt(flicker * np.maximum(density - floor[i], 0))
    return floor, excess


def thirds(phases):
    """A grid of three points a bias point, so that a third of a cycle is a whole number of steps,
    and the matrix that interpolates the bias points onto it"""
    grid = phases[0] + np.arange(3 * len(phases)) / (3 * len(phases))
    weights = np.array([np.interp(grid, phases, unit, period=1.0) for unit in np.eye(len(phases))]).T
    return grid, weights


def ring_own(f, blocks, flicker=1.0):
    """Free-running ring phase noise from each stage's own noise at the cycle's bias points"""
    stage = np.array(blocks["noise"]["ring_stage_a2_per_hz"], dtype=float)
    phases = bias_phases(stage)
    h = isf_at(blocks, phases)
    floor, excess = point_densities(stage, phases, f, flicker)
    white = np.mean(h * h * floor)
    flicker_root = np.mean(h[:, None] * excess, axis=0)
    # three identical stages, each node with its own noise
    return 3 * (white + flicker_root ** 2) / (2 * np.pi * f) ** 2


def ring_shared(f, blocks, flicker=1.0):
    """Free-running ring phase noise from the node vsn that every stage's pull-down shares"""
    # In the running ring vsn carries the three stages' average, so a slow current into it moves
    # the frequency by the ring's pushing there (Hz/A, from a transient), and its noise is the
    # current that the footers and the track DAC put into vsn held at its running level. The
    # noise near the ring's harmonics, which the cycle folds down, is left out: it adds well
    # under 1 % to this share.
    rows = np.array(blocks["noise"]["ring_vsn_a2_per_hz"], dtype=float)
    rows = rows[np.argsort(rows[:, 0])]
    density = log_interp(f, rows[:, 0], rows[:, 1] + (flicker - 1) * rows[:, 2])
    push = blocks["noise"]["push"]["vsn_hz_per_a"]
    return push ** 2 * density / np.asarray(f, dtype=float) ** 2


def kvco_from_shared(blocks):
    """The ring's gain in Hz/V from vctl's pull on the held vsn and the ring's pushing there"""
    return blocks["noise"]["ring_vsn_pull_a_per_v"] * blocks["noise"]["push"]["vsn_hz_per_a"]


def kvco_frozen(blocks):
    """The ring's gain in Hz/V from its ISF and vctl's pull on each stage at frozen bias points,
    the stages summed in amplitude"""
    pull = np.array(blocks["noise"]["ring_vctl_pull_a_per_v"], dtype=float)
    phases = bias_phases(pull)
    pull = pull[np.argsort(pull[:, 0])]
    grid, weights = thirds(phases)
    return 3 * float(np.mean(isf_at(blocks, grid) * (weights @ pull[:, 1]))) / (2 * np.pi)


def isf_dc_ratio(blocks):
    """The shift that the ISF's mean gives for a slow current into n1, over the shift measured"""
    isf = np.array(blocks["noise"]["isf"]["isf"], dtype=float)
    isf = isf[np.argsort(isf[:, 0])]
    phases = np.append(isf[:, 0], isf[0, 0] + 1)
    mean = np.trapezoid(np.append(isf[:, 1], isf[0, 1]), phases)
    return mean / (2 * np.pi) / blocks["noise"]["push"]["n1_hz_per_a"]


def ring_free_running(blocks, offset=1e6):
    """The free-running ring at an offset: L in dBc/Hz, its power in W and the figure of merit in dB"""
    f = np.array([offset])
    density = float((ring_own(f, blocks) + ring_shared(f, blocks))[0])
    power = blocks["ring_power_w"]
    if not (isinstance(power, (int, float)) and power > 0):
        raise BlocksError(f"ring_power_w is not a positive number: {power!r}")
    level = 10 * math.log10(density / 2)
    fom = level - 20 * math.log10(blocks["f_target_hz"] / offset) + 10 * math.log10(power / 1e-3)
    return level, power, fom


def hm_lim_phase2(blocks):
    """Phase variance of one limiter edge in rad^2: the sampler's kT/C, then the postfilter and limiter"""
    noise = blocks["noise"]
    kelvin = blocks["temp"] + 273.15
    sampler = BOLTZMANN * kelvin / noise["sample_cap_f"] / blocks["if_sample_amp_v"] ** 2
    limiter = (noise["lim_out_noise_v"] / noise["lim_gain"]) ** 2 / blocks["if_amp_v"] ** 2
    return sampler, limiter


def budget(blocks, f=None, flicker=1.0):
    """Output phase noise by source and its jitter, with every flicker density scaled in power by flicker"""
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

    sources["ring_own"] = ring_own(f, blocks, flicker) * np.abs(high_pass) ** 2
    sources["ring_shared"] = ring_shared(f, blocks, flicker) * np.abs(high_pass) ** 2

    # pump noise while UP and DN overlap, scaled by that share of the PFD period; its rise
    # above the density at the top frequency is taken as flicker
    cp = np.array(noise["cp_a2_per_hz"], dtype=float)
    cp = cp[np.argsort(cp[:, 0])]
    duty = noise["pfd_reset_s"] / blocks["t_pfd_s"]
    cp_density = log_interp(f, cp[:, 0], cp[-1, 1] + flicker * np.maximum(cp[:, 1] - cp[-1, 1], 0)) * duty
    sources["cp"] = cp_density * (2 * np.pi / loop["icp"]) ** 2 * forward

    # R1 thermal noise reaching vctl through C1 and C2, then the ring's gain inside the loop
    z1 = 1 / (s * loop["c1"])
    z2 = 1 / (s * loop["c2"])
    divider = z2 / (loop["r1"] + z1 + z2)
    sources["r1"] = 4 * BOLTZMANN * kelvin * loop["r1"] * np.abs(divider * loop["kvco"] / s * high_pass) ** 2

    # mixer and limiter, sampled at f_PFD: kT/C against the IF where the sample is held, the
    # postfilter's and limiter's noise against the IF at the limiter's input
    sampler, limiter = hm_lim_phase2(blocks)
    sources["hm_lim"] = np.full(len(f), (sampler + limiter) * 2 / f_pfd) * forward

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
        check_noise(blocks, args.blocks)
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
        *_, total_flicker = budget(blocks, grid, flicker=10.0)
        sampler, limiter = hm_lim_phase2(blocks)
        kvco = blocks["kvco_hz_per_v"]
        chord = blocks["kvco_chord_hz_per_v"]
        kvco_isf = kvco_from_shared(blocks)
        kvco_old = kvco_frozen(blocks)
        isf_ratio = isf_dc_ratio(blocks)
        pushing = blocks["noise"]["isf"]["pushing_hz_per_v"]
        ring_free = ring_free_running(blocks)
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
    note = ("estimate: ring from its ISF and .noise at the cycle's bias points, the shared node's noise (footers, "
            "track DAC) from .noise into vsn held at its running level times the ring's pushing there, pump, R1, "
            "mixer and limiter from .noise, the MASH's own sequence from its RTL; device noise from BSIM-CMG "
            "defaults (the ASAP7 cards leave their noise sections empty); LO noiseless; 10 kHz to 100 MHz")
    if abs(kvco_isf / kvco - 1) > KVCO_AGREEMENT:
        note += (f"; the shared node's path gives K_vco {kvco_isf / 1e9:.3f} GHz/V against {kvco / 1e9:.3f} GHz/V "
                 f"measured at the lock, outside {KVCO_AGREEMENT:.0%}, so the ring's shared share is uncertain by that ratio")
    if abs(isf_ratio - 1) > KVCO_AGREEMENT:
        note += (f"; the ISF's mean gives {isf_ratio:.2f} times the shift measured for a DC current into n1, outside "
                 f"{KVCO_AGREEMENT:.0%}, so the ring's own share is uncertain by about that ratio")
    print(f"jitter_note = {note}")
    print(f"jitter_flicker_10db_ps = {total_flicker * 1e12:.3f}")
    print(f"jitter_ring_ps = {math.hypot(jitter['ring_own'], jitter['ring_shared']) * 1e12:.3f}")
    for name, value in jitter.items():
        print(f"jitter_{name}_ps = {value * 1e12:.3f}")
    print(f"hm_sample_phase_mrad = {math.sqrt(sampler) * 1e3:.3f}")
    print(f"hm_limiter_phase_mrad = {math.sqrt(limiter) * 1e3:.3f}")
    print(f"kvco_local_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"kvco_chord_ghz_per_v = {chord / 1e9:.3f}")
    print(f"kvco_isf_ghz_per_v = {kvco_isf / 1e9:.3f}")
    print(f"kvco_isf_ratio = {kvco_isf / kvco:.3f}")
    print(f"kvco_frozen_ghz_per_v = {kvco_old / 1e9:.3f}")
    print(f"isf_dc_ratio = {isf_ratio:.3f}")
    print(f"supply_pushing_mhz_per_mv = {pushing / 1e9:.3f}")
    print(f"ring_pn_1mhz_dbc = {ring_free[0]:.2f}")
    print(f"ring_power_mw = {ring_free[1] * 1e3:.3f}")
    print(f"ring_fom_db = {ring_free[2]:.2f}")
    print(f"product_worst_dbc = {product:.2f}")
    if args.table:
        with open(args.table, "w") as handle:
            handle.write("# f_hz " + " ".join(sources) + " (output phase noise, rad^2/Hz, estimate)\n")
            for i, frequency in enumerate(f):
                handle.write(f"{frequency:.6e} " + " ".join(f"{sources[name][i]:.6e}" for name in sources) + "\n")


if __name__ == "__main__":
    main()
