# Design failures

Each failure met while building papyx, with its cause and fix. Newest last.

## Frame and benches
- **No operating point at ss, −20 °C in the bias and PFD benches.** Newton ended in NaN before
  the transients of `vbias_tb` (en low, on the cell's floating start-up node) and `pfd_tb`. Fix:
  the supplies ramp over 1 ns and the transients start from the ramp (`uic`); pfd_tb's pump
  loop and bias lines start near their working values and its first edge comes at 20.5 ns. At
  ss, −20 °C the reference then starts in 19.9 ns at 0.707 µA, and the PFD gain at code 12 is
  8.3 µA. The pump bench `cp_tb` still finds no operating point there (four pumps end in NaN even
  with an ideal bias, one pump alone converges); it is listed in signoff/pending.
- **The output buffer bench counted edges from time zero.** Cycles 35 to 45 of a 7 ns run were
  never reached where the ring is slow (6.2 GHz at ss, −20 °C; 5.0 GHz at ss). Fix: every window
  counts 10 cycles from the first edge after 5 ns, in an 8 ns run (4 cycles and 6.5 ns for the
  mismatch seeds).
- **A deck error passed as success.** `scripts/spice.tcl` looked for `error` with Tcl's `\b`,
  which is a backspace in Tcl, not a word boundary, and it ignored ngspice's exit status, so a
  run with `Error:` lines or a crashed ngspice (empty log) exited 0. Fix: `\y`, and the exit
  status is checked.
- **`.meas` in a `.control` loop.** Deck `.meas` lines with `{param}` levels fail when a `tran`
  is re-run from `.control`, and vectors made after an analysis vanish when the plot changes.
  Fix: measure inside `.control`, define vectors before the first analysis, pass levels in
  `set` variables.

## vco
- **Enable held 20 µA with the ring off.** One footer shared by all stages: holding n1 low
  pulled the shared source node low and opened n0's pull-down against its pull-up. Fix: an
  enable device per stage between its pull-down and the shared node.
- **Ring 2.45× faster at ff than at ss.** The node load was mostly capacitors carrying the ±20%
  spread, on top of the device spread. Fix: the fixed load is a MOS gate (it follows Vt); only
  the band bank uses spread capacitors. The top band's ss-to-ff ratio fell to about 1.4.
- **Band steps not monotonic.** Switch fins (1, 1, 2, 4, 8) were not in proportion to their
  capacitors, so the upper bits were under-weighted. Fix: fins 1/2/4/8/16, one R·C for every bit.
- **No operating point with every band switch off** (floating bank nodes). Fix: the oscillator
  bench starts with `uic` and en low for 100 ps.
- **Band 16 at or below band 15 at ff** (ff −20 °C: 7.168 then 7.166 GHz at 0.35 V; overlap −99
  at all three ff temperatures). Each bit's branch carried one fixed wire load (`cwire`, 0.15 fF,
  not spread) on its internal node: b0–b3 carried four, b4 one, against a 0.29 fF unit at ff.
  Fix (second cut of the ring): every bit is 2^k unit branches, merged: 2^k switch fins, 2^k × 0.20 fF and
  (2^k − 1) × cwire (× cspread, as every C) of branch wire beside the netlister's one, so the
  parasitic scales with the weight. ff −20 °C: step 15→16 now 0.12 GHz (neighbours
  0.16–0.18), overlap_min 1.6.
- **Taps too weak for the hm input** (2-fin inverters into the 1.5 kΩ/45 fF prefilter: p0 about
  0.18 Vpp at tt). Fix (second cut): a two-inverter taper per tap, 8 then 32 LVT fins; p0 swings
  0.60 Vpp (0.03–0.63 V, 90 % of 0.665 V) at ss 105 °C, 6.8 GHz, and 0.65 Vpp at tt, 6.2 GHz.
  The larger tap input is paid for by the fixed MOS load (68 to 61 fins), which keeps band 20
  at 6.22 GHz at 0.30 V (tt).
- **Top-band overlap tighter with the unit branches** (0.32 at bands 30→31, ss 105 °C, with a
  0.24 fF unit): the branch wire made the LSB step a larger share of the node. Fix: 0.20 fF
  unit; 0.43.
- **Oscillator bench too slow at 0.30 fF** (96 separate 4 ns transients at 1 ps, about 7 min of
  one thread a point). Fix: `scripts/tuning.tcl` runs one transient a band, vctl stepped 0.2,
  0.35 and 0.5 V by a PWL source, one period of settling and five periods timed in each window,
  at 50 points a cycle of the band: 86–114 s of CPU a point, frequencies 0.05–0.15 % below the
  1 ps runs at tt.
- **A crossing timed before its window.** `meas … when … td=` times a crossing within one step
  after td from the point before td (band 18 at tt read 0.45 % low at a 3.5 ps step). Fix: the
  first rise after td is skipped.
- **Overlap 2–3 % low when one band ran at a finer step.** The step's error (about −0.1 % at 50
  points a cycle) cancels in the overlap only when both bands share it. Fix: every band runs at
  close to 50 points a cycle.
- **A band's frequency depended on the band measured before it** (0.01–0.03 %, enough to move
  the preset word by one LSB once only the bands the calibration visits are tuned). Fix: each
  band takes its step and windows from a short pilot of its own, sized from a fixed table of
  nominal frequencies, so every band runs at 51.5 points a cycle. The overlap reads within ±1 %
  of 1 ps runs (0.6049 against 0.611 at tt), the resolution that 0.01 % of frequency gives it.
- **Timestep too small in the pilot** at 20 points a cycle of 1.5 times the nominal frequency
  (bands 1, 3 and 9 at tt). Fix: the pilot runs at 50 points a cycle of that frequency.
- **One band could not be tuned alone**, because a vector of one element is a scalar in ngspice
  and cannot be indexed. Fix: every vector in the tuning deck carries a spare element.
- **The tracking path cannot hold the ring over every calibration condition.** With the word at
  2048 the ring moves about 33 % between 0.735 V, −20 °C and 0.665 V, 105 °C (−1753 ppm/°C and
  5.40 GHz/V at band 22, tt). A 12-bit word with steps of at most 0.5 MHz spans at most 33 % in
  all, and the built one spans 21.5–22.3 % with steps of 0.38 MHz on average and 0.79 MHz at
  most, so a calibration at one extreme cannot be tracked at the other (bench drift: vctl
  needed 0.21–2.9 V, extrapolated where the word saturates). Four references for the track
  current were tried: a resistor (dropped, about twice the pushing by estimate); the constant-gm
  bias (drift at word 2048 fell to 4.3 % over temperature, but K_vco collapsed at 105 °C, with
  band 22 moving 5.825 to 5.903 GHz over vctl 0.28–0.42 V); half of each (bands 30 and 31 stop
  overlapping at tt 105 °C); and a temperature-flat reference, which is kept. Starving the ring
  harder when hot pushes it towards its unstarved speed, where K_vco collapses. The supply term
  was not reduced (5.40 GHz/V against 4.36 before); a regulated rail was not tried.
- **The track DAC's noise reaches the ring.** The mirror into the ring's footer carries the
  DAC's current noise, so the ring's share of the jitter estimate rose from 2.62 to 3.47 ps at
  tt, f_LO 1.60 GHz (bench model). The phase-domain model also shows the tracking rule's
  one-step dither as a −32.6 dBc line at 2.86 MHz at constant temperature. A low-pass of 2–10 µs
  between the DAC and the ring brings the steps to 0.1–0.15 ps rms and the line to −49 to
  −53 dBc in the model, but its capacitor must stay charged through standby for the wake.
- **The ring's operating point fails at some bands and corners** once the track DAC is beside
  it. Fix: the tuning and drift decks run those points again from zero, timed after 8.3 ns.

The ring's rebuild for noise (a strongly starved ring ten times wider, its track footer behind a
low-pass, a 13-bit track DAC):

- **A lightly starved ring, scaled six times,** gave a ring share of 1.48 ps at ss, f_LO
  1.32 GHz, but only 15.7 % of track authority at tt, because the fixed and vctl footers carried
  half the current. Fix: the track footer carries almost all of it.
- **A vctl footer of slvt at 120 nm alone** let the gain vary −36/+21 % over half a band at ss;
  a parallel rvt footer flattened it only in the light ring. **The old vctl footers in the
  starved ring** gave 14.7 GHz/V. Fix: 7 fins at 20 nm.
- **A large always-on track current with R1 of 600–1350 Ω** either put the footer in strong
  inversion, so the ring saturated near 9–10 GHz, or left the ring 18–35 % fast at both supply
  and temperature extremes, because I·R1 of 2–3 nUt amplifies every change of the reference.
  Fix: R1 = 571 Ω (about 1 nUt) with 13824 always-on units.
- **The starved ring at six times** gave 2.15 ps at ss, f_LO 1.32 GHz. Fix: ten times, and the
  track footer at 240 nm.
- **The ten-times ring with an 8-fin, 40 nm vctl footer** missed `cover_low` at ff, −20 °C
  (6.00 GHz) and varied its gain 19–21 % at ss. Fix: band units of 0.23 fF, a load of 100 fins
  a scale unit, the vctl footer at 20 nm.
- **A pull-up of 120 fins with taps of 8/8 fins** put the tap duty at 64 % and raised the ring's
  second-harmonic product from −37.0 to −31.1 dBc (`frac_spur_high` −25.3 dBc at ss, f_LO
  1.32 GHz). A weaker pull-up (80 fins) fixed the duty but gave 2.22 ps and 20–23 % of gain
  variation at 105 °C. Fix: a skewed first tap (12 P, 4 N fins); the ss figure stays 1.6 dB
  worse than with the earlier ring.
- **A PMOS switch for the low-pass** barely conducted with tg at 0.2 V; an NMOS did.
- **The track node isolated through standby drooped 11–20 mV a ms** at 105 °C (ss and ff),
  whatever the switch, because the track footer's gate (6000 fins at 240 nm) leaks, and the
  ring moves 94–179 GHz/V with that node: about 1 MHz a µs of standby at ss and 3.6 at ff, so a
  standby of 1 ms woke the model's ring 0.77 GHz off at tt and it never relocked. Fix: the track
  DAC stays on through standby (about 0.06 mW) and drives the node through the low-pass's
  resistor, with no switch; the node's level then does not depend on how long standby lasts.
- **The ring's start kicked its track node** by +1.04, +0.70 and +1.77 mV at tt, ss and ff
  with 40 pF, because vsn steps from 0 to about 0.2 V at the wake and couples through the track
  footer's gate, so the ring woke 109 MHz fast at tt (317 MHz at ff), and the model's relock
  at tt rose from 0.62 to 1.01 and 1.11 µs. Fix: 400 pF behind 15 kΩ (the same 6 µs), which cuts
  the kick tenfold, and 85 fF from tg to the enable's complement, which falls as vsn rises and
  takes the footer's charge back: −1.7, −0.6 and +6.2 MHz remain at tt, ss and ff.
- **The whole transistor loop ran its ring 0.7–1 % faster than the tuning run** at the same
  band and vctl (6.275 against 6.231 GHz at tt, band 24, 0.398 V), so its free run put the lock
  25–33 mV from the model's. The stage enables (1440 fins) couple the stages' swing into en,
  which the deck drives through 200 Ω and the tuning run from an ideal source; an ideal en gave
  6.231 GHz. Fix: 2 pF from en to vss inside the cell (6.232 GHz behind the same 200 Ω). A start
  from zero with the track DAC unsettled added another 25 MHz; the loop decks now start the
  DAC's nets at their operating point.
- **The drift bench's start from zero** released tg from a DAC still at 0 V and read a ring at
  14.4 GHz. Fix: tg is held until 20 ns. One step of the tracking's quadratic left vctl at
  0.44 V at ss. Fix: up to three secant steps.
- **An AC analysis of the running ring for the low-pass's time constant** gave 118 µs from the
  ring's metastable operating point. Fix: the node's capacitance and conductance are read with
  the ring in standby, where it is static.
- **`track_step` after three attempts**: 0.631 MHz at ss,
  0.638 at tt, 0.652 at ff against 0.5 MHz, with the vctl rows met. With 20480 always-on units
  the step fell to 0.444 MHz, but vctl then ran over 0.10–0.54 V at tt. The word's law is
  exponential in kT/q (the footer sits in weak inversion), so each step at −20 °C is about 18 %
  larger than at 25 °C; a reference in trk proportional to absolute temperature is the next
  attempt.
- **The top band could not reach 6.8 GHz between the temperature's ends.** At ss, 0.665 V, band
  31 at 0.5 V gave 6.91 GHz at 25 °C, 6.73 at 45 °C, 6.72 at 60 °C and 8.12 at 105 °C with word
  4096 (scripts/tuning.tcl with the tap loads, runs by hand), and papyx_ctrl's calibration for
  6.800 GHz (f_LO 1.60 GHz, F = 0xFFFF) failed at 45 °C, because the trim refuses a preset word
  above 0.5 V. Bench osc ran its rows at −20, 25 and 105 °C only. The footer's current was the
  DAC's current times exp(I·R1/(n·kT/q)): the exponent of about 1.3 fell 25 % from −20 to 60 °C
  as kT/q rose; the LVT PMOS diode of the DAC's reference ran at 37–160 mV of drop, so units at
  0.45 V carried about 6.6 times its current at ss, 105 °C where 4 was meant, rising steeply
  above 60 °C; and the exponent passed every change of the reference to the ring about 2.2 times
  over. The same exponent put the band plan on the R spread: ff, 0.735 V, −20 °C with R and C ×
  1.2 gave band 0 at 7.41 GHz, and ss, 0.665 V, 105 °C with × 0.8 gave band 31 at 6.64 GHz. Fix:
  no resistor, the diode at 360 fins so that the footer mirrors it 6000:360, and RVT PMOS for
  the reference diode and every unit, whose drop stays at 88 mV or more. The footer's current at
  word 4096 then moves by under 5 % from −20 to 105 °C at every corner (operating points run by
  hand, not kept), the ring's top at ss is 7.32–7.71 GHz at every temperature and supply run
  (`make osc-range` and the CI run of ae5d648), and the word's law is linear, so its largest
  step is 0.355 MHz and `track_step` is met with a word that spans 30.7–32.5 %. Bench osc now
  judges the top at ss, 45 and 60 °C too (`cover_high_mid`, `cal_top_mid`), and `make osc-range`
  runs it at 0, 45, 60 and 80 °C at every corner and supply and at the crossings.

## pfd and cp
- **No code current.** The code bank fed an NMOS diode directly, so both sides sank current.
  Fix: fold the code current through a PMOS diode into the NMOS diode.
- **Dump node railed.** With unpaired pulses the dump buffer could source only its tail
  current; the node swung 0.02–0.73 V and the pump gain was lopsided (2.16 against 2.43 fC at
  ±200 ps). Fix: 100 fF on the dump node and a 4 µA tail.
- **Static phase offset of about 4 ps.** UP's switching gap sent charge into the output while
  DN's took it from the dump node. Fix: one more inverter so upb leads up, putting both gaps at
  the end of the pulse, into the dump node. Offset now 0.6 ps at tt.
- **No operating point with the PFD enabled.** Its reset loop (five inversions) is a ring with
  no stable DC state. Fix: the PFD's en is low through the operating point.
- **No operating point at ff (−20 °C).** Disabled and unselected paths float on leakage. Fix
  in the block benches: `rshunt=1e12` and a nodeset near the pump's working point.
- **UP headroom at ss.** At code 24 and 0.5 V the UP source left saturation: 7.6% mismatch.
  Fix: UP and replica PMOS from 24 to 48 fins; 2.75% now.

## lf and obuf
- **Output stage too small.** A 6p/6n output stage never reached 80% of the swing at 6.8 GHz:
  ASAP7 RVT gives about 35 µA a fin. Fix: size from the load current (0.5 mA into 22 fF):
  42p/36n.
- **Preset switch far weaker than assumed.** Transmission-gate resistance in the 0.15–0.55 V
  window is 10–47 kΩ a fin at ss. Fix: 200 LVT fins for the C1 switch (SLVT leaks 6× more for
  the same resistance; RVT would need about 550 fins).
- **The filter's block bench never ran to its end.** At every corner it stopped with "timestep
  too small" at `xbp.g2` before the preset: the comparators' output latches started from their
  balanced operating point and resolved in the transient with trap ringing (q1 alternating
  0.30–0.44 V from step to step). Fix: `.ic` on each latch's q and qb; `lf_tb` completes at tt,
  ss and ff in under 3 min each.
- **The output duty followed the ring's tap.** The buffer repeated p2's 57 % (56.4 % at tt), and
  over 20 mismatch seeds of the ring and buffer it gave 54.4–58.6 %, because p2 itself spreads
  over 54.9–58.9 %. No sizing of the buffer fixes both. Fix: a duty loop in `obuf` (input
  AC-coupled, its level set by an inverter amplifier from the output's average): 48.59–50.29 %
  (bench duty).
- **The open preset switches leaked with vctl's distance from the DAC.** At ss 105 °C with
  130 mV across they leaked −0.52 to +0.90 nA. Fix: T-switches whose middle node follows vctl
  while open. The part of the leak that depends on the DAC's level is under 0.3 pA, and 0.10 nA
  stays at ss.

## Behavioural loop and MASH
- **Icarus and Verilator d_cosim in one deck crash ngspice** (exit 139, empty log). Fix: the
  divider model and the MASH run as one Icarus element.
- **MASH never reset; the loop ran away.** rst_n was low from t = 0, so Icarus saw no edge,
  m stayed X and the divider stopped. Fix: rst_n falls at 60 ps in every deck.
- **ngspice stopped advancing in the behavioural loop.** At a divider output event that lands
  within rounding of a time point, the trapezoidal rule took zero-length steps without end (tt,
  570.98 to 820.98 ns, every seed). The MASH's co-simulation was not the cause: the stall stays
  when the MASH is played back from a table. Fix: the behavioural deck integrates with Gear, and
  the MASH's codes are generated from rtl/mash2.sv before the run and played back by a d_state
  table, which keeps a second simulator out of the transient.

## mmd and lodiv
- **Operating point NaN on every node of the TSPC divider.** Clocked devices are off at DC, so
  dynamic nodes float, and BSIM-CMG adds no gmin: the matrix is singular. Fix:
  `.options rshunt=1e10` in every deck that holds TSPC cells (the loop deck too).
- **A `.control` check silently skipped, and a file named `vh)` written.** `>` and `<>` inside
  `let`/`if` are read as output redirection. Fix: write `gt` and `ne`.
- **Ratio 16 executed as 17 at ss** (`mmd_tb` at ss 7.6 GHz: 8 of 34 wrong, every 16 counted
  as 17, and the same at 6.8 GHz). The m1 register holds `nm1` by charge while its clock is low
  in S1 and S2, and its last stage had the data device next to the output. When the stage-2
  node precharged, `nm1` shared its charge with the node below it and a held 1 fell to 0.36 V,
  so both halves of the m1 term in the swallow gate conducted, `m4` fell slowly after S0 and the
  prescaler divided by 4 in S1 as well. Fix: the clock device of the last stage of both ratio
  registers is placed next to the output, and the registers and the m1 term are clocked by
  `capture`, a static inverter of `x`, because `nx` itself sags to 0.42 V while `r2` is low.
  `mmd_tb` then gives 0 wrong of 34 at ss 7.6 GHz, tt 9.4 GHz and ff 10.8 GHz.
- **ngspice's control-language variables are lost after the next run** (or a `linearize`), so
  a figure set in the first run vanished before the bench printed it. Fix: values carried
  across runs in `set` variables.

- **A 200-division hand-off run takes a night.** The MASH synthesised to kit cells is 327
  cells and about 3,490 transistors, 35 times the divider, and each 1 ps point of the run costs
  three solver passes: 0.86 ns of run a minute at ss and 0.80 ns at ff, so 200 divisions need
  8.5 h of one thread at ss and 6.5 h at ff. Fix: the 200 MASH codes run as eight segments side
  by side (at ss 7,900-8,000 CPU-s each with sixteen runs sharing eight cores, 0 wrong of 200), each with its accumulators preset at reset (the preset bits' flops have set and
  reset swapped in a copy of the netlist) and its expected codes from the RTL with the same
  preset.
- **Twenty lossless lines made the hand-off sweep seven times slower.** The added delay in
  the ratio path was a `T` line a bit and probe. Fix: an event-driven delay (ADC bridge,
  `d_buffer`, DAC bridge) with the bridges' 1 ns default delays set to 1 ps in and a 20 ps
  ramp out, so the pin crosses half the supply one added delay after the MASH's bit.
- **A node named like a deck variable hid it.** ngspice reads node names as vectors, so a node
  `treq` replaced the variable `treq` and a measure failed. Fix: the parameter nodes are named
  `par_treq` and `par_span`. The hand-off deck also saves only the nodes it measures, because
  the MASH's 2,000 nodes over 450,000 points would take gigabytes, and its edges and ratios are
  found by Tcl from `wrdata` files, because a failed `meas` fails the run under
  `scripts/spice.tcl`.
- **A probe divider out of step before the MASH's reset.** In the ss sweep the 10-period probe
  started 263 ps late, because the MASH's outputs are random before its reset and each probe
  sees them at its own delay. The check reports such a probe as failing, which can only
  understate the margin; the first wrong ratio at ss comes at 9 periods in any case.

## hm and lim
- **IF at ifa only 2.5 mV at first.** Equal RC sections loaded each other and the hold node
  drained into the first. Fix: a source follower after the hold node; each RC section twice the
  impedance of the one before.
- **Lines at 320, 700 and 60 MHz only 20–32 dB below the IF.** NMOS-only switches at mid-rail:
  their resistance moved with the signal, and that distortion folds next to f_IF. Fix:
  transmission-gate switches, and a prefilter that cuts the swing at the switches to 0.26 Vpp.
- **The follower made a 700 MHz product at −24 dBc.** Its signal current was about its bias
  current. Fix: bias at ten times the signal current (about 250 µA, 16 fins).
- **Limiter duty 33% at ss with 0.6 mV at its input.** The second stage's trip point differed
  from the footed, self-biased first stage's. Fix: stage 2 is a copy of stage 1 with its own foot.
- **Image 25 dB below the IF, not 45 (R3, open).** A hold at f_LO rejects the image at
  f_LO − f_IF by about 9 dB, and three real RC poles add at most about 29 dB between f_IF and
  3 f_IF. Not fixed yet: it needs complex postfilter poles or sampling at 2 f_LO (listed in
  signoff/pending).
- **The image came back 18–31 dB below the IF** at the limiter (R9), so `frac_spur_high` missed
  at −20.2 dBc. Three rebuilds of the cell, each with non-overlapping sampling clocks made in the
  cell from `lo`, one S/H at f_LO and the old prefilter, were run through bench model's front end
  (the analysis settings of the first differ from the other two, so their ranking is approximate):
  1. Five AC-coupled inverter band-pass stages (20 kΩ/47 fF in, 70 kΩ ∥ 14 fF feedback), 4-fin
     track gates: −32.1 dBc at ff, f_LO 1.32 GHz (image −34.9, the ring's second harmonic's alias
     −32.8 dB), −30.1 dBc at ff 1.60 GHz.
  2. Six stages, the first two at a gain of 1.75: −34.18 dBc at ff 1.32 GHz (image −39.7 dB),
     the best figure, but its gain at ss is 6–8 dB lower than the first's.
  3. The first with 8-fin track gates and an output pole: −38.6 dBc at tt 1.32 GHz (image
     −49.8 dB) and −32.5 dBc at tt 1.60 GHz, −32.8 dBc at ff 1.32 GHz, −23.3 dBc at ss 1.32 GHz,
     and at ss 1.60 GHz the limiter saw about 1 mV and the front end found too few edges.

  A fixed RC filter under the ±44 % time-constant spread between ss and ff cannot hold 45 dB of
  rejection together with a flat IF and a quiet low end: at ss the IF fell to 1–3 mV and the
  line at f_IF ± δ rose to −16 dBc, and the active stages put 2.1–2.7 mV rms of noise on the
  limiter's input. The line at f_LO − 2 f_IF sat at −23 dBc on the hold node in every attempt,
  because the taps are 120° apart, so even harmonics do not cancel in their difference. The
  first cell is kept, and `frac_spur_high` stays open with these three records. The next attempt
  needs a filter whose corner follows the corner (a trimmed or replica-tuned pole) or a higher
  IF so that the image lies further from it.

- **The rebuilt mixer's first versions gave 7-25 mV of IF at ss, f_LO 1.60 GHz,** against
  110-170 mV at ff (a helper's front-end runs by hand, not kept). The held IF itself is only
  29-41 mV at ss against 118-148 mV at ff, because the four-section prefilter's poles move down
  1.44 times at ss, onto a 6.9 GHz input. Fix: gain after the postfilter, chosen once after enable
  by a peak detector, so the limiter sees 61.6 mV or more at every point.
- **The loop bench found no edges at ss, f_LO 1.46 GHz, with the rebuilt mixer.** The cell's
  tap loads (spice/tap_loads.sp) move the ring's tuning there by about 0.03 %, and with that
  table the calibration's plant (rtl/tb) reported loss of lock 1.1 us after locking and ran the
  band search again, so `calibrate` read band 16 in mid-search instead of 28. The lock detector
  samples its slip count on the IF's falling edge, because a locked loop puts the divider's edges
  at the IF's rising edges, but the plant set only the ring's frequency at lock, so a divider
  phase near the IF's falling edge let the MASH's dither flip the sample. Fix: the plant puts the
  IF's rising edge on the divider's once the loop has settled (band 28 again, the RTL bench
  unchanged at 0 failures and 97.4 %).
- **The rebuilt mixer's share of the jitter at ss was 0.56 and 0.58 ps** against 0.5 ps (whole
  CI run of d44e0bf). The hold's kT/C gave 42–62 mrad of the IF's phase and the limiter's noise
  25–35 mrad, because the prefilter's poles, 1.44 times lower at ss, left 31–45 mV of held IF.
  Three attempts failed (bench model's front end and limiter noise deck, run by hand at ss, not
  kept, and a CI run):
  1. Sampling caps doubled (12 fF at the hold, 24 fF in the slaves), their gates doubled and the
     last prefilter resistor halved. The held IF fell to 24–35 mV and the IF at the limiter to
     36–57 mV, so the share rose to 0.61–0.65 ps.
  2. Two RC poles near 1 GHz in front of the limiter's trip point (the helper's change of the
     limiter, not merged). The limiter's gain at f_IF halved and the share rose to 0.60 ps.

  3. Track gates of 16 fins with phase drivers of 8, beside the fix below, took the share at ss
     to 0.43 ps, but the fitted loop at ff stopped with "timestep too small" at 16.5 ns (CI run
     of 892dacf), and at 35.7 ns with the gates alone, while the cell without them ran through.

  Fix: the prefilter's caps at 0.8 of their value (first pole 13 GHz at tt, 9 GHz at ss), and
  the output stage at twice the current into 3 kΩ. The share is 0.45 and 0.46 ps at ss and
  0.10–0.23 ps at tt and ff (whole CI run of 035d350).
- **The IF's rising edges moved 50–64 ps rms with the rebuilt cell**, against 17–25 ps with the
  first cell (front end, each edge against the ring's phase less four LO cycles). The hold's
  images at f_LO + f_IF and 2 f_LO ± f_IF reached the limiter at −18 to −26 dBc, because a
  single output pole near 3 GHz followed the gain. The front end listed only the image, the LO
  and the ring's aliases, so the model's spur rows did not see them. Fix: two output poles,
  1.3 and 1.7 GHz at tt (edges 11–27 ps rms), and the front end lists every line
  n f_LO ± k f_IF with n > 0. A third pole brought the edges to 7–19 ps rms but left 47 mV of
  IF at ss, f_LO 1.60 GHz. Longer output devices, meant to raise the gain, starved the stage
  of headroom at ss (21 mV).
- **The ring's second harmonic passes the prefilter with the IF.** The taps are 120° apart, so
  their difference keeps the ring's second harmonic (13 dB below the fundamental at the taps,
  20 dB after the prefilter). A prefilter low enough to cut it leaves too little IF at ss, and
  real weights on the taps cannot separate it from the fundamental. Its alias at
  f_LO − 2 f_IF reached the limiter above the first cell's in three attempts. The first cell
  put it 32–43 dB below the IF in hm_tb, because its 2.4 GHz prefilter cut it with the IF.
  1. The rebuilt cell of d44e0bf: 31.4 dB below the IF at tt, f_LO 1.32 GHz (front end, run by
     hand).
  2. The prefilter's caps at 0.8 and two output poles (892dacf): 32.6, 36.8 and 30.3 dB below
     the IF at tt, ss and ff (hm_tb).
  3. A third output pole: 1.5 dB lower, but 47 mV of IF at ss, f_LO 1.60 GHz (front end, run by
     hand).

  The fix needs a ring with a smaller second harmonic, or a three-phase sequence filter on all
  three taps. Listed in signoff/pending (hm-products).

## vbias, dac and cmp
- **The comparator remembered its last decision** (over 2 mV of hysteresis): the set-reset latch
  loaded the StrongARM outputs unequally. Fix: an inverter on each output, then a NOR latch.
- **Comparator random offset σ 13 mV** with an 8-fin, 40 nm pair. Fix: a 32-fin, 80 nm pair:
  σ 5 mV; still above 5 mV at 1σ (open: an offset capture in the logic is planned).
- **DAC oscillated at ff with the preset switch open** (3 pF load): the OTA's output pole sat
  below the loop's crossover. Fix: OTA tail from about 2 to 12 µA.
- **DAC offset about 7 mV:** the OTA mirror's diode sat at 0.25 V against the output stage's
  0.36 V switching point. Fix: a 6-fin load; offset below 1 mV.
- **DAC operating points failed at some codes** (a megohm ladder at ss). Fix in its bench: `ic=`
  on the capacitors with `uic`, and `rshunt=1e12`.

## The whole transistor loop
- **No operating point for the whole deck** (gmin and source stepping failed, then "timestep
  too small"). The TSPC nodes of mmd and lodiv float at DC. A first try with `uic` ran, but
  started every capacitor at 0 V, so the 38 pF filter was still charging from the DAC when the
  preset opened (vctl 0.1 V instead of 0.31 V). Fix: `.options rshunt=1e10` and the pump and
  PFD disabled at t = 0: the operating point converges, with vctl at the DAC's word through the
  preset switch.
- **The loop took 40 min of one thread** at a 2 ps step ceiling (310k time points, nearly all at
  the ceiling). Fix: a 3 ps ceiling, 53 steps a cycle at 6.22 GHz (tool notes: 50 for
  frequency): 27.6 min, and the lock figure moved from 0.04 to 1.25 ppm on the first ring; still
  over the 20 minutes hoped for (in signoff/pending).
- **No operating point for the whole deck at ss**: the BSIM-CMG internal nodes of the ring's
  MOS load capacitors are singular there. Fix: the transistor loop decks start from power-up
  with `uic`, with both filter capacitors set by `.ic` to the held vctl; the standby state
  settles within the first nanoseconds, long before the bias is enabled.
- **The whole deck at 3 ps steps shifted the ring by 950 ppm at ff** against 1 ps (6.3946 and
  6.4007 GHz free-running, about 3 mV of vctl in lock). Fix: 2 ps at ff, 3 ps at tt and ss.
- **The preset word missed the locked vctl by 6–13 mV**: the word came from a straight line
  between two tuning points of a curved band. Fix: the loop bench takes the locked vctl from a
  quadratic through the band's three points.
- **The whole deck's loop ran away at ss** (vctl from 314 to 356 mV in 40 ns, with the preset
  15 mV above lock). The loop was released 17 ns after the ring started, before the limiter's
  output had settled (about 25 ns at ss), so the PFD saw too few IF edges and pumped up. Fix:
  the loop is released 37 ns after the ring starts, and the ten cycles get 40 ns more for the
  first steady IF edge.
- **The fitted run stopped 1.6 ns short at ff** on its step guard, set at 1.3 times the expected
  steps, which the divider's and PFD's events exceed. Fix: three times.
- **The gap figures were refused as printed in the wrong unit**: where the fitted run stands in,
  its settled vctl matches the model's to a few microvolts (0.003 mV at ff). Fix: the bench
  lists them as right as printed.
- **The settling comparison at tt moves with the release time** (3.0 %, 7.6 % and 23.05 % in
  three runs, then 31.16 %): the two cores started from different states. Both were preset at
  the model's lock (378.9 mV), 3.3 mV above the whole deck's own (375.6 mV), so the transistors
  also had a frequency step to remove. Their phase steps differed too, because the transistor
  divider's first edge after its reset falls on its prescaler's grid, 4 to 7 ring edges after
  the release (a run by hand of the divider alone at tt, not kept in the project), where the
  model's state machine leaves reset 8 edges before its first edge: first errors of −47 and
  −83 ps in a bench run at tt. At ss the transistor limiter's first steady IF edge also comes
  about 15 ns after the model's, so timing both from t_div_release gave the model a head start. Fix: a 16 ns free-running run of the whole deck
  (pump off, preset held) reads its own lock, and its preset moves to the nearest word; the
  model of its stimulus runs after it from the model's own lock plus the whole deck's measured
  offset (its vctl before the release less its settled vctl); each run is timed from its own
  release edge, and each decay is normalised by its own first error (5 ps for the model, the
  same fraction of the transistors' own first error). At ss and ff both wake runs start at the
  word nearest the band table's lock, which is the model's and the fitted core's own.
- **The lock figure at tt read 23.6 ppm with the run stopped at 280 ns**, with the deck started
  0.45 mV from its own lock: a phase step leaves a tail of about 80 ns in the loop filter (the
  model of the same stimulus reads 57, 34 and 11 ppm at 280, 340 and 400 ns). Fix: the whole
  deck runs 380 ns (6.2 ppm there, 18.6 ppm at 340 ns).
- **model_settle read 54.76 % at ss on the rebuilt ring** (CI run of b9cabf4): after the phase
  step the model overshot to +7.1 ps and the fitted core to +5.0 ps, and the model's tail crossed
  5 ps 40 ns later. The behavioural ring added the kick of its start on the track node
  (−0.58 MHz at ss) to a band table that already holds it, because the tuning reads a ring just
  woken; the fitted ring, from the same table, had it once. Fix: the behavioural ring starts on
  its table and the low-pass takes the kick back over its 6 µs.

## Logic
- **A lock check passed with the ring at its rail.** `4'(SPREAD)` of an int parameter stays
  signed, so the 4-bit spread (high − low) read 15 as −1. Fix: a 5-bit signed spread.
- **False loss of lock 2.6 µs after lock** (f_LO 1.32 GHz, tt, calibration tool). Both edge
  counters were sampled on `clk_lo4`, and in lock the two edges coincide, so the sampled
  difference took three values and the learning windows missed one of them. Fix: the divider's
  count is sampled on the IF falling edge, so it is constant in lock.
- **A `measure` command with `enable` low was cancelled at once** by the sequencer's
  stop-on-disable rule. Fix: the rule skips a measurement.
- **Status bits `busy` and `asleep` were read back swapped.** Fix: the read mux follows the
  register table.
- **Icarus rejects `inside` and an enum assigned from `?:`.** Fix: both rewritten as plain
  comparisons and case statements.
- **The bench's model moved the ring on a bus write, 60 ns before the modulator took the word**,
  which moved the slip count by one. Fix: the model follows the word the modulator holds.
- **Coverage read garbage** when each case's model was freed before the coverage was written.
  Fix: every model is kept until the end, and the reset has an edge so the asynchronous
  branches run.
- **The bench's reset never reached flops with a non-zero reset value** (the tracking word read 0
  until the first band search set it). The bench dropped rst_n 1 ns after start, before the reset
  synchronisers had released, so their outputs never fell. Fix: 30 ns of running clocks first.
- **The bench's model slipped one edge after about 2000 tracking steps.** Each step changed the
  ring's frequency until the next event re-solved vctl, always in the same direction. Fix: the
  model re-solves vctl at every step of the word.
- **The bench hung under the planted fault.** Waits for a comparator clock and for an IF edge had
  no bound, and the loop never locked. Fix: every wait is bounded.

## The model's block measurements
- **A copied cell carried every later cell.** Tcl's regexp takes its greediness from the first
  quantifier, so `([^\n]*)\n(.*?)\n\.ends` matched to the last `.ends`. Fix: the cell is cut
  out with `string first`.
- **Noise figures read from the wrong plot.** ngspice names every noise plot noise1 again after
  `destroy all`, and its warnings land on the same line as `echo` output. Fix: `setplot noise1`
  each time, and only numeric fields are parsed.
- **No operating point for the front-end deck.** The ring's MOS load capacitors leave an internal
  node singular. Fix: the deck starts with `uic` and sets the mixer and limiter nodes with `.ic`.
- **No operating point for the limiter-noise deck** at some points (ff with 0.15 fF of wire load,
  tt at −20 °C, both at f_LO 1.32 GHz; trouble at xhm.ca). With the LO held high, the sampler's
  hold node sits between gates and capacitors only, so the operating point is ill-conditioned,
  and a `.nodeset` of the clock inverters alone moved the failure to other points. Fix: the
  nodeset and gmin 1e-10 together, which found it at all 14 points tried (the six of a whole run
  at 0.30 and at 0.15 fF, and tt at −20 °C twice), with the gain and noise unchanged within
  0.01 % wherever the deck had converged before.
- **τ of the mixer and limiter read anywhere from 0.5 to 2.1 ns** from a 10 MHz frequency step,
  because the sampler's products move the limiter's edges by about ±0.015 cycles while the
  mixer is still settling. Fix: a 100 MHz step, windows after the limiter starts (24 ns at ss),
  and a quadratic drift fitted across the step.
- **The comparator's offset took 140–210 s of CPU a point**: five seeds, each a ramp of 30
  clocks at 1 ps steps. Fix: each seed bisects the input difference between ±20 mV in seven
  halvings (0.3 mV), one decision a trial from the operating point, with the same seeds and σ:
  20–23 s. The ramp read every seed 0–1 mV high, by its 1 mV a clock.
- **The front end's windows cannot start earlier**: with the line fit at 18–32 ns and the step
  at 32 ns, τ moved from 1.12 to −0.07 ns at ss and from 0.86 to 1.53 ns at tt, f_LO 1.60 GHz.
  The windows stay at 24–38 ns.
- **The front end gave no figures at ss, f_LO 1.60 GHz, on the cells with the track input**
  ("too few edges"): with 0.67 mV of IF at the limiter, its input coupling (60 fF into 500 kΩ)
  had not restored the trip point until 33 ns, so the limiter toggled only from there and the
  group delay had fewer than three edges before the step at 38 ns. With no phase margin at
  that point, the whole run also judged the filter-slip fault unable to catch anything. Fix:
  the windows start at 40 ns and the step comes at 54 ns (68 ns in all). At tt, f_LO 1.60 GHz, τ then read 1.49 ns
  against 0.67 ns with the earlier windows, and the phase margin 61.4 against 63.2 deg: the
  fit across the step still leans on where the windows sit.
- **The ring's noise rows were lost to ngspice's warnings.** The operating points of deck
  `noise_ring` print singular-matrix warnings unbuffered into the log that carries the echoed
  rows, and a warning that lands inside a row leaves it unparsed: 2 of 464 rows in the run of
  dc5fea5 at tt, f_LO 1.32 GHz, and 8 with the shared node's column added, each a frequency
  missing at one bias point. The new rows of vctl's pull come one a bias point, so a lost one
  fails the run. Fix: the deck appends its rows to `noise_ring.txt` (`echo ... >>`).
- **The ISF read the ring's gain 1.0–1.6× too high** (3.44 against 2.39 GHz/V at ss, f_LO
  1.32 GHz). The ISF deck started from `uic` with the real track DAC, which settles in about
  6 ns, so the ring was 4–7 % fast at the first kick and the bias points were taken on the
  unsettled ring; the ISF's mean was 1.79× the shift that a DC current into n1 gives. Fix: the
  track input is held at the DAC's own operating point and any low-pass node behind it starts
  there. Starting the DAC's own nodes with `.ic` did not work (pg jumped to 1.0 V and the ring
  ran at 242 ps for 4 ns).
- **Kicks of one sign bias the ISF through a term in q².** On the known-answer ring, kicks of
  +q alone read the ISF's mean 2.63× (2 fF nodes) and 1.52× (8 fF) the DC shift, and at ss the
  vco read +6 % and −7 % with +q and −q. Fix: a third ring is kicked with −q and the ISF is
  their difference over 2q.
- **A frozen vsn was not the cause of the gain's disagreement.** With the ISF fixed, vctl's pull
  at the frozen bias points gives 2.353 GHz/V against a local slope of 2.394 (0.98×) at ss,
  f_LO 1.32 GHz. The shared node is now carried by pushing (0.1 µA into vsn), which gives
  2.418 GHz/V (1.01×). Pushing with 1 µA was nonlinear (−3.95 and −5.59 MHz/µA at ∓1 µA).
- **The tuning run cannot give a local slope**: it keeps vctl to 1 mV and repeated readings move
  by about 1 MHz, up to ±6 % of the slope over ±5 mV. Fix: a deck of two rings 5 mV either side
  of the lock, repeatable to 0.03 %.
- **One trial of the comparator's offset found no operating point** at ff, f_LO 1.32 GHz, once
  the rebuilt ring put the lock at vctl 0.386 V; the bisection went on with the last decision and
  read seed 5 at −10.16 mV. Fix: `rshunt` of 1 TΩ, with which every trial converges and seed 5
  reads −0.78 mV (seeds 1–4 unchanged).

## Power bench
- **Yosys's abc crashed** ("ABC failed with status B") when the flops' Liberty came first in the
  list: the library that abc merges and caches in TMPDIR then has no inverter, and its `&nf`
  mapper crashes. A cache left in a shared `/tmp` breaks later runs even with the right order.
  Fix: the AO library first, the kit flow's abc script, and a private TMPDIR for each run.
- **Kit cells tied still find no operating point** in ngspice (gmin and source stepping fail).
  Fix: the logic decks start with `uic` and `.ic`, the leakage deck ramps its supplies from
  zero, and inputs that hold still are held by kit tie cells, never wired to a rail, because a
  device with drain and source on one node leaves BSIM-CMG singular.
- **`m=` on a subcircuit instance does not scale BSIM-CMG (OSDI) devices** in ngspice 45. Fix:
  merged logic gets its own supply, and the bench multiplies the measured current by the count.
- **The whole synthesised papyx_ctrl (about 110k devices) cannot run a transient in CI**: 3 ns
  had not finished after 12 min of CPU. Fix: cells whose pins all hold still are merged by kind
  and pin levels, held flops keep their real clock with the charge into their clock pins
  scaled, and only about 250 cells are simulated one by one.
- **The locked logic window found no start in the first whole CI run** ("timestep too small" at
  3.2 ps, singular internal nodes of an OA21 and an AND3) once the locked state had tracking on.
  Trapezoidal steps could not start from the flops' initial conditions. Fix: the logic decks run
  with Gear integration; the power bench at tt then gives 1.223 mW active and 0.104 mW standby.
- **The locked logic window stopped again at 43 ps at tt, f_LO 1.60 GHz** ("timestep too small"
  at the clock root's input, CI run of 892dacf), on the window that the rebuilt mixer's tuning
  gave. The clock inputs started at 0 V under `uic` while their sources started at the rail.
  Fix: the inputs start at their sources' levels, and the charge tolerance is a hundredth of the
  default (a tenth still stopped there).
- **The logic deck lost its clock-root buffer's cell.** With the trim's products spread over
  cycles, the synthesised netlist no longer used BUFx4, and bench power stopped on `unknown
  subckt: xroot_clk_lo4 ... bufx4_asap7_75t_r` (CI run of 0f3a001), because
  `benches/power/netlist.tcl` copied only the cells that the netlist uses while the logic deck
  drives every clock root through a BUFx4. Fix: the copy always takes BUFx4; `signoff sim`
  of bench power at tt then gives 2.381 mW locked and 0.102 mW in standby.
- **The track DAC's power read 0 mW** in the CI run of b9cabf4: bench power meters each block on
  the first vdd of its instance line, and trk's enable, now tied to vdd, came first. Fix: the
  last vdd pin is metered (0.056 mW locked, 0.036 mW in standby).
- **Standby read before the track DAC had settled.** The standby deck starts the DAC's nets at
  their operating point, yet its current rose from 0.009 mA over 2–8 ns to 0.045 mA over the
  8–28 ns window and settled at 0.082 mA from about 30 ns (tt, a run of the deck to 240 ns by
  hand, not kept), so standby read 0.127 mW where the settled draw gives 0.154 mW. Fix: the
  window runs from 60 to 80 ns.

## Crossings of the ranges
- **The bias, pump and PFD benches find no operating point at ss_cold** (and the pump's at
  ff_slow_rc), trouble at `nbias`. The bias and PFD benches now start from a supply ramp (Frame
  and benches); the pump's stays open.
- **The pump's UP/DN mismatch reaches −8.57 % at ss_fast_rc** (code 24, vctl 0.5 V). Open.

## Runs at 0.15 fF
- **The loop's fitted run stopped at ff with 0.15 fF** ("timestep too small" at 115.6 ns). The
  fitted core keeps the transistor core's trapezoidal integration while its ring dividers are
  XSPICE events, the hazard for which the behavioural core runs Gear. Open: Gear would change
  the fitted figures at the locked corners, so it waits for a whole run. With the wake in lock
  and the standard time-step tolerance (bench loop of e1fb453) it stops at 14.7 ps, during its
  start from zero; with ngspice's own tolerance of 1 for XSPICE decks it passes that and stops
  at 3.01 ns, where its ring starts.
- **The power bench's leakage deck stopped with 0.15 fF** ("timestep too small" at 77 ps on the
  supply ramp, at the first cell's output). Gear, as the logic decks use, lets it finish, but
  the locked logic deck then stops at 273 ps (clk_lo4_in), and at 0.30 fF Gear moves the
  figures to 1.2224 and 0.1038 mW (from 1.2230 and 0.1043). Open: the bench is kept as the CI
  ran it.

## Planted faults
- **The two circuit faults were not caught** in the first whole run: signoff patches the cell's
  schematic in its copy, but the benches read the netlists in `build/netlist`, which nothing
  rebuilt, so the pump and the filter were simulated unchanged. Fix: each circuit fault's entry
  rebuilds the netlists (`build = "make netlist"`).
- **The filter slip errored instead of failing** in the next whole run: with C2 ten times too
  large, the wake deck (bias start-up and preset) stopped at ff −20 °C, f_LO 1.60 GHz, with
  "timestep too small" at `nbias` on the bias cell's 20 ps enable edge, so the model bench gave
  no value there and the fault counted as not caught. Fix: the wake deck runs at reltol 1e-4;
  the slip's phase margin there is then 29.0° (limit 50°). The clean design's bias start-up
  reads 2.7 ns at tt, f_LO 1.60 GHz, against 3.8 ns at the default tolerance; the preset's
  settling is unchanged (24.0 ns).

## CI time
- **The whole CI took 45.4 min on 8 cores**, over its 45: the spec check's longest point, the tt
  loop, waited 2 min for free cores and then 3.2 min for block figures that only its model
  decks need, and each fault's copy gets 2 of the 8 cores, so the filter slip ran the model
  bench's six points in three rounds of 5.5 min. Fix: the loop bench measures the codes,
  starts the whole transistor deck and then measures the rest beside it; the front end, ring ISF, wake and comparator-offset decks run side by side, and so do the
  spur, relock and injection runs of the model bench: 38.1 min. Listing the loop bench first in
  `signoff/papyx.toml` did not help: signoff still started its points after osc's and model's.
- **Three oscillator points timed out in a whole run** (ff at 25 and 105 °C, ss at −20 °C, each
  past the bench's 10 minutes). With the tracking path beside the ring, bench osc starts each
  band from an operating point and runs failed bands again from zero, and the run added benches
  power, duty and the longer drift, so on 8 cores a point took 8–10 min of wall time for 4–5 of
  CPU. Fix: the time-outs of osc, model, drift, duty and power are set to about three times a
  point's time under that load (signoff/papyx.toml `minutes`).
- **The faults' copies ran the model bench again from scratch** (11 CPU-min a point, six points
  for the filter slip), although the slip touches no block but the filter. Fix: scripts/measure.tcl
  keeps each block deck's log and waveforms in build/cache under the digest of the deck, its
  corner header and the cells it places, and the copy, which carries the build folder, takes the
  decks that the slip leaves alone: 4.4-4.8 CPU-min a point in the run of 299f2d5.
- **The whole CI run of 299f2d5 took 79 min and 326 CPU-min**, still over the 45 min and 200
  CPU-min. signoff starts benches in the order of the locked rows, so bench loop, whose tt point
  runs the whole deck for 30-47 min, starts only after osc, model, power and duty, 17-19 min in.
  The front end's longer windows (68 ns) raised a model point to 11 CPU-min. Not fixed; the row
  ci-time in signoff/pending keeps the figures.
- **No whole CI run of this work finished in its session.** The run of 70fff0b was stopped once
  bench power had failed (its locked logic window found no start). The run of 64868a7 was
  stopped once three osc points had timed out. The run of dc952d1 carried a pending row for
  `drift_vctl_low`, which bench drift meets (0.212 V at ff), and signoff fails a pending row
  under which nothing fails; the next commit removes it. Each whole run now takes over 45 min
  on 8 cores, because benches power, duty and the longer drift share the machine with the loop.
- **The whole CI took 51-62 min and 245-292 CPU-min** (runs of d639a7b and 617366c, the same
  benches on different days). The CPU of every process of the run
  of 617366c, sampled every 3 s: bench loop 120 CPU-min (its fitted runs at ss and ff 37, the
  whole deck at tt 33.5, the ten-cycle runs 26, its block measurements 20), model 44, osc 38,
  power 22, the faults 20, drift 16.5, duty 7.5. Fixes, all run in the whole CI run of e1fb453:
  - the loop's wake decks (the model and the fitted core) start in lock as the whole deck does
    (bias at 0.5 ns, ring at 3 ns, release at 40 ns) and stop 440 ns past the release, against
    a wake from 2 ns to a release at 110 ns and a stop at 650 ns; at ss the settling gap fell
    from 59 to 7.6 %;
  - the ten cycles at 3 ps at ff too (2 ps served the lock figure, which they no longer give);
  - the fitted core and the whole deck solve with KLU and keep the standard time-step tolerance
    (ngspice lowers it from 7 to 1 for a deck with XSPICE devices): 15 % faster for the fitted
    core, 8 % for the whole deck over its first 120 ns;
  - the loop measures only what its decks read (no ISF, noise decks or comparator offsets);
  - tuning decks and the MASH's sequences are kept in build/cache like the block decks, so the
    faults' copies and the benches that visit the same bands do not run them again;
  - bench osc sizes each band from the band above (16 % less CPU over eight bands);
  - the model bench runs the front end beside the ISF, wake and offset decks in turn, and the
    relock run beside the spurs and injection in turn: two threads a point instead of four;
  - every bench but loop runs under nice, so the whole deck at tt keeps a core once it starts;
  - the tests before sign-off run side by side.
- **The whole deck at tt needs its 340 ns**: its filter's integrating node starts 3.1 mV above
  the transistor loop's lock (378.8 against 375.7 mV; the preset comes from the ring's tuning
  with passive tap loads) and relaxes with a time constant of about 65 ns, so the frequency
  error over the last 100 ns reads 44 ppm at a stop of 240 ns, 27 at 290 and 7.4 at 340. The
  front end's ring, with the mixer, divider and PFD on its taps, reads 6.2374 GHz at 385.7 mV,
  which with its K_vco of 1.434 GHz/V puts the lock at 373.5 mV, 2 mV below where the whole
  deck settles, so it cannot set the preset closer. The deck takes 30-35 min of one thread.
- **The whole CI run of e1fb453 still took 54 min and 239 CPU-min** (spec 2830 s, faults 347 s,
  alone on the machine; 62 min and 292 CPU-min for 617366c on the same day). By bench: loop 97
  CPU-min, model 46, osc 26, power 20.5, drift 17.5, the faults 13.4, duty 5.5. Its whole deck
  at tt started 10.8 min into the spec check and took 35.3 min, with the other benches (under
  nice) beside it for its first 24 min, against 23.9 min for the same deck in `signoff sim` an
  hour earlier with nothing else running. Not fixed; the row ci-time in signoff/pending keeps
  the figures.
- **Bench osc took 21 CPU-min a run** (97–204 s a point). At tt, 25 °C a band ran about 1,750
  time points (0.5 ns and 29 cycles of windows at 52 points a cycle, 3.7 Newton iterations a
  point) after an operating point of 430–1,350 iterations of gmin stepping. At ss, −20 °C and ff,
  25 °C the operating point failed on six and three bands, and each of them ran four failed
  operating points of about 5,000 iterations and then a run from zero. Fix, in
  `scripts/tuning.tcl`:
  - each level is read over 3.2 cycles from 1.5 cycles after its vctl step (half a cycle after
    0.5 ns for the first), timing every whole period of both edges of the three taps, and the
    run stops with the last window: about 1,000 points a band;
  - the bank nodes are held at the ring's operating point at band 0 and the other nodes start
    from a nodeset of it: about 120 iterations, and no operating point failed at the nine points;
  - a band whose run stops on the en edge runs again with a 30 ps edge (bands 2–6 at ss,
    −20 °C, timestep too small on the DAC's node pg), and a band without an operating point goes
    straight to the run from zero.

  Run beside the previous script on the same machine, a point took 44–58 s of CPU against
  90–159 s (50–72 % less, 454 s against 1,084 s for the nine points). f_min and f_max moved by
  at most 0.025 % and overlap_min by at most 0.009 (0.3419 to 0.3509 at ff, −20 °C). Not kept:
  a vctl ramp in place of the staircase (band 20 at tt read 0.15 % low at 0.35 V over a ramp of
  10 cycles and 0.065 % over 20, from the ring's lag); the bank switches closed through the
  operating point by a PWL source (f_max 0.025 % low at tt, and runs stopped on the en edge at
  ss, −20 °C); reltol 2e-3 (3 % fewer iterations); a start from uic with every named node at
  its operating point (the devices' inner nodes start at zero, and the ring ran 10–30 % slow
  for 2.6 ns).
- **overlap_min moves with the phase of the time step.** At 50 points a cycle the ring's period
  moves by up to 0.25 % from one cycle to the next, in a beat of 2 to 20 cycles set by the phase
  of the step against the ring. At ff, −20 °C overlap_min read 0.3373 to 0.3524 with the
  previous script for step margins of 1.0300 to 1.0335 (0.3419 at 1.03), and 0.341 to 0.351
  with the new one, so any change to the step or the windows can move that figure by about
  ±0.008. Not fixed.
- **The power bench took about 12 CPU-min** (analog_locked 275–340 s, logic_locked about 365 s,
  each alone on the machine), and with the tuning script above its locked logic deck stopped
  3 ps into its run ("timestep too small" at clk_div_in), because the RTL's locked window moved
  with the slightly different tuning table. Fix: the logic decks run with `chgtol=1e-15`, which
  started every window tried (5, 7.5, 10 and 20 ns, standby, and the present tuning); the locked
  analog deck is released at 10 ns and averaged over five reference cycles from 10 ns after the
  release, with the mixer's common mode (0.395 V at tt), the limiter's input and the DAC's output
  started where they settle, and the bench fails if one of them moves by more than 2 mV in the
  window; the locked logic window holds two clk_lo4 periods after half a period of warm-up (two
  periods without it read 2.05 % high, because the merged flops' first clock edges charge
  their inner nodes); the standby analog deck runs at 10 ps, as its ring is off. Run beside the
  previous bench, 464 s of CPU against 733 s; active_mw 1.2216 against 1.2230, standby_mw 0.1048
  against 0.1043 (the divider's standby share moves by 0.0005 mW with the step, because its
  nodes still drift through the window). Not kept: looser tolerances and bypass (6 % at most),
  analog steps of 4–5 ps (15–19 % fewer iterations), logic steps over 5 ps (they stop part way).
- **Benches shared results through a cache.** scripts/measure.tcl and scripts/tuning.tcl kept
  each deck's log and waves in build/cache under a digest of the deck, its corner header and the
  cells it placed, and spur.py kept the MASH's sequences there. Benches osc, drift, model, loop
  and the faults' copies then took each other's results, so a figure could name a run that did
  not make it, and a fault's copy could pass on decks made without its patch wherever the
  digest missed a dependency. Fix: the cache, its digest and its test are removed; every bench
  runs each deck it reads in its own run folder, in that run.
- **Without the cache the whole CI took 54 min and 180.5 CPU-min** (a clean clone of 097998f,
  spec 1800 s, faults 1403 s): signoff started the loop's tt point 8.5 min into the spec check,
  behind the nine osc, six model, power and duty points, and ran the filter slip's six model
  points two at a time, about 23 min. By bench, sampled every 3 s: loop 54.5 CPU-min, model
  33.4, the filter slip's copy 27.2, osc 20.7, power 14.9, drift 9.8, duty 5.0. Fixes: `make
  signoff` runs signoff with three points a core, so every point starts at once and a fault's
  copy gets more cores; every bench but loop runs at nice 19, so the loop's whole deck keeps its
  core; and the benches above lost CPU (osc, power, and the model bench's spur and relock runs).
- **The model bench's spur and relock runs took about 2 CPU-min a point**, at twelve points a CI
  run with the filter slip (spur.py 26-30 s for each list of words, relock.py 41-60 s, run on
  the bench's own blocks.json two at a time). spur.py now runs the 21 words of a list through
  one process of a Verilator build of rtl/mash2.sv (`build/cosim/mash2_words`, which gives
  Icarus's digits over a whole period in `tests/model/test_spur.py`) and steps the loop in the
  filter's total charge and split. It takes 4-5 s, and every line it prints is unchanged.
  edges.py reads the wave in one numpy call (1 s against 7 s). relock.py runs the wake for
  0.95 µs at 3 ps steps, and for the former 1.2 µs only when that run has not settled before its
  fit window. It takes 22-26 s, and `relock_us` moved by 0.5 % at most (0.5479 to 0.5450 µs at
  ss, f_LO 1.60 GHz). Steps of 4 ps raised the timing error at ss, f_LO 1.32 GHz, from 0.7 to
  1.7 ps rms and left that run unsettled, and the standard time-step tolerance (`xtrtol` 7 or 2)
  moved its `relock_us` by 6-8 %. A first run of 0.875 µs or less reads that point 9 % early
  (607 against 664 ns), because its earlier fit window puts one late excursion just inside the
  5 ps band. The first run is kept 75 ns longer than that.
- **The phase margin at ss, f_LO 1.32 GHz fell to 42.3° in a whole run** after the tuning
  script above moved that point's locked vctl by 0.6 mV: the front end's group delay read
  4.23 ns against 1.35 ns, and at ff, f_LO 1.60 GHz 1.17 against 0.51 ns. The last IF edge of
  the 68 ns run came 0.14 ns after the ring's last edge, and `np.interp` holds the ring's cycle
  count past the end of its train, so that edge read 0.8 cycles late and pulled the fit across
  the frequency step. Fix: the fit takes only the IF edges that the ring's edges span
  (`tests/measure/test_analyse.py`). On the waves of both runs every other point reads as
  before, and these two read 1.38 and 0.52 ns.
- **The CI time is met.** With the fixes above, clean runs took 26 min and 130 CPU-min (ff96825,
  with another simulation beside it, the whole deck at tt 20.3 min, SIGNOFF FAIL on the delay
  fit above) and 17 min and 92.6 CPU-min (58d0d2e, alone on the machine, the whole deck at tt
  13.4 min, SIGNOFF OPEN). Neither was run on a two-core machine.
- **The logic misses setup by 0.44 ns at the slow corner in the stock flow.** papyx_ctrl routes
  clean (0 DRC violations, hold +21.5 ps, 11,987 cells, 1420 µm², clock skew 60 ps), but 18
  endpoints of the gain trim's divider numerator fail setup by up to 442.5 ps on clk_lo4 (2.5 ns),
  because the trim loads the numerator with a product of up to three operands, up to 48 bits,
  in one cycle. Fix: every product of the trim goes through a shift-and-add multiplier
  (`rtl/multiplier.sv`, one bit of the factor a clock, 24 clocks a product, four products a
  trim), which the trim's 8192-cycle counting windows dwarf. The multiplier and the divider
  latch their operands on start, so the trim keeps no operand registers of its own. The logic
  bench passes as before.
- **The flow's detailed routing takes most of the CI's CPU.** With the trim fixed, the flow
  took 62.6 CPU-min at 55 % utilisation and density 0.65 (51a5577, bench flow by `signoff sim`,
  4 threads; 55 of them in the detailed router), which with the rest of the CI (92-117 CPU-min)
  left little of the 200. The router's first pass leaves about 1,600-2,000 violations whatever
  the density, from ASAP7's pin access, and repairs them over five to six passes. Fix: the
  trim's operand registers dropped (1,263 flops against 1,429, 9,722 cells) and the floorplan
  at 40 % and density 0.50. Runs of the stock flow by hand on 4 threads (work folders in /tmp,
  not kept): 41.1 CPU-min at 55 % and 35.9 CPU-min at 40 %, both with setup +0.18 ns, hold
  +0.02 ns and 0 DRC violations.
