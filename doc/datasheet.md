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

## Cells

| Cell | Devices | Figures (tt unless stated) | Bench |
|---|---|---|---|
| vco | 45 | 3 slvt stages, l 40 nm, pull-down starved by vctl; 32 bands, each bit 2^k merged unit branches; tapered taps (8, 32 LVT fins); 2.90–9.37 GHz over bands at vctl 0.2–0.5 V (tt, 25 °C), 1.84–7.59 GHz (ss, 105 °C), 4.18–10.75 GHz (ff, −20 °C); band 22 reaches 6.22 GHz at 0.377 V (tt) | bench `osc` |
| obuf | 6 | 11.2/10.0 ps edges into 22 fF, 96 µW at 6.8 GHz; fed from the ring (band 24, 6.81 GHz) the duty is 56.4 % (the ring's tap p2 is 57.0 %), 56.0–56.8 % over 8 mismatch seeds | `benches/blocks/obuf_tb.sp` (`make blocks`, tt) |
| mmd | 93 | TSPC ÷15..18, ratio captured at the start of S3 on a static clock; its own buffer drives clk_div into the logic's 40 fF; 0 wrong ratios of 34 at the ring's top at every corner (ss 7.6, tt 9.4, ff 10.8 GHz) with the ratio from kit flip-flops on clk_div; clk_div 59 ps after the output at ss | `benches/blocks/mmd_tb.sp` (`make blocks`) |
| lodiv | 26 | ÷4 of the LO, held high when disabled | `benches/blocks/lodiv_tb.sp` (`make blocks`, tt) |
| hm | 16 | sampled difference of p0 and p1, prefilter, order-3 postfilter; IF at the limiter 4.8 mV (tt, f_LO 1.32 GHz), 0.7–1.4 mV at ss, 10–14 mV at ff; image 18–31 dB below the IF (R9 asks 35) | bench `model` (front end: the taps from `vco`, the LO through kit inverters) |
| lim | 12 | self-biased, AC-coupled; τ of hm+lim 0.56–1.58 ns over corners and LO ends | bench `model` |
| pfd | 30 | tri-state, reset loop of five gates, no dead zone (linear through ±5 ps); with the pump at code 12, 12.98 µA, UP/DN asymmetry 0.36 %, offset 0.34 ps | `benches/blocks/pfd_tb.sp` (`make blocks`, tt) |
| cp | 40 | current steering, 1 µA steps, dump node buffered; 0.98–1.13 µA a code at tt (ss 1.00–1.19, ff 1.07–1.24) at codes 8 and 24 over vctl 0.2–0.5 V, UP/DN mismatch −3.24 to +0.04 % | bench `pump` (bias from `vbias`) |
| lf | 6 | R1 2.8 kΩ, C1 38 pF, C2 1.52 pF (C1/C2 = 25), as fitted from its impedance | bench `model` |
| vbias | 11 | beta multiplier, I = ΔV_GS/R with R of R1's kind: 1.04 µA; I·R holds over the R spread but follows absolute temperature: 53.9–55.3 mV at ff −20 °C, 63.4–65.6 mV tt, 81.9–84.7 mV ss 105 °C; start-up 12.6 ns (ss 14.9, ff 9.7) | `benches/blocks/vbias_tb.sp` (`make blocks`) |
| dac | 28 | 8-bit R-2R and buffer, 0.1402–0.5877 V at tt, 1.755 mV a code (ss 0.1328 V + 1.664 mV a code, ff 0.1476 V + 1.844 mV a code: the step follows vdd), INL 0.24, DNL 0.20 code; into the real filter through its switches, to 1 code in 38 ns at tt | `benches/blocks/dac_tb.sp` (`make blocks`, tt); ss and ff from bench `model` |
| cmp | 23 | StrongARM and latch, 0 wrong decisions, worst decision 411 ps, 1.39 µW; offset worst of 5 seeds 8.3–10.5 mV (σ_Vt 25 mV/√nfin), not cancelled: the relock row holds with the preset shifted by the worst seed's offset (bench model) | `benches/blocks/cmp_tb.sp` (`make blocks`, tt); offsets from bench `model` |

## Closed loop

See the README's table of results; `doc/lock_tt.png` is the lock transient of the whole
transistor loop woken at tt (bench `loop`, run whole), and `doc/phase_noise.png` the model's
phase noise by source at tt (bench `model`, an estimate). The registers are in
`doc/registers.md`.

## Margins under doubled wire loads

No analog block is drawn on ASAP7, so the locked corners carry 0.30 fF on every local net, twice
the specification's 0.15 fF estimate, as the stand-in for layout. The table gives each row's
worst figure and its margin to the limit at both loads, over every corner and point of the row.
The 0.30 fF figures are those of the whole `signoff run` named below, and the 0.15 fF figures
come from `make wire-table` (each bench through `signoff sim ... --at cwire=0.15e-15`, logs in
`build/wire/`) on the same commit. A negative margin is a miss.

<!-- wire table: generated by scripts/wiretable.tcl, do not edit by hand -->
<!-- end of wire table -->
