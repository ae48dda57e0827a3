# papyx

Papyx is a 5.6–6.8 GHz harmonic-mixer dual-feedback fractional-N PLL on ASAP7 (0.7 V ±5%,
−20 to 105 °C), the sampling clock of a 6-bit time-interleaved ADC. The output feeds two paths
to a tri-state PFD: a TSPC divider (÷15..18, set by a 16-bit second-order MASH) and a
sample-and-hold harmonic mixer clocked by the chip's 1.32–1.60 GHz LO, whose fourth harmonic
downconverts the output. So f_out = 4·f_LO·N/(N−1): the in-band gain of the reference and
modulator noise falls from N to N/(N−1), and the modulator's noise is not amplified (after
the letter "A 3.2-to-3.8 GHz Harmonic-Mixer-Based Dual-Feedback Fractional-N PLL Achieving
−65 dBc In-Band Fractional Spur").

```
 lo ─► hm: LO buffer, prefilter, S/H of p0−p1 @f_LO, postfilter ─► lim ─► ifd ─► pfd.fb ─┐
 vco ─┬─► p2 ─► mmd ÷(15..18) ─► div_ref ───────────────────────────► pfd.ref ─────────┤
  ▲   │                 └─► buffer ─► clk_div (the logic's clock, 40 fF)                 ▼
  │   └─► p2 ─► obuf ─► clk_out (20 fF)                                  cp ─► lf ─► vctl
  └──── vctl ◄────────────────────────────────────────────────────────────────────────┘
        trk (12-bit track DAC) ─► vco.track   vbias ─► cp (I_cp over a resistor of R1's kind)
        dac ─► lf preset (T-switches)   cmp: vctl vs dac, for the capture and the tracking
        lodiv: LO/4 ─► papyx_ctrl (regs, fll, trim, mash2, lockdet, seq, track) ─► band, icp,
        preset word, tracking word, ratio m[1:0], enables
```

## Results

Every figure below comes from the whole `signoff run signoff/papyx.toml` inside `.ci/run` on a
clean clone of commit d44f764 (20 December 2026), with an empty HOME, on 8 cores: SIGNOFF OPEN
(everything that failed is on `signoff/pending`), 16 of the spec check's 26 items met and the
three planted faults caught. The whole `.ci/run` took 38.1 min (the spec check 26.5 min, the
faults 9.8 min, the rest set-up and builds) and 167 min of CPU (164 user, 2.4 system). The
limits are the specification's (`signoff/papyx.limits.toml`). Figures marked *model* come from
bench `model` (the blocks measured in transistors at the corner, then the behavioural loop and
the noise budget), *transistors* from transistor benches of the schematics with 0.30 fF on every
local net; nothing is extracted. Everything not met is in `signoff/pending` with its reason.

| Check | Row | Limit | Worst figure (corner) | From | Status | Run |
|---|---|---|---|---|---|---|
| 1 | cover_low | ≤ 5.6 GHz | 4.184 GHz (ff, −20 °C) | transistors | met | bench osc, 9 points |
| 1 | cover_high | ≥ 6.8 GHz | 7.586 GHz (ss, 105 °C) | transistors | met | bench osc, 9 points |
| 1 | band_overlap | ≥ 0.25 band | 0.279 (ss, 105 °C) | transistors | met | bench osc, 9 points |
| 2 | bandwidth | 5–12 MHz | 5.61 and 10.28 MHz (ff 1.32, ss 1.60) | model | met | bench model, 6 points |
| 2 | phase_margin | ≥ 50° | 53.9° (ss, f_LO 1.32 GHz) | model | met | bench model |
| 3 | jitter | ≤ 5 ps | 10.1 ps (ss, 1.60 GHz), estimate | model | missed at ss | bench model |
| 4 | dsm_suppression | ≥ 20 dB | 23.7 dB | model | met | bench model |
| 5 | frac_spur | ≤ −35 dBc | −45.6 dBc (ss, 1.32 GHz) | model | met | bench model |
| project | frac_spur_high | ≤ −35 dBc | −20.2 dBc (ff, 1.32 GHz) | model | missed | bench model |
| 6 | relock | ≤ 1 µs | 0.594 µs (ss, 1.60 GHz) | model | met | bench model |
| 7 | active_power | ≤ 30 mW | — | — | not built | — |
| 8 | standby_power | ≤ 0.5 mW | — | — | not built | — |
| stretch | jitter_stretch | ≤ 4 ps | 10.1 ps (ss, 1.60 GHz) | model | missed | bench model |
| stretch | duty_stretch | 48–52 % a seed | — | — | not built (the buffer fed from the ring gives 56.4 % at tt, `make blocks`) | — |
| project | lock | ≤ 20 ppm | 7.40 ppm (tt) | transistors, whole deck | met | bench loop, tt |
| project | lock_corners | ≤ 20 ppm | 7.40 ppm (tt, whole deck), 6.80 (ss), 3.37 (ff) | transistors: whole deck at tt, fitted run at ss and ff | met | bench loop, 3 corners |
| project | model_vctrl | ≤ 20 mV | 3.32 mV (tt, whole deck) | transistors against model | met | bench loop |
| project | model_settle | ≤ 20 % | 23.05 % (tt); 1.87 % (ss), 1.66 % (ff) | transistors against model | missed at tt | bench loop |
| project | rtl_bench, rtl_coverage, rtl_reset | 0, ≥ 90 %, 0 | 0 failures, 97.3 %, 0 | RTL | met | bench rtl (146 passed, 0 failed) |
| project | pump_gain, pump_mismatch | 0.8–1.4 µA a code, ±5 % | 0.977–1.243 µA, −3.24 % (ss) | transistors | met | bench pump |
| project | flow_setup, flow_hold, flow_drc | ≥ 0, ≥ 0, 0 | — | — | not built | — |
| project | drift_vctl_low, drift_vctl_high | ≥ 0.2 V, ≤ 0.5 V | −9 and 9 (outside the 0.1–0.6 V sweep) | transistors | missed | bench drift |
| fault | cp_up_down_swapped | pump_gain fails | −1.243 to −0.977 µA a code (42 values, all outside) | transistors | caught | signoff's fault check in the CI run |
| fault | lf_c2_slip | phase_margin fails | 19.96–30.49° at the six points (53.9–62.4° without it) | model | caught | signoff's fault check in the CI run |
| fault | fll_counts_in_lo4 | rtl_bench fails | 87 failures | RTL | caught | signoff's fault check in the CI run |

The whole transistor loop at tt (bench loop, run whole) is woken from standby with the codes
that papyx_ctrl's own calibration found on the corner's measured tuning (band 22, pump code 9),
the preset at the locked vctl, and the divider released on an IF edge at 40 ns. It settles to
5 ps against an ideal clock of the fixed period (N−1)/(4·N·f_LO) 105.8 ns after the release,
against 137.5 ns for the model of the same stimulus, and its deterministic timing error over
the last 100 ns is 0.33 ps rms (no noise sources in the transient). At ss and ff the whole
deck would take longer than 30 minutes, so two runs stand in: the wake with the ring and
dividers fitted to the corner's tuning (every other block in transistors) and ten reference
cycles of the whole deck started 15 mV above lock, which count 15 + m ring edges in every
divider period and must pull the filter down.

Each bench's time in that run, a point beside the others on 8 cores (minutes of wall time; the
model bench prints its CPU too):

| Bench | Points | Minutes a point |
|---|---|---|
| osc | 9 (3 corners × 3 temperatures) | 1.6–2.6 |
| model | 6 (3 corners × 2 LO ends) | 5.9–6.4 (5.7–6.1 of CPU; the four block decks after the calibration run side by side, and so do the spur, relock and injection runs; 2.9 alone on an idle machine, tt 1.60 GHz) |
| loop, tt | 1 | 24.6: the codes 0.3, then the whole deck 23.7 for 340 ns, with the other block figures (3.7) and the model runs (1.3 each) beside it |
| loop, ss | 1 | 15.7: the whole deck 15.1 for ten cycles; beside it the blocks 4.0, the model 0.7, the fitted run 11.6 |
| loop, ff | 1 | 16.9: the whole deck 16.2 at 2 ps; beside it the blocks 2.8, the model 0.6, the fitted run 14.0 |
| drift, pump, rtl | 3, 3, 1 | about 1, under 0.1, 0.5 |
| faults | lf_c2_slip reruns model at 6 points on the 2 cores of its copy; the others their short benches | 9.8 in all |

![lock transient](doc/lock_tt.png)

![phase noise by source](doc/phase_noise.png)


## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45 with OSDI
BSIM-CMG, xschem, OpenVAF, Icarus, Verilator and `signoff` on the PATH). Both first install
the Python packages that the project imports (`requirements.txt`), and `.ci/run` also installs
the Debian packages it uses (make, Tcl with tcllib, patch, g++).

    make          # the main job: the typical closed loop, woken from standby, in transistors
                  # against the model (bench loop at tt, about 25 min), its
                  # figures in build/loop_tt.txt and its lock transient, build/lock_tt.png
    make test     # every test, ending in `signoff run signoff/papyx.toml`

The project needs the tool `signoff`, the project's sign-off. Its last line is the verdict, and
only SIGNOFF PASS is signed off. While papyx is being built the run ends in SIGNOFF OPEN, which
says that everything that failed is on the list `signoff/pending`, each row with its reason and
best figure.

Other targets: `make netlist` (xschem leaf cells to `build/netlist`), `make osdi` (Verilog-A
and the MASH's Icarus images), `make rtl` (lint, the MASH's unit test, bench rtl and the
calibration tool `build/rtl/calibrate`), `make model-tests` (tests of the model's measurement
code), `make sim` (the behavioural loop woken at tt), `make -j4 blocks` (every cell's own
testbench at its corners, logs in `build/blocks/`, about an hour of CPU), `make signoff`.
Outside CI: `make -j2 crossings` (each cell's shortest bench at four crossings of the ranges,
logs in `build/crossings/`), `make track` and `make trim-temp` (the model's temperature ramp
and the gain trim against temperature, logs in `build/drift/`), `make -j4 wire-table` (every
bench at 0.15 fF and the table of margins in `doc/datasheet.md`, from the `values.csv` of a
whole signoff run of the same commit, logs in `build/wire/`) and `make tuning-plot`.

## Layout of the project

| Path | What |
|---|---|
| `xschem/cells/*.sch` | the leaf cells, one xschem schematic each, with the reason for each size beside the device (`why`) |
| `xschem/sym/` | the device symbols (BSIM-CMG devices, R and C with their ±20 % spread) |
| `spice/papyx_core.sp` | the loop above the cells: every cell connected |
| `rtl/` | `papyx_ctrl` (`regs`, `fll`, `trim`, `mash2`, `lockdet`, `seq`, `track`), its Verilator bench and the calibration tool (`rtl/tb/`), the Icarus reset test; registers in `doc/registers.md` |
| `model/` | the ring and filter in Verilog-A, the behavioural core `papyx_core_beh.sp`, the noise budget `budget.py`, `spur.py`, `relock.py`, `injection.py`, `edges.py`, the tracking path's phase-domain model `track.py`, plots |
| `scripts/` | `netlist.tcl`, `spice.tcl` (a deck at a corner or a crossing while designing), `tuning.tcl` (every band's tuning), `measure.tcl` (every block's figures at a corner, `blocks.json`), `loopdeck.tcl` (either core's loop deck from one stimulus table), `synth.tcl` (papyx_ctrl to ASAP7 cells), `wiretable.tcl` (the table of margins) |
| `benches/` | `osc.tcl`, `model.tcl`, `loop.tcl` (with `loop_fitted.sp`), `rtl.tcl`, `drift.tcl`, `power.tcl` (with `power/`), `duty.tcl` (with `duty/`), `trim_temp.tcl`; `blocks/` each cell's own testbench; `crossings.*` the crossings' table and rules |
| `signoff/` | `papyx.toml` (cells, benches, faults), the locked `papyx.limits.toml`, `pending` |
| `tests/` | `cases/` (stimulus tables and typed-in tuning curves, each with the run that made it), `model/` (tests of the measurement code), `faults/` (planted bugs, each applied to a copy by a `[[fault]]`) |
| `doc/` | `datasheet.md`, `registers.md`, `design_review.rst`, `failures.md`, `conventions.md`, plots |
