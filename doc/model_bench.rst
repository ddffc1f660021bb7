Model bench
===========

``collevel_bench model`` runs the link model with ``rx_logic`` on terms that it measures
itself at the run's corner. It characterises the blocks with short simulations, writes
the model's input files into its ``model`` folder, and runs ``build/model/collevel_model``
with a 20 mV, 1 MHz supply ripple over 4,000 words of tracking. It then prints the
model's figures beside the terms it used. The lane bench runs the same characterisation
and model (``run_full_model`` in ``tools/bench/model_bench.cpp``) in its own run and takes
its codes from it. Neither bench reads the other's runs.

The bench fails when a simulation fails, a measured term is not a number or lies outside
what the model accepts, the model exits non-zero or a figure is missing from
``model.txt``.

Terms
-----

Every deck below is written by the bench from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.
The threshold tables, the feedthrough and the clock offsets come from decks on mismatch
draw 1, the lane's draw, and every other deck runs on nominal devices. The CPU times of f
and k_os are those of an earlier tt run on nominal devices. Those of h and V_i come from the
run under "Referral and pulse at less cost", that of the sensitivity from the run under
"Slicer resolution band", and the others from the tt run in *CPU ledger*, Term decks of the
model.

.. list-table::
   :header-rows: 1

   * - Term
     - Model input
     - Deck and measurement
     - CPU (s)
   * - h
     - ``pulse.csv``
     - The lane's pulse deck (+1 then −1 through the channel into the loaded CTLE with
       eight clocked slicers), so h is the small-signal response and f alone compresses
       the outer level. The deck is flattened with like slicers paired and parallel
       fingers merged.
     - 17
   * - V_i and V_os,i at VDD
     - ``dac0.csv`` to ``dac7.csv`` (``dac.csv`` repeats slicer 0's), ``offset_v_i``
     - The lane's draw measurement (see "Lane on a mismatch draw"): all eight DACs built
       from unit currents read in one transient a DAC (the DAC bank), each referred to the slicer input through its own slicer's
       bisection at five DAC differences, in a deck of its own. ``offset_v_i`` is minus the
       front end's output offset with cal_short asserted.
     - 79 for the bank and 63 for the referral on draw 1 (model bench runs at tt of
       21 December, schematic)
   * - f
     - ``ctle_curve.csv``
     - ``front_end.sp``, a DC sweep of the transmitter's difference from −1.6 V to +1.6 V in
       50 mV steps, through 50 Ω a side into ``rx_term`` and the CTLE with eight slicers in
       reset. The prediction x is the sweep times the small-signal gain at 0 V, and y is
       vop − von less its value at 0 V.
     - 6
   * - V_i at VDD ± 20 mV
     - ``dac0_minus20mv.csv``, ``dac0_plus20mv.csv`` and so on to slicer 7
     - ``dac_supply.sp``, a DC sweep of the supply over VDD ± 20 mV at code 128 on one
       nominal DAC with the reference and bias, which also gives vcs at each supply, and
       ``dac_codes.sp``, the same sweep at codes 0, 32, …, 224 and 255 on the DAC and slicer
       with vcs from a source that follows the supply through those values. The shift from
       VDD is interpolated linearly between these codes, added to each DAC's own count on
       the draw and referred through its slicer's referral at VDD.
     - 6
   * - dac_pole_ps
     - ``params.txt``
     - ``pole.sp``, a step of code 64 to 192 (rows 3 to 6 alone) with the slicer in reset
       as load, over 6.5 ns at a 50 ps step limit. The time constant is t(86.5 %) −
       t(63.2 %), so the lines' delay drops out.
     - 5
   * - kick_v
     - ``params.txt``
     - ``kick.sp``, the front end, clock buffers, decap and eight clocked slicers behind the
       package of ``lane_bench.sp`` with a quiet transmitter and the clock running from
       before t = 0. Phase 0's thresholds sit 200 mV to either side, so its four slicers
       decide all 1 in one run and all 0 in the other. kick_v is half the difference of
       vop − von, averaged over phase 1's two clock edges after 0.3 ns.
     - 13
   * - k_g_per_v
     - ``params.txt``
     - ``front_end.sp``, the small-signal gain at VDD ± 20 mV (a ±50 mV sweep), as a
       relative change per volt
     - in f
   * - k_os_v_per_v
     - ``params.txt``
     - ``slicer_supply.sp``, the slicer's input threshold at a zero DAC difference by
       bisection at VDD ± 20 mV, each with that supply's CTLE output and DAC common modes
     - 6
   * - k_tau_ps_per_v
     - ``params.txt``
     - ``kick.sp``, the clock buffer's delay from the bench clock to ck0 at VDD/2, at the
       third bench edge (0.28 ns) of two short runs at VDD ± 20 mV
     - in kick_v
   * - droop_v_per_ma, load_ma
     - ``params.txt``
     - The package's 0.05 Ω in the supply and 0.05 Ω in the return, both read from
       ``lane_bench.sp``, give 1e-4 V/mA. The load is the slice's own mean current in
       ``kick.sp`` (the supply's current less the decap's) over the last two clock periods,
       plus eight DACs and the reference from ``dac_supply.sp``.
     - none
   * - feedthrough
     - ``params.txt``
     - ``terms/feedthrough/feedthrough.sp``, two AC runs of a 1 V transmitter through
       ``lane_bench.sp``'s channel and pads into the front end with eight slicers as in the
       ctle deck, with cal_short released and asserted. Each response is turned into the
       pulse of one unit symbol, and the feedthrough is the ratio of the two pattern peaks
       at the slicer input (see below).
     - 5
   * - tau_offset_ps_0, tau_offset_ps_1
     - ``params.txt``
     - ``terms/clock/clock.sp``, each phase's buffer with rx_top's load and a reference
       buffer loaded as the pulse deck loads ck0, in a 0.65 ns transient (see below)
     - 39
   * - kick_shift_cal_v, kick_shift_lo_v, kick_shift_mid_v, kick_shift_hi_v, kick_shift_err_v
     - ``params.txt``
     - The trim bench's kickback stage (*Offset trim*, Threshold source) in
       ``terms/kick``, on a nominal DAC and slicer of the bench's own (``trim_nominal``),
       with L from a model run on that nominal table in ``terms/level``
     - 51, and 19 for the nominal DAC and slicer
   * - sensitivity_v
     - ``params.txt``
     - ``bench/slicer_resolution.sp`` in ``sensitivity``, the band of inputs that the
       slicer resolves too late for the demux, or the bisection step where the band is
       below it (see "Slicer resolution band")
     - 24

The model's other settings are those of the lane (seed 1, 6,000 words, ``acq_words`` 512
and L_INIT 110). The margin estimate assumes 1 mV rms noise (``margin_noise_v``) and
0.02 UI rms jitter, and measures from each trained threshold to the nearer edge of its
eye. That noise is an assumption of the stretch row and has nothing to do with
``sensitivity_v``.

The bisection for k_os resolves 0.05 mV, so at nominal devices, where the slicer is
symmetric, k_os is at that resolution (±0.005 V/V). The supply tables use the slicer
referral measured at VDD, so a change of the slicer's threshold gain with the supply is
not in them. k_tau holds the clock buffer only. The aperture and the CTLE's delay also
move with the supply and are left out. The load leaves out the demux and the logic.

Results
-------

The terms below come from one run of ``signoff sim signoff/collevel.toml model --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2`` on 20 December (schematic, nominal devices), made
before the model took τ at the middle of its open span. The model figures are those of
the same inputs with τ at the middle. At tt they come from a second bench run, ``signoff
sim signoff/collevel.toml model --corner tt`` on 20 December, whose terms matched the first
run's exactly. At the other corners ``build/model/collevel_model`` was run again on the
first run's ``model`` folder.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - tau_ps
     - 124
     - 125
     - 124
     - 122
     - 122
   * - settle_words
     - 1,563
     - 1,589
     - 1,588
     - 1,574
     - 1,575
   * - ripple_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - margin_mv (1 mV rms, 0.02 UI rms)
     - 3.54
     - 37.94
     - 34.14
     - −149.77
     - 29.66
   * - eye_mid_mv
     - 67.33
     - 60.42
     - 63.88
     - 48.58
     - 83.92
   * - Small-signal gain (V/V)
     - 0.271
     - 0.255
     - 0.275
     - 0.265
     - 0.241
   * - dac_pole_ps
     - 725
     - 947
     - 902
     - 546
     - 574
   * - kick_v (mV)
     - +0.21
     - +0.08
     - +0.06
     - +0.40
     - +0.40
   * - k_g_per_v
     - 0.82
     - 0.92
     - 1.14
     - 0.67
     - 0.59
   * - k_os_v_per_v
     - +0.0049
     - −0.0073
     - −0.0024
     - +0.0049
     - +0.0684
   * - k_tau_ps_per_v
     - −31.5
     - −39.0
     - −47.8
     - −25.5
     - −22.6
   * - load_ma
     - 1.77
     - 1.46
     - 1.36
     - 2.11
     - 1.97
   * - cpu_s (first run)
     - 316
     - 339
     - 362
     - 291
     - 240

The lane's own steps take most of the CPU time. The DAC counter alone takes about 130 s at
tt, and the pulse deck 64 s, while the new terms add about 100 s. The second tt run printed
271 CPU-s.

On draw 1
~~~~~~~~~

The bench then moved its tables and offsets to mismatch draw 1. One run of ``signoff sim
signoff/collevel.toml model --corner tt`` on 20 December (schematic, model estimate with
1 mV rms noise and 0.02 UI rms jitter) gave the figures below. The other corners have not
run on the draw.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, draw 1
     - tt, nominal (above)
   * - tau_ps
     - 124
     - 124
   * - settle_words
     - 1,581
     - 1,563
   * - ripple_errors
     - 0
     - 0
   * - margin_mv
     - 4.55
     - 3.54
   * - eye_mid_mv
     - 67.59
     - 67.33
   * - CTLE output offset, cal_short asserted and released (mV)
     - −1.19 and −1.19
     -
   * - cpu_s
     - 1,167
     - 271

The supply terms are those of nominal devices and matched the nominal run's. The draw's
DAC bank, which counts all eight DACs through 256 codes, accounts for most of the rise in
CPU time.

The margin estimate is set by the ISI and by the slope of the samples at the instant, and
neither the ripple nor the kickback enters it. It is below the 10 mV of its stretch row at
tt (3.54 mV) and at ff_cold (−149.77 mV). The ripple run itself made no errors at any
corner.

Sampling instant
----------------

The model used to take τ at the largest worst eye. It now takes the middle of the widest
span over which the worst eye is open, which is how the lane bench finds the transistors'
eye centre. The table compares the two on the pulses of the five-corner run above. The lane
runs the model on ``pulse.csv`` and ``dac.csv`` alone, and with those inputs the old and new
model give the same τ as the bench's own runs. At tt the old τ is the 112 ps of the last tt
lane.

The lane's offset is the transistors' eye centre after the sampling instant with the old τ,
from one ``signoff sim signoff/collevel.toml lane`` run at each corner on 20 December
(schematic, nominal devices). The predicted offset is that figure less the move of τ,
assuming that the slicer input does not change when the clock moves. The lane itself was not
run with the new τ.

.. list-table:: Sampling instant on each corner's pulse (model)
   :header-rows: 1

   * - Corner
     - Largest eye, old τ (ps)
     - Open span (ps)
     - New τ (ps)
     - Move (ps)
     - Lane's offset (ps)
     - Predicted offset (ps)
   * - tt
     - 112
     - 101.5 to 145.5
     - 124
     - +12
     - 11.3
     - −0.7
   * - ss_hot
     - 116
     - 107.0 to 142.7
     - 125
     - +9
     - 10.4
     - +1.4
   * - ss_cold
     - 115
     - 107.5 to 140.2
     - 124
     - +9
     - 11.6
     - +2.6
   * - ff_cold
     - 128
     - 99.1 to 145.1
     - 122
     - −6
     - −6.4
     - −0.4
   * - ff_hot
     - 123
     - 99.7 to 145.0
     - 122
     - −1
     - −1.0
     - 0.0

Every open span lies inside the model's scan, so no edge is cut by the scan's ends. The
predicted offsets are within 3 ps at every corner, with ss_cold the closest at 2.6 ps.

The middle of the span costs eye height. On the lane's inputs the ISI-only worst eye at τ
falls from 91 to 66 mV at tt and from 89 to 49 mV at ff_cold, and the margin estimate moves
with it.

.. list-table:: Model bench figures, old τ against new τ (model)
   :header-rows: 1

   * - Corner
     - settle_words
     - ripple_errors
     - margin_mv
     - eye_mid_mv
   * - tt
     - 1,581 → 1,563
     - 0 → 0
     - 33.16 → 3.54
     - 91.26 → 67.33
   * - ss_hot
     - 1,563 → 1,589
     - 0 → 0
     - 11.10 → 37.94
     - 81.27 → 60.42
   * - ss_cold
     - 1,587 → 1,588
     - 0 → 0
     - 4.03 → 34.14
     - 84.64 → 63.88
   * - ff_cold
     - 1,574 → 1,574
     - 0 → 0
     - −209.37 → −149.77
     - 90.32 → 48.58
   * - ff_hot
     - 1,575 → 1,575
     - 0 → 0
     - 60.12 → 29.66
     - 84.76 → 83.92

The margin was then the worst eye less 7.03 σ on each side, and σ grew with the slope of each
sample at τ. Taken as the worst eye less the margin, that deduction falls from 76 to 26 mV
at ss_cold and from 66 to 20 mV at ss_hot, because the old instant put the worst samples on
steep slopes. At tt it stays near 60 mV (58 and 61 mV), so the smaller eye costs the
margin, and at ff_hot it grows from 21 to 51 mV for a move of only 1 ps.

Pulse without kickback
----------------------

The model's notch at ff_cold came from the pulse deck, not from the model: the deck's
slicers decided by the pulse's sign, so their kickback stayed in the pulse as glitches at
every clock edge (*Design failures and their fixes*, "Kickback left in the pulse response"). With the
deck's thresholds beyond every outer level the bench gave the figures below (model on
schematic terms, draw 1, the clean-clone CI run of 20 December started 15:27 on commit
fc187a2; single runs on the code one and two steps older gave the same figures at tt,
ss_hot, ss_cold and ff_hot). The margin estimate uses 1 mV rms noise and 0.02 UI rms jitter on each sample's
own slope.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - tau_ps
     - 124
     - 126
     - 126
     - 122
     - 122
   * - settle_words
     - 1,581
     - 1,589
     - 1,587
     - 1,557
     - 1,575
   * - ripple_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - margin_mv (model estimate)
     - 47.89
     - 36.32
     - 28.64
     - 67.24
     - 57.87
   * - eye_mid_mv
     - 73.10
     - 58.75
     - 59.18
     - 91.82
     - 82.31
   * - cpu_s
     - 392
     - 462
     - 432
     - 492
     - 388

The stretch margin of 10 mV is now met at every corner; with the glitched pulse it had
been 3.5 mV at tt and −149.8 mV at ff_cold. On the same ff_cold inputs the worst eye over
112 to 132 ps is a plateau of 84 to 88 mV where it had a 12 mV notch at 124 ps.

The ``degeneration_capacitor_decade`` fault below is still caught on the clean pulse. In
the same CI run its patched copy gave 62 (tt), 40 (ss_hot) and 330 (ss_cold) ripple
errors and none at the ff corners, with bring-up reaching TRACK at every corner.

Front end with less boost
-------------------------

With the shelf capacitor at 22 fF and the degeneration capacitor at 90 fF
(*Front-end boost at the eye centre*) the clean-clone CI run of 20 December started 16:47 (commit
cb240dc, model on schematic terms, draw 1) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - tau_ps
     - 124
     - 127
     - 127
     - 123
     - 124
   * - settle_words
     - 1,563
     - 1,558
     - 1,587
     - 1,595
     - 1,575
   * - ripple_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - margin_mv (model estimate)
     - 63.30
     - 55.60
     - 56.56
     - 43.27
     - 41.30
   * - eye_mid_mv
     - 91.24
     - 77.68
     - 79.93
     - 70.92
     - 63.00
   * - cpu_s
     - 458
     - 533
     - 506
     - 644
     - 479

The ``degeneration_capacitor_decade`` fault now writes 900 fF for the 90 fF capacitor. In
the same CI run its patched copy made 1 ripple error at ss_cold and none at tt, ss_hot,
ff_cold or ff_hot, with bring-up reaching TRACK at every corner. The row still fails and
the fault is caught, but by one symbol: with less boost the front end leaves the slow
corners more eye for the slip to take away, and the model estimate at ss_cold was
−18.6 mV in a single run of the patched copy on the same cells.

Front end with device capacitors
--------------------------------

With the device capacitors of attempt 3 (*Front-end boost at the eye centre*) the clean-clone CI run of
20 December started 21:21 (commit 5248c09, model on schematic terms, draw 1) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - tau_ps
     - 124
     - 127
     - 127
     - 122
     - 122
   * - settle_words
     - 1,581
     - 1,584
     - 1,569
     - 1,574
     - 1,597
   * - ripple_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - margin_mv (model estimate)
     - 62.95
     - 67.80
     - 69.39
     - 66.94
     - 54.42
   * - eye_mid_mv
     - 92.14
     - 92.44
     - 95.81
     - 91.90
     - 85.25
   * - cpu_s
     - 161
     - 172
     - 159
     - 205
     - 129

The estimate at 1e-12 (1 mV rms noise, 0.02 UI rms jitter) is now at least 54.4 mV at
every corner, against 41.3 mV at worst with metal capacitors. The bench took 11 of its 17
runs from the ngspice cache at every corner (draw 1's front end, DAC reference, bank and
referral, simulated by the lane or trim bench of the same corner), so its cpu_s fell from
458 to 644 s a corner to 129 to 205 s.

Terms from block decks
----------------------

Three terms used to be fixed by hand: the isolation's feedthrough (0.02), each phase's clock
offset (0 ps) and the threshold's kickback shift (none). The model now refuses a
params.txt without them, and the bench measures them at its corner with three decks, which
the lane and trim benches run as well in their own folders. ``collevel_bench terms`` runs
the three alone, on draw 1 with the nominal DAC's threshold common mode.

The feedthrough deck holds the transmitter, channel, pads and package of ``lane_bench.sp``
with rx_term, bias and CTLE on draw 1, and eight slicers on the CTLE's outputs as the ctle
deck places them. Two AC sweeps in 200 MHz steps to 80 GHz, with cal_short released and then
asserted, give the slicer input per volt at the transmitter, and each is turned into the
pulse of one unit symbol (62.5 ps, 15 ps edges), with a 1 MHz point standing in at 0 Hz.
At 200 MHz the pulse repeats every 5 ns, past the 4 ns from which its pattern peak is read.
Taken from the same tt run, steps of 100 and 200 MHz moved the ratio by 2e-6 and 3e-5 of
itself against 50 MHz, and a sweep stopped at 40 GHz moved it by 0.5 %.
The model scales the released pattern by the feedthrough, so we take the ratio of the two
pattern peaks, each the sum of ``|h|`` over the cursors from 8 symbols before to 40 after the
pulse's largest sample at its worst instant. A single frequency would not do, because the
two paths differ in shape: at tt the gain ratio is −104.0 dB from 50 MHz to 4 GHz,
−106.6 dB at 8 GHz and −117.5 dB at 32 GHz. AC rather than a transient is used, because
the asserted response lies far below what a transient resolves.

The lane places its clock from the pulse deck's delay of ck0, a buffer with four slicers
and the demux's dummy load on nominal devices. In rx_top ck0 drives four slicers and the
demux, and ck1 four slicers and the dummy. The clock deck therefore holds, in one 0.65 ns
transient on the package with the front end and a PRBS from the transmitter:

.. list-table::
   :header-rows: 1

   * - Buffer
     - Load
     - Devices
   * - ck0, on ckpad
     - four slicers with latches, t2b and demux14, all on draw 1
     - 0.15 fF wire on every net and the logic's input load on the demux outputs
   * - ck1, on cknpad
     - four slicers with latches, t2b and rx_top's dummy, all on draw 1
     - as ck0
   * - reference, on a copy of the bench's phase 0 source
     - four slicers with latches and the dummy, as the pulse deck places them
     - nominal, thresholds parted to ±0.15 V as in the pulse deck

The data slicers decide the PRBS at a zero threshold difference, so the latches, decoders
and demux switch as in the lane, and rst falls at 0.2 ns. The bench clock runs from before
t = 0 (see "Clocked decks read where settled"), so every buffer's input bias starts near
its running value. Each phase is set against the reference edge for edge, both counted from
their own source's first edge, over the fourth and fifth edges (0.40 and 0.53 ns for phase
0), and tau_offset_ps_p is the mean of the two differences. In the tt run of the CPU
ledger's "Term decks of the model" the reference read 28.38 and 28.34 ps there, and in a
1.4 ns run of the deck by hand it lay at 28.32 to 28.33 ps from its sixth edge on, where
the pulse deck reads 28.30 ps once settled. With the PRBS on the data slicers, ck0's
difference to the reference scatters by about ±0.05 ps from edge to edge (1.29 to 1.43 ps
over the fifth to eleventh edges of that run).

The kickback shifts are those of the trim bench's stage, run on a nominal DAC and slicer of
the bench's own at the codes nearest 0, +2L/3 and +L. L comes from a model run on the
nominal table, which writes the shifts as zero: the model places τ before the bring-up, so
the thresholds cannot move it. Mid takes calibration's shift and lo minus hi's, as in the
trim bench.

``signoff sim signoff/collevel.toml model --corner tt`` on 21 December (commit e8eccfa,
started 12:23 UTC, schematic, model on draw 1, an empty run cache) printed:

.. list-table::
   :header-rows: 1

   * - Term
     - tt
   * - feedthrough
     - 6.67e-6 (−103.5 dB)
   * - clock delay of ck0, ck1 and the reference (ps)
     - 29.25, 28.01, 27.95
   * - tau_offset_ps_0, tau_offset_ps_1
     - +1.30, +0.06
   * - kick_shift_cal_mv (and mid)
     - −0.08
   * - kick_shift_hi_mv, kick_shift_lo_mv
     - +2.16, −2.16
   * - kick_shift_err_mv
     - +3.04
   * - codes of the kickback cases (cal, hi, err) at L = 164.5 mV
     - 127, 171, 194

Phase 0's clock comes 1.24 ps after phase 1's, against 1.19 ps in the tt lane on draw 1
(*Lane on a mismatch draw*), and phase 1 sits within 0.1 ps of the pulse deck's instant.
On nominal devices (the trim bench's decks, run by ``collevel_bench kick`` at tt on the same
code) the offsets are +0.08 and +0.04 ps, so the dummy copies the demux's load to 0.04 ps
and draw 1's buffers make the rest. The feedthrough on nominal devices is 2.4e-6
(−112.5 dB). The ctle deck, which takes the gates against the pads, printed feed_4g_db =
−115.4 at tt in ``signoff sim signoff/collevel.toml ctle --corner tt`` of 21 December, and
the released path from pad to gate is −3.1 dB, which leaves −112.3 dB for the same ratio.
Draw 1's mismatch raises it to −103.5 dB.

The model's figures below are those of that run, and of ``build/model/collevel_model`` run
again on the run's own ``model`` folder with the terms set back to their old values, so
that only the terms differ. The CI run of 20 December started 21:21 is in the last column;
it was made on an older front end, which accounts for its larger eye and margin.

.. list-table::
   :header-rows: 1

   * - Figure (tt, model on schematic terms)
     - measured terms
     - terms at 0.02, 0 and none, same inputs
     - CI run of 20 December 21:21
   * - tau_ps
     - 123
     - 124
     - 124
   * - settle_words
     - 1,581
     - 1,557
     - 1,581
   * - ripple_errors
     - 0
     - 0
     - 0
   * - margin_mv (model estimate at 1e-12, 1 mV rms, 0.02 UI rms)
     - 51.21
     - 48.51
     - 62.95
   * - eye_mid_mv
     - 86.63
     - 88.10
     - 92.14
   * - cal_input_mv
     - 0.149
     - 3.75
     -
   * - level_code_0
     - 65.28
     - 66.47
     -
   * - cpu_s
     - 586, every run simulated
     -
     - 161, 11 of 17 runs from the cache

Phase 0's later clock moves τ 1 ps earlier, which takes 1.5 mV from the middle eye and
gives 2.7 mV to the margin estimate. During calibration the slicers now see 0.149 mV at
most, which is the CTLE output's own kickback (kick_v): the transmitter's share is 6.7e-6 of
the outer level, about 1 µV, against 3.75 mV with the old feedthrough. The err slicer's
+3.04 mV shift lowers L by 1.2 codes. settle_words moves by 24 words with the noise draws,
which follow the decisions during calibration.

The terms cost 230 CPU-s of the run's 586 (``model_terms_cpu_s``): 64 s for the
feedthrough and clock decks (``terms_cpu_s``, 489 and 1,374 transistors), 144 s for the
kickback stage (``kick_cpu_s``), and the rest for the nominal DAC, slicer referral and the
model run for L, so the bench's own steps took 356 s. The lane pays the same 230 s or so,
and the trim bench about 60 s for the two decks on nominal devices (56.6 s in a tt run of
``collevel_bench kick`` on the same code), since it already ran the kickback stage.

Slicer resolution band
~~~~~~~~~~~~~~~~~~~~~~

The model decides a sample within its sensitivity of the threshold at random, with
P(1) = Φ(d/σ) and σ = ``sensitivity_v``. The bench takes σ from
``bench/slicer_resolution.sp``, which it runs in the corner folder's ``sensitivity`` folder
with the corner's model card, temperature, supply and passive scales in ``corner.sp``, on
nominal devices. The lane bench runs the same step inside its full model, and
``collevel_bench terms`` runs it beside the other terms.

The deck holds one slicer, its latch, a decoder carrying the decision on msb and lsb, and
two demux flip-flops on the slicer's own clock, 95 transistors with the CTLE's 322 Ω in
front. A prior of +10 mV sets the latch to 1 at the first clock edge, and the test input
is decided at the second. The test input is first bisected over ±3 mV in 14 steps
(0.37 µV) with the second edge held high to the end of the run, which finds the input at
which the slicer decides the other way given time (the trip). The demux then captures at
8 GHz at both ends of the trip's last bracket. When both captures match the held
decisions there, the input at which the demux captures the other way lies in the same
bracket, and the band is below one step. Otherwise a second bisection at 8 GHz finds that
input (the capture), and the band is its distance from the trip. Every run is a 345 ps
transient at a 1 ps step with the same breakpoints, because near the trip a different
time step alone turned about 60 µV of decisions the other way.

The deck writes ``band.txt``:

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - trip_uv
     - the trip (µV)
   * - capture_uv
     - the capture, or the trip when the captures matched
   * - band_uv
     - the distance from trip to capture, 0 when the captures matched
   * - step_uv
     - the bisection step
   * - capture_bisected
     - 1 when a capture differed from the held decision and the second bisection ran
   * - transients
     - the number of runs

The deck writes the file and prints ``analysis_done`` only when every transient reached
its stop time. It stops with an error when a held run ends with the slicer's outputs less
than 0.8 VDD apart, when the two flip-flops capture different values, or when a trip lies
within four steps of the window's edge. The bench fails on a missing file and on a line
that is missing, repeated, unknown or not a number. ``sensitivity_v`` is the band, or the
step where the band is below it, so the figure is an upper bound of the band. The bench
prints it as ``sensitivity_uv``, with ``sensitivity_bound`` at 1 when the step stands for
the band and 0 when the band was measured, and prints the file's lines as
``resolution_trip_uv`` and so on.

The trim bench's model runs and the model run for L keep an assumed 1 mV. The trim bench
takes its codes from its runs, and a measured band there would cost one more run of the
deck a corner. The run for L reads only τ, which the model places before the bring-up.

The deck was run with ngspice at each corner on 21 December, in a folder with a
``corner.sp`` holding the corner's model card, temperature and parameters as signoff
writes them and the four cells (schematic, nominal devices). At tt it gave the bench's
own figures to the last digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - trip (µV)
     - +539.6
     - −805.5
     - +121.8
     - +378.1
     - +1,629.8
   * - band
     - below the 0.37 µV step
     - below the step
     - below the step
     - below the step
     - below the step
   * - transients
     - 16
     - 16
     - 16
     - 16
     - 16
   * - CPU (s)
     - 22.7
     - 17.0
     - 18.9
     - 20.9
     - 19.6

Every input more than 0.37 µV from the trip is resolved before the demux samples, at
every corner, so the model's slicer now decides with almost no random band. The trips
lie between −0.8 and +1.6 mV, and the ±3 mV window keeps at least 1.3 mV to spare. Even
0.18 µV from the trip the held runs at ss_cold and ss_hot had their outputs 0.8 VDD apart
by 222 and 232 ps, 41 and 51 ps after the second edge, where the run gives them 164 ps.

The first version of the deck bisected both trip and capture after a prior of each sign,
with held runs of 0.6 ns, and took 56 transients and 113 to 132 CPU-s at tt. It found the
band below the step after both priors, and a trip that moves with the previous decision by
±475 µV about +65 µV at tt. The model has no such memory and the band did not depend on
the prior, so the deck now runs after a 1 alone, and the capture is checked at the trip's
bracket rather than bisected.

Each transient starts from an operating point, which the flip-flops' dynamic nodes and the
slicer's sources made slow and loose. Without the 1 GΩ shunts (``.options rshunt=1e9``) it
took up to 2,000 iterations at ff_cold, two thirds of the run's CPU time. Two runs of the
same input with another between them started 26 µV apart on the slicer's source node and
8.5 mV apart on a flip-flop's dynamic node, and their slicer outputs differed at 220 ps.
With the shunts they agreed to twelve digits. Without the shunts one capture at ff_cold
differed from its held decision, and the second bisection then ended in the same bracket
after 30 transients and 123 CPU-s. With them the trips moved by at most 2.9 µV (ss_hot),
and every corner took 16 transients.

``signoff sim signoff/collevel.toml model --corner tt`` on 21 December (started 18:37 UTC,
model on schematic terms, draw 1) printed ``sensitivity_uv`` = 0.366 with
``sensitivity_bound`` = 1, a trip of +539.6 µV, 16 transients and ``sensitivity_cpu_s`` =
23.7. The model's figures are set below against ``build/model/collevel_model`` run again
on a copy of the run's ``model`` folder with ``sensitivity_v`` set back to 1 mV.

.. list-table::
   :header-rows: 1

   * - Figure (tt, model on schematic terms, draw 1)
     - sensitivity 0.37 µV (the run)
     - sensitivity 1 mV, same inputs
   * - settle_words
     - 1,581
     - 1,610
   * - ripple_errors
     - 0
     - 0
   * - margin_mv (model estimate at 1e-12, 1 mV rms, 0.02 UI rms)
     - 23.54
     - 22.06
   * - eye_mid_mv
     - 91.59
     - 91.59
   * - zero codes of slicers 0 to 7
     - 114 108 122 122 116 109 117 126
     - the same
   * - cpu_s
     - 528.8
     -

The zero codes and the eye are the same. The settle words and the margin move because
the decisions near the thresholds during the level loops are no longer drawn at random,
which leaves the loops' final codes a little elsewhere.

The lane bench runs the same step. ``signoff sim signoff/collevel.toml lane --corner tt``
on 21 December (started 18:56 UTC, schematic, draw 1, 1,814 CPU-s) printed the same band
figures with ``sensitivity_cpu_s`` = 20.5, and 128 symbols with no error, a worst eye of
82.3 mV and 0.704 UI, a threshold margin of 37.96 mV, and a middle eye on the model of
91.59 mV against 94.61 mV on the transistors (``eye_mismatch_pct`` = 3.19).

Small-signal pulse and the margin at the thresholds
---------------------------------------------------

The pulse deck now sends an isolated +1 and −1 instead of +3 and −3, and ``pulse.csv`` is
their difference divided by 2 instead of 6. The pulse taken at ±3 already held the front
end's compression of the outer level, and the model then compressed the outer level a
second time through f. With the small-signal pulse, f alone compresses it, and both the
inner and the outer levels come out where the front end puts them (*Link model* (the
model's README), "Slicer input"). margin_mv now measures from each threshold, at the code
that rx_logic ends with, to the nearer edge of its eye at 1e-12, where it used to take the
worst opening less 7.03 σ on each side.

On the terms of the tt run below, a copy of the pulse deck with its transmitter at ±3
(ngspice, nominal devices) gave h(τ) = 55.89 mV a level at τ = 124 ps against 59.63 mV from
±1. The isolated outer symbol is therefore 6.3 % compressed at the instant already, and its
peak comes 5 ps later (132 against 127 ps). The level means at τ over the pattern from the
model are set against the transistors' in the table. The last row is from one run of
``signoff sim signoff/collevel.toml lane --corner tt`` on 21 December (schematic, draw 1,
128 symbols read at the slicer input at each sampling instant, 2,138 CPU-s).

.. list-table::
   :header-rows: 1

   * - Pulse and curve
     - −3 (mV)
     - −1 (mV)
     - +1 (mV)
     - +3 (mV)
     - Level ratio
   * - ±1 pulse with f (now)
     - −165.26
     - −60.90
     - 57.95
     - 166.52
     - 0.944
   * - ±3 pulse with f (before)
     - −157.43
     - −57.14
     - 54.31
     - 158.74
     - 0.952
   * - ±3 pulse without f
     - −167.26
     - −57.32
     - 54.46
     - 169.09
     - 0.981
   * - Transistors (lane)
     - −161.67
     - −59.96
     - 57.44
     - 167.39
     - 0.927

Before, the outer levels sat 7.8 mV and the inner levels 3.6 to 3.8 mV closer to zero than
where the small-signal pulse and f put them, and the transistors put +3 at 167.4 mV, not
158.7 mV. A pulse at ±3 without f gets the outer levels near the transistors' but keeps the
inner levels about 3 mV in, because every cursor carries the outer level's compression.
The small-signal pulse with f is within 0.9 mV of the transistors at −1, +1 and +3 and
3.6 mV out at −3. The same lane run gave eyes of 82.47, 95.05 and 84.63 mV (lo, mid, hi)
on the transistors, against 83.81, 93.43 and 84.45 mV from the model bench's model above.
The lane's own model of that commit, which had no f, gave a middle eye of 93.61 mV and an
eye_mismatch_pct of 1.51 %. On the ±3 pulse the same model gives 88.24 mV
(``collevel_model`` on a copy of the lane's ``model`` folder), which would be 7.2 % off.

The bench figures at tt come from ``signoff sim signoff/collevel.toml model --corner tt``
on 21 December (model on schematic terms, draw 1, 454 CPU-s). The first two columns run
``collevel_model`` on a copy of that run's ``model`` folder with ``pulse.csv`` from the ±3
deck, with the model of the previous commit and with the new one.

.. list-table::
   :header-rows: 1

   * - Figure
     - ±3 pulse, worst opening
     - ±3 pulse, at the thresholds
     - ±1 pulse, at the thresholds (the run)
   * - settle_words
     - 1,557
     - 1,557
     - 1,576
   * - ripple_errors
     - 0
     - 0
     - 0
   * - margin_mv (model estimate)
     - 48.51
     - 20.74
     - 23.00
   * - eye_mid_mv
     - 88.10
     - 88.10
     - 93.43
   * - err codes, phase 0 and 1
     - 188, 190
     - 188, 190
     - 192, 193

The figures before in the README (the CI run of 20 December started 21:21, on the cells
before the CTLE took its own boost) were 1,581 settle words, no ripple error, 62.95 mV of
margin as the worst opening and an eye_mid_mv of 92.14.

The run's thresholds and their margins (model estimate, 1 mV rms noise, 0.02 UI rms jitter):

.. list-table::
   :header-rows: 1

   * - Threshold
     - Phase 0 (mV)
     - Margin (mV)
     - Phase 1 (mV)
     - Margin (mV)
   * - lo
     - −109.78
     - 25.16
     - −111.68
     - 24.67
   * - mid
     - −1.61
     - 34.95
     - −0.36
     - 36.20
   * - hi
     - 109.42
     - 23.00
     - 115.10
     - 23.21

The hi eye runs from 86.4 to 138.3 mV at 1e-12, so its centre is at 112.4 mV. Phase 0's
hi threshold sits 2.9 mV below it and phase 1's 2.7 mV above it, and each loses that much
of the 25.9 mV half height. The margin to one edge is about half of the old figure, which
counted the opening between both edges, and the stretch row's 10 mV is still met at tt.

Referral and pulse at less cost
-------------------------------

The draw's slicer referral and the pulse deck took a third of the bench's CPU, 132.6 and
72.0 of the 637 CPU-s that ``signoff sim signoff/collevel.toml model --corner tt`` printed
on 21 December (schematic, draw 1), and the lane pays for them again. Both now measure the
same thing for less.

The referral searches each slicer of the draw in a deck of its own, as the trim bench does
(*Offset trim*, Searches with an expected trip). The trim bench seeks each outer point near
the slicer's middle point plus the nominal slicer's rise, but this bench has no nominal
slicer before its draw, so slicer 0 is searched in full at all five points first, and the
other seven seek their outer points within ±20 mV of their own middle point plus slicer
0's rise. A search whose last bracket rests on a bound taken without a transient probes that
bound, and searches again in full when the probe disagrees, so each trip is the one that the
full bisection finds. Draw 1 took 271 slicer transients at tt and 281 at ss_cold, where two
guesses missed, where the deck of eight ran 42 transients of eight slicers. The nominal slicer's referral of the trim bench and of the
terms runs through the same code with slicer 0 alone, and its five trips at tt came out
exactly as before.

The pulse deck is flattened on nominal devices before it runs. Slicers 2k and 2k + 1 share
their clock, inputs and thresholds, so each pair is written as one instance with ``m=2``,
and the flattener puts that multiplier on every element below it. Then every set of
transistors that agree in nodes, model and parameters, such as the parallel fingers that
the cells draw for mismatch, becomes one device with ``m`` set to their number. The deck
keeps its circuit with 167 transistor instances instead of 609. Two things must be watched
here:

* ngspice's own ``m`` on an X line multiplies the resistors and capacitors under it but not
  the OSDI transistors, so the multiplier must come from the flattener.
* ``.options rshunt`` also puts its shunt on each device's inner nodes, so the merged deck
  has fewer shunts. Without rshunt the merged and the hierarchical operating points agree
  exactly, and with it the output common mode moved by 0.10 mV.

The pulse of the two runs differs by at most 15.5 µV (0.025 % of its 60.7 mV peak), with
h(0) at 58.387 against 58.402 mV and h(+T) at −0.893 against −0.896 mV at the model's τ of
123 ps. The clock delay, which this bench does not print, stayed at 28.30 ps in copies of
the deck run by hand with ngspice (21 December). On the merged deck a 3 ps step saved no
CPU (13.0 against 13.1 CPU-s) and moved the pulse by up to 0.55 mV between the cursors, and
KLU took 18.0 CPU-s, so the deck keeps its 2 ps step and Sparse 1.3.

The slicers' figures that the bench now prints, for the run before and ``signoff sim
signoff/collevel.toml model --corner tt`` after the change (21 December, schematic, draw 1):

.. list-table::
   :header-rows: 1

   * - Slicer
     - referral_mid_mv
     - referral_gain
     - table_zero_code
     - table_span_mv
   * - 0
     - 18.16, unchanged
     - 0.8934, 0.8961
     - 120, unchanged
     - 628.08, 629.84
   * - 1
     - 31.76, 30.59
     - 0.8961, 0.8934
     - 114, 115
     - 637.44, 636.61
   * - 2
     - 1.29, unchanged
     - 0.8879, unchanged
     - 127, unchanged
     - 631.18, unchanged
   * - 3
     - −0.82, unchanged
     - 0.8742, unchanged
     - 128, unchanged
     - 613.98, unchanged
   * - 4
     - 12.77, unchanged
     - 0.8852, unchanged
     - 122, unchanged
     - 625.62, unchanged
   * - 5
     - 32.23, unchanged
     - 0.8852, unchanged
     - 114, unchanged
     - 624.02, unchanged
   * - 6
     - 12.07, 11.84
     - 0.8797, 0.8770
     - 122, unchanged
     - 621.07, 618.84
   * - 7
     - −9.49, unchanged
     - 0.8961, unchanged
     - 132, unchanged
     - 630.84, unchanged

referral_mid_mv is the slicer's threshold at the slicer input at a zero DAC difference,
referral_gain the slope between its outer points at ±0.3 V, table_zero_code the code whose
threshold lies nearest 0 V and table_span_mv the threshold at code 255 less that at code 0.
The "before" figures are read from the earlier run's logs and tables. Five slicers kept all
five points. On slicers 0, 1 and 6 ten of the 40 points moved, each by one or two steps of
its search (0.23 mV in the middle, 1.29 to 1.64 mV outside), 0.75 mV rms over the 40. That
is the deck's time steps again: a slicer alone takes other steps than in the deck of eight
(*Design failures and their fixes*, "Trip points that follow the deck's time steps"). The
logic's zero code of slicer 1 moved from 108 to 109, and three final codes by one. The
bench's own figures before and after are in the *CPU ledger* (Referral and pulse of the full
model).

Term decks at less CPU
----------------------

The decks of the last rows of the Terms table take less than half the CPU they did (*CPU
ledger*, Term decks of the model), for three reasons: equal instances on nominal devices
run as one, the clocked decks start from a running clock and stop once their figures have
settled, and the DAC supply and pole decks drop work that did not change their figures. The
ledger holds the figures of both versions at tt and ff_cold.

Merged instances
~~~~~~~~~~~~~~~~

Where a deck holds K instances of a cell on nominal devices that connect to the same nets,
they carry the same voltages, and one instance with every transistor at m=K, every resistor
divided by K and every capacitor multiplied by K solves the same circuit. The flattener
takes a trailing ``m=K`` on an instance line, and refuses it on a mismatch draw. We use it
in three places:

.. list-table::
   :header-rows: 1

   * - Deck
     - Instances merged
     - Transistor instances for the transistors simulated
   * - ``kick/kick.sp``
     - each phase's four slicers and their latches, which see the same inputs, thresholds
       and clock
     - 267 for 609
   * - ``terms/clock/clock.sp``
     - the reference's two slicers on each threshold order, with their latches
     - 1,260 for 1,374
   * - ``terms/kick/<case>_dac`` and ``_pins``
     - in each row of the DAC, the units whose column lines sit at one level at the
       case's code
     - 208 (hi) or 160 (cal and err) for 448

For the DAC the bench copies the tdac cell with its line ports tied to the first port at
the same level, and instances that then connect alike become one (``add_merged`` in the
flattener). The units of a row differ only in their column lines, so at hi's code (171,
columns 0 and 1 high) each row keeps two units, of m=2 and m=5, and at codes whose column
lines all sit at one level one unit of m=7.

Merging is exact up to ngspice's rshunt, which puts one resistor on every node, the
device's inner nodes included. A merged instance has one set of nodes where K instances had
K, so at the kickback stage's 10 GΩ the merged DAC's pins sat 0.18 and 0.30 mV above the
full DAC's at hi's code on tt (the units carry 69 nA through 3 MΩ), and within 0.6 µV of
them with a 1e16 Ω shunt. Both the pins and the searches now run on the merged DAC, so the
ideal sources still sit at the DAC search's own operating point, and the shifts at tt came
out at −0.079, +2.130 and +2.922 mV against −0.079, +2.156 and +2.922 mV with the full DAC.
In the kickback deck the merged slicers gave a kick within 0.8 % and a slice current within
0.2 % of the full deck's with the same clock and read times, and the same k_tau to 0.01
ps/V. The merged reference gave the clock offsets of the full one to 0.001 ps.

Clocked decks read where settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each clock buffer's input is AC-coupled through 5 fF and biased through 40 kΩ. In the
operating point the bench clock sits at its low level, −0.2 V, so once it runs the bias
settles for about 1 ns, and ck0's delay with it: at tt it rose from 26.4 ps at the second
edge to 29.1 ps at VDD − 20 mV in a 1.5 ns run of the old kickback deck by hand. The old
deck read k_tau at that second edge, −33.7 ps/V, where the settled delays give −38.3.

The kick and clock decks now take the clock as if it had run before t = 0
(``running_clock_delay``): phase 0 is low and phase 1 high for the first 20 ps, and an
``.ic`` holds both pads at the clock's mean (0 V) in the operating point. Each buffer then
starts within 0.5 ps of its settled delay and is within 0.1 ps by the third edge. With the
old timing only phase 0 starts that way. Phase 1 would then start low for 82.5 ps, and in a
run by hand it started 5 ps fast and took five edges to settle, so both phases begin with a
20 ps segment. k_tau is read at the third bench edge (0.28 ns), which gave −38.24 ps/V at
tt, and the settled delays of the hand run gave −38.3.

Two more figures of the kickback deck were read early. Half the difference of vop − von at
phase 1's edges grew through the old 0.6 ns runs, 0.041, 0.064, 0.129 and 0.167 mV at its
first four edges at tt, and the old kick_v was the mean of the third and fourth, 0.148 mV.
In the same deck run to 1.5 ns by hand it reached 0.195 mV at 1 ns and 0.196 mV at 1.4 ns.
From the running clock, the mean over two consecutive edges is within 1 % of that value
from the edges at 0.37 and 0.49 ns on. It also alternates by about 5 % between consecutive
edges, because phase 1's own slicers sample about zero, so kick_v is now the mean over
phase 1's two edges after 0.3 ns, in runs of 0.52 ns: 0.196 mV at tt. The supply current
rings with the package (0.4 nH and the 100 pF decap, about 0.8 GHz), and over the last two
clock periods of the old runs it still sat 3.5 % under its mean at tt and 10 % at ff_cold.
The load now takes the slice's own current, the supply's less the decap branch's
(``@r.xdecap.rdamp[i]``), which holds to 0.2 % from 0.15 ns on: 1.826 mA for the clocked
part at tt.

The clock deck reads its fourth and fifth edges of each phase and stops at 0.65 ns, where it
read the third to sixth and stopped at 0.8 ns.

DAC supply and pole
~~~~~~~~~~~~~~~~~~~

Every code of the old supply deck paid for gmin stepping on the whole circuit, about 490
iterations on 670 transistors. The reference's output does not depend on the code (vcs
moved by 1 µV over the nine codes at tt), so ``dac_supply.sp`` now runs code 128 alone with
the reference and bias and prints vcs at each supply, and ``dac_codes.sp`` runs the other
eight codes on the DAC and slicer with a source that follows the supply through those three
values. The shifts from VDD moved by at most 16 µV (code 0 at VDD + 20 mV), and the DAC and
reference currents by less than 0.1 %.

The pole deck's step settles smoothly once its 15 ps edges have passed, so its 50 ps step
limit leaves the time steps to the truncation error: 150 time points for 665, and 725.42 ps
against 725.31 at 10 ps (725.26 at 20 ps). KLU stopped this transient at 2.96 ns, so the
deck keeps Sparse.


Faults
------

With the third front end (*Front-end boost at the eye centre*, attempt 3) the degeneration capacitor's
decade slip no longer reaches a gating row of this bench, and the circuit fault aimed at
ripple_errors is now ``shelf_device_decade``. On a patched copy of the new cells, single
runs of this bench on 20 December (draw 1) gave:

.. list-table::
   :header-rows: 1

   * - Slip
     - Corners
     - ripple_errors
     - settle_words
     - margin_mv (model estimate)
   * - degeneration PMOS at 34,000 fins for 3,400
     - tt / ss_cold
     - 0 / 0
     - 1,571 / 1,571
     - 31.1 / −11.6
   * - degeneration resistor at 35 Ω for 350 Ω
     - tt / ss_cold
     - 0 / 0
     - 1,581 / 1,586
     - 58.8 / 59.1
   * - shelf devices at 4,900 fins for 490 (the fault)
     - ff_hot / ss_cold
     - 208 / no figure
     - 1,563 / no figure
     - 0.6 / no figure

The level loops follow a change of the CTLE's gain or of its zero, which is what they are
for, so those slips cost margin but no symbol. The shelf slip moves the shelf's lift far
below 8 GHz. At ff_hot bring-up still reaches TRACK and the model makes 171 symbol errors
without ripple and 208 with it; at ss_cold calibration ends in CAL_FAIL, and the bench
then stopped with an error, so that corner gave no figure and signoff did not count the
fault as caught (*Design failures and their fixes*, "A fault caught by a crash"). The bench now
reports such a bring-up with settle_words at the run's 6,000 words and
bring_up_track = 0. The fault's own run (``signoff run signoff/collevel.toml --only =spec
--items=ripple_errors`` on a patched copy, 20 December, model on schematic terms, draw 1)
then gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ripple_errors
     - 8
     - 0
     - 0
     - 380
     - 208
   * - settle_words
     - 1,557
     - 1,558
     - 6,000 (CAL_FAIL)
     - 1,557
     - 1,563

With the CTLE that carries its own boost (*Front-end boost at the eye centre*, attempt 4) the termination
has no shelf, and the circuit fault aimed at ripple_errors is ``shelf_capacitor_decade``:
the two PMOS capacitors of the CTLE's low-frequency shelf written with 1,270 fins instead of
12,700. The shelf's lift then moves from below 1 GHz to about 5 GHz and adds to the boost
at 8 GHz, and the stage over-equalises. Its patched copy gave (``signoff sim signoff/collevel.toml
model`` at the five corners, 21 December, model on schematic terms, draw 1):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - ripple_errors
     - 0
     - 0
     - 116
     - 471
     - 88
   * - settle_words
     - 1,563
     - 1,589
     - 1,587
     - 1,574
     - 1,581
   * - eye_mid_mv (model)
     - 20.0
     - 33.8
     - 26.9
     - 17.3
     - 16.9

Bring-up reaches TRACK at every corner, so every corner gives a figure, and the row fails
by value at three. An earlier run of the same copy lost ss_cold and then ff_cold to an
operating point that ngspice could not find in the pulse and kickback decks
(*Design failures and their fixes*, "Operating point of the clocked decks"). The slip of the CTLE's
degeneration resistor (65 Ω for 650 Ω, ``degeneration_resistor_decimal``) is the circuit
fault of ctle_peaking, which it fails at 0.35 dB.

The description below is of the earlier degeneration fault on the cells of that time.

The ``degeneration_capacitor_decade`` fault shows that a slip in a cell reaches this bench's
rows through the characterisation. Its patch writes the CTLE's degeneration capacitor as
1.1 pF instead of 110 fF. The zero then falls from about 4.1 GHz to about 410 MHz, so the
stage boosts almost the whole band. The DC curve and the supply terms stay as they were,
but the pulse deck sees the slip. At ss_cold the peak rises from 72.9 to 91.2 mV a level,
and the 15 cursors after it, which summed to −7.9 mV, sum to −34.6 mV with a second
cursor of −14.9 mV. Bring-up still reaches TRACK, and the model then makes symbol errors,
so ripple_errors fails by value and not by a crash. These runs were made on nominal devices, with the model's earlier instant at its largest eye. The bench has since moved to draw 1 and the middle of the open span, and the fault's run in sign-off is the record on the current design. Note that the ripple is not what
causes these errors, because the run without ripple makes 438 of them. The row catches
the narrowed eyes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt clean
     - tt fault
     - ss_cold clean
     - ss_cold fault
     - ss_hot fault
     - ff_cold fault
     - ff_hot fault
   * - ripple_errors
     - 0
     - 0
     - 0
     - 440
     - 0
     - 0
     - 0
   * - symbol errors without ripple
     - 0
     - 0
     - 0
     - 438
     - 0
     - 0
     - 0
   * - settle_words
     - 1,581
     - 1,581
     - 1,587
     - 1,558
     - 1,558
     - 1,557
     - 1,556
   * - Eyes lo, mid, hi (mV)
     - 92.2, 91.3, 92.6
     - 38.7, 45.3, 62.9
     - 79.6, 84.6, 84.9
     - 32.5, 33.5, 45.6
     - 40.0, 42.2, 56.8
     - 45.2, 50.8, 64.4
     - 55.1, 53.8, 66.8
   * - margin_mv
     - 33.16
     - −9.26
     - 4.03
     - −79.28
     - 3.51
     - −7.02
     - 12.38
   * - Pulse peak (mV a level)
     - 65.9
     - 87.1
     - 72.9
     - 91.2
     - 84.7
     - 78.6
     - 69.3
   * - Sum of 15 post-cursors (mV)
     - 0.9
     - −25.8
     - −7.9
     - −34.6
     - −29.4
     - −15.6
     - −13.9
   * - cpu_s
     - 318
     - 270
     - 351
     - 470
     - 365
     - 321
     - 325

Every column is one run of ``signoff sim signoff/collevel.toml model --corner CORNER`` on
20 December, model on schematic terms. The clean columns ran on a copy of commit 75c8188,
and the fault columns on other copies of that commit with the patch applied by
``git apply``. The symbol errors without ripple, the eyes and the cursors are read from
the run's ``model.txt`` and ``pulse.csv``. We did not run the clean bench at ss_hot, ff_cold or
ff_hot. The sign-off run of 20 December gave 1,563 to 1,598 settle words and no ripple
errors at every corner.

The fault fails the row at ss_cold only. A sign-off run of the fault repeats the model
bench at all five corners, which took 1,751 CPU seconds in the runs above.

We tried other slips before this one, and the model's own sensitivity explains why most
of them can't be caught here. We did not simulate a slow DAC output pole, because it can't
reach settle_words. ``pole.sp`` records 6 ns after the step, and the bench stops with an
error when the record ends less than three time constants after the 86.5 % point, so any
pole above about 1.2 ns would stop the bench instead of giving a figure. Even the model's
largest accepted pole (``dac_pole_ps`` 10,000) gives 1,603 settle words on the ss_cold
terms. With the reference's Miller capacitor at 500 aF instead of 500 fF, every figure at
ss_cold came out within 1 % of the clean run. The degeneration capacitor a decade low (11 fF) raised the ss_cold
margin estimate from 4.03 to 49.73 mV, so it is no fault for this bench.

A supply-sensitive slip would have to raise its term about tenfold before the ripple run
makes an error. The table gives the smallest value tried that made one, with one term
changed at a time in ``params.txt`` or the supply tables of the clean run and
``collevel_model`` run again (model, 20 December).

.. list-table::
   :header-rows: 1

   * - Term
     - Measured, tt and ss_cold
     - tt
     - ss_cold
   * - k_g_per_v
     - 0.82, 1.14
     - 20 (none at 15)
     - 15 (none at 10)
   * - k_tau_ps_per_v
     - −31.5, −47.8
     - −500 (none at −300)
     - −500 (none at −300)
   * - DAC supply shift
     - as measured
     - 12 times (none at 8)
     - 12 times (none at 8)
   * - k_os_v_per_v
     - 0.005, −0.002
     - CAL_FAIL at 0.5 (none at 0.2)
     - CAL_FAIL at 0.2 (none at 0.1)

The ripple runs from the first word, so a slicer offset that moves with the supply fails
calibration before it can make a symbol error. The model then exits with CAL_FAIL and the
bench stops with an error, which is no catch.
