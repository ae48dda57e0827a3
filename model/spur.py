#!/usr/bin/env python3
"""papyx fractional spurs, phase domain"""
import argparse
import json
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MASH = os.path.join(ROOT, "build", "cosim", "mash2_words")
PERIOD = 1 << 17
TRANSIENT = 8
ICP_RESET_CODE = 8
RESET_OVERLAP_S = 50e-12


def load_blocks(path):
    try:
        with open(path) as fh:
            blocks = json.load(fh)
    except (OSError, ValueError) as error:
        raise SystemExit(f"spur.py: cannot read {path}: {error}")
    need = ["flo_hz", "icp_per_code_a", "cp_mismatch_by_vctl", "r1_ohm", "c1_f", "c2_f",
            "kvco_hz_per_v", "td_s", "products"]
    missing = [key for key in need if key not in blocks]
    if missing:
        raise SystemExit(f"spur.py: {path} has no {', '.join(missing)}")
    return blocks


def mash_digits(words):
    """The MASH's ratio digits of each word, from one run of build/cosim/mash2_words."""
    if not os.path.exists(MASH):
        raise SystemExit(f"spur.py: no {MASH} (make -C model builds it)")
    count = PERIOD + 2 * TRANSIENT
    run = subprocess.run([MASH, str(count)] + [str(word) for word in words], capture_output=True, text=True)
    if run.returncode != 0:
        raise SystemExit(f"spur.py: the MASH run failed (exit {run.returncode}): {run.stderr.strip()[-300:]}")

    # one block a word: "word F", its digit lines, and "end" after the last
    digits = {}
    lines = iter(run.stdout.split("\n"))
    for word in words:
        if next(lines, "") != f"word {word}":
            raise SystemExit(f"spur.py: the MASH run gave no sequence for word {word}")
        block = []
        size = 0
        while size < count:
            line = next(lines, "")
            if not line or line.strip("0123") != "":
                break
            block.append(line)
            size += len(line)
        if size != count:
            raise SystemExit(f"spur.py: the MASH run gave {size} digits for word {word}, not {count}")
        digits[word] = "".join(block)
    if next(lines, "") != "end":
        raise SystemExit("spur.py: the MASH run did not end after the last word")
    return digits


def mash_offsets(digits, word, count):
    """Offsets (ratio - 16) of one word, one period of 2^17 clocks tiled to count."""
    offsets = np.frombuffer(digits.encode(), dtype=np.uint8).astype(np.int64) - ord("1")
    period = offsets[TRANSIENT:TRANSIENT + PERIOD]

    # check one whole period: it repeats, and its mean is the word
    if not np.array_equal(offsets[PERIOD:PERIOD + TRANSIENT], offsets[:TRANSIENT]) and \
            not np.array_equal(offsets[TRANSIENT + PERIOD:], period[:TRANSIENT]):
        raise SystemExit(f"spur.py: the MASH sequence of word {word} does not repeat in 2^17 clocks")
    if period.sum() != 2 * word:
        raise SystemExit(f"spur.py: the MASH sequence of word {word} averages {period.sum() / 2} / 2^16")
    return np.resize(period, count)


def alias(frequency, rate):
    """Fold a frequency into 0 .. rate/2."""
    folded = math.fmod(abs(frequency), rate)
    return min(folded, rate - folded)


class Loop:
    """Charge-pump loop sampled once a PFD cycle, pump pulses taken as impulses."""

    def __init__(self, blocks, word, icp_code):
        self.flo = blocks["flo_hz"]
        self.n = 16.0 + word / 65536.0
        self.f_out = 4.0 * self.flo * self.n / (self.n - 1.0)
        self.f_pfd = self.f_out / self.n
        self.period = 1.0 / self.f_pfd
        self.icp = icp_code * blocks["icp_per_code_a"]
        mismatch = [row[1] for row in blocks["cp_mismatch_by_vctl"]]
        self.mismatch = max(mismatch, key=abs)
        self.r1, self.c1, self.c2 = blocks["r1_ohm"], blocks["c1_f"], blocks["c2_f"]
        self.kvco = blocks["kvco_hz_per_v"]
        self.delay = blocks["td_s"]
        self.leak = blocks.get("preset_leak_a", 0.0)
        self.beta = (self.n - 1.0) / self.n
        self.f_c = self.icp * self.r1 * self.kvco * self.beta / (2.0 * math.pi)

        # products at the limiter, each landing a multiple of delta from the IF
        self.tones = []
        f_if_blocks = 1.0 / blocks["t_pfd_s"] if "t_pfd_s" in blocks else self.f_pfd
        delta_blocks = abs(4.0 * f_if_blocks - blocks["flo_hz"])
        delta = (1.0 - word / 65536.0) * self.f_pfd / 4.0
        for product in blocks["products"]:
            offset = alias(product["f_hz"] - f_if_blocks, f_if_blocks)
            multiple = max(1, round(offset / delta_blocks)) if delta_blocks > 0 else 1
            amplitude = 10.0 ** (product["level_dbc"] / 20.0)
            self.tones.append((alias(multiple * delta, self.f_pfd), amplitude))

    def run(self, offsets, settle):
        """Output phase [rad] at each PFD edge after settle cycles."""
        period = self.period

        # IF edge wobble from the products
        k = np.arange(len(offsets), dtype=float)
        wobble = np.zeros(len(offsets))
        for frequency, amplitude in self.tones:
            wobble += amplitude * np.sin(2.0 * math.pi * frequency * period * k) / (2.0 * math.pi * self.f_pfd)
        ratio_error = np.cumsum(offsets - (self.n - 16.0)) / self.f_out
        phase, _ = self.respond(wobble - ratio_error)
        return phase[settle:]

    def respond(self, drive):
        """Output phase [rad] and PFD error [s] a cycle for an IF edge displacement drive [s]."""
        ctotal = self.c1 + self.c2
        tau = self.r1 * self.c1 * self.c2 / ctotal
        period, delay = self.period, self.delay
        up = self.icp * (1.0 + self.mismatch / 2.0)
        down = self.icp * (1.0 - self.mismatch / 2.0)
        fixed = (up - down) * RESET_OVERLAP_S + self.leak * period
        decay_a = math.exp(-delay / tau)
        decay_b = math.exp(-(period - delay) / tau)
        area_a = tau * (1.0 - decay_a)
        area_b = tau * (1.0 - decay_b)
        share = self.c1 / ctotal
        scale = (self.n - 1.0) / self.f_out

        # The filter's state is its total charge and c2 (v2 - v1); the pulse lands one delay into
        # the cycle. The phase is kept as the lag it puts on the PFD's divider edge [s].
        gain = self.kvco * scale
        from_total = gain * period / ctotal
        from_split = gain * share * (area_a + area_b * decay_a) / self.c2
        from_kick = gain * ((period - delay) / ctotal + share * area_b / self.c2)
        decay = decay_a * decay_b
        lag = total = split = 0.0
        drive = np.asarray(drive, dtype=float)
        lags = [0.0] * len(drive)
        for index, value in enumerate(drive.tolist()):
            error = value - lag
            charge = (up if error > 0.0 else down) * error + fixed
            lag += from_total * total + from_split * split + from_kick * charge
            total += charge
            split = decay * split + decay_b * charge
            lags[index] = lag
        lags = np.array(lags)
        errors = drive - np.concatenate(([0.0], lags[:-1]))
        return 2.0 * math.pi / scale * lags, errors


def largest_line(phase, rate, low, high):
    """Largest discrete line of a phase record [rad] between low and high [Hz]: (dBc, Hz).

    Hann window, zero-padded four times, so a line between bins reads within 0.1 dB.
    """
    count = len(phase)
    if count < 64 or not np.all(np.isfinite(phase)):
        raise ValueError("phase record too short or not finite")
    index = np.arange(count)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(phase * window, 4 * count)) * 2.0 / window.sum()
    frequency = np.fft.rfftfreq(4 * count, 1.0 / rate)
    keep = (frequency >= max(low, 3.0 * rate / count)) & (frequency <= high)
    if not np.any(keep):
        raise ValueError("no bins in the band")
    best = np.argmax(np.where(keep, spectrum, 0.0))
    return 20.0 * math.log10(spectrum[best] / 2.0 + 1e-30), frequency[best]


def worst(results):
    """The worst (highest dBc) of (dBc, word, offset) rows."""
    if not results:
        raise ValueError("no results")
    return max(results, key=lambda row: row[0])


def words(kind, steps):
    exponents = np.linspace(1.0, 16.0, steps)
    low = sorted({int(round(65536.0 * 2.0 ** -x)) for x in exponents})
    return low if kind == "low" else sorted(65536 - w for w in low)


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst in-band fractional spur of the papyx loop")
    parser.add_argument("blocks", help="block figures of one corner (blocks.json)")
    parser.add_argument("--words", choices=["low", "high"], required=True)
    parser.add_argument("--cycles", type=int, default=1 << 18, help="PFD cycles analysed a word")
    parser.add_argument("--settle", type=int, default=8192, help="PFD cycles dropped first")
    parser.add_argument("--steps", type=int, default=21, help="words, log-spaced")
    parser.add_argument("--icp-code", type=int, default=ICP_RESET_CODE,
                        help="untrimmed pump code (the register's reset value)")
    args = parser.parse_args(argv)
    blocks = load_blocks(args.blocks)
    name = "spur_dbc" if args.words == "low" else "spur_high_dbc"

    results = []
    chosen = words(args.words, args.steps)
    digits = mash_digits(chosen)
    for word in chosen:
        loop = Loop(blocks, word, args.icp_code)
        offsets = mash_offsets(digits[word], word, args.cycles + args.settle)
        phase = loop.run(offsets, args.settle)
        dbc, offset = largest_line(phase, loop.f_pfd, 0.0, 2.0 * loop.f_c)

        # A product closer than three bins is lost with the trend, so it is counted at the
        # loop's low-frequency gain N/(N-1) instead.
        resolution = 3.0 * loop.f_pfd / args.cycles
        for frequency, amplitude in loop.tones:
            if 0.0 < frequency < resolution:
                level = 20.0 * math.log10(amplitude / 2.0 * loop.n / (loop.n - 1.0))
                if level > dbc:
                    dbc, offset = level, frequency
        print(f"spur: word {word:5d} (alpha {word / 65536:.6f}): {dbc:7.1f} dBc at {offset / 1e6:.4f} MHz",
              flush=True)
        results.append((dbc, word, offset))

    dbc, word, offset = worst(results)
    print(f"spur: in band is 0 to 2 f_c, f_c = {loop.f_c / 1e6:.2f} MHz (I_cp R1 K_vco beta / 2 pi), "
          f"pump code {args.icp_code}, mismatch {loop.mismatch:+.4f}, {args.cycles} PFD cycles a word")
    print(f"{name} = {dbc:.2f}")
    print(f"{name.replace('_dbc', '')}_word = {word}")
    print(f"{name.replace('_dbc', '')}_offset_mhz = {offset / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
