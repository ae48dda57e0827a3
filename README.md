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
 vco ─┬─► p2 ─► mmd ÷(15..18) ─► clk_div ────────────────────────────► pfd.ref ──────────┤
  ▲   └─► p2 ─► obuf ─► clk_out (20 fF)        ▲ m[1:0], captured in mmd (R7)            ▼
  │                                       mash2 (16 bit, clk_div)           cp ─► lf ─► vctl
  └──── vctl ◄───────────────────────────────────────────────────────────────────────────┘
        vbias ─► cp (I_cp over a resistor of R1's kind)   dac ─► lf preset   cmp: vctl vs dac
        lodiv: LO/4 for the logic     band, icp, preset word, enables ◄── logic (not built)
```

## Results

Figures from the whole `signoff run signoff/papyx.toml` of 20 December 2026: `.ci/run` on a
clean clone of commit d78720b, whose circuits, benches and configuration are those of this
commit (later commits changed documents and the reasons in `signoff/pending`). The whole CI
run took 63 min on 8 cores; in it the whole transistor loop took 27.6 min of one thread and its
planted fault 28.0 min. The limits are the specification's (`signoff/papyx.limits.toml`);
everything not met is in `signoff/pending`, with its reason.

| Check | Row | Limit | Worst figure | Status | Run |
|---|---|---|---|---|---|
| 1 | cover_low | ≤ 5.6 GHz | 4.946 GHz (ff, −20 °C) | met | bench osc, 9 points: tt, ss, ff at −20, 25, 105 °C |
| 1 | cover_high | ≥ 6.8 GHz | 7.792 GHz (ss, 105 °C) | met | bench osc, 9 points |
| 1 | band_overlap | ≥ 0.25 band | 0.425 (ss, 105 °C) | met | bench osc, 9 points |
| 2 | bandwidth | 5–12 MHz | — | not built (model bench) | — |
| 2 | phase_margin | ≥ 50° | — | not built (model bench) | — |
| 3 | jitter | ≤ 5 ps | — | not built (noise budget) | — |
| 4 | dsm_suppression | ≥ 20 dB | — | not built (model bench) | — |
| 5 | frac_spur | ≤ −35 dBc | — | not built (model bench) | — |
| project | frac_spur_high | ≤ −35 dBc | — | not built; the mixer's image is 24.7 dB below the IF (R3 asks 45) | `benches/blocks/hm_tb.sp`, tt |
| 6 | relock | ≤ 1 µs | — | not built (logic, model) | — |
| 7 | active_power | ≤ 30 mW | — | not built (power bench); the cells' own benches sum to about 0.54 mW at tt without the logic | `benches/blocks/*` |
| 8 | standby_power | ≤ 0.5 mW | — | not built (power bench, standby logic) | — |
| stretch | jitter_stretch | ≤ 4 ps | — | not built | — |
| stretch | duty_stretch | 48–52 % a seed | — | not built (bench duty); obuf alone 49.0–50.3 % over 8 seeds | `benches/blocks/obuf_tb.sp` |
| project | lock | ≤ 20 ppm | 0.79 ppm (tt, f_LO 1.46 GHz, F 0x5E3B) | met | bench loop, tt: the whole transistor loop, 600 ns |
| project | model_vctrl | ≤ 20 mV | — | not built (the model's settled state) | — |
| project | model_settle | ≤ 30 % | — | not built; the transistor loop settles to 5 ps in 151 ns | bench loop, tt |
| project | rtl_bench, rtl_coverage | 0 failures, ≥ 90 % | — | not built (papyx_ctrl); mash2's own test: 83 passed, 0 failed | `make rtl` |
| project | flow_setup, flow_hold, flow_drc | ≥ 0, ≥ 0, 0 | — | not built (flow of papyx_ctrl) | — |
| project | drift_vctl_low, drift_vctl_high | ≥ 0.2 V, ≤ 0.5 V | −9 and 9 (out of the 0.1–0.6 V sweep) at tt, ss, ff | missed | bench drift |
| fault | cp_up_down_swapped | the row lock fails | 29048 ppm (tt) | caught | planted in a copy by signoff |

The closed transistor loop at tt (bench loop, the same run): f_out 6.2200 GHz against
6.22001 GHz, vctl 306.0 mV, settled to 5 ps against an ideal clock of the fixed period
(N−1)/(4·N·f_LO) in 151 ns, deterministic timing error 0.27 ps rms over the last
100 ns (no noise sources in the transient). The behavioural loop (`make sim`, tt): −2.26 ppm,
vctl 350.0 mV, settled in 315 ns.

![lock transient](doc/lock_tt.png)

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45 with OSDI
BSIM-CMG, xschem, OpenVAF, Icarus, Verilator and `signoff` on the PATH); both first install
the Python packages that the project imports (`requirements.txt`), and `.ci/run` also the
Debian packages it uses:

    make          # the main job: the typical closed transistor loop (about 30 min of one
                  # thread), its figures and its lock transient, build/lock_tt.png
    make test     # every test, ending in `signoff run signoff/papyx.toml`

The project needs the tool `signoff`, the project's sign-off. Its last line is the verdict:
only SIGNOFF PASS is signed off. While papyx is being built the run ends in SIGNOFF OPEN,
which says that everything that failed is on the list `signoff/pending`, each row with its
reason and best figure.

Other targets: `make netlist` (xschem leaf cells to `build/netlist`), `make osdi`
(Verilog-A and the MASH's Icarus images), `make sim` (the behavioural loop at tt), `make rtl`
(the MASH's unit test and lint), `make signoff`.

## Layout of the project

| Path | What |
|---|---|
| `xschem/cells/*.sch` | the leaf cells, one xschem schematic each, with the reason for each size beside the device (`why`) |
| `xschem/sym/` | the device symbols (BSIM-CMG N devices, R and C with their ±20% spread) |
| `spice/papyx_core.sp` | the loop above the cells: every cell connected |
| `rtl/mash2.sv` | the 16-bit MASH 1-1; `rtl/mash2_tb.sv` its unit test |
| `model/` | the behavioural loop: `vco.va`, `lf.va`, `loop.sp` (sampled mixer, XSPICE PFD, MASH through d_cosim), `edges.py` (figures from edge times) |
| `benches/osc.sp` | check 1: the ring with its loads, every band, vctl 0.2–0.5 V |
| `benches/loop.tcl` | the whole transistor loop at a corner, closed from a stated state |
| `benches/blocks/` | each cell's own bench |
| `scripts/` | `netlist.tcl` (xschem, and `{cwire}` on every local net), `spice.tcl` (a deck at a corner while designing) |
| `signoff/` | `papyx.toml` (cells, benches, faults), the locked `papyx.limits.toml`, `pending` |
| `tests/faults/` | planted bugs, each applied to a copy by a `[[fault]]` |
| `doc/` | `review.md` (review table), `failures.md`, `conventions.md`, `datasheet.md` |
