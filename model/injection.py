#!/usr/bin/env python3
"""papyx phase margin by injection"""
import argparse
import cmath
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import relock
from edges import read_columns, rising_edges
from spur import Loop, load_blocks

AMPLITUDE_S = 0.5e-12
SPICE_DISPLACEMENT_S = 3e-12
SPICE_PERIODS = 4
SETTLE_PERIODS = 12
MEASURE_PERIODS = 8


def open_loop(loop, frequency):
    """Open-loop gain at frequency, from a sine added to the IF edges.

    The PFD sees x = e, the loop returns y = e - injection, and H_ol = -y/x, each taken as one
    DFT bin over whole periods after the loop has settled.
    """
    cycles_per_period = loop.f_pfd / frequency
    settle = int(math.ceil(SETTLE_PERIODS * cycles_per_period))
    count = int(round(MEASURE_PERIODS * cycles_per_period))
    frequency = MEASURE_PERIODS * loop.f_pfd / count
    k = np.arange(settle + count)
    injection = AMPLITUDE_S * np.sin(2.0 * math.pi * frequency * k / loop.f_pfd)
    _, error = loop.respond(injection)
    basis = np.exp(-2j * math.pi * frequency * k[settle:] / loop.f_pfd)
    x = np.dot(error[settle:], basis)
    y = np.dot(error[settle:] - injection[settle:], basis)
    return -y / x, frequency


def crossover(loop, low, high):
    """Frequency where |H_ol| = 1 by bisection on a log scale, and the gain there."""
    gain_low, _ = open_loop(loop, low)
    gain_high, _ = open_loop(loop, high)
    if not (abs(gain_low) > 1.0 > abs(gain_high)):
        raise SystemExit(f"injection.py: |H_ol| does not cross 1 between {low / 1e6:.2f} and {high / 1e6:.2f} MHz "
                         f"({abs(gain_low):.3g}, {abs(gain_high):.3g})")
    for _ in range(14):
        middle = math.sqrt(low * high)
        gain, _ = open_loop(loop, middle)
        if abs(gain) > 1.0:
            low = middle
        else:
            high = middle
    return open_loop(loop, math.sqrt(low * high))


def spice_open_loop(blocks_path, blocks, frequency, run_dir, displacement):
    """Open-loop gain at frequency in the behavioural core, from a phase-modulated LO.

    The LO's phase a sin(w t) moves the IF edges by 4 a sin(w (t - T_d)) / (2 pi f_IF), the
    mixer's delay included, so the returned part y = e - d carries the whole loop. The word is
    0 because the MASH's own 100 ps of edge movement would swamp a 3 ps injection.
    """
    loop = Loop(blocks, 0, blocks["icp_code"])
    amplitude = displacement * 2.0 * math.pi * loop.f_pfd / 4.0
    close = 45e-9
    stop = close + 500e-9 + SPICE_PERIODS / frequency
    stimulus = {
        "flo_hz": "blocks", "frac": 0, "band": "blocks", "icp": "blocks", "preset": "lock",
        "mash": "{0 0}", "vctl_start_v": "blocks",
        "t_bias_on": 1e-9, "t_dac_on": 1e-9, "t_ring_on": 20e-9, "t_div_release": close - 5e-9,
        "t_preset_open": close, "t_pump_on": close, "t_stop": stop, "t_step": 2e-12, "seed": 1,
        "lo_pm": f"{{{amplitude:.6g} {frequency:.6g}}}", "save_pfd": 1,
    }
    text = "".join(f"{key} {value}\n" for key, value in stimulus.items())
    relock.run_deck(blocks_path, blocks, text, run_dir)

    # pair each divider edge of the window with its IF edge
    wave = read_columns(os.path.join(run_dir, "pfd_wave.txt"), 3)
    vth = 0.5 * blocks["vdd"]
    divider = rising_edges(wave[:, 0], wave[:, 1], vth)
    intermediate = rising_edges(wave[:, 0], wave[:, 2], vth)
    start = stop - SPICE_PERIODS / frequency
    divider = divider[(divider >= start) & (divider < stop - 2 * loop.period)]
    nearest = np.searchsorted(intermediate, divider)
    nearest = np.clip(nearest, 1, len(intermediate) - 1)
    before, after = intermediate[nearest - 1], intermediate[nearest]
    paired = np.where(np.abs(before - divider) < np.abs(after - divider), before, after)
    error = paired - divider
    if len(error) < 100 or np.max(np.abs(error)) > 0.25 * loop.period:
        raise SystemExit(f"injection.py: the loop in {run_dir} is not locked over the window")
    drive = 4.0 * amplitude * np.sin(2.0 * math.pi * frequency * (divider - loop.delay)) / (2.0 * math.pi * loop.f_pfd)
    basis = np.exp(-2j * math.pi * frequency * divider)
    error = error - error.mean()
    x = np.dot(error, basis)
    y = np.dot(error - drive, basis)
    return -y / x


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of the papyx loop by injection at the PFD")
    parser.add_argument("blocks", help="block figures of one corner (blocks.json)")
    parser.add_argument("--spice", action="store_true",
                        help="also inject in the behavioural core in ngspice (two runs, about 2 min each)")
    parser.add_argument("--out", help="run folder of the ngspice runs")
    args = parser.parse_args(argv)
    blocks = load_blocks(args.blocks)
    for key in ("frac", "icp_code", "t_pfd_s"):
        if key not in blocks:
            raise SystemExit(f"injection.py: {args.blocks} has no {key}")

    # trimmed pump code, no MASH: the margin row is after trim
    loop = Loop(blocks, blocks["frac"], blocks["icp_code"])
    print(f"injection: f_PFD {loop.f_pfd / 1e6:.1f} MHz, I_cp {loop.icp * 1e6:.2f} uA, "
          f"K_vco {loop.kvco / 1e9:.3f} GHz/V, T_d {loop.delay * 1e9:.3f} ns, sine of {AMPLITUDE_S * 1e12:.1f} ps",
          flush=True)
    gain, frequency = crossover(loop, loop.f_c / 8.0, loop.f_c * 8.0)
    margin = 180.0 + math.degrees(cmath.phase(gain))
    print(f"injection: |H_ol| = {abs(gain):.4f} at {frequency / 1e6:.3f} MHz")
    print(f"pm_injection_deg = {margin:.2f}")
    print(f"fc_injection_mhz = {frequency / 1e6:.3f}")
    if not args.spice:
        return 0

    # two runs either side of the crossover at word 0, interpolated in log frequency
    loop = Loop(blocks, 0, blocks["icp_code"])
    gain, frequency = crossover(loop, loop.f_c / 8.0, loop.f_c * 8.0)
    print(f"injection: phase domain at word 0: {180.0 + math.degrees(cmath.phase(gain)):.2f} deg "
          f"at {frequency / 1e6:.3f} MHz")
    run_root = args.out or relock.default_folder(blocks, "injection")
    frequencies = [frequency / 1.3, frequency * 1.3]
    folders = [os.path.join(run_root, f"f{index}") for index in range(2)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        gains = list(pool.map(lambda pair: spice_open_loop(os.path.abspath(args.blocks), blocks, pair[0], pair[1],
                                                           SPICE_DISPLACEMENT_S),
                              zip(frequencies, folders)))
    for f, g in zip(frequencies, gains):
        print(f"injection: ngspice |H_ol| = {abs(g):.4f}, phase {math.degrees(cmath.phase(g)):.2f} deg "
              f"at {f / 1e6:.3f} MHz")
    magnitudes = [math.log(abs(g)) for g in gains]
    if not magnitudes[0] > 0.0 > magnitudes[1]:
        raise SystemExit("injection.py: the ngspice gains do not straddle 1")
    share = magnitudes[0] / (magnitudes[0] - magnitudes[1])
    phases = [math.degrees(cmath.phase(g)) % 360.0 - 360.0 for g in gains]
    crossing = math.exp(math.log(frequencies[0]) + share * math.log(frequencies[1] / frequencies[0]))
    print(f"pm_injection_spice_deg = {180.0 + phases[0] + share * (phases[1] - phases[0]):.2f}")
    print(f"fc_injection_spice_mhz = {crossing / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
