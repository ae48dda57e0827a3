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
        vbias ─► cp (I_cp over a resistor of R1's kind)   dac ─► lf preset   cmp: vctl vs dac
        lodiv: LO/4 ─► papyx_ctrl (regs, fll, trim, mash2, lockdet, seq) ─► band, icp,
        preset word, ratio m[1:0], enables
```

@RESULTS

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
