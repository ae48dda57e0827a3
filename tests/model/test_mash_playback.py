#!/usr/bin/env python3
"""Tests of the MASH playback in the loop decks"""
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
EXAMPLE = os.path.join(ROOT, "tests", "cases", "blocks_tt_example.json")
SEQ = os.path.join(ROOT, "build", "cosim", "mash2_seq.vvp")
CLOCKS = 120
results = {"passed": 0, "failed": 0}

STIMULUS = """flo_hz blocks
frac {frac}
band blocks
icp blocks
preset blocks
mash {{{acc1} {acc2}}}
vctl_start_v blocks
t_bias_on 2e-9
t_dac_on 20e-9
t_ring_on 60e-9
t_preset_open 110e-9
t_pump_on 110e-9
t_div_release 110e-9
t_stop 100e-9
t_step 2e-12
seed 1
"""

# Clock the table and the RTL in Icarus side by side, as the loop deck resets them
BENCH = """mash playback against the RTL
.param vdd=0.7
.model bsl adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
.model bout dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)
Vclk clk_a 0 pulse(0 {{vdd}} 2n 10p 10p 0.49n 1n)
Vrst rstn_a 0 pwl(0 {{vdd}} 50p {{vdd}} 60p 0 1n 0 1.01n {{vdd}})
Von on_a 0 {{vdd}}
{frac_sources}
actl [clk_a rstn_a on_a {frac_nodes_a}] [clk rstn on {frac_nodes}] bsl
azero zero pull0
.model pull0 d_pulldown(load=0)
arstm rstn mreset inv_m
.model inv_m d_inverter(rise_delay=1p fall_delay=1p)
aplay [zero] clk mreset [p1 p0] play_m
.model play_m d_state(clk_delay=5p reset_delay=5p state_file="mash_state.txt" reset_state=0)
artl [clk rstn on {frac_nodes}] [r1 r0] rtl_m
.model rtl_m d_cosim simulation="ivlng" sim_args=["./mash2_cosim.vvp"] delay=5p
aout [p1 p0 r1 r0] [vp1 vp0 vr1 vr0] bout
.control
set wr_singlescale
tran 10p {stop}n 0 20p
wrdata codes.txt v(vp1) v(vp0) v(vr1) v(vr0)
.endc
.end
"""


def check(name, condition, detail=""):
    results["passed" if condition else "failed"] += 1
    print(f"{'pass' if condition else 'FAIL'}: {name} {detail}", flush=True)


def write_deck(folder, frac, acc1, acc2):
    stimulus = os.path.join(folder, "stimulus.tcl")
    with open(stimulus, "w") as fh:
        fh.write(STIMULUS.format(frac=frac, acc1=acc1, acc2=acc2))
    return subprocess.run(["tclsh", os.path.join(ROOT, "scripts", "loopdeck.tcl"), "--core", "behavioural",
                           "--stimulus", stimulus, "--blocks", EXAMPLE, "--out", folder],
                          capture_output=True, text=True)


def table_codes(folder):
    codes = []
    with open(os.path.join(folder, "mash_state.txt")) as fh:
        for line in fh:
            if line.startswith("*"):
                continue
            fields = line.split()
            codes.append(2 * int(fields[1][0]) + int(fields[2][0]))
    return codes


def seq_codes(frac, acc1, acc2, count):
    run = subprocess.run(["vvp", "-n", SEQ, f"+frac={frac}", f"+count={count}", f"+acc1={acc1}", f"+acc2={acc2}"],
                         capture_output=True, text=True)
    digits = "".join(run.stdout.split())
    if run.returncode != 0 or len(digits) != count:
        raise SystemExit(f"test_mash_playback.py: mash2_seq failed: {run.stdout[-200:]}")
    return [int(digit) for digit in digits]


def simulate(folder, frac, acc1, acc2):
    """Codes of the table and of the RTL after each clock edge, sampled mid-cycle."""
    subprocess.run(["iverilog", "-g2012", f"-Pmash2_cosim.ACC1={acc1}", f"-Pmash2_cosim.ACC2={acc2}",
                    "-o", os.path.join(folder, "mash2_cosim.vvp"), os.path.join(ROOT, "model", "mash2_cosim.sv"),
                    os.path.join(ROOT, "rtl", "mash2.sv")], check=True)
    bits = range(15, -1, -1)
    sources = "\n".join(f"Vf{i} f{i}_a 0 {{vdd*{(frac >> i) & 1}}}" for i in bits)
    deck = BENCH.format(frac_sources=sources, frac_nodes_a=" ".join(f"f{i}_a" for i in bits),
                        frac_nodes=" ".join(f"f{i}" for i in bits), stop=CLOCKS + 3)
    with open(os.path.join(folder, "bench.sp"), "w") as fh:
        fh.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=folder)
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, env=env)
    if run.returncode != 0 or "error" in run.stdout.lower() or not os.path.exists(os.path.join(folder, "codes.txt")):
        raise SystemExit(f"test_mash_playback.py: ngspice failed: {run.stdout[-400:]}{run.stderr[-400:]}")
    rows = []
    with open(os.path.join(folder, "codes.txt")) as fh:
        for line in fh:
            try:
                rows.append([float(value) for value in line.split()])
            except ValueError:
                continue

    # sample 0.5 ns after each rising clock edge (2 ns, 3 ns, ...)
    played, rtl = [], []
    for k in range(CLOCKS):
        when = (2.5 + k) * 1e-9
        row = min(rows, key=lambda r: abs(r[0] - when))
        played.append(2 * round(row[1]) + round(row[2]))
        rtl.append(2 * round(row[3]) + round(row[4]))
    return played, rtl


if not os.path.exists(SEQ):
    raise SystemExit(f"test_mash_playback.py: no {SEQ} (make -C model)")

with tempfile.TemporaryDirectory() as folder:
    # Check the table against mash2_seq and the RTL clocked in the same deck
    frac, acc1, acc2 = 24123, 1234, 40000
    deck = write_deck(folder, frac, acc1, acc2)
    check("loopdeck.tcl writes the MASH table", deck.returncode == 0, deck.stderr.strip()[-200:])
    table = table_codes(folder)
    check("the table starts with the reset code 1", table[:1] == [1])
    check("the table holds mash2_seq's codes from the saved state", table[1:] == seq_codes(frac, acc1, acc2, len(table) - 1),
          f"({len(table) - 1} codes)")
    played, rtl = simulate(folder, frac, acc1, acc2)
    mismatch = [k for k in range(CLOCKS) if played[k] != rtl[k]]
    check(f"the played-back codes equal the RTL's over {CLOCKS} clocks", not mismatch,
          f"(first mismatch at clock {mismatch[0] if mismatch else '-'})")
    check("the played-back codes follow the table", played == table[1:CLOCKS + 1])
    average = sum(played) / len(played) - 1
    check("the codes average the word", abs(average - frac / 65536) < 0.05, f"({average:.4f})")

    # Check that the saved state changes the codes, so a lost state cannot pass
    shutil.rmtree(folder)
    os.makedirs(folder)
    write_deck(folder, frac, 0, 0)
    check("another saved state gives other codes", table_codes(folder)[1:CLOCKS + 1] != played)

    # Check that a state out of range fails
    out = write_deck(folder, frac, 70000, 0)
    check("an accumulator out of range fails", out.returncode != 0 and "acc1" in out.stderr, out.stderr.strip()[-100:])

print(f"{results['passed']} passed, {results['failed']} failed")
sys.exit(1 if results["failed"] else 0)
