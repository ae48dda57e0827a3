# papyx datasheet (pre-layout, first cut)

5.6–6.8 GHz harmonic-mixer dual-feedback fractional-N PLL, ASAP7, 0.7 V ±5%, −20 to 105 °C.
Every figure names the run that made it. Block figures come from each cell's own testbench in
`benches/blocks/` (`make blocks`, logs in `build/blocks/`) or from signoff's benches (`osc`,
`pump`, `model`), loop figures from bench `loop`. Nothing here is extracted: the cells are
simulated from their schematics with 0.30 fF on every local net.

## Frequency plan

| Quantity | Value |
|---|---|
| output | f_out = 4·f_LO·N/(N−1), N = 16 + F/2^16, F the 16-bit fractional word |
| LO | 1.32–1.60 GHz, rail-to-rail square |
| PFD, divider, IF | f_out/N = 330–427 MHz |
| divider ratio | 15..18 from the MASH 1-1 (`rtl/mash2.sv`), captured 8.9–11.9 input periods after the divider's edge (R7) |
| typical loop | f_LO 1.46 GHz, F 0x5E3B: 6.2200 GHz, f_PFD 380 MHz |

## Analog core pins (`spice/papyx_core.sp`)

| Pin | Dir | Function |
|---|---|---|
| lo | in | the chip's LO |
| clk_out | out | the ADC's sampling clock, into 20 fF |
| clk_div | out | the logic's clock, buffered from the divider's output (the PFD takes the output before the buffer) |
| lo4 | out | LO/4, the logic's clock |
| cmpq | out | comparator decision, vctl above the DAC |
| vctl, ifd | out | control voltage and limited IF, brought out for the benches |
| en_bias, en_vco, en_hm, en_cp, en_obuf, en_dac, en_lo4 | in | enables (en_hm also enables the limiter) |
| preset | in | loop filter preset from the DAC |
| rst_div | in | divider hold (synchronous; ≥ 16 ring edges) |
| cmpclk | in | comparator clock |
| b0..b4 | in | band, 32 bands, higher code faster |
| i0..i5 | in | pump current, 1 µA a code |
| d0..d7 | in | preset DAC word |
| m0, m1 | in | divider ratio − 15, from the MASH |
| t0..t12 | in | tracking word, binary, higher code faster; 4096 from reset and during the band search and trim |

## Cells

| Cell | Devices | Figures (tt unless stated) | Bench |
|---|---|---|---|
| vco | 47 | three slvt stages ten times the width of a minimum ring (pull-up 120, pull-down 240 fins, l 40 nm), starved by a track footer (6000 fins, 240 nm, weak inversion) that carries almost all the current, with vctl steering a few percent (7 fins, 20 nm) beside a fixed footer (1 fin, 600 nm); the track footer's gate behind a 6 µs low-pass (15 kΩ, 400 pF) that the DAC drives through standby, and 85 fF from that gate to the enable's complement, which cancels most of the kick of the ring's start (−1.99, −0.80 and +2.74 MHz remain at tt, ss and ff, bands 25, 28 and 19 at f_LO 1.46 GHz in bench loop); 32 bands of 10·2^k units of 2.3 fF; a skewed first tap (12 P, 4 N fins) before 32 LVT fins; 1.07 mW in bench power; the gain varies 7.9–8.4 % at ff, 15.6–17.2 % at tt and 26.0–28.3 % at ss over half a band about 0.35 V (bench osc), against the ±15 % aim | bench `osc`; bench `drift`; bench `model` |
| trk | 31 | 13-bit binary current DAC of one-fin RVT PMOS units over 13824 always-on units, straight into a diode of the track footer's kind and length (360 fins, 240 nm) that the footer mirrors 6000:360, so the ring's current is linear in the word and follows neither the R spread nor kT/q; the reference diode is RVT too and keeps 88 mV or more of drop at 105 °C, so it stays saturated and the units match it; spans 30.7–32.5 % of the ring's frequency at 6.22 GHz in steps of 0.20–0.36 MHz (bench drift); always on, so the ring's track node keeps its level through standby; 0.053 mW, 0.058 mW in standby (bench power) | bench `drift`; bench `osc`; bench `power` |
| obuf | 10 | NAND2 and inverter behind a duty loop (input AC-coupled through 25 fF, its level set by a stacked-inverter amplifier from the output's average, settles in about 4 ns); 12.2/10.0 ps edges into 22 fF (ss 17.8/14.4 ps), 117 µW at 6.8 GHz; fed from the ring (band 24, p2 at 56.9 %) the duty is 49.7 % | `benches/blocks/obuf_tb.sp` (`make blocks`, tt); bench `duty` |
| mmd | 93 | TSPC ÷15..18, ratio captured at the start of S3 on a static clock; its own buffer drives clk_div into the routed clock tree's 7.8 fF (bench `flow`), shown here into 40 fF; 0 wrong ratios of 34 at the ring's top at every corner (ss 7.6, tt 9.4, ff 10.8 GHz) with the ratio from kit flip-flops on clk_div, and 0 wrong of 200 MASH codes at ss and ff with the MASH synthesised to kit cells, 8 ring periods of margin in the ratio path (`make -j8 handoff`); clk_div 59 ps after the output at ss | `benches/blocks/mmd_tb.sp` (`make blocks`) |
| lodiv | 26 | ÷4 of the LO, held high when disabled | `benches/blocks/lodiv_tb.sp` (`make blocks`, tt) |
| hm | 130 | a four-section RC prefilter per input (first pole about 13 GHz at tt, 9 GHz at ss) into a bottom-plate sampler (6 fF a side) clocked at f_LO by non-overlapping phases; buffered slaves hold the sample and a 1:2:1 sum of three of them carries the first postfilter pole; then gain, chosen once after enable by a peak detector (gain select), and two output poles (1.3 and 1.7 GHz at tt) that keep the hold's images at f_LO + f_IF and 2 f_LO ± f_IF 23–40 dB below the IF; IF at the limiter 88.6 mV (tt, f_LO 1.32 GHz; 63.9 mV at 1.60 GHz), 55.6–82.6 mV at ss, 144–166 mV at ff, 66.6–179 mV at the four crossings of the ranges; in hm_tb (f_LO 1.44–1.64 GHz) the image is 28–44 dB, the LO 56–68 dB and the ring's aliases of harmonics 2, 3 and 5 at least 30, 43 and 46 dB below the IF; 1.19 mW | bench `model` (front end: the taps from `vco`, the LO through kit inverters); `benches/blocks/hm_tb.sp` (`make blocks`, tt ss ff; `make crossings`) |
| lim | 17 | a follower in front of the AC-coupled, self-biased inverter stages, so the stages' switching does not reach its input; τ of hm+lim 0.82–1.46 ns over corners and LO ends (the fit moves with where its windows sit, `doc/failures.md`) | bench `model` |
| pfd | 30 | tri-state, reset loop of five gates, no dead zone (linear through ±5 ps); with the pump at code 12, 12.98 µA, UP/DN asymmetry 0.36 %, offset 0.34 ps | `benches/blocks/pfd_tb.sp` (`make blocks`, tt) |
| cp | 40 | current steering, 1 µA steps, dump node buffered; 0.98–1.13 µA a code at tt (ss 1.00–1.19, ff 1.07–1.24) at codes 8 and 24 over vctl 0.2–0.5 V, UP/DN mismatch −3.24 to +0.04 % | bench `pump` (bias from `vbias`) |
| lf | 16 | R1 2.8 kΩ, C1 38 pF, C2 1.52 pF (C1/C2 = 25), as fitted from its impedance; preset through T-switches (S0 600 fins from the DAC to the middle node, S1 16 and S2 300 fins from it to vctl and C1), the middle node held by a follower of vctl while open (3.3–6.0 µW); with 130 mV between vctl and the DAC at ss 105 °C the leak changes by under 0.3 pA (was 1.4 nA), and 0.10 nA (tt 0.14, ff 0.24) leaks out of vctl whatever the DAC's level; preset to 1 mV in 51.6–57.4 ns at ss | `benches/blocks/lf_tb.sp` (`make blocks`, tt ss ff); bench `model` |
| vbias | 11 | beta multiplier, I = ΔV_GS/R with R of R1's kind: 1.04 µA; I·R holds over the R spread but follows absolute temperature: 53.9–55.3 mV at ff −20 °C, 63.4–65.6 mV tt, 81.9–84.7 mV ss 105 °C; start-up 12.6 ns (ss 14.9, ff 9.7) | `benches/blocks/vbias_tb.sp` (`make blocks`) |
| dac | 28 | 8-bit R-2R and buffer, 0.1402–0.5877 V at tt, 1.755 mV a code (ss 0.1328 V + 1.664 mV a code, ff 0.1476 V + 1.844 mV a code: the step follows vdd), INL 0.24, DNL 0.20 code; into the real filter through its switches, to 1 code in 38 ns at tt | `benches/blocks/dac_tb.sp` (`make blocks`, tt); ss and ff from bench `model` |
| cmp | 23 | StrongARM and latch, 0 wrong decisions, worst decision 411 ps, 1.39 µW; offset worst of 5 seeds 8.3–10.5 mV (σ_Vt 25 mV/√nfin), not cancelled: the relock row holds with the preset shifted by the worst seed's offset (bench model) | `benches/blocks/cmp_tb.sp` (`make blocks`, tt); offsets from bench `model` |

## Closed loop

See the README's table of results; `doc/lock_tt.png` is the lock transient of the whole
transistor loop woken at tt (bench `loop`, run whole), and `doc/phase_noise.png` the model's
phase noise by source at the jitter's worst point, ss and f_LO 1.32 GHz (bench `model`, an
estimate). The registers are in
`doc/registers.md`.

Bandwidth in this datasheet and in the README is the open-loop unity-gain frequency, where the
open-loop gain I_cp·Z(f)·K_vco·β/(2π·f) falls to 1 (K_vco in Hz/V), as bench `model` computes it. The
closed-loop −3 dB bandwidth of the same loop lies above it, so read the row `bandwidth` as the
crossover and not as the closed-loop corner.

### Jitter by source

The estimate integrates 10 kHz to 100 MHz (bench `model`, whole CI run of ae5d648). The ring's
noise is split into each stage's own and the part from the node vsn that the three stages share
(its footers and the track DAC behind the low-pass). The shared part is the noise current into
vsn, held at its running level, times the ring's measured pushing there, so it moves the three
stages together and is counted once. The ISF comes from charge kicks of both signs into one ring
against an unkicked twin, with the track input held at the DAC's level, and the gain that it
gives from vctl's pull agrees with the local slope within 2.6 % at every point
(`kvco_isf_ratio` 0.974–0.996). The mixer's kT/C is set against the IF at its hold node
(`if_sample_amp_v`), the limiter's noise against the IF at its input.

| Point | Total | Ring own | Ring shared | hm + lim | MASH | R1 | cp | Flicker +10 dB |
|---|---|---|---|---|---|---|---|---|
| tt, f_LO 1.32 GHz | 1.41 | 0.93 | 0.96 | 0.23 | 0.33 | 0.20 | 0.04 | 1.47 |
| tt, f_LO 1.60 GHz | 1.30 | 0.85 | 0.92 | 0.22 | 0.21 | 0.19 | 0.04 | 1.36 |
| ss, f_LO 1.32 GHz | 1.80 | 1.27 | 1.12 | 0.44 | 0.37 | 0.20 | 0.04 | 1.85 |
| ss, f_LO 1.60 GHz | 1.56 | 1.07 | 0.99 | 0.46 | 0.22 | 0.18 | 0.04 | 1.61 |
| ff, f_LO 1.32 GHz | 1.15 | 0.70 | 0.84 | 0.14 | 0.27 | 0.18 | 0.03 | 1.21 |
| ff, f_LO 1.60 GHz | 1.09 | 0.68 | 0.81 | 0.12 | 0.18 | 0.17 | 0.03 | 1.14 |

The ring alone, free-running in its locked band (the same estimate, before the loop's
high-pass), at 1 MHz offset, with its supply power (taps driving their loads) and the figure
of merit L − 20·log(f0/1 MHz) + 10·log(P/1 mW):

| Point | L(1 MHz) | Power | Figure of merit |
|---|---|---|---|
| tt, f_LO 1.32 GHz | −82.2 dBc/Hz | 1.04 mW | −157.0 dB |
| tt, f_LO 1.60 GHz | −80.9 dBc/Hz | 1.07 mW | −157.3 dB |
| ss, f_LO 1.32 GHz | −80.6 dBc/Hz | 0.76 mW | −156.8 dB |
| ss, f_LO 1.60 GHz | −80.3 dBc/Hz | 0.77 mW | −158.1 dB |
| ff, f_LO 1.32 GHz | −83.1 dBc/Hz | 1.53 mW | −156.2 dB |
| ff, f_LO 1.60 GHz | −81.4 dBc/Hz | 1.56 mW | −156.2 dB |

All figures are ps rms, and the LO is taken as noiseless. The ASAP7 model cards carry no noise
parameters, so every noise figure uses BSIM-CMG's defaults, the same for all eight n- and p-type
flavours: the unified flicker model with NOIA = 6.25e39, NOIB = 3.125e24, NOIC = 8.75e7 (SI
units), EM = 4.1e7 V/m, EF = 1 and LINTNOI = 0, and charge-based thermal noise (TNOIMOD = 0,
NTNOI = 1), read with ngspice's `showmod`. Because nobody measured those coefficients on this
kit, bench `model` also prints the jitter with every flicker density 10 dB higher
(`jitter_flicker_10db_ps`), as a sensitivity that gates nothing.

## Tracking

While locked, the logic holds the DAC at word 120 (0.351 V at tt, 0.333 V at ss, 0.369 V at
ff) with the preset switch open, and steps the 13-bit tracking word one code towards it every
TRACK_PERIOD cycles of clk_lo4 (64 by default, 160–194 ns), on the comparator's decision. The
word saturates at 0 and 8191, is kept through standby, and is 4096 for every band search and
trim. A code moves the ring 0.20–0.36 MHz at 6.22 GHz, so the word slews 1.0–2.2 MHz/µs, above
the ring's own 0.10–0.24 MHz/µs under a 125 °C ramp in 1 ms (−125 to −312 ppm/°C at word 4096,
bench drift). BAND_MAX keeps the band search below a divider limit (default 31). The
registers are in `doc/registers.md`.

The DAC's units feed the diode that the track footer mirrors with no resistor between them, so
the ring's current is linear in the word and its value at a word depends on neither the R spread
nor kT/q. The word spans 30.7–32.5 % of the ring's frequency at 6.22 GHz, more than the ring's
own drift between 0.735 V, −20 °C and 0.665 V, 105 °C in either direction. After a calibration
at any of the five supply and temperature conditions and a run at each of the others, the
tracking holds vctl within 0.349–0.351 V at every corner, with words 3307–5150 (bench `drift`,
whole CI run of ae5d648). The ring sees the word through a 6 µs low-pass, which the DAC drives
through standby, so the ring wakes within 3 MHz of the frequency it left (the kick of its own
start, which bench `model` measures and the relock run includes).

A gain trim made at one end of the temperature range and used at the other gives bandwidths
(open-loop unity-gain frequencies) of 4.58–12.20 MHz (`make trim-temp` on the ring before its
rebuild, tt, ss and ff at both LO ends), because I_cp·R1 at a fixed code rises 55–60 % from −20 to 105 °C. With the trim made at the temperature of use the
bandwidth is 5.60–10.24 MHz, and the phase margin is 54° or more in every case.

## Power

Bench `power` runs the whole transistor deck at tt, f_LO 1.60 GHz, woken in lock, released at 10 ns
and averaged over five reference cycles from 10 ns after the release, and in standby with every enable low but the LO divider's, each
block on its own metered supply. papyx_ctrl is synthesised by Yosys to 7,473 ASAP7 RVT cells
(1,245 flops and latches) and run in transistors over windows of an RTL run to lock and into standby; cells
whose pins hold still are merged by kind and pin levels and their current multiplied by their
count. The ASAP7 cards leave their junction sections empty, so BSIM-CMG's defaults set the
leakage and junction loads in these figures.

| Mode | Analog | Logic | Total | Limit |
|---|---|---|---|---|
| active, locked | 2.538 mW | 0.592 mW | 3.130 mW | 30 mW |
| standby | 0.085 mW | 0.068 mW | 0.154 mW | 0.5 mW |

The active figures come from bench power in the whole CI run of ae5d648, the standby figures
from bench power on 8c8296f (`signoff sim signoff/papyx.toml power`, whose active figures are
the same). In the locked window hm draws
1.177 mW, the vco 1.074 mW, obuf 0.112 mW, trk 0.053 mW, lim 0.040 mW, dac 0.033 mW and cp
0.028 mW; in standby the track DAC, which stays on so that the ring's track node keeps its
level, draws 0.058 mW, hm leaks 0.019 mW and lf's follower 0.004 mW. The standby deck starts the
track DAC's nets at their operating point, but the DAC's current still rises for about 30 ns,
so the standby window runs from 60 to 80 ns.

## Logic layout

papyx_ctrl is placed and routed by the kit's stock OpenROAD flow (`flow/config.mk`, with the
constraints in ps and fF in `flow/papyx_ctrl.sdc`), synthesised for the slow Liberty and timed
at the slow and fast Liberty in one run, each cell and net derated by 5 %. Every crossing
between the clocks goes through a two-flop synchroniser, a toggle handshake or the latch-based
gate of clk_div, and is bounded by the capturing clock's period with no hold check. The ratio
bits `m` must settle 583 ps after clk_div, so that the divider, which captures them nine ring
periods after its output edge, keeps two ring periods of margin at the fastest band.

| Clock | Period | Why |
|---|---|---|
| clk_div | 1.25 ns | the ring's top band at ff (about 11 GHz) divided by 15 is 733 MHz |
| clk_lo4 | 2.5 ns | f_LO 1.60 GHz divided by 4 |
| ifd | 2.2 ns | the IF at the PFD, up to 425 MHz |
| pclk | 10 ns | the register bus |

| Figure | Value |
|---|---|
| cells | 9,937 |
| cell area | 1229 µm² in a 54.4 µm square (40 % utilisation) |
| worst setup slack (slow and fast) | +0.179 ns |
| worst hold slack (slow and fast) | +0.022 ns |
| DRC violations after routing | 0 |
| clock skew | 60 ps |
| load of the clock tree's root on clk_div | 7.76 fF (wire and the tree's first buffers) |

The figures come from bench `flow` in the whole CI run of 0f3a001, where the flow took 39.3
CPU-min on 4 threads beside the other benches. The plot shows the routing metals M1 to M7 of
that run (`make layout-plot` draws the last `make flow`).

![routed papyx_ctrl](layout.png)

## Crossings of the ranges

The locked corners pair slow devices with low supply, heat and high R and C, and fast devices
with the opposite. Each block's shortest bench is also run once, outside CI, at four crossings
of the specification's ranges (`make -j2 crossings`, about 100 min on two threads; logs in
`build/crossings/`, the table in `benches/crossings.txt`). The wire load stays at 0.30 fF. The
block table below was made on the ring before its rebuild and has not been run since.

The ring itself runs through bench osc at each crossing, and at 0, 45, 60 and 80 °C at every
corner and at 0.665, 0.70 and 0.735 V (`make osc-range` on ae5d648, 36 points, logs in
`build/osc_range/`). Every point covers 5.6–6.8 GHz with adjacent bands overlapping by 0.64 of a
band or more, and papyx_ctrl's own calibration locks at both ends of the output range (f_LO 1.60
and 1.32 GHz, F = 0xFFFF) at each of them. Band 31 at 0.5 V reaches 7.32 GHz at worst (ss,
80 °C, 0.665 V) and band 0 at 0.2 V starts at 4.00 GHz at most (ff, 0 °C, 0.735 V). At the
crossings of passives against transistors the band plan holds too, because no resistor sets
the ring's current: ff_slow_rc gives band 0 at 3.26–3.35 GHz and band 31 at 8.74–9.18 GHz,
ss_fast_rc gives band 31 at 7.34–7.71 GHz (each from −20 to 105 °C). The gain varies by up to
38.3 % over half a band at ss, 0.735 V (22.2 % at tt, 9.4 % at ff), against 26.0–28.3 % at the
locked ss corner.

Bench model (`signoff sim … --at`, on the cells of ae5d648) meets every row at ff, 105 °C,
0.665 V but frac_spur_high (−21.93 dBc worst): bandwidth 7.42–7.86 MHz, phase margin at least
56.3°, jitter 1.29–1.44 ps, relock 0.30–0.42 µs. At ss, −20 °C its pump deck still finds no
operating point, so it gives no figure there.

| Crossing | Devices | Supply (V) | Temperature (°C) | R and C |
|---|---|---|---|---|
| ss_cold | ss | 0.665 | −20 | ×1.2 |
| ff_hot_lowvdd | ff | 0.665 | 105 | ×0.8 |
| ss_fast_rc | ss | 0.665 | 105 | ×0.8 |
| ff_slow_rc | ff | 0.735 | −20 | ×1.2 |

The figures below come from the logs in `build/crossings/`, most of them from one pass run while
the cells changed (each run's log lists the netlists it used): dac ran against an earlier vco,
and hm ran again on the present cell. vbias at every crossing, pfd at ss_cold and
obuf at ss_cold and ss_fast_rc ran again on these cells after their benches were given a
supply ramp and windows that follow the ring. Every miss is listed in `signoff/pending`.

| Block | ss_cold | ff_hot_lowvdd | ss_fast_rc | ff_slow_rc |
|---|---|---|---|---|
| vbias, reference | 0.707 µA, starts in 19.9 ns | 1.67 µA | 1.71 µA | 0.73 µA |
| cp, UP/DN mismatch | no operating point (a transient from a supply ramp gives 0.65–0.74 µA a code) | −3.7 % | −8.6 % (code 24, 0.5 V) | no operating point (0.72–0.83 µA a code with a nodeset) |
| pfd, gain at code 12 | 8.3 µA | 20.8 µA | 20.2 µA | 9.7 µA |
| mmd, wrong ratios | 0 at 8.85 GHz (the ring's top) | 0 at 7.6 GHz (top 8.90) | 0 at 7.6 GHz | 0 at 11.46 GHz (the ring's top) |
| obuf, rise and fall, duty | 15.1 and 12.7 ps, 50.1 % | 11.9 and 9.3 ps | 18.8 and 14.6 ps, 50.9 % | 8.7 and 7.2 ps |
| dac, zero and full scale | 0.133 and 0.558 V | 0.134 and 0.558 V | 0.132 and 0.555 V | 0.148 and 0.619 V |
| lf, drift over 1 µs | ≤ 0.006 mV | bench aborts | ≤ 0.034 mV | ≤ 0.015 mV |
| cmp, decision delay | 1315 ps | 160 ps | 274 ps | 609 ps |
| hm, IF at the limiter | 154.6 mV | 178.5 mV | 116.8 mV | 67.1 mV |
| lodiv | ÷4 | ÷4 | ÷4 | ÷4 |
| vco, top band (bench osc, `make osc-range`) | 7.71 GHz | 8.82 GHz | 7.39 GHz | 9.18 GHz |

## Margins under doubled wire loads

No analog block is drawn on ASAP7, so the locked corners carry 0.30 fF on every local net, twice
the specification's 0.15 fF estimate, as the stand-in for layout. The table gives each row's
worst figure and its margin to the limit at both loads, over every corner and point of the row,
and a negative margin is a miss. The table was made on the ring before its rebuild and has not
been run since. The 0.30 fF figures come from the whole CI run of 81c16c6. The
0.15 fF figures come from `make wire-table` (each bench through `signoff sim ... --at
cwire=0.15e-15`) on 66a236b, whose cells and benches are those of 81c16c6 apart from the
limiter-noise deck and the block benches. Bench model at 0.15 fF ran again on 4836df7, which
mended that deck, and bench loop at tt and ss ran on 81c16c6. Two 0.15 fF runs stopped, so their
rows show no figure at that load: bench power (its standby leakage deck, "timestep too small"
during the supply ramp) and the loop's fitted run at ff. Both are listed in `signoff/pending`.
Since then bench loop wakes its model and fitted core in lock, presets each core at its own
lock and times each decay from its own release and first error, bench osc reads shorter
windows and bench power averages shorter windows, so the rows of those benches in the table
come from the earlier benches. The README gives them at 0.30 fF from the whole CI run of
58d0d2e; the 0.15 fF runs were not made again.

On the present ring, bench osc at 0.15 fF (`signoff sim signoff/papyx.toml osc --at
cwire=0.15e-15`, the osc run of `make wire-table`, on the cells of ae5d648) meets cover_low with
band 0 at 0.2 V at most 4.62 GHz (ff, −20 °C, against 4.05 GHz at 0.30 fF), cover_high with
7.40 GHz (ss, 105 °C) and band_overlap with 0.97 of a band, and papyx_ctrl's calibration locks
at both ends of the output range at every corner and temperature. At ff, −20 °C it also locks
for 5.62 GHz (f_LO 1.32 GHz, F = 0x8000, in band 9; a run of `build/rtl/calibrate` by hand on
that point's table, not kept). The other benches have not been run at 0.15 fF on the present
ring, so the rows below other than those three are the earlier ring's.

<!-- wire table: generated by scripts/wiretable.tcl, do not edit by hand -->
| Row | Limit | 0.15 fF: worst (where) | margin | 0.30 fF: worst (where) | margin | moved |
|---|---|---|---|---|---|---|
| cover_low | ≤ 5.6 GHz | 5.297 (ff temp=-20) | 0.3029 | 4.498 (ff temp=-20) | 1.102 | more than a third |
| cover_high | ≥ 6.8 GHz | 7.642 (ss temp=105) | 0.8421 | 7.447 (ss temp=105) | 0.6467 |  |
| band_overlap | ≥ 0.25 | 0.5475 (ss temp=105) | 0.2975 | 0.3211 (tt temp=105) | 0.0711 | more than a third |
| bandwidth | ≥ 5 and ≤ 12 MHz | 5.545 (ff flo_ghz=1.32) | 0.545 | 5.457 (ff flo_ghz=1.32) | 0.457 |  |
| phase_margin | ≥ 50 deg | 57.23 (ff flo_ghz=1.32) | 7.23 | 52.89 (ss flo_ghz=1.32) | 2.89 | more than a third |
| jitter | ≤ 5 ps | 9.201 (ss flo_ghz=1.6) | -4.201 | 10.66 (ss flo_ghz=1.6) | -5.662 |  |
| jitter_stretch | ≤ 4 ps (stretch) | 9.201 (ss flo_ghz=1.6) | -5.201 | 10.66 (ss flo_ghz=1.6) | -6.662 |  |
| dsm_suppression | ≥ 20 dB | 23.73 (tt flo_ghz=1.32) | 3.73 | 23.73 (tt flo_ghz=1.32) | 3.73 |  |
| frac_spur | ≤ -35 dBc | -56.1 (ss flo_ghz=1.32) | 21.1 | -44.7 (ss flo_ghz=1.32) | 9.7 | more than a third |
| frac_spur_high | ≤ -35 dBc | -20.06 (ff flo_ghz=1.32) | -14.94 | -19.94 (ff flo_ghz=1.32) | -15.06 |  |
| relock | ≤ 1.0 us | 0.9803 (ss flo_ghz=1.6) | 0.0197 | 0.6654 (ss flo_ghz=1.32) | 0.3346 | more than a third |
| active_power | ≤ 30 mW | not run |  | 1.223 (tt flo_ghz=1.6) | 28.78 |  |
| standby_power | ≤ 0.5 mW | not run |  | 0.1043 (tt flo_ghz=1.6) | 0.3957 |  |
| duty_stretch | ≥ 48 and ≤ 52 % (stretch) | 48.6 (tt flo_ghz=1.6) | 0.602 | 48.59 (tt flo_ghz=1.6) | 0.592 |  |
| lock | ≤ 20 ppm | 20.66 (tt flo_ghz=1.46) | -0.664 | 7.41 (tt flo_ghz=1.46) | 12.59 | more than a third |
| lock_corners | ≤ 20 ppm | 20.66 (tt flo_ghz=1.46) | -0.664 | 7.41 (tt flo_ghz=1.46) | 12.59 | more than a third |
| model_vctrl | ≤ 20 mV | 6.302 (tt flo_ghz=1.46) | 13.7 | 3.898 (tt flo_ghz=1.46) | 16.1 |  |
| model_settle | ≤ 20 % | 8.31 (tt flo_ghz=1.46) | 11.69 | 59.04 (ss flo_ghz=1.46) | -39.04 | more than a third |
| rtl_bench | ≤ 0 | logic, no cwire | | | | |
| rtl_coverage | ≥ 90 % | logic, no cwire | | | | |
| rtl_reset | ≤ 0 | logic, no cwire | | | | |
| flow_setup | ≥ 0 ns | not run |  | not run |  |  |
| flow_hold | ≥ 0 ns | not run |  | not run |  |  |
| flow_drc | ≤ 0 | not run |  | not run |  |  |
| pump_gain | ≥ 0.8 and ≤ 1.4 uA | 1.243 (ff) | 0.1568 | 1.243 (ff) | 0.1568 |  |
| pump_mismatch | ≥ -5 and ≤ 5 % | -3.244 (ss) | 1.756 | -3.244 (ss) | 1.756 |  |
| drift_vctl_low | ≥ 0.2 V | 0.2166 (ff) | 0.0166 | 0.2123 (ff) | 0.0123 |  |
| drift_vctl_high | ≤ 0.5 V | 2.704 (ff) | -2.204 | 2.909 (ff) | -2.409 |  |
| drift_vctl_span | ≤ 0.130 V | 2.487 (ff) | -2.357 | 2.697 (ff) | -2.567 |  |
| track_step | ≤ 0.5 MHz | 0.767 (ff) | -0.267 | 0.79 (ff) | -0.29 |  |
| track_authority | ≥ 20 % | 20.3 (ff) | 0.3 | 21.5 (ff) | 1.5 | more than a third |
<!-- end of wire table -->

Nine rows move by more than a third of their margin between the two loads:

- cover_low and band_overlap: every band branch carries wire in proportion to its weight (9 to
  159 times cwire beside its 2.3 to 36.8 fF capacitor on the present ring), so at 0.15 fF the
  switched capacitance falls. Band 0 then runs faster (on the present ring 4.62 against
  4.05 GHz at ff, −20 °C, both inside the row) and the bands sit closer together, so they
  overlap by 0.97 instead of 0.72 of a band (the table's figures are the earlier ring's).
- phase_margin, frac_spur and relock: at ss the lighter ring needs more switched capacitance,
  so the calibration lands one or two bands lower (25 and 29 against 27 and 30) and the gain trim gives
  7.2 and 6.9 MHz of bandwidth against 10.3 and 10.2 MHz. The narrower loop gains phase margin
  (60.5 against 52.9° at f_LO 1.32 GHz) and filters the fractional spur more (−56.1 against
  −44.7 dBc), but relocks more slowly (0.98 against 0.55 µs at 1.60 GHz, 20 ns inside its row).
- lock and lock_corners: the whole deck at tt gives 20.66 ppm at 0.15 fF against 7.41 ppm at
  0.30 fF, and the model of the same stimulus gives 26.9 and 33.9 ppm at the same point, so the
  340 ns run ends before the loop has settled to a few ppm and the figure is the residue of the
  settling. At 0.15 fF the row misses by 0.66 ppm.
- model_settle: 8.31 % at tt and 0.85 % at ss at 0.15 fF against 30.85 and 59.04 % at 0.30 fF.
  The comparison depends on the phase step at release, which is not matched between the
  transistor and model cores (`signoff/pending`).
- track_authority: 6.22 GHz falls in band 12 to 13 at 0.15 fF instead of 17, where the track
  footer moves the ring by 20.3 % instead of 21.5 %, 0.3 % above the row.
