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
  ▲   │                 └─► buffer ─► clk_div (the logic's clock, 7.8 fF)                ▼
  │   └─► p2 ─► obuf ─► clk_out (20 fF)                                  cp ─► lf ─► vctl
  └──── vctl ◄────────────────────────────────────────────────────────────────────────┘
        trk (13-bit track DAC) ─► vco.track   vbias ─► cp (I_cp over a resistor of R1's kind)
        dac ─► lf preset (T-switches)   cmp: vctl vs dac, for the capture and the tracking
        lodiv: LO/4 ─► papyx_ctrl (regs, fll, trim, mash2, lockdet, seq, track) ─► band, icp,
        preset word, tracking word, ratio m[1:0], enables
```

## Results

Every figure below comes from the whole CI run of ae5d648 (`.ci/run` on a clean clone with an
empty HOME: SIGNOFF OPEN, 30 of 31 rows met, every fault caught), unless the row says
otherwise. In that run the mixer hands the limiter 63–173 mV of IF, and the model counts
every line n·f_LO ± k·f_IF at the limiter as a product. The limits are the specification's
(`signoff/papyx.limits.toml`). Figures marked *model* come from bench `model` (the blocks
measured in transistors at the corner, then the behavioural loop and the noise budget),
*transistors* from transistor benches of the schematics with 0.30 fF on every local net;
nothing is extracted. Everything not met is in `signoff/pending` with its reason and best
figure.

| Check | Row | Limit | Worst figure (corner) | From | Status |
|---|---|---|---|---|---|
| 1 | cover_low | ≤ 5.6 GHz | 4.053 GHz (ff, −20 °C) | transistors | met |
| 1 | cover_high | ≥ 6.8 GHz | 7.384 GHz (ss, 105 °C) | transistors | met |
| project | cover_high_mid, cal_top_mid | ≥ 6.8 GHz; the calibration for 6.8 GHz locks | 7.336 GHz (ss, 60 °C); locks at ss, 45 and 60 °C | transistors and the calibration tool | met |
| 1 | band_overlap | ≥ 0.25 band | 0.718 (ss, 105 °C) | transistors | met |
| 2 | bandwidth (open-loop unity-gain frequency) | 5–12 MHz | 7.27 MHz (ff, f_LO 1.32 GHz); 11.03 MHz at most (ss, 1.32 GHz) | model | met |
| 2 | phase_margin | ≥ 50° | 52.5° (ss, 1.32 GHz) | model | met |
| 3 | jitter | ≤ 5 ps | 1.80 ps (ss, 1.32 GHz), estimate, by source in `doc/datasheet.md` | model | met |
| 4 | dsm_suppression | ≥ 20 dB | 23.7 dB | model | met |
| 5 | frac_spur | ≤ −35 dBc | −45.0 dBc (ss, 1.32 GHz) | model | met |
| project | frac_spur_high | ≤ −35 dBc | −20.3 dBc (ff, 1.32 GHz), −26.2 and −28.6 dBc at ss, with every product at the limiter counted | model | missed |
| 6 | relock | ≤ 1 µs | 0.609 µs (tt, 1.32 GHz) | model | met |
| 7 | active_power | ≤ 30 mW | 3.130 mW (tt: analog 2.538, of which the ring 1.074; logic 0.592) | transistors | met |
| 8 | standby_power | ≤ 0.5 mW | 0.154 mW (tt: analog 0.085, of which the track DAC 0.058; logic 0.068), read from 60 to 80 ns, after the track DAC has settled (bench power on 8c8296f and in the CI run of 07523c8) | transistors | met |
| stretch | jitter_stretch | ≤ 4 ps | as jitter | model | met |
| stretch | duty_stretch | 48–52 % a seed | 48.38–50.41 % (tt, 20 seeds) | transistors | met |
| project | lock | ≤ 20 ppm | 8.07 ppm (tt, whole deck, at the end of its 380 ns) | transistors | met |
| project | lock_corners | ≤ 20 ppm | 8.07 ppm (tt); 5.64 ppm (ss), 6.48 ppm (ff) in the fitted runs, whose ten cycles of the whole deck give the right count and correction | transistors | met |
| project | model_vctrl | ≤ 20 mV | 5.07 mV (tt) | transistors against model | met |
| project | model_settle | ≤ 20 % | 8.29 % (tt), 11.03 % (ss), 4.54 % (ff) | transistors against model | met |
| project | rtl_bench, rtl_coverage, rtl_reset | 0, ≥ 90 %, 0 | 0 failures, 97.7 %, 0 | RTL | met |
| project | pump_gain, pump_mismatch | 0.8–1.4 µA a code, ±5 % | 0.977–1.243 µA, −3.24 % (ss) | transistors | met |
| project | drift_vctl_low, drift_vctl_high, drift_vctl_span | ≥ 0.2 V, ≤ 0.5 V, ≤ 0.130 V | 0.349, 0.351 and 0.002 V (ff) | transistors | met |
| project | track_step, track_authority | ≤ 0.5 MHz, ≥ 20 % | 0.355 MHz (tt), 30.7 % (ff) | transistors | met |
| project | flow_setup, flow_hold, flow_drc | ≥ 0, ≥ 0, 0 | +0.189 ns, +0.022 ns, 0 (slow and fast Liberty) | routed logic | met |
| fault | cp_up_down_swapped | pump_gain fails | −1.243 to −0.977 µA a code | transistors | caught |
| fault | lf_c2_slip | phase_margin fails | 19.1–29.3° at the six points | model | caught |
| fault | fll_counts_in_lo4 | rtl_bench fails | 108 failures (118 with the wake case at three LO points, CI run of 07523c8) | RTL | caught |
| fault | flow_period_in_ns | flow_setup fails | −0.979 ns after the floorplan, where the flow stops | flow | caught |

That run took 22.6 min on 8 cores, and its closing `times` line gives 143.5 CPU-min (spec
1124 s, faults 191 s). The CI run of 07523c8, which moves bench power's standby window after
the track DAC has settled and runs the logic bench's wake at three LO points, gave the same
figures but standby_power (0.154 mW) and the planted logic fault's count, in 27.3 min and
171.0 CPU-min (spec 1361 s, faults 230 s). The doubled wire load, the crossings of the ranges and the power by
block are in `doc/datasheet.md`; the wire-load table there was made on the ring before its
rebuild.

### CPU by bench

`make signoff` starts three points a core, so every point of every bench starts at once, and
every bench but `loop` runs at nice 19, so the loop's whole deck at tt keeps its core. The CPU
of each bench but `flow` in the earlier run of 035d350, which had no flow, sampled every 3 s by
process (outside the project); the flow's row is the sum of the stages' own time reports in
the run of 3a347bd:

| Bench | Points | CPU-min |
|---|---|---|
| loop (the whole deck at tt and the fitted runs at ss and ff) | 3 | 40.6 |
| model | 6 | 20.0 |
| faults (the filter slip's six model points; the pump's and the logic's are under 0.2) | 10 | 17.6 |
| drift | 3 | 7.1 |
| power | 1 | 6.2 |
| osc | 9 | 5.0 |
| duty | 1 | 2.5 |
| rtl, pump, the tests before sign-off, the builds and signoff itself | | 1.2 |
| sampled in all (035d350) | | 100.3 |
| whole `.ci/run` of 035d350 (its closing `times` line) | | 107.1 |
| flow (synthesis to routing on 4 threads, 3a347bd) | 1 | 40.4 |
| flow's fault (stops after the floorplan) | 1 | about 1 |
| whole `.ci/run` of 3a347bd (its closing `times` line) | | 163.6 |

The whole transistor loop at tt (bench loop, run whole) is woken with the codes that
papyx_ctrl's own calibration found on the corner's measured tuning. A 16 ns free-running run
of the same deck (pump off, preset held) first reads where the deck itself locks, and the
preset moves to the DAC word nearest that lock. The divider is then released on the first IF
edge after 40 ns, and the deck runs 380 ns. The model of the same stimulus runs after it, from
the model's own lock plus the whole deck's measured offset, so both cores start from the same
frequency state. Each response is timed from its own release edge against an ideal clock of
the fixed period (N−1)/(4·N·f_LO), and each is normalised by its own first timing error: the
model's decay is timed to 5 ps, the transistors' to the same fraction of their own first
error. At ss and ff the whole deck would take longer than 30 minutes, so two runs stand in:
the wake with the ring and dividers fitted to the corner's tuning (every other block in
transistors), compared with the model in the same way, and ten reference cycles of the whole
deck started 15 mV above lock, which count 15 + m ring edges in every divider period and must
pull the filter down.

The ring is ten times the width of a minimum ring and is starved by one large track footer in
weak inversion, which carries almost all its current, with vctl steering a few percent; its
range comes from the bands. The 13-bit track DAC is a current DAC of identical units into a
diode that the footer mirrors, with no resistor between them, so the ring's current at a word
follows neither the R spread nor kT/q, and the top band reaches 7.32 GHz or more at ss between
the temperature's ends as well (`make osc-range`). The DAC reaches the footer through a 6 µs
low-pass that filters its noise, and it stays on through standby, so the node holds its level
and the ring wakes within 3 MHz of where it stopped. The word spans 30.7–32.5 % of the ring's
frequency in steps of at most 0.355 MHz, so a calibration at any supply and temperature
extreme holds vctl at mid-window at the others (`doc/datasheet.md`, Tracking). The mixer
samples behind a prefilter whose first pole sits near 13 GHz, holds and buffers the sample, and
puts its gain after the postfilter. It hands the limiter at least 63 mV of IF at every corner,
but its hold's images and the ring's second-harmonic alias keep `frac_spur_high` open
(`doc/failures.md`, hm and lim).

The lock transient of the whole transistor loop at tt (bench loop, through `make plots`), every
band's tuning curve at tt, ss and ff (bench osc, through `make tuning-plot`) and the model's
phase noise estimate by source at the jitter's worst point, ss and f_LO 1.32 GHz (bench model),
come from the CI run of ae5d648.

![lock transient](doc/lock_tt.png)

![phase noise by source](doc/phase_noise.png)

![tuning curves](doc/tuning.png)

papyx_ctrl routed by the kit's stock OpenROAD flow (bench flow in the whole CI run of
0f3a001, drawn by `model/plot_layout.py`): 9,937 cells, 1229 µm² in a 54.4 µm square, clock
skew 60 ps, and a load of 7.76 fF on clk_div, which `spice/papyx_core.sp` carries. With the
13-bit tracking word, the CI run of ae5d648 gives 9,884 cells, 1224 µm², 53 ps of skew and 7.03 fF. The datasheet gives the
constraints.

![routed papyx_ctrl](doc/layout.png)


## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45 with OSDI
BSIM-CMG, xschem, OpenVAF, Icarus, Verilator, Yosys, OpenROAD and `signoff` on the PATH, and
OpenROAD-flow-scripts in `$FLOW_HOME`). Both first install
the Python packages that the project imports (`requirements.txt`), and `.ci/run` also installs
the Debian packages it uses (make, Tcl with tcllib and its C accelerators, patch, g++).

    make          # the main job: the typical closed loop in transistors against the model
                  # (bench loop at tt, 15 to 25 min); it prints the bench's progress as it
                  # runs, its figures go to build/loop_tt.txt and its lock transient to
                  # build/lock_tt.png
    make test     # every test, ending in `signoff run signoff/papyx.toml`

The project needs the tool `signoff`, the project's sign-off. Its last line is the verdict, and
only SIGNOFF PASS is signed off. While papyx is being built the run ends in SIGNOFF OPEN, which
says that everything that failed is on the list `signoff/pending`, each row with its reason and
best figure.

Other targets: `make netlist` (xschem leaf cells to `build/netlist`), `make osdi` (Verilog-A and
the MASH's Icarus and Verilator images), `make rtl` (lint, the MASH's unit test, bench rtl and
the calibration tool `build/rtl/calibrate`), `make model-tests` (tests of the model's
measurement code), `make sim` (the behavioural loop woken at tt), `make -j4 blocks` (every
cell's own testbench at its corners, logs in `build/blocks/`, about an hour of CPU),
`make signoff`. Outside CI: `make -j2 crossings` (each cell's shortest bench at four crossings
of the ranges, logs in `build/crossings/`), `make track` and `make trim-temp` (the model's
temperature ramp and the gain trim against temperature, logs in `build/drift/`),
`make -j4 wire-table` (every bench at 0.15 fF and the table of margins in `doc/datasheet.md`,
from the `values.csv` of a whole signoff run of the same commit, logs in `build/wire/`),
`make tuning-plot`, `make osc-range` (bench osc at 0, 45, 60 and 80 °C at every corner and
supply and at the four crossings, logs in `build/osc_range/`), `make flow` (bench flow's script on every core, log `build/flow/flow.log`),
`make layout-plot` (its routed logic, drawn by KLayout through `$PYTHON_EXE`) and
`make -j8 handoff` (the MASH in kit cells driving the transistor divider at ss and ff, logs in
`build/handoff/`; the segments take 17.7 h of CPU at ss and 11.5 h at ff).

## Layout of the project

| Path | What |
|---|---|
| `xschem/cells/*.sch` | the leaf cells, one xschem schematic each, with the reason for each size beside the device (`why`) |
| `xschem/sym/` | the device symbols (BSIM-CMG devices, R and C with their ±20 % spread) |
| `spice/papyx_core.sp` | the loop above the cells: every cell connected; `spice/tap_loads.sp`, the passive equivalents of the ring taps' loads for the decks that run the ring alone |
| `rtl/` | `papyx_ctrl` (`regs`, `fll`, `trim`, `mash2`, `lockdet`, `seq`, `track`), its Verilator bench and the calibration tool (`rtl/tb/`), the Icarus reset test; registers in `doc/registers.md` |
| `model/` | the ring and filter in Verilog-A, the behavioural core `papyx_core_beh.sp`, the noise budget `budget.py`, `spur.py`, `relock.py`, `injection.py`, `edges.py`, the tracking path's phase-domain model `track.py`, plots |
| `scripts/` | `netlist.tcl`, `spice.tcl` (a deck at a corner or a crossing while designing), `tuning.tcl` (every band's tuning), `measure.tcl` (every block's figures at a corner, `blocks.json`, each deck run in the bench's own folder), `loopdeck.tcl` (either core's loop deck from one stimulus table), `synth.tcl` (papyx_ctrl to ASAP7 cells), `wiretable.tcl` (the table of margins), `decks.tcl` (procedures shared by benches loop and power) |
| `benches/` | `osc.tcl`, `model.tcl`, `loop.tcl` (with `loop_fitted.sp`), `rtl.tcl`, `drift.tcl`, `power.tcl` (with `power/`), `duty.tcl` (with `duty/`), `trim_temp.tcl`, `flow.tcl`; `blocks/` each cell's own testbench; `crossings.*` the crossings' table and rules |
| `flow/` | `config.mk` and `papyx_ctrl.sdc`, papyx_ctrl's settings and constraints for the stock OpenROAD flow (bench `flow`, `benches/flow.tcl`) |
| `signoff/` | `papyx.toml` (cells, benches, faults), the locked `papyx.limits.toml`, `pending` |
| `tests/` | `cases/` (stimulus tables and typed-in tuning curves, each with the run that made it), `model/` and `measure/` (tests of the measurement code and the deck procedures), `faults/` (planted bugs, each applied to a copy by a `[[fault]]`) |
| `doc/` | `datasheet.md`, `registers.md`, `design_review.rst`, `failures.md`, `conventions.md`, plots |
