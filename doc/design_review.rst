Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding
below was shown with a failing case worked by hand. The table keeps the finding, how bad
it is, what the plan does about it and the run or test that covers it. A row whose cover
is marked pending names the piece of work that will bring it, and the row also stands in
``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A DAC whose full scale comes from the fixed reference follows the ±15 % resistor
       spread, so a 2.52 mV step at ff forces 3.41 mV at ss and leaves no room for DNL
       under the 4 mV limit.
     - blocks dac_step, dac_monotonic
     - Full scale from a fraction of vdd across a replica of the load resistor, so
       rscale cancels. Finer unary segment (5 bits) and degenerated unit cells.
     - The dac bench on nominal devices and draws 1 to 4 at every corner
       (*Threshold DAC*). The shared reference of finding 14 replaced the replica of
       each DAC.
   * - 2
     - The outer thresholds are counted in the error slicer's DAC scale, so a 5 % gain
       difference between DACs puts hi 13 mV low at ss.
     - breaks the lane at ss
     - Gain calibration in acquisition: each outer slicer measures its own level
       (ACQ_HI, ACQ_LO). Matched devices split into four instances.
     - The logic bench's case with unequal DAC gains in a phase (``build/model/logic_bench``),
       and the lane on draw 1 at every corner, whose model takes each DAC's own transfer
       from the draw's unit currents (*Lane on a mismatch draw*).
   * - 3
     - Input, threshold, latch and CTLE pairs give 27 to 31 mV of offset, so the level
       plus four sigma exceeds the DAC's reach.
     - degrades margin
     - Every matched device from at least four instances, L window 150 to 200 mV, and
       L_max + 4σ ≤ 127 × the smallest step.
     - ``bench/ctle_offset.sp`` and ``bench/slicer_offset.sp`` at tt, 20 draws each
       (ngspice, schematic, 21 and 23 December): 7.9 mV σ (CTLE) and 22.0 mV σ (slicer
       with five threshold instances), 23.4 mV combined. The trim bench prints the
       headroom on draws 1 to 4.
   * - 4
     - The level loop integrates while its code is clamped, so L climbs away and
       tracking freezes with errors.
     - breaks the lane
     - L frozen in the clamping direction while any code of its phase is clamped,
       accumulator clamped, saturation flag at the end of acquisition.
     - ``make test-model`` (the clamp holds L), and the logic bench's level beyond the
       error DAC's reach, which must end in SAT_FAIL.
   * - 5
     - A calibration end check at r ± 1 lies inside the slicer's noise band, so a
       healthy slicer fails most of the time.
     - blocks logic_bench
     - Check at r ± 3 codes by the fraction of ones, and model near-threshold decisions
       as Φ(d/σn).
     - Φ(d/σn) is in the model (``make test-model``), and the logic bench's nominal case
       and offsets of known sign calibrate every slicer without a cal_fail.
   * - 6
     - CAL_FAIL is unreachable because the search always ends before the time-out.
     - blocks logic_bench's failure case
     - CAL_FAIL at the end of CAL when any cal_fail bit is set.
     - The logic bench's slicer offsets beyond the DAC's range, which must end in
       CAL_FAIL.
   * - 7
     - A short across the termination leaves ±23 mV of the live transmitter at the
       slicers during calibration.
     - breaks calibration
     - Series switches between termination and CTLE open in calibration, with the CTLE
       side shorted to its common mode.
     - ``bench/ctle.sp`` prints the feedthrough with cal_short high (below −115 dB at
       every corner on nominal devices). The logic bench calibrates with the
       transmitter live through a feedthrough of 0.02, and the model passes up to 0.035.
   * - 8
     - The model has no CTLE offset, so its codes miss it on the lane.
     - breaks the lane on a typical draw
     - Offsets measured the way calibration sees them, through the whole front end on
       the lane's netlist and draw.
     - The lane and model bench on draw 1: the front end's output offset with cal_short
       asserted and each slicer's referral are measured on the draw's devices, and the
       lane's model_agreement compares the model with the transistors (*Lane on a mismatch draw*).
       The trim bench measures the residual on draws 1 to 4 (*Offset trim*).
   * - 9
     - ±160 to 200 mV a pin at the CTLE gates during long outer runs puts the pair in
       triode at ss.
     - breaks the lane at ss
     - DAC output common mode set by design. An attenuating shelf in the termination
       passes 0.4 of the low-frequency swing, so the gates see about ±80 mV a pin.
     - ``bench/ctle.sp`` rlm at five corners (0.980 worst, ss_cold, with the retuned
       front end), and the lane prints rlm from its own samples. The model takes the
       CTLE's large-signal curve from the model bench.
   * - 10
     - Binary cells switch before unary ones, so a code change glitches 15 codes low
       for tens of ps.
     - breaks the lane in tracking
     - A pole of 0.3 to 1 ns on vthp and vthn. The DAC's lines now come from flops in
       rx_logic and switch on one edge.
     - ``bench/tdac_step.sp``, and the model's DAC pole (``dac_pole_ps``, measured by the
       model bench).
   * - 11
     - With the threshold pair in parallel, the offset moves with the threshold.
     - degrades margin at ss
     - V_i(code) measured at several codes, threshold pair degenerated so each branch
       keeps at least 0.8 of its gain at ±125 mV.
     - ``bench/slicer_threshold.sp`` (0.83 worst, ss_hot). The lane measures the
       referral at seven points at its own corner.
   * - 12
     - CI has no CPU ledger, and a transistor-level trim would take hours.
     - degrades the 30-minute aim
     - CPU ledger, characterisation by DC sweeps and bisection, faults on short
       benches, cpu_s printed by every command bench.
     - *CPU ledger* and cpu_s of every command bench. The trim bench builds
       each DAC's transfer from the unit currents of a few readings rather than a count
       through every code (*Offset trim*).

Second review of the plan
-------------------------

A second reading of the plan and the specification, without simulation, gave four more
cases. Each was checked against the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In parallel offset calibration the three data slicers of a phase sit near zero and
       decide independently, but the logic only sees msb = t_mid and lsb = t_lo xor t_hi.
       With mid at 1 and lo and hi at 0 the logic rebuilds lo = hi = 1, so the search
       moves their codes the wrong way. Two full passes take 1,280 words, over the
       1,024-word watchdog.
     - blocks offset calibration
     - Calibrate lo and hi in separate passes with the other parked at code 255, read
       lsb directly, and shorten the trial to 48 words (960 words in all). Mid and err
       run in either pass.
     - ``rtl/offset_cal.sv`` runs the two passes, and the logic bench's nominal case
       calibrates all eight slicers in 960 words.
   * - 2
     - The logic samples dout on clk2g, but neither dout's valid window nor clk1g's skew
       to clk2g is measured, so the flow can be constrained with aligned edges while
       the 2:1 stage mixes half-words on the chip.
     - can corrupt the 32-bit word
     - Measure both at the demux pins in the lane at every corner with the logic's load,
       and use them as the flow's clock and input constraints.
     - partly covered: ``bench/demux14.sp`` shows dout stable from 84 ps before to
       106 ps after clk2g's rising edge and clk1g within 0.1 ps of clk2g at tt and ss
       (schematic, no mismatch). The lane measurement and the flow constraints are
       pending (``demux_logic_timing``).
   * - 3
     - With a nominal step of 3.4 mV and 0.25 LSB σ of DNL, the worst of 124 major
       carries over four draws reaches about 5.6 mV, over the 4 mV limit.
     - blocks dac_step
     - Plan a nominal step of 2.6 to 2.9 mV and at most 0.1 LSB σ of DNL.
     - The dac bench on nominal devices and draws 1 to 4 at every corner. The redesigned
       DAC has units of four one-LSB instances, and its worst step is 3.76 mV at ff_cold
       (*Threshold DAC*).
   * - 4
     - The DAC's full scale is a fraction of vdd, so every threshold moves with the
       supply, 4 mV at the hi threshold for a 20 mV ripple peak at ss. The model's
       constant offset sensitivity misses it.
     - the model can pass the ripple row wrongly
     - Characterise V_i(code, VDD) at the operating codes and both ripple extremes.
     - The model bench measures V_i(code, VDD) at VDD and VDD ± 20 mV and runs a second
       bring-up with a 20 mV, 1 MHz ripple (ripple_errors, *Model bench*).

Review of the first lane
------------------------

The first lane's netlists, lane bench and waveforms were read, and a reviewer who had no
part in the plan read the specification, the revised plan and the measured results. The
findings below were taken into the plan before the logic, the full model and the corners
were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The calibration end check was reversed, so a zero-offset slicer at ss fails its
       r − 3 check and the nominal bring-up ends in CAL_FAIL.
     - blocks logic_bench and the lane's codes
     - At least 75 % ones at r − 3 and at most 25 % at r + 3.
     - The logic bench's nominal case and its offsets of known sign. The fault
       ``reversed_cal_check`` plants the reversed check and the logic bench must fail.
   * - 14
     - Each DAC's own replica loop gives its full scale about 5 % σ, so a draw that errs
       low misses ±320 mV at ss.
     - breaks dac_range at ss, or dac_step at ff
     - One full-scale reference for the eight DACs (``tdac_ref``) with 48 instances a
       side in its amplifier and 64 replica instances, σ_FS about 1.2 %.
     - The dac bench on nominal devices and draws 1 to 4 at every corner
       (*Threshold DAC*): shortest reach 325.9 mV at ss_hot.
   * - 15
     - A DAC tripled to meet the step puts the lane near 60 CPU-min and CI near 720.
     - blocks CI
     - Ledger re-costed, the DAC priced in its note, one shared reference, KLU in the
       lane, the DAC's thermometer decode in rx_logic.
     - *CPU ledger*. The lane is now 4,456 transistors, and the CI total
       stands above the 240 CPU-min aim with its reason written there.
   * - 16
     - L_max 220 mV plus four times 30 mV of offset exceeds 0.95 of the DAC's reach.
     - breaks the lane on an adverse draw
     - L between 150 and 200 mV, combined offset σ at most 25 mV.
     - The trim bench puts L between 158.0 and 174.6 mV over the five corners
       (level_mv, CI run of 21 December started 12:57, schematic), and the offset decks
       give 17.7 mV combined at tt (First review of the plan, row 3). The trim bench, in
       sign-off, prints each corner's headroom over draws 1 to 4 (*Offset trim*).
   * - 17
     - An eye target of 45 mV leaves half the stated threshold margin.
     - degrades margin
     - Eye target 55 mV and 0.40 UI at ss on nominal devices.
     - The lane's eye_mv and eye_ui at both ss corners (see the README's results).
   * - 18
     - The front end over-equalised (h1 near −0.2 h0), which closed the eye at ss_cold
       to 30.1 mV and 0.27 UI in the first lane (clean-clone ``signoff run`` of
       19 December, schematic, nominal devices).
     - breaks eye_width at ss_cold
     - Termination shelf and CTLE retuned, resistive CTLE tails.
     - ``bench/pulse.sp``: \|h(±T)\| at most 0.014 h(0) at tt and 0.002 h(0) at both ss
       corners at the instant of that time, peaking 8.1 dB at ss (``bench/ctle.sp``). The
       lane prints h_pre_ratio and h_post_ratio from its own pulse, now without the
       slicers' kickback. At the eye centre, where the lane now samples, the cells of
       that retune gave h(+T)/h(0) of −0.087 at tt and −0.110 at ss_cold (CI run of 20
       December started 15:27). Both boost zeros then moved up (Cshelf 22 fF, Cdegen
       90 fF, *Front-end boost at the eye centre*): in the CI run started 16:47 h(+T)/h(0) is −0.021
       (tt), −0.065 (ss_hot), −0.067 (ss_cold), +0.052 (ff_cold) and +0.054 (ff_hot),
       with 6.93 and 6.96 dB of peaking at ss (schematic, draw 1). With the degeneration
       capacitor and half the shelf capacitor built from devices (attempt 3), the CI run
       started 21:21 gives −0.042, −0.034, −0.037, −0.040 and −0.024, with 6.30 and
       6.36 dB of peaking at ss and L between 156.3 and 187.9 mV at the five corners.
   * - 19
     - The lane sampled 12 to 15 ps ahead of the transistors' eye centre.
     - degrades margin
     - The clock is placed from the measured clock-buffer delay and slicer aperture, and
       the model takes its instant at the middle of its open span, not at its largest eye.
     - The lane prints aperture_ps, clock_delay_ps and eye_centre_offset_ps, and
       ``make test-model`` has lopsided eyes skewed both ways. In the clean-clone CI run
       of 20 December started 16:47 the centre lies −1.7 to −0.9 ps from the instant at
       the five corners (schematic, draw 1).
   * - 20
     - threshold_margin_mv read both phases against phase 0's thresholds.
     - wrong figure
     - Each phase against its own thresholds.
     - ``make test-measure``: unequal thresholds between the phases in both orders.
   * - 21
     - CI compared the limits with a folder outside the clone.
     - blocks CI
     - The comparison was dropped. ``signoff run`` compares the lock itself.
     - CI in a bare clone.
   * - 22
     - The 1 nF decap was larger than the rest of the slice.
     - area
     - 100 pF with 1.3 Ω of damping, Q 1.2 to 1.8, about 10,000 µm² at 10 fF/µm²
       (*On-die decoupling*).
     - ``bench/supply_noise.sp`` (14.8 mVpp at ss with a demux allowance) and the lane's
       supply_mvpp at ss.
   * - 23
     - The lane deck was a C++ string that a designer could not open.
     - style
     - ``bench/lane.sp`` includes the slice and the pieces the tool writes into the run
       folder.
     - The deck in ``bench/`` and its rerun line.

Review of the trained lane
--------------------------

The trained lane's cells, benches, logic and model were read in three independent passes,
and the revised plan was read once more by hand calculation. The front-end and threshold
findings are below, with those on the model, the run cache, the logic and CPU. Of the
lesser findings on the logic, a locked PRBS checker that never relocked is mended with
finding 29; TRACK still has no exit on errors, because the checker reports a lost pattern
and counts it (``STATUS`` and ``LOCK_LOSSES``) while the loops go on tracking.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The CTLE stage was nearly flat: 170 Ω resistive tails beside Rs/2 = 175 Ω put its
       zero at 8.4 GHz, and from its gates it peaked 1.40 dB (ss_hot) and 1.55 dB
       (ss_cold). The termination's shelf made the rest of the 6.30 and 6.36 dB that the
       ctle deck read from the pad.
     - misstates a locked row
     - The stage carries the boost (attempt 4 of *Front-end boost at the eye centre*): current tails
       from a constant-gm core, Rs/2 = 325 Ω, a low-frequency shelf and a switched MOS Cs,
       with zeros at 0.30 and 5.0 GHz. The termination is a flat 0.7 tap. peaking_db is
       the stage's, vop − von over vip − vin, and front_end_peaking_db is the pad's.
     - ``bench/ctle.sp`` at the five corners: 8.32 dB (ss_hot) and 8.64 dB (ss_cold) at
       the product setting, 7.27 to 9.92 dB over the settings at ss_hot (``signoff sim``,
       21 December, schematic). ``make crossed-ctle`` and ``make crossed-boost`` at six
       crossings (*Crossed corners*). The fault
       ``degeneration_resistor_decimal`` (0.35 dB at ss).
   * - 28
     - The trip decks drove the slicer's threshold gates from 0 Ω sources, while the DAC's
       output is about 20 kΩ with 32 fF and integrates the slicer's kickback.
     - trim residual and threshold margin miss a shift
     - A short deck of one slicer on its own DAC at its operating code, clocked at the
       decision densities of calibration and of each slicer's role, against the same
       slicer on ideal sources (*Offset trim*). The shift follows the code, not the
       density: −0.08 to +0.08 mV at the zero code and +1.65 to +3.64 mV at hi's code over
       the corners. It enters the residual and each slicer's operating error.
     - The trim bench prints kick_shift_cal_mv, kick_shift_hi_mv and the rest
       (``collevel_bench kick`` at five corners, 21 December, schematic). The model
       takes the five shifts as required terms (row 32).
   * - 25
     - The lane trained on, and was compared with, a model with only the pulse, the DAC
       tables and the offsets, while settle, ripple and margin came from the full model.
     - the agreement row judged another model
     - The lane runs the model bench's characterisation and model in its own folder
       (``run_full_model``) and takes its codes, τ and middle eye from that run.
     - The lane bench at five corners in the clean-clone CI run of 21 December started
       21:08 (schematic, model on draw 1 with every term): model_agreement 0.8 to 3.3 %,
       every row met.
   * - 26
     - The pulse came from isolated ±3 symbols, so h(0) carried the outer level's
       compression, and the model compressed it again through the CTLE's curve.
     - L and the margin off by about 8 mV unseen
     - The pulse comes from isolated ±1 symbols and the curve alone compresses the outer
       level (the model's README, Slicer input).
     - ``make test-model``: a single cursor and a known curve give the outer level
       compressed once. The tt lane's level means against the model's (*Model bench*,
       Small-signal pulse and the margin at the thresholds).
   * - 27
     - The lane, model and trim benches shared the draw-1 characterisation through a run
       cache.
     - breaks the rule that benches share no results
     - The cache and its code are gone; every bench simulates its own runs in its own
       folder.
     - ``make test-spice``; the cpu_s of each bench in the *CPU ledger*.
   * - 29
     - The PRBS7 checker locked on an all-zero stream. A lane of −3 symbols is all zeros
       (Gray 00); from a seed of zeros every prediction matched, so bring-up reached
       TRACK with no error on a dead link, or on a transmitter whose LFSR had fallen into
       its all-zero state. A locked checker also never let go of a lost pattern.
     - breaks bring-up's proof of a working link
     - A word whose seed or whose own bits are all zero is never clean (PRBS7 holds no
       seven zeros in a row), so the checker cannot lock on it and CHECK ends in
       CHECK_FAIL. A locked checker that sees more than ``LOCK_LOSS_BITS`` bit errors
       (0x0C, 512 from reset) in a window of 64 words drops its lock, reseeds, locks again,
       sets ``STATUS`` bit 6 and counts the loss in ``LOCK_LOSSES`` (0x1D). Its error
       counts run from the first lock of a bring-up and hold while it hunts.
     - The logic bench's cases *every symbol −3* and *bits swapped* (CHECK_FAIL after
       256 words of CHECK, never locked) and *pattern slip* (one loss, relocked, 561 bit
       errors); the mutants ``zero_stream_clean``, ``no_check_fail`` and
       ``no_lock_loss`` of ``make test-logic-mutants`` are each caught (run of
       22 December, RTL on the synthetic link).
   * - 30
     - force_codes switched only the code register. The level loops kept voting on
       decisions made at the forced codes: err forced to 0 in TRACK drove L up 1/32 code a
       word into SAT_FAIL, and a release after 1,000 words left hi and lo about 21 codes
       off.
     - corrupts training on a register write
     - Forced codes pause bring-up: the sequencer keeps its state, its word count and its
       count of clamped words, the loops keep their levels and drop the votes of six
       words after the release, and a calibration trial in progress starts again from its
       first word.
     - The logic bench's case *force and release*: err forced to 0 for 1,000 words in
       TRACK leaves L, Lhi and Llo exactly as they were and every code within one of its
       trained value 10 words after the release; a force in ACQ_HI lengthens it by the
       forced words; a force in CAL keeps the zero codes within one; a force while the err
       code is clamped in TRACK puts SAT_FAIL 1,000 words later. The mutants
       ``loops_run_when_forced``, ``sequencer_runs_when_forced`` and
       ``cal_counts_when_forced`` are each caught.
   * - 31
     - The logic bench passed broken logic: without the calibration watchdog, the
       CHECK_FAIL branch, the range check or the r + 3 check, or SAT_FAIL at the end of
       ACQ_HI or ACQ_LO, all of its cases still passed.
     - the logic's failure paths were unverified
     - New cases, each ending in the state it must with its registers checked: a
       CAL_TIMEOUT of 500 words, four slicers with a 13 mV rms band (results in range,
       checks failed), two DACs with a dead band on one side of the result (only r + 3 or
       only r − 3 can fail them), results of 1 and 254 that pass both checks, and an
       outer DAC at half gain in ACQ_HI and in ACQ_LO, beside the cases of findings 29
       and 30.
     - ``make test-logic`` (18 cases, 0 failed checks) and ``make test-logic-mutants``:
       14 mutants in ``tests/faults/logic``, each removing one failure path or hold, all
       caught (22 December). The planted fault ``reversed_cal_check`` of the sign-off run
       is still caught: every one of the 18 cases fails on it.
   * - 32
     - The isolation's feedthrough (0.02), each phase's clock delay (0) and the
       kickback shift of the thresholds (none) were fixed by hand, and the slicer's
       sensitivity was the margin's assumed 1 mV.
     - ripple and calibration figures rested on guesses
     - The feedthrough from AC runs with cal_short asserted and released, each phase's
       offset from a clock deck with rx_top's loads, the shifts from the kickback stage,
       all required by the model. The sensitivity is a parameter of its own, the
       resolution band from ``bench/slicer_resolution.sp`` at the corner, or its
       bisection step as an upper bound.
     - ``make test-model``, ``make test-model-terms`` and ``make test-model-bench``; the
       model bench at tt (*Model bench*, Terms from block decks and Slicer resolution
       band).
   * - 33, 34, 35
     - CI took 70 to 87 minutes and 415 to 453 CPU-min with the cache, and the budget did
       not close without it and with lane_x2.
     - blocks lane_x2 and the flow
     - The DAC's thermometer decode in rx_logic (736 fewer transistors in the slice), the
       lane at a 3 ps step with a comparison at tt, referrals one deck a slicer, merged
       instances in the nominal decks, the DAC bank's other DACs from operating points
       that start at DAC 0's nets, and four DAC copies in the dac bench.
     - The *CPU ledger*, CI without the run cache: about 287 CPU-min and 54 minutes of wall time in
       the clean-clone CI run of 21 December started 21:08.
   * - 36
     - With the centre tap at vdd/2 and resistive tails, a 6 dB stage had about 50 mV of
       headroom at ss_cold and gm·Rd under 1.2.
     - blocks ctle_peaking at ss
     - The centre tap comes from a replica of a sixteenth of one CTLE half, set 0.3 I·RL
       below the outputs (0.45 to 0.57 V over the corners), with current tails and 210 Ω
       loads. At ss_hot the loads drop 0.17 V, the pair has 0.24 V (it saturates at
       0.10 V) and the tails 0.26 V (0.13 V).
     - ``bench/ctle.sp``: level ratio on long holds 0.968 at ss_hot and 0.97 to 0.98 at
       the other corners; the lane at five corners.
   * - 37
     - The boost setting had no defined value, and rx_top and rx_logic had no boost port.
     - could misstate ctle_peaking again
     - CTLE_BOOST (0x0B) in rx_logic resets to the product setting (1). rx_logic's boost
       output drives rx_top's boost1 and boost0, and the lane takes the setting from the
       logic's model run. Cs segments only.
     - The logic bench's boost register case; ``make test-trim`` checks that the benches'
       product setting, the decks' boost sources and BOOST_PRODUCT agree; the lane stops
       if the logic's setting is not the one its pulse was measured at.
   * - 38
     - Threshold pair up to 80 mV under the signal pair: reach 305.6 mV (ss_cold), step
       4.09 mV (ff_cold).
     - blocks the DAC rows
     - DAC loads from vdd, five threshold instances, 1.5 % more full scale.
     - The dac bench (*Threshold DAC*).
