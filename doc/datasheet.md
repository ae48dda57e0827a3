# papyx datasheet (pre-layout, first cut)

5.6–6.8 GHz harmonic-mixer dual-feedback fractional-N PLL, ASAP7, 0.7 V ±5%, −20 to 105 °C.
Every figure names the run that made it; block figures are from each cell's own bench in
`benches/blocks/` (run by hand with `tclsh scripts/spice.tcl CORNER DECK`), loop figures from
signoff's benches. Nothing here is extracted: the cells are simulated from their schematics.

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
| clk_div | out | divider output: the PFD's ref and the MASH's clock |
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
| vco | 45 | 3 slvt stages, l 40 nm, pull-down starved by vctl; 32 bands, each bit 2^k merged unit branches; tapered taps (8, 32 LVT fins); 3.54–9.59 GHz over bands at vctl 0.2–0.5 V (25 °C); band 20: 5.99/6.21/6.56 GHz at 0.2/0.3/0.5 V, K_vco 2.2 GHz/V near 6.2 GHz; 0.28 mW with the taps driving the mixer | `benches/osc.sp` |
| obuf | 6 | 11.2/10.0 ps edges into 22 fF, duty 49.8%, 96 µW at 6.8 GHz; 49.0–50.3% over 8 mismatch seeds at tt, ss, ff | `benches/blocks/obuf_tb.sp` |
| mmd | 87 | TSPC ÷15..18, 0 wrong ratios of 42 at tt 6.22 GHz, ss 7.5 GHz, ff 9.5 GHz; passes 9 GHz at ss; 7.6 µW | `benches/blocks/mmd_tb.sp` |
| lodiv | 26 | ÷4 of the LO, 1.2 µW | `benches/blocks/lodiv_tb.sp` |
| hm | 16 | sampled difference of p0 and p1, prefilter, order-3 postfilter; IF 4.55 mV at ifa with ideal taps; image 24.7 dB below the IF (R3 asks 45) | `benches/blocks/hm_tb.sp` |
| lim | 12 | self-biased, AC-coupled; duty 50.1%; τ of hm+lim 0.64 ns (1.25 ns ss); hm+lim 75 µW | `benches/blocks/hm_tb.sp` |
| pfd | 30 | tri-state, reset loop of five gates, no dead zone (linear through ±5 ps), offset 0.57 ps | `benches/blocks/pfd_tb.sp` |
| cp | 40 | current steering, 1 µA steps, dump node buffered; UP/DN mismatch 0.17% (code 12) over 0.2–0.5 V; pfd+cp 40 µW | `benches/blocks/cp_tb.sp` |
| lf | 6 | R1 2.8 kΩ, C1 38 pF, C2 1.52 pF (C1/C2 = 25); preset to 1 mV in 75 ns (95 ns ss) from 300 Ω | `benches/blocks/lf_tb.sp` |
| vbias | 11 | beta multiplier, I = ΔV_GS/R with R of R1's kind: 1.04 µA; I·R within −1.3/+2.1% over ±20% R; start-up 12.7 ns | `benches/blocks/vbias_tb.sp` |
| dac | 28 | 8-bit R-2R and buffer, 0.140–0.588 V, 1.755 mV a code, INL 0.24 LSB; to 1 LSB in 55 ns (94 ns ss) into the filter | `benches/blocks/dac_tb.sp` |
| cmp | 23 | StrongARM and latch, ±2 mV decided at 0.15–0.55 V; σ offset 5.0 mV (20 seeds) | `benches/blocks/cmp_tb.sp` |

## Closed loop

See the README's table of results; `doc/lock_tt.png` is the lock transient of the whole
transistor loop at tt (bench `loop`).
