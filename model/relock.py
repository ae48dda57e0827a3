#!/usr/bin/env python3
"""papyx relock from standby, behavioural core"""
import argparse
import glob
import json
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOLERANCE_S = 5e-12
WINDOW_S = 100e-9
# 49 steps a cycle at 6.8 GHz. A coarser step moves the divider's and the limiter's edges by up
# to a step each (adc_bridge), and at 4 ps the timing error at ss more than doubles.
STEP_S = 3e-12


def load_blocks(path):
    try:
        with open(path) as fh:
            blocks = json.load(fh)
    except (OSError, ValueError) as error:
        raise SystemExit(f"relock.py: cannot read {path}: {error}")
    need = ["corner", "vdd", "flo_hz", "frac", "vctl_lock_v", "cmp_offset_worst_v"]
    missing = [key for key in need if key not in blocks]
    if missing:
        raise SystemExit(f"relock.py: {path} has no {', '.join(missing)}")
    return blocks


def sequencer_waits():
    """The wake machine's waits in LO/4 cycles, read from rtl/seq.sv."""
    path = os.path.join(ROOT, "rtl", "seq.sv")
    with open(path) as fh:
        text = fh.read()
    waits = {}
    for name in ("BIAS_WAIT", "PRESET_WAIT", "RING_WAIT"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise SystemExit(f"relock.py: no {name} in {path}")
        waits[name] = int(match.group(1))
    return waits


def wake_stimulus(blocks, seed, stop):
    """The wake as rtl/seq.sv runs it, times in seconds from the release of standby.

    Standby is synchronised in two LO/4 cycles; each state change costs one more.
    """
    waits = sequencer_waits()
    cycle = 4.0 / blocks["flo_hz"]
    bias = 2 * cycle
    ring = bias + (waits["BIAS_WAIT"] + 1) * cycle
    release = ring + (waits["PRESET_WAIT"] + 1 + waits["RING_WAIT"] + 1) * cycle
    close = release + 2 * cycle
    return {
        "flo_hz": "blocks", "frac": "blocks", "band": "blocks", "icp": "blocks",
        "preset": "lock", "preset_offset_v": blocks["cmp_offset_worst_v"],
        "mash": "{0 0}", "vctl_start_v": "blocks",
        "t_bias_on": bias, "t_dac_on": bias, "t_ring_on": ring,
        "t_preset_open": close, "t_pump_on": close, "t_div_release": release,
        "t_stop": stop, "t_step": STEP_S, "seed": seed,
    }


def default_folder(blocks, name):
    """A run folder of its own for each corner and LO, inside signoff's bench folder if there is one."""
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], name)
    return os.path.join(ROOT, "build", "run", f"{name}_{blocks['corner']}_flo{blocks['flo_hz'] / 1e9:.2f}")


def read_stimulus(path):
    with open(path) as fh:
        text = "\n".join(line for line in fh if not line.lstrip().startswith("#"))
    return text


def run_deck(blocks_path, blocks, stimulus_text, run_dir):
    """Write the behavioural deck with scripts/loopdeck.tcl and run it; the log text."""
    os.makedirs(run_dir, exist_ok=True)
    stimulus_path = os.path.join(run_dir, "stimulus.tcl")
    with open(stimulus_path, "w") as fh:
        fh.write(stimulus_text)

    # corner supply only: the behavioural core uses no device models
    header = os.path.join(run_dir, "header.spice")
    with open(header, "w") as fh:
        fh.write(f"* supply of corner {blocks['corner']}\n.param vdd={blocks['vdd']} rspread=1 cspread=1 cwire=0\n")
    osdi = sorted(glob.glob(os.path.join(ROOT, "build", "osdi", "*.osdi")))
    if len(osdi) < 2:
        raise SystemExit("relock.py: no compiled ring and filter in build/osdi (make -C model)")
    with open(os.path.join(run_dir, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {f}\n" for f in osdi))

    deck = subprocess.run(["tclsh", os.path.join(ROOT, "scripts", "loopdeck.tcl"), "--core", "behavioural",
                           "--stimulus", stimulus_path, "--blocks", blocks_path, "--out", run_dir,
                           "--header", header], capture_output=True, text=True)
    if deck.returncode != 0:
        raise SystemExit(f"relock.py: loopdeck.tcl failed: {deck.stderr.strip()}")
    for line in deck.stdout.splitlines():
        if "image modelled" in line or "track node" in line:
            print(line.replace("loopdeck:", "relock:"), flush=True)

    print(f"relock: ngspice starts in {run_dir}", flush=True)
    start = time.time()
    env = dict(os.environ, SPICE_USERINIT_DIR=run_dir)
    with open(os.path.join(run_dir, "run.log"), "w") as log:
        spice = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=run_dir, stdout=log,
                               stderr=subprocess.STDOUT, env=env)
    cpu = os.times()
    with open(os.path.join(run_dir, "run.log")) as fh:
        log = fh.read()
    print(f"relock: ngspice ended after {time.time() - start:.0f} s ({cpu.children_user + cpu.children_system:.0f} s CPU)",
          flush=True)
    bad = re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small", log, re.I | re.M)
    if spice.returncode != 0 or bad:
        raise SystemExit(f"relock.py: ngspice failed, see {run_dir}/run.log")
    if re.search(r"condition met: stop\s+after", log):
        raise SystemExit(f"relock.py: ngspice took far more steps than the run needs, see {run_dir}/run.log")
    if "condition met" in log:
        raise SystemExit("relock.py: vctl left its window, so the run stopped: the loop ran away")
    if not os.path.exists(os.path.join(run_dir, "loop_wave.txt")):
        raise SystemExit("relock.py: ngspice wrote no loop_wave.txt")
    resolved = {}
    with open(os.path.join(run_dir, "stimulus.txt")) as fh:
        for line in fh:
            key, _, value = line.partition(" ")
            resolved[key] = value.strip()
    return resolved


def edge_figures(run_dir, flo, frac, window):
    edges = subprocess.run([sys.executable, os.path.join(ROOT, "model", "edges.py"),
                            "--wave", os.path.join(run_dir, "loop_wave.txt"), "--flo", str(flo),
                            "--frac", str(frac), "--window", str(window), "--tol", str(TOLERANCE_S)],
                           capture_output=True, text=True)
    if edges.returncode != 0:
        raise SystemExit(f"relock.py: edge analysis failed: {edges.stderr.strip() or edges.stdout.strip()}")
    figures = {}
    for line in edges.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def report(figures):
    for name in ("freq_error_ppm", "vctl_mv", "settle_ns"):
        print(f"{name} = {figures[name]:.6g}")

    # The model carries no noise, so the edges' spread is the deterministic timing error
    # (MASH pattern, spurs, settling), never random jitter.
    print("relock: timing_error_rms_ps is the deterministic timing error of a noiseless run, not random jitter")
    print(f"timing_error_rms_ps = {figures['jitter_rms_ps']:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="relock of the papyx loop from standby")
    parser.add_argument("blocks", help="block figures of one corner (blocks.json)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the ring's restart phase")
    parser.add_argument("--stop", type=float, default=0.95e-6, help="length of the first run [s]")
    parser.add_argument("--full", type=float, default=1.2e-6,
                        help="length of the run made when the first has not settled before its fit window [s]")
    parser.add_argument("--out", help="run folder (default: under $SIGNOFF_DIR, else build/run)")
    parser.add_argument("--stimulus", help="run this stimulus (tests/cases/loop_*.tcl) instead of the wake")
    args = parser.parse_args(argv)
    blocks = load_blocks(args.blocks)
    run_dir = os.path.abspath(args.out or default_folder(blocks, f"relock_seed{args.seed}"))

    if args.stimulus:
        resolved = run_deck(os.path.abspath(args.blocks), blocks, read_stimulus(args.stimulus), run_dir)
        report(edge_figures(run_dir, float(resolved["flo_hz"]), int(resolved["frac"]), WINDOW_S))
        return 0

    # Run the wake for the first length. A run that has not settled before its fit window is made
    # again at the full length, whose fit window starts after the 1 us limit of row relock, so
    # that a late or missing lock cannot pass.
    stops = [args.stop] + ([args.full] if args.full > args.stop else [])
    for number, stop in enumerate(stops):
        folder = run_dir if number == 0 else os.path.join(run_dir, "full")
        stimulus = wake_stimulus(blocks, args.seed, stop)
        stimulus_text = "".join(f"{key} {value}\n" for key, value in stimulus.items())
        resolved = run_deck(os.path.abspath(args.blocks), blocks, stimulus_text, folder)
        figures = edge_figures(folder, float(resolved["flo_hz"]), int(resolved["frac"]), WINDOW_S)
        settled = figures["settle_ns"] * 1e-9 < stop - WINDOW_S
        if settled or number == len(stops) - 1:
            break
        print(f"relock: not settled before the fit window of the {1e9 * stop:.0f} ns run, "
              f"so the wake runs again for {1e9 * stops[-1]:.0f} ns", flush=True)
    report(figures)

    # time from the release of standby to 5 ps for good
    settle = figures["settle_ns"] * 1e-9
    print(f"relock: restart phase {360.0 * float(resolved['restart_phase_cycles']):.1f} deg (seed {args.seed}), "
          f"preset word {resolved['preset']} with the comparator's offset {blocks['cmp_offset_worst_v'] * 1e3:+.1f} mV, "
          f"fit window {1e9 * (stop - WINDOW_S):.0f}-{1e9 * stop:.0f} ns, steps of {1e12 * stimulus['t_step']:g} ps")
    if not settled:
        print("relock: not settled before the fit window")
    print(f"relock_us = {settle * 1e6:.4f}")
    print(f"restart_phase_deg = {360.0 * float(resolved['restart_phase_cycles']):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
