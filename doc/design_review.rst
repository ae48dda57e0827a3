Design review
=============

Papyx was reviewed five times: the plan before any circuit (R1–R8, and six cases from a second
reading of the plan), the first closed loop (R9–R13), the plan as revised after that (R14–R18),
and the corners and margins (R19–R30: a clean clone's whole CI run, the netlists of hm, lim, vco
and trk read device by device, the front-end waveforms, the phase noise by source and the noise
budget's code; then the revised plan read against the specification), and the design after the
mixer's rebuild (R31–R39). Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that covers it. A status
of *pending* means the part comes later and the row is listed in ``signoff/pending``.

Severity: *high* breaks a row of the specification at some corner; *medium* eats a margin or
hides a failure from a test; *low* costs time or power within the limits.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - LO 1.60 GHz, ratio 16: a counter sampled on the 400 MHz LO/4 clock counts the divider at
       426.7 MHz (target) and 373.3 MHz (image) alike, so the band search can end on the image
     - high
     - count in clk_div's own domain, window from LO/4 through synchronisers, count read by
       handshake
     - bench ``rtl``: power-up at f_LO 1.32, 1.46 and 1.60 GHz; planted fault
       ``fll_counts_in_lo4`` must fail ``rtl_bench``
     - met: the band above 4·f_LO at every LO end; counts 2184 and 1912 at 426.7 and 373.3 MHz; the fault is caught
   * - R2
     - in standby the LO/4 window counts a stopped clk_div, lol latches and a level re-run turns
       the wake into a 20 µs band search; a word step trips the detector
     - high
     - freeze from standby entry, slips counted exactly, one window discarded on a word change,
       one re-run pulse on a fresh loss, sticky bits write-1-to-clear through toggle
       synchronisers
     - bench ``rtl``: standby and wake at f_LO 1.32, 1.46 and 1.60 GHz, word step, one injected IF edge
     - met in RTL: lock 520–629 ns after a wake, no lol, one re-run on an injected edge
   * - R3
     - LO 1.60 GHz, α = 0.95: the image, LO feedthrough and ring harmonics fold within 5 MHz
       of f_IF; at 25 dB image rejection the spur is about −31 dBc in band
     - high
     - sample the difference of two taps, a postfilter of order 3 or more, products far below
       the IF, a sampled mixer in the model, the project's row ``frac_spur_high``
     - ``benches/blocks/hm_tb.sp`` (line levels at the limiter); bench ``model``
       (``spur_high_dbc``)
     - open: image 18–31 dB below the IF, ``spur_high_dbc`` −20.2 to −26.0 dBc
   * - R4
     - C2 = C1/15 caps the margin at 62°; at ss and LO 1.32 GHz the PFD's sampling and the
       mixer's delay leave 45–52° while a model without delay prints 58–62°
     - high
     - C1/C2 = 25, H_ol·e^(−sT_d) with T_d measured at each corner, I_cp over a resistor of
       R1's kind, 1 µA steps, a trim that knows f_LO and the DAC step
     - bench ``model``: ``pm_deg`` with the delay, ``pm_nodelay_deg`` without, and
       ``pm_injection_deg`` by injection in the behavioural loop; planted fault ``lf_c2_slip``
       must fail ``phase_margin``
     - met: ``pm_deg`` 53.9–62.4° with the delay, 62.1–67.6° without; the C2 slip fails it (20.0–30.5°)
   * - R5
     - only clk_div stops in standby, so 250–400 flops on LO/4 draw 0.25–1.5 mW against 0.5 mW
     - high
     - gate every counter and machine but a small wake machine, LO buffer off
     - bench ``rtl`` (standby cases); the power bench with the synthesised logic in standby
     - partial: gated in RTL; the power bench is pending
   * - R6
     - the whole deck at 50 steps a 6.8 GHz cycle costs 11 min to 3 h a µs, and a start-up
       with band search and trim needs 4–10 µs
     - medium
     - the transistor loop starts from the model's saved state and runs well under a µs;
       search and trim are run in RTL and in the model
     - bench ``loop`` prints ``sim_minutes`` of each run; the CI time is in the README
     - met: bench ``loop`` starts from the model's codes; times in the README
   * - R7
     - the MASH's new ratio arrives 0.1–0.45 ns after the divider's edge, one or two VCO
       periods apart, so a capture point in that span takes mixed bits at some corner
     - high
     - capture the ratio on a VCO-clocked register at least 8 input periods after the output
       edge
     - ``benches/blocks/mmd_tb.sp`` at ss and ff; ``make -j8 handoff``: the MASH synthesised to
       kit cells drives the transistor divider at ss and ff with clk_div loaded as in the core,
       200 MASH codes in eight preset segments, and an added delay in the ratio path swept in
       whole ring periods (one probe divider a delay)
     - met: 0 wrong ratios of 34 in ``mmd_tb`` at ss 7.6, tt 9.4 and ff 10.8 GHz; in
       ``make -j8 handoff``, 0 wrong of 200 MASH codes at ss 7.6 GHz (bits settled 1.07 periods
       after the output edge) and at ff 10.8 GHz (0.77 periods), and in the sweep (12
       divisions) the first wrong ratio at 9 added periods, so 8 periods of margin at ss and
       ff; the ss segments and both sweeps ran on 0f3a001 with clk_div loaded by 8.4 fF, the ff
       segments on 6698b72 with the routed 7.8 fF (the same synthesised netlist, byte for byte)
   * - R8
     - the ring restarts at a random phase, so a relock held against the phase before standby
       passes only by chance
     - medium
     - measure against an ideal clock of the fixed period (N−1)/(4·N·f_LO) with only its phase
       fitted over a late window; the model's ring restarts at a random phase from a fixed seed
     - ``model/edges.py`` and its tests; bench ``model`` (``relock_us``)
     - met: ``relock_us`` 0.37–0.59 µs with the restart phase printed

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - standby raised before calibration ends leaves a loop that never locked, with no fresh
       loss of lock to re-run the search
     - high
     - a calibration-valid flag, set by the first lock; a wake with it clear runs FLL and trim;
       vctl is captured only when locked; the FLL is retried once when closing gives no lock
     - bench ``rtl``: standby raised before calibration ends
     - met in RTL
   * - 2
     - a frozen lock detector reports lock through standby with no clock
     - medium
     - ``lock`` low from standby entry, raised after a short post-wake check; a failed check
       raises ``lol`` and re-runs the FLL once
     - bench ``rtl``: standby and wake
     - met in RTL
   * - 3
     - a band chosen once does not hold 6.22 GHz within 0.2–0.5 V over supply and temperature
     - high
     - the slow tracking path (R10, R15, R16)
     - bench ``drift`` (rows ``drift_vctl_low``, ``drift_vctl_high``, ``drift_vctl_span``)
     - open: the tracking word spans about 22 % against about 33 % of drift; vctl needed
       0.21–2.9 V (extrapolated where the word saturates)
   * - 4
     - a relock measured against a clock fitted in period and phase lets a wrong frequency pass
     - medium
     - the reference period is fixed; only a constant phase is fitted
     - ``model/edges.py`` and its tests
     - met
   * - 5
     - no transistor bench wakes the circuit, so the preset through the real DAC and switches is
       never simulated
     - high
     - the transistor loop starts in standby with the saved codes and is woken through the real
       bias, DAC and preset switches at every corner
     - bench ``loop`` at tt, ss and ff
     - met: woken at every corner (ss and ff with the fitted ring and dividers): bias and DAC
       on at 0.5 ns, ring at 3 ns, preset switches open at 40 ns
   * - 6
     - an oscillator bench sweeping vctl from 0 to vdd claims range the loop cannot reach
     - medium
     - measure only with vctl in 0.2–0.5 V
     - bench ``osc``
     - met: all 9 points

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R9
     - tt, f_LO 1.46 GHz: the image at 1080 MHz is 24.7 dB below a 4.4 mV IF at the limiter,
       and the track and hold gates overlap for a gate delay at each LO edge
     - high
     - non-overlapping sampling clocks and a postfilter with re-placed or complex poles, image
       at least 35 dB down at every corner, a larger IF
     - ``benches/blocks/hm_tb.sp`` at every corner with the taps from ``vco``; bench
       ``model`` (``spur_high_dbc``)
     - open after three recorded rebuilds (best ``spur_high_dbc`` −34.2 dBc at ff, f_LO
       1.32 GHz; each lost the IF at ss); the first cell is kept, image 18–31 dB below the IF
       (bench ``model``), −24.9 dB at tt in ``hm_tb``
   * - R10
     - band 20 at tt reaches the top of the vctl window after about 38 °C of warming, and
       ±35 mV of supply moves vctl by ±70 mV
     - high
     - a slow second tuning path holding vctl at mid-window, and a regulated rail or a
       supply-compensated bias
     - bench ``drift``; the model's temperature ramp (``make track``)
     - open: the track DAC and word are built, but the word spans about 22 % of the ring's
       frequency against 33 % of drift; the model holds lock through 125 °C in 1 ms from
       25 °C only with a span of 23.1 % or more; the supply term was not reduced (5.40 GHz/V)
   * - R11
     - a weak-inversion constant-gm bias makes I_cp·R1 follow absolute temperature (54 mV at
       ff −20 °C to 85 mV at ss 105 °C), so a trim at −20 °C leaves the bandwidth 1.5 times
       higher at 105 °C
     - medium
     - a temperature-flat voltage over a resistor of R1's kind, or a trim run again on a
       temperature change
     - the model after a trim at −20 °C run at 105 °C and the reverse
     - open: ``make trim-temp`` gives 4.58–12.20 MHz with the trim from the other end of the
       range (2 of 18 points outside 5–12 MHz), phase margin 54° or more; a trim run again on a
       temperature change keeps 5.60–10.24 MHz
   * - R12
     - block benches join blocks through ideal sources and switches, so the preset through the
       real DAC and switches and the mixer's real tap swing are never simulated
     - medium
     - every block bench drives its block from its neighbouring cells, and every LO through a
       buffer of kit inverters with a stated source impedance
     - ``make blocks`` (logs under ``build/blocks/``)
     - partial: every bench rewired; ``lf_tb`` completes at tt, ss and ff, ``hm_tb`` at tt
       (not yet run at ss and ff on the kept mixer)
   * - R13
     - clk_div is the divider's own 3-fin output, which also clocks the logic: a clock tree of
       30–50 fF slows the edge that the divider's own counter reads
     - high
     - a separate buffer for the logic's clock; the PFD's ref does not wait on it; the divider
       counts to the ring's top frequency at every corner
     - ``benches/blocks/mmd_tb.sp`` at ss and ff with the buffered output into 40 fF; bench
       ``flow`` prints the routed tree's load on clk_div (``clk_div_load_ff``), which the core
       deck carries
     - met: ``mmd_tb`` at the ring's top at every corner, 0 wrong; the routed tree is 7.8 fF,
       under the 40 fF the buffer was sized for

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R14
     - sampling at 2·f_LO with a 52 % LO duty brings the image back 11 dB below the IF
     - high
     - keep one sample and hold at f_LO; reject the image with the postfilter
     - ``benches/blocks/hm_tb.sp`` with the LO at 48 % and 52 % duty
     - met in part: one sample and hold at f_LO is kept in every rebuild; in ``hm_tb`` at tt
       the image moves by at most 0.7 dB between 48 % and 52 % duty on the rebuilt cells;
       the image itself stays open (R9)
   * - R15
     - a drift budget stated in frequency allowed 278 mV of vctl against 130 mV left
     - high
     - state the budget in vctl: at most 130 mV peak to peak over every condition after a
       calibration at any
     - bench ``drift`` restated in vctl (calibration at each of five conditions, the vctl
       needed at every other with the word settled; row ``drift_vctl_span``)
     - open: span 1.48–2.70 V over corners
   * - R16
     - neither a compensated starving current nor a regulated rail can flatten a ring that moves
       17.5 % over temperature
     - high
     - a slow tracking path with at least 20 % of authority
     - bench ``drift`` (rows ``track_authority``, ``track_step``); the model's temperature ramp
     - partial: 21.5–22.3 % of authority, mean step 0.38 MHz but 0.70–0.79 MHz at the top of
       the word; four references for the track current recorded
   * - R17
     - a transistor wake run with a late fit window takes 32–40 min a corner
     - medium
     - where a corner exceeds 30 min, the settling run with a behavioural ring and dividers and
       ten reference cycles of the whole deck started in lock
     - bench ``loop`` (``sim_minutes`` of each run)
     - met: bench ``loop`` uses the two runs at ss and ff; the settling run stops 440 ns past the
       release (11.7 and 12.5 min at ss and ff in the CI run of e1fb453)
   * - R18
     - the open preset switch leaks 0.2–0.6 µA at 105 °C once vctl drifts from the captured
       word
     - medium
     - a T-switch whose middle node follows vctl
     - ``benches/blocks/lf_tb.sp`` leakage at ss 105 °C with the DAC 130 mV either side of
       vctl
     - met: the leak that follows the voltage across the switch fell from about 1 nA to under
       0.3 pA; 0.10 nA stays whatever the DAC's level

Review of the corners and margins
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R19
     - ss, f_LO 1.60 GHz: the limiter gets 1.5 mV peak to peak of IF (5.6 mV at tt, 33 mV at
       ff) against 0.47 mV rms of its own noise and the kT/C; mixer and limiter make 9.8 ps of
       the 10.7 ps estimate, lost in the prefilter, the shared hold and the postfilter
     - high
     - prefilter poles well above f_out, the IF buffered where it is sampled, a postfilter whose
       passband holds the IF, gain before the limiter where needed: IF at least 50 mV peak at
       every corner and LO end, ``hm_lim`` share at most 0.5 ps, products no worse
     - ``benches/blocks/hm_tb.sp`` at every corner (IF at the limiter); bench ``model``
       (``jitter_ps``, ``jitter_hm_lim_ps``)
     - partly met: the IF at the limiter is 55.6–166.4 mV at the six model points (whole CI run
       of 035d350) and 66.6–178.5 mV in ``hm_tb`` at the four crossings of the ranges
       (``make crossings``); ``hm_lim`` is 0.10–0.46 ps; the ring's second-harmonic alias is
       0.4–6.1 dB above the first cell's in ``hm_tb`` (row ``hm-products``)
   * - R20
     - ss, f_LO 1.60 GHz: the budget sets the 0.66 mV rms kT/C of 12 fF against the 0.67 mV IF
       at the limiter, though the sampled noise is filtered along with the IF; against the IF at
       the hold node it is tens of times smaller in power
     - medium
     - kT/C against the IF where it is sampled; the limiter's and the postfilter's own noise
       against the IF at the limiter
     - ``model/budget.py`` and its tests, with a known answer (a factor of 2 in either
       amplitude must show); bench ``model`` (``jitter_ps``)
     - met: the budget takes kT/C against ``if_sample_amp_v``, the f_IF line of the held sample
       (v(hp) − v(hn)), and the limiter's deck against ``if_amp_v``; ``tests/model/test_budget.py``
       checks a hand answer and that twice either amplitude gives √(5/8) of the jitter where
       both terms are equal. The ring's shared node vsn (its footers and the track DAC) is
       counted once, the three stages summed in amplitude, from ngspice's own share of each
       device in ``noise_ring.sp``; the test rejects the same source counted as three
   * - R21
     - ss, f_LO 1.32 GHz: the ring makes 6.0 ps of the 9.0 ps estimate, about −110 dBc/Hz at
       100 MHz (figure of merit about −150 dB, against −158 to −165 dB for good rings); three
       small footers carry every stage's current, and the budget adds their common noise as
       independent
     - high
     - more of the 30 mW to the ring: wider stages, footers of large area and length, vctl
       steering part of the current, a 2–10 µs low-pass from trk held through standby; shared
       nodes counted once, coherently; ring share at most 2 ps at every corner
     - bench ``model`` (``jitter_ring_ps`` at every point); ``model/budget.py`` and its tests
     - met: the ring is ten times wider and starved by a track footer of 6000 fins at 240 nm
       behind a 6 µs low-pass that the track DAC drives through standby, with vctl steering a few
       percent of the current; the ring's share is 1.03–1.79 ps and the jitter 1.06–1.87 ps at the six model
       points (bench ``model``, whole CI run of d3f9c9e)
   * - R22
     - after trim the bandwidth spans 5.46 MHz (ff, f_LO 1.32 GHz) to 10.32 MHz (ss), 1.9 : 1:
       the trim measures K_vco but takes I_cp·R1 as fixed, and it follows absolute
       temperature (R11); the low end is 9 % from the limit, where the ring is least suppressed
     - medium
     - I_cp·R1 flat over temperature, so that the trim lands the bandwidth on its target at the
       calibration's own temperature; the window narrowed by R27
     - bench ``model`` (row ``bandwidth``); ``make trim-temp``
     - pending: comes with the jitter work; row ``review-R11`` (4.58–12.20 MHz with the trim
       from the other end of the range)
   * - R23
     - tt: ``model_settle`` read 3.0, 7.6, 23.05 and 31.16 % as the release moved; both cores
       start at the model's lock (378.9 mV, 3.3 mV above the whole deck's: 4.7 MHz of error for
       one only), release at unmatched ring phases, and the model's phase jumps about 90 ps
     - medium
     - each core preset at its own locked vctl plus the same offset; each core's decay
       normalised to its own first measured timing error after the divider's release, and the
       times to the same fraction compared
     - bench ``loop`` at tt, ss and ff (row ``model_settle``)
     - met in the CI run of 58d0d2e: 10.27 % at tt (first errors −79.3 and
       −45.3 ps), 1.08 and 2.13 % at ss and ff
   * - R24
     - benches ``osc``, ``drift``, ``model``, ``loop`` and the faults' copies take each other's
       decks from a cache keyed by a digest of their inputs: a figure names a run that did not
       make it, and a fault's copy can pass on decks built without its patch
     - medium
     - no cache; every bench makes each figure it prints in its own run folder in that run (a
       bench may reuse its own earlier steps)
     - the whole CI run (every bench and every fault's copy runs its decks)
     - met: no cache in the project; every bench and every fault's copy runs
       its own decks in the CI run of 58d0d2e
   * - R25
     - the clean runs took 54 min and 239 CPU-min (e1fb453) and 27.7 min and 136 CPU-min on an
       idle machine with the cache (2cd675c); at the upper figure a two-core machine passes
       CI's 120 min, and dropping the cache (R24) adds the decks run again
     - medium
     - CPU found in the benches themselves, each bench's CPU printed and summed in the README
       from one whole clean run
     - the whole ``.ci/run`` on a clean clone (its closing ``times`` line and the README's
       table of CPU by bench)
     - met in the clean CI run of 58d0d2e on 8 cores: 17 min and 92.6 CPU-min
       (README, CPU by bench); 26 min and 130 CPU-min for ff96825 with another simulation
       beside it; not measured on a two-core machine
   * - R26
     - ss, f_LO 1.32 GHz, α → 1: half a PFD period (1.52 ns), the hold (0.38 ns) and a 3rd- or
       4th-order postfilter at 330 MHz (1.2–1.8 ns) make T_d 3.2–3.7 ns; at 11 MHz the delay
       takes 12.5–14.8° of the filter's 62.2°, leaving 47–50°
     - high
     - T_d budgeted at 3.7 ns; bandwidth after trim 6.5–9.5 MHz (centre 8 MHz); phase margin
       at least 55° at every corner; C1/C2 raised to about 40 where needed, the MASH share
       checked again
     - bench ``model`` (``pm_deg`` with the measured delay, ``td_ns``; rows ``phase_margin``
       and ``bandwidth``)
     - pending: comes with the jitter work; row ``phase_margin`` is met today with the present
       postfilter, and the budget is not yet re-run
   * - R27
     - K_vco of 2.2–2.5 GHz/V asks 6.5–7.4 µA of pump, where a 1 µA code is 14–15 %, so
       the nearest code lands 7 % low; a trim at 105 °C used at −20 °C then gives
       7.5 × 0.93 × 0.67 = 4.7 MHz, under 5 MHz
     - high
     - I_cp·R1 flat over temperature; pump steps of 0.5 µA (one more icp bit); the trim aimed
       at the window's centre
     - ``make trim-temp`` (each end's trim used at the other); bench ``model`` (row
       ``bandwidth``)
     - pending: comes with the jitter work; row ``review-R11`` (4.58 MHz at ff 1.32 GHz with
       the trim made at 105 °C)
   * - R28
     - image, LO and the aliases of harmonics 3 and 5 all fall within δ of f_IF and move the
       output phase together: four at 35 dB each sum to about 23 dB below the IF (−28.5 dBc);
       real poles reach about 30 dB, and gain ahead of the postfilter folds onto f_IF − δ
     - high
     - the sum of products within δ at least 35 dB below the IF (aim 45) at every corner and LO
       end; a complex-pole postfilter whose corner follows the process; gain only after it; its
       delay in T_d (R26)
     - ``benches/blocks/hm_tb.sp`` at every corner and LO end; bench ``model``
       (``spur_high_dbc``)
     - pending: with every line n f_LO ± k f_IF at the limiter counted, ``frac_spur_high`` is
       −16.9 dBc at ff, f_LO 1.32 GHz, and −31.0 to −20.4 dBc elsewhere (whole CI run of
       035d350); two output poles keep the hold's images 23–40 dB below the IF, but a fixed RC
       postfilter cannot hold 35 dB over the process spread; row ``frac_spur_high``
   * - R29
     - calibrated at −20 °C, 0.735 V and run at 105 °C, 0.665 V, the ring slows about 22 %; the
       ±130 mV of vctl left covers only 2.7–4.2 %, so the word needs 18–19 % each way from the
       search's one start code, about 40 % in all, against about 20 %
     - high
     - track span ±20 % about the search's start code; steps at most 0.5 MHz after the
       2–10 µs low-pass (a thirteenth bit, or the low-pass counted as the smoothing)
     - bench ``drift`` (rows ``drift_vctl_high``, ``drift_vctl_span``, ``track_authority``,
       ``track_step``); the model's temperature ramp (``make track``)
     - partial: a 13-bit word spans 30.7–32.5 % of the ring's frequency about word 4096, more
       than the ring's own drift since R40, so the drift rows are met and ``track_step`` is met
       at 0.352–0.355 MHz; ``track-ramp`` has not been run again (``signoff/pending``)
   * - R30
     - a step once both cores are locked adds at least the 0.4 µs of settling to 5 ps:
       16–23 min of one thread a corner on the whole deck, 48–69 CPU-min on a CI run already
       over budget
     - low
     - on transistors only the wake itself is compared (no second step); a locked step runs
       only in the fitted and behavioural runs
     - bench ``loop`` (``sim_minutes`` of each run)
     - met: only the wake is compared on transistors; the whole deck at tt runs
       380 ns (13.4 min in the CI run of 58d0d2e, 20.3 min in that of ff96825)

Review after the mixer's rebuild
--------------------------------

Read on a clean clone's whole CI run of 95c1792 (25.1 min and 117 CPU-min on 8 cores, SIGNOFF
OPEN, 21 of 29 rows, faults 3 of 3), bench ``model`` at six more f_LO points at ss and at the
crossings of the ranges, the relock waveform at ss, the whole deck's log at tt and the rebuilt
mixer's netlist. R35–R39 come from a second reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R31
     - the model takes K_vco as a chord of the tuning run's points, so at ss, band 28 the
       bandwidth jumps from 10.30 to 7.01 MHz where the lock crosses 0.35 V; at ff, 105 °C,
       0.665 V the loop lands at 4.92 MHz
     - high
     - K_vco is the local slope at the lock's vctl in the model and the budget; the loop's gain
       stays within ±15 % from the lock to the tracking's hold point
     - bench ``model`` (``kvco_local_ghz_per_v``, ``bw_mhz`` at f_LO points between the ends and at
       the crossings); bench ``osc`` (``gain_variation_pct``)
     - partial: the model and the budget take the local slope from two rings 5 mV either side of
       the lock; the gain still varies 25–27 % at ss and 15–17 % at tt over half a band against ±15 %, and the
       bandwidth between the ends and at the hold point comes with the bandwidth after trim
   * - R32
     - the ISF-derived gain is 1.58× the tuning run's at ss, f_LO 1.32 GHz, where the jitter
       misses most, and nothing compares the two
     - high
     - find the cause; hold the ISF-derived gain within 15 % of the local gain at every model
       point as a printed figure, with a known-answer test of the ISF extraction
     - bench ``model`` (``kvco_isf_ratio``, ``isf_dc_ratio``); ``tests/measure/test_ring_gain.tcl``
     - met: the ISF deck kicked a ring whose track DAC was still settling, and kicks of one sign
       added a term in q²; with the track held at its level and kicks of both signs the ISF gain
       is 0.97–0.99 of the local slope at the six points, and the known-answer ring agrees within 2 %
   * - R33
     - the relock at ss, f_LO 1.32 GHz rides a 110 ns tail within a picosecond of 5 ps, so
       it reads 0.665, 0.669 and 1.032 µs at steps of 2, 3 and 4 ps
     - medium
     - relock converged in the step (2 and 3 ps within 5 %); the preset within 5 mV of the
       lock; at most 0.8 µs at every model point as the aim
     - bench ``model`` (``relock_us``); ``model/relock.py`` at two steps
     - pending: row ``relock-step``
   * - R34
     - the kit's model cards have no noise section, so every flicker figure is BSIM-CMG's
       default and the jitter's margin rests on it
     - medium
     - state the coefficients in the datasheet and give the jitter with every flicker density
       10 dB higher, as a sensitivity that gates nothing
     - bench ``model`` (``jitter_flicker_10db_ps``); ``doc/datasheet.md`` (Jitter by source)
     - met: the datasheet states BSIM-CMG's defaults (NOIA, NOIB, NOIC, EM, EF); with every flicker
       density 10 dB higher the jitter is 1.14–1.88 ps
   * - R35
     - the ring at word 2048 moves about 33 % between 0.735 V, −20 °C and 0.665 V, 105 °C; a
       track of ±20 % leaves vctl 70–270 mV outside its window after a calibration at one
       extreme
     - high
     - the track spans the ring's own drift both ways about the search's start code (−25 % and
       +33 %, about 13 bits at 0.5 MHz)
     - bench ``drift`` (a calibration at each extreme run at the other); ``make track``
     - met in bench ``drift``: vctl stays within 0.347–0.354 V at every corner after a calibration
       at each of the five conditions run at the other four; ``track-ramp`` not run again
   * - R36
     - at ss, f_LO 1.32 GHz the pump is set for the slope at the lock (0.375 V), while the
       tracking holds vctl near 0.34 V, where the loop crosses at 9.8 MHz with 50.7°
     - high
     - the pump is set for the slope at the tracking's hold point; the model prints bandwidth
       and margin at the lock and at the hold point
     - bench ``model`` (``bw_mhz`` and ``pm_deg`` at both points)
     - pending: comes with the bandwidth after trim (the row of this finding in ``signoff/pending``)
   * - R37
     - the trim's DAC step is one register value while the real step is vdd/400, so a chip at
       0.665 V trims the pump 5.4 % high and one at 0.735 V 4.9 % low
     - medium
     - make the trim independent of the supply (the pump's unit from the DAC's reference, or
       the step measured at calibration); the model's calibration uses the register's one value
     - bench ``model`` at the crossings of the ranges
     - pending: comes with the bandwidth after trim (the row of this finding in ``signoff/pending``)
   * - R38
     - with C1/C2 = 25 and T_d 3.7 ns, a crossover of 9.5 MHz gives 51.6–53.4°, and 55° holds
       only to 8.2–8.8 MHz
     - medium
     - C1/C2 of 32 or more (34 if R1·C1 reaches 170 ns)
     - bench ``model`` (``pm_deg``); ``benches/blocks/lf_tb.sp``
     - pending: comes with the bandwidth after trim (the row of this finding in ``signoff/pending``)
   * - R39
     - standby stops the bias of the track's low-pass, so its capacitor drifts and the ring
       wakes off frequency by an error that decays over microseconds (about 0.15 ps a MHz);
       the relock budget and the model leave it out
     - medium
     - hold the low-pass's capacitor isolated through standby, keep any corner setting as a
       saved code, and let the relock run wake them as the chip does
     - bench ``model`` (``relock_us`` with the low-pass in the wake)
     - met another way: isolated, the node drooped 11–20 mV a ms through the track footer's gate
       leakage, about 1 GHz a ms of standby, so the track DAC stays on and drives the node through
       standby instead; the ring's start still kicks the node, which 85 fF to the enable's
       complement cancels to within 7 MHz, and bench ``model`` measures that kick and its 6 µs
       decay and wakes the behavioural ring with both (relock 0.25–0.49 µs)
   * - R40
     - ss, 0.665 V, 45–60 °C: band 31 tops out at 6.72–6.75 GHz and the calibration for 6.8 GHz
       fails
     - high
     - track DAC without its series resistor, RVT mirror
     - bench ``osc`` (``cover_high_mid``, ``cal_top_mid``); ``make osc-range``
     - met
