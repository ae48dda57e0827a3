# Review table

Each finding of the design review of the papyx plan (R1–R8, in the design review's own words
summarised) and each case of the second review of the plan, with the test or run that covers
it and its status. Status words: **covered** (the named test or run exists and passes),
**partial** (a part is built and run; what is missing is in signoff/pending), **open** (run,
and not met; in signoff/pending), **not built** (the part does not exist yet; in
signoff/pending), **handled** (the plan's rule is in the bench or cell named).

## Design review, R1–R8

| Finding | What it asks | Test or run | Status |
|---|---|---|---|
| R1 band search counts the divider on a clock too slow | count in clk_div's domain, window from LO/4 through synchronisers, handshake | RTL bench with clk_div 426.7 and 373.3 MHz against a 400 MHz clk_lo4; model power-up at ss and ff | not built (the FLL is a later part) |
| R2 lock detection trips on standby and word steps | freeze, slips counted exactly, one-shot re-run, W1C through toggle synchronisers | RTL runs: standby and wake, word step, injected IF edge; the model's relock with re-run | not built (lockdet, seq) |
| R3 sampler products fold into the loop band near N = 17 | difference of two taps, postfilter of order 3, products ≥ 45 dB below the IF, sampled mixer in the model, row frac_spur_high | `benches/blocks/hm_tb.sp` (hm+lim, taps at 6.22 GHz, LO 1.46 GHz: line levels at the limiter); the α = 0.95 wobble run and the model rows are not built | open: image 24.7 dB below the IF at tt (20.5 at ff) against 45; the cell has the two-tap difference and the order-3 postfilter |
| R4 phase margin has no room for delays or trim residual | C1/C2 = 25, e^(−sT_d) with measured τ, I_cp as a voltage over R1's kind, 1 µA steps | `lf` (C1/C2 = 25), `cp` (1 µA steps), `vbias` (I over a resistor of R1's kind: I·R within −1.3/+2.1% over ±20% R, `benches/blocks/vbias_tb.sp`), τ of hm+lim 0.64 ns tt, 1.25 ns ss (`hm_tb.sp`); budget.py and the injection cross-check are not built | partial |
| R5 logic on the LO/4 clock runs in standby | gate all but a small wake machine; count the logic in standby | the power bench in standby with the synthesised logic | not built |
| R6 transistor benches can't finish in CI | the transistor loop starts from a settled state and runs about 0.6 µs; time it | bench `loop` prints its wall time (`sim_minutes`); the whole CI run's time is in the README | partial: the loop starts from a stated state (band, pump code, preset word) and runs 600 ns; its log gives 27.6 min of one thread at tt in CI (over the 20 min hoped for, in signoff/pending); the model's settled state comes with the model |
| R7 no bench times the ratio's hand-off | capture by a VCO-clocked register ≥ 8 input periods after the output edge; hand-off margin | `mmd` captures m at the start of its state S3, 8.9–11.9 input periods after `out` rises; `benches/blocks/mmd_tb.sp` at tt 6.22 GHz, ss 7.5 GHz, ff 9.5 GHz: 0 wrong ratios of 42; added hand-off delay fails between 1.0 and 1.4 ns at ss (≥ 4 VCO periods of margin); ratio driven through kit flip-flops for 200 cycles not built | partial |
| R8 what the relock's 5 ps is measured against | fixed reference period, a constant phase fitted, random restart phase | `model/edges.py` (settle_ns: period fixed at (N−1)/(4 N f_LO), only a constant phase fitted over the late window), used by the model deck and bench `loop`; the relock row is not built | partial |

## Second review of the plan (cases 1–6)

Each case was read against the plan as it stands; the ones that held for the plan are kept
here, in our words, with the rule that answers them.

| Case | Holds for the plan | Rule | Status |
|---|---|---|---|
| 1 Standby raised before calibration ends leaves the loop unlocked | yes: a wake never resumes the FLL, and a loop that never locked has no fresh loss of lock | a calibration-valid flag, cleared by reset and FLL start, set by the first lock; a wake with it clear runs FLL and trim; vctl is captured only when locked; the FLL is retried when closing gives no lock | not built (seq); in signoff/pending |
| 2 The frozen lock detector reports lock with no clock | yes: `lock` frozen high through standby and K windows after wake | `lock` low from standby entry; after closing, raised by a short check of PFD phase error and slips, well under 1 µs; a failed check raises `lol` and re-runs the FLL | not built (lockdet); in signoff/pending |
| 3 A band chosen once cannot hold lock over supply and temperature drift | yes: measured by bench `drift` (`benches/drift.sp`): the band nearest mid-window at 0.70 V and 25 °C does not reach 6.22 GHz within 0.1–0.6 V at three of the four corners of ±5% supply and −20/105 °C | from a calibration at any allowed condition, vctl stays in 0.2–0.5 V over ±5% supply and −20 to 105 °C in a fixed band: the project's rows `drift_vctl_low` and `drift_vctl_high` | open; in signoff/pending |
| 4 Relock against a clock fitted to the output lets a wrong frequency pass | yes, for a fit of period and phase | the reference period is fixed at (N−1)/(4 N f_LO); only a constant phase is fitted, over a late window; the error stays within 5 ps from the reported time on | handled in `model/edges.py` (settle_ns); the relock row itself is not built |
| 5 No transistor bench wakes the circuit | yes: every transistor run starts settled | the transistor loop starts in standby with the saved codes and runs the wake at every corner; the model takes the measured start-up | not built; in signoff/pending |
| 6 The oscillator bench does not limit vctl to the loop's range | yes, for a sweep from 0 to vdd | f_min_ghz, f_max_ghz and overlap_min are measured only with vctl in 0.2–0.5 V, the loop's and the pump's window, at every corner and temperature | handled in `benches/osc.sp` |
