#!/usr/bin/env python3
"""Papyx tracking path under a temperature ramp"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import budget  # noqa: E402

WORD_MID = 4096
WORD_MAX = 8191
VCTL_LOW, VCTL_HIGH = 0.2, 0.5


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series"""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 24):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def loop_matrices(loop, tau=0.0):
    """Closed loop in states v(C1), vctl offset, output phase (rad), two delay states and, with a
    time constant tau, the filtered track offset. Inputs: the ring's own offset and the track
    word's offset, both in Hz."""
    icp, r1, c1, c2 = loop["icp"], loop["r1"], loop["c1"], loop["c2"]
    beta, td = loop["beta"], loop["td"]
    size = 6 if tau > 0 else 5
    a = np.zeros((size, size))
    b = np.zeros((size, 2))

    # Load the filter with the pump
    a[0, 0], a[0, 1] = -1 / (r1 * c1), 1 / (r1 * c1)
    a[1, 0], a[1, 1] = 1 / (r1 * c2), -1 / (r1 * c2)
    pump = -icp / (2 * math.pi * c2)
    a[1, 2] = pump * beta
    if td > 0:
        a[1, 4] = -pump

    # Integrate the ring's phase
    a[2, 1] = loop["kvco"]
    b[2, 0] = 2 * math.pi

    # Filter the track offset
    if tau > 0:
        a[5, 5] = -1 / tau
        b[5, 1] = 1 / tau
        a[2, 5] = 2 * math.pi
    else:
        b[2, 1] = 2 * math.pi

    # Delay the PFD phase with a second-order Pade section, y = beta theta - q2.
    # Its states are scaled to phases, so the matrix exponential keeps its precision.
    if td > 0:
        a[3, 4] = 1 / td
        a[4, 2] = 12 / td * beta
        a[4, 3] = -12 / td
        a[4, 4] = -6 / td
    return a, b


def response(loop, f):
    """Output phase (rad) per Hz of ring offset, from the state matrices"""
    a, b = loop_matrices(loop)
    out = []
    for frequency in np.atleast_1d(f):
        s = 2j * math.pi * frequency
        out.append(np.linalg.solve(s * np.eye(len(a)) - a, b[:, 0])[2])
    return np.array(out)


class Stepper:
    """Exact steps of the loop, with the input linear in the cycle index inside a segment"""

    def __init__(self, loop, step, longest, tau=0.0):
        a, b = loop_matrices(loop, tau)
        n, m = b.shape
        augmented = np.zeros((n + m, n + m))
        augmented[:n, :n] = a * step
        augmented[:n, n:] = b * step
        exact = expm(augmented)
        self.size = n
        self.phi = exact[:n, :n]
        self.gamma = exact[:n, n:]
        self.powers = np.empty((longest + 1, n, n))
        self.constant = np.zeros((longest + 1, n, m))
        self.linear = np.zeros((longest + 1, n, m))
        self.powers[0] = np.eye(n)
        for k in range(1, longest + 1):
            self.powers[k] = self.phi @ self.powers[k - 1]
            self.constant[k] = self.phi @ self.constant[k - 1] + self.gamma
            self.linear[k] = self.phi @ self.linear[k - 1] + self.gamma * (k - 1)
        self.longest = longest

    def run(self, state, count, first, slope=(0.0, 0.0)):
        """States after cycles 1..count, with inputs first + slope * j in cycle j"""
        if not 0 < count <= self.longest:
            raise ValueError(f"segment of {count} cycles")
        k = slice(1, count + 1)
        return self.powers[k] @ state + self.constant[k] @ np.asarray(first, float) + self.linear[k] @ np.asarray(slope, float)


def profile(calibration, start, end, ramp_cycles, hold_cycles, period):
    """Temperature breakpoints in cycles and the ramp's window: from the calibration to the start
    at the ramp's rate, the ramp, then a hold. Every leg is a whole number of tracking periods."""
    if start == end:
        raise ValueError(f"no ramp from {start} to {end} C")
    rate = abs(end - start) / ramp_cycles

    def whole(cycles):
        return max(period, int(round(cycles / period)) * period)

    lead = whole(abs(start - calibration) / rate) if start != calibration else 0
    ramp = whole(ramp_cycles)
    hold = whole(hold_cycles) if hold_cycles > 0 else 0
    points = [(0, calibration)]
    if lead:
        points.append((lead, start))
    points.append((lead + ramp, end))
    if hold:
        points.append((lead + ramp + hold, end))
    return points, (lead, lead + ramp)


def ring_shift(setup, temp, calibration):
    """Free-running offset of the ring in Hz at temp, against the calibration temperature"""
    curve = setup.get("drift_curve")
    if curve is None:
        return setup["drift_ppm_per_c"] * 1e-6 * setup["f_hz"] * (temp - calibration)
    temps = [point[0] for point in curve]
    if not temps[0] <= temp <= temps[-1]:
        raise ValueError(f"{temp} C lies outside the drift curve's {temps[0]} to {temps[-1]} C")
    shares = [point[1] for point in curve]
    return (float(np.interp(temp, temps, shares)) - float(np.interp(calibration, temps, shares))) * setup["f_hz"]


def temperature_at(points, cycle):
    times = [point[0] for point in points]
    values = [point[1] for point in points]
    return float(np.interp(cycle, times, values))


def simulate(loop, setup, points):
    """Run the loop through the temperature points. Returns per-cycle arrays and the word's path."""
    step = setup["step_s"]
    period = setup["period"]
    latency = setup["latency"]
    agree = setup.get("agree", 1)
    f_ring = setup["f_hz"]
    reach = setup["authority"] * f_ring / 2
    lsb = setup["lsb_hz"]
    threshold = setup["threshold_v"]
    vctl_lock = setup["vctl_lock_v"]
    calibration = points[0][1]
    total = points[-1][0]
    if latency >= period:
        raise ValueError("the decision latency must be shorter than the tracking period")
    stepper = Stepper(loop, step, period, setup.get("track_tau_s", 0.0))

    def offset(word):
        return float(np.clip(lsb * (word - WORD_MID), -reach, reach))

    state = np.zeros(stepper.size)
    alone = np.zeros(stepper.size)
    word = WORD_MID
    vctl = np.empty(total)
    phase = np.empty(total)
    phase_track = np.empty(total)
    pfd = np.empty(total)
    words = [(0, word)]
    saturated = False
    run = 0
    cycle = 0

    while cycle < total:
        # Compare vctl at the period's start
        start = cycle
        new = word
        decision = 1 if vctl_lock + state[1] > threshold else -1
        run = run + decision if run * decision > 0 else decision
        if abs(run) >= agree:
            new = word + decision
        if not 0 <= new <= WORD_MAX or abs(lsb * (new - WORD_MID)) > reach:
            saturated = True
            new = word

        # Step the loop, the new word after the latency, the track word alone beside it
        for count, held in ((latency, word), (period - latency, new)):
            count = min(count, total - cycle)
            if count <= 0:
                continue
            t0 = temperature_at(points, cycle)
            t1 = temperature_at(points, cycle + 1)
            shift = ring_shift(setup, t0, calibration)
            slope = ring_shift(setup, t1, calibration) - shift
            states = stepper.run(state, count, (shift, offset(held)), (slope, 0.0))
            alone_states = stepper.run(alone, count, (0.0, offset(held)))
            span = slice(cycle, cycle + count)
            vctl[span] = vctl_lock + states[:, 1]
            phase[span] = states[:, 2]
            phase_track[span] = alone_states[:, 2]
            pfd[span] = loop["beta"] * states[:, 2]
            state = states[-1]
            alone = alone_states[-1]
            cycle += count
        if new != word:
            words.append((start + latency, new))
        word = new

    return {"vctl": vctl, "phase": phase, "phase_track": phase_track, "pfd": pfd,
            "words": words, "saturated": saturated, "word": word}


def figures(loop, setup, points, result, window):
    """Lock and timing figures; the ramp's window is [start, end) in cycles"""
    f_ring = setup["f_hz"]
    to_ps = 1e12 / (2 * math.pi * f_ring)
    start, end = window
    out = {}
    out["vctl_min_v"] = float(result["vctl"].min())
    out["vctl_max_v"] = float(result["vctl"].max())
    out["pfd_phase_max_cycles"] = float(np.abs(result["pfd"]).max() / (2 * math.pi))

    # Fit a constant phase over the ramp
    ramp = result["phase"][start:end] * to_ps
    centred = ramp - ramp.mean()
    out["timing_mean_ps"] = float(ramp.mean())
    out["timing_rms_ps"] = float(np.sqrt(np.mean(centred ** 2)))
    out["timing_peak_ps"] = float(np.abs(centred).max())
    steps = result["phase_track"][start:end] * to_ps
    steps = steps - steps.mean()
    out["track_rms_ps"] = float(np.sqrt(np.mean(steps ** 2)))
    out["track_peak_ps"] = float(np.abs(steps).max())
    if end < len(result["phase"]):
        hold = result["phase"][end:] * to_ps
        hold = hold - hold.mean()
        out["hold_rms_ps"] = float(np.sqrt(np.mean(hold ** 2)))
        out["hold_peak_ps"] = float(np.abs(hold).max())

        # Find the largest line of the held phase
        taper = np.hanning(len(hold))
        lines = np.abs(np.fft.rfft(hold / to_ps * taper)) * 2 / taper.sum()
        lines[0] = 0
        k = int(np.argmax(lines))
        out["hold_spur_mhz"] = k / (len(hold) * setup["step_s"]) / 1e6
        out["hold_spur_dbc"] = float(20 * math.log10(max(lines[k], 1e-12) / 2))

    words = [word for _, word in result["words"]]
    out["word_min"] = min(words)
    out["word_max"] = max(words)
    out["word_end"] = result["word"]
    out["word_steps"] = len(words) - 1
    out["word_saturated"] = int(result["saturated"])

    # Find the vctl needed with no tracking path
    temps = [value for _, value in points]
    needs = [setup["vctl_lock_v"] - ring_shift(setup, value, points[0][1]) / setup["kvco_hz_per_v"] for value in temps]
    out["vctl_untracked_min_v"] = min(needs)
    out["vctl_untracked_max_v"] = max(needs)

    held = out["vctl_min_v"] >= VCTL_LOW and out["vctl_max_v"] <= VCTL_HIGH and out["pfd_phase_max_cycles"] < 0.5
    out["lock_held"] = int(held)
    return out


def write_path(path, setup, points, result):
    step = setup["step_s"]
    to_ps = 1e12 / (2 * math.pi * setup["f_hz"])
    period = setup["period"]
    with open(path, "w") as handle:
        handle.write("# time_us temp_c word vctl_v timing_error_ps timing_from_steps_ps (one line a tracking period; model)\n")
        word_index = 0
        words = result["words"]
        for cycle in range(0, len(result["vctl"]), period):
            while word_index + 1 < len(words) and words[word_index + 1][0] <= cycle:
                word_index += 1
            handle.write(f"{cycle * step * 1e6:.4f} {temperature_at(points, cycle):.3f} {words[word_index][1]} "
                         f"{result['vctl'][cycle]:.6f} {result['phase'][cycle] * to_ps:.4f} "
                         f"{result['phase_track'][cycle] * to_ps:.4f}\n")


def plot(path, setup, runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(4, 1, figsize=(9, 10), sharex=True)
    to_ps = 1e12 / (2 * math.pi * setup["f_hz"])
    for name, (points, result) in runs.items():
        time = np.arange(len(result["vctl"])) * setup["step_s"] * 1e6
        axes[0].plot([p[0] * setup["step_s"] * 1e6 for p in points], [p[1] for p in points], label=name)
        word_time = [cycle * setup["step_s"] * 1e6 for cycle, _ in result["words"]] + [time[-1]]
        word_value = [word for _, word in result["words"]] + [result["word"]]
        axes[1].step(word_time, word_value, where="post", label=name)
        axes[2].plot(time[::16], result["vctl"][::16], label=name, linewidth=0.6)
        axes[3].plot(time[::4], result["phase"][::4] * to_ps, label=name, linewidth=0.4)
    axes[0].set_ylabel("temperature (C)")
    axes[1].set_ylabel("track word")
    axes[2].set_ylabel("vctl (V)")
    axes[2].axhline(VCTL_LOW, color="grey", linestyle=":")
    axes[2].axhline(VCTL_HIGH, color="grey", linestyle=":")
    axes[3].set_ylabel("output timing error (ps)")
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(loc="best", fontsize=8)
    axes[0].set_title("papyx tracking path under a temperature ramp (phase-domain model)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a number")
    return value


def curve(text):
    points = []
    for item in text.split(","):
        temp, _, share = item.partition(":")
        try:
            points.append((float(temp), float(share) / 100))
        except ValueError:
            raise argparse.ArgumentTypeError(f"{item} is not TEMP:PERCENT")
    points.sort()
    if len(points) < 2 or not all(math.isfinite(x) for point in points for x in point):
        raise argparse.ArgumentTypeError(f"{text}: give two or more TEMP:PERCENT points")
    if len({temp for temp, _ in points}) != len(points):
        raise argparse.ArgumentTypeError(f"{text}: a temperature is given twice")
    return points


def main():
    parser = argparse.ArgumentParser(description="papyx tracking path under a temperature ramp (phase-domain model)")
    parser.add_argument("blocks", help="blocks.json of the corner, from scripts/measure.tcl")
    parser.add_argument("--lsb-mhz", type=positive, default=0.5,
                        help="track step at the ring (estimate until the track DAC is measured: 0.3-0.5 MHz)")
    parser.add_argument("--drift-ppm-per-c", type=finite, default=-1400.0,
                        help="ring drift at fixed vctl and word (-0.14 %%/C, bench drift at band 20, tt)")
    parser.add_argument("--drift-curve", type=curve,
                        help="measured drift instead: TEMP:PERCENT,... of the ring's frequency at fixed vctl and word")
    parser.add_argument("--authority", type=positive, default=0.2,
                        help="span of the whole word as a share of the ring's frequency, centred on the mid word")
    parser.add_argument("--track-period", type=int, default=64, help="clk_lo4 cycles between decisions (the logic's reset value)")
    parser.add_argument("--latency", type=int, default=4, help="clk_lo4 cycles from the comparator's clock to the word's step")
    parser.add_argument("--track-tau-us", type=finite, default=0.0,
                        help="time constant between the track DAC and the ring (0: each step at once)")
    parser.add_argument("--agree", type=int, default=1,
                        help="equal decisions in a row before the word steps, then a step a decision while they agree")
    parser.add_argument("--dac-mid-word", type=int, default=120, help="preset DAC word held while tracking (vctl 0.35 V)")
    parser.add_argument("--cmp-offset-v", type=finite, help="comparator offset (default: the worst of blocks.json)")
    parser.add_argument("--calibration-c", type=finite, default=25.0)
    parser.add_argument("--low-c", type=finite, default=-20.0)
    parser.add_argument("--high-c", type=finite, default=105.0)
    parser.add_argument("--ramp-us", type=positive, default=1000.0)
    parser.add_argument("--hold-us", type=finite, default=50.0, help="constant temperature after the ramp")
    parser.add_argument("--out", help="folder for the word's path and a plot")
    args = parser.parse_args()

    try:
        if args.track_period < 8:
            raise ValueError(f"track period {args.track_period} is below the logic's 8")
        if args.agree < 1:
            raise ValueError(f"agree {args.agree} must be 1 or more")
        if not 0 <= args.latency < args.track_period:
            raise ValueError(f"latency {args.latency} outside 0..{args.track_period - 1}")
        blocks = budget.load_blocks(args.blocks)
        for key in ("vctl_lock_v", "dac_zero_v", "dac_lsb_v", "cmp_offset_worst_v"):
            value = blocks.get(key)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise budget.BlocksError(f"{args.blocks}: {key} is missing or not a number")
        loop = budget.loop_from_blocks(blocks)
        offset = blocks["cmp_offset_worst_v"] if args.cmp_offset_v is None else args.cmp_offset_v
        step = 4 / blocks["flo_hz"]
        setup = {
            "step_s": step, "period": args.track_period, "latency": args.latency, "agree": args.agree,
            "f_hz": blocks["f_target_hz"], "kvco_hz_per_v": blocks["kvco_hz_per_v"],
            "drift_ppm_per_c": args.drift_ppm_per_c, "drift_curve": args.drift_curve, "authority": args.authority,
            "track_tau_s": max(0.0, args.track_tau_us) * 1e-6,
            "lsb_hz": args.lsb_mhz * 1e6, "vctl_lock_v": blocks["vctl_lock_v"],
            "threshold_v": blocks["dac_zero_v"] + args.dac_mid_word * blocks["dac_lsb_v"] + offset,
        }
        ramp_cycles = args.ramp_us * 1e-6 / step
        hold_cycles = max(0.0, args.hold_us) * 1e-6 / step
        directions = {"heat": (args.low_c, args.high_c), "cool": (args.high_c, args.low_c)}
    except (budget.BlocksError, KeyError, ValueError, TypeError) as error:
        sys.exit(f"track.py: {error}")

    print(f"track: corner {blocks.get('corner', '?')}, {blocks['temp']} C blocks, ring {setup['f_hz'] / 1e9:.4f} GHz, "
          f"K_vco {setup['kvco_hz_per_v'] / 1e9:.3f} GHz/V, I_cp {loop['icp'] * 1e6:.2f} uA, T_d {loop['td'] * 1e9:.3f} ns")
    print(f"track: step {args.lsb_mhz} MHz, drift {'measured curve' if args.drift_curve else f'{args.drift_ppm_per_c} ppm/C'}, authority {args.authority * 100:.1f} %, "
          f"period {args.track_period} clk_lo4 cycles ({args.track_period * step * 1e9:.1f} ns), "
          f"{args.agree} equal decisions a step, "
          f"comparator level {setup['threshold_v']:.4f} V (offset {offset * 1e3:.2f} mV)")
    print("track_note = model: linear phase-domain loop (budget.py's loop with a Pade delay), pump averaged over "
          "each reference cycle, no noise or MASH, ideal comparator apart from its offset, track steps taken at once unless filtered")
    print(f"lsb_mhz = {args.lsb_mhz}")
    if args.drift_curve:
        print("drift_curve = " + " ".join(f"{temp}:{share * 100:.3f}" for temp, share in args.drift_curve))
    else:
        print(f"drift_ppm_per_c = {args.drift_ppm_per_c}")
    print(f"authority_pct = {args.authority * 100:.2f}")
    print(f"track_period_cycles = {args.track_period}")
    print(f"track_period_ns = {args.track_period * step * 1e9:.2f}")
    print(f"agree = {args.agree}")
    print(f"track_tau_us = {max(0.0, args.track_tau_us)}")

    # Find the span of the word that the drift needs
    start_offset = (setup["vctl_lock_v"] - setup["threshold_v"]) * setup["kvco_hz_per_v"]
    try:
        needs = [abs(start_offset - ring_shift(setup, value, args.calibration_c)) for value in (args.low_c, args.high_c)]
    except ValueError as error:
        sys.exit(f"track.py: {error}")
    print(f"authority_needed_pct = {2 * max(needs) / setup['f_hz'] * 100:.2f}")

    runs = {}
    failed = False
    for name, (start, end) in directions.items():
        print(f"track: {name}, calibrated at {args.calibration_c} C, {start} to {end} C in {args.ramp_us} us, started")
        try:
            points, window = profile(args.calibration_c, start, end, ramp_cycles, hold_cycles, args.track_period)
            result = simulate(loop, setup, points)
        except ValueError as error:
            sys.exit(f"track.py: {error}")
        numbers = figures(loop, setup, points, result, window)
        for key, value in numbers.items():
            print(f"{name}_{key} = {value:.4f}" if isinstance(value, float) else f"{name}_{key} = {value}")
        print(f"track: {name} ended after {points[-1][0]} cycles ({points[-1][0] * step * 1e6:.1f} us)")
        failed = failed or not numbers["lock_held"] or numbers["word_saturated"]
        runs[name] = (points, result)
        if args.out:
            os.makedirs(args.out, exist_ok=True)
            write_path(os.path.join(args.out, f"track_{name}.txt"), setup, points, result)

    if args.out:
        plot(os.path.join(args.out, "track.png"), setup, runs)
        print(f"track: word paths and plot in {args.out}")
    print(f"track_ok = {int(not failed)}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
