Lane on a mismatch draw
=======================

The lane bench (``collevel_bench lane``) sends the PRBS7 PAM4 pattern at 16 GBd through the
channel and the package supply into the whole slice on transistors, ``rx_top`` with its
``demux14``, and compares the received symbols with those sent. Every transistor instance
of the slice carries mismatch draw 1 (12 mV σ of threshold shift), and the codes come from
the Verilated rx_logic, which calibrated and trained on the link model with that draw's
own thresholds. The lane therefore checks that the logic's codes trim the offsets of the
devices the lane actually simulates.

Draw 1 is the trim bench's draw 1. Each device's shift is keyed by its path under ``xrx``
(for example ``xrx.xdac3.<device>``), and the trim bench places its blocks alone under
the same paths, so both benches see the same devices (see "Offset trim").

How the lane is built
---------------------

1. Blocks on the draw. The front end's output offset with cal_short asserted and
   released, the eight DACs at every code and each slicer's referral are measured on
   draw 1 as in the trim bench, in the run's ``trim_draw1`` folder. Slicer i's
   table gives its threshold at the slicer input against code, offset included.
2. Pulse and aperture. These decks stay on nominal devices. Their threshold common mode
   is the mean of the eight DACs' (vthp + vthn) / 2 at code 128 on the draw. In the pulse
   deck the slicers' thresholds part to ±0.3 V after the operating point, half of them
   each sign, so no decision follows the pulse and the kickback cancels in the
   difference of the +1 and −1 responses; the deck stops if a latch output moves
   between the two windows.
3. Model. The lane runs the model bench's model with every term (see "Model bench"),
   measured with the same decks in the lane's own run: the eight tables, ``offset_v_i``
   set to minus the front end's offset with cal_short asserted, the CTLE's large-signal
   curve, the tables at VDD ± 20 mV, the DAC pole, kickback, the supply terms and droop,
   the isolation's feedthrough, each phase's clock offset and the kickback shifts of the
   thresholds (*Model bench*, Terms from block decks). The draw of step 1 and the pulse
   deck of step 2 are among those decks, so each runs once. The model's inputs and
   outputs are in the ``model`` folder. Its bring-up without ripple gives the zero codes,
   the final codes, the boost setting and the sampling instant τ, and its middle eye is
   the one that eye_mismatch_pct compares with the transistors. A bring-up that ends
   anywhere but TRACK fails the bench.
4. Slice. The bench flattens ``bench/lane_slice.sp`` (the ``xrx`` instance and the
   logic's input load) down to transistors with the draw written on each, into
   ``slice.sp`` in the lane folder, which ``bench/lane.sp`` includes. The operating point
   deck ``bench/lane_op.sp`` gets ``slice_op.sp``, the analog part flattened on the same
   draw, so the initial state belongs to the same devices.
5. Transient and comparison, as on nominal devices.

Each phase is judged against the thresholds of its own slicers at their final codes, read
from their tables and referred to the signal by taking off the front end's offset in
operation. The eye samples at the slicer input have the same offset taken off, so the
threshold margin sees exactly what each slicer decides. The eye heights and width do not
depend on it.

The lane prints these figures beside those it printed on nominal devices:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - draw
     - the mismatch draw of the slice (1)
   * - ctle_offset_cal_mv, ctle_offset_run_mv
     - the front end's output offset with cal_short asserted and released
   * - threshold_cm_mv
     - threshold common mode used by the pulse and aperture decks
   * - zero_code0 to zero_code7
     - each slicer's zero code from offset calibration
   * - code0 to code7
     - each slicer's final code
   * - threshold_P_lo_mv, threshold_P_mid_mv, threshold_P_hi_mv
     - signal-referred thresholds of phase P (0 or 1) at the final codes
   * - threshold_margin_phase0_mv, threshold_margin_phase1_mv
     - smallest threshold margin of each phase, whose worst is threshold_margin_mv
   * - clock_delay_ck0_ps, clock_delay_ck1_ps
     - mean delay from the bench clock source's 0 V crossing to the slicers' clock at
       VDD/2 (referred to vss_die), over the rising edges of the compared words
   * - clock_delay_difference_ps
     - clock_delay_ck1_ps less clock_delay_ck0_ps

The model bench runs the same characterisation and model on the same draw in its own
run, and neither bench reads the other's runs.

Results at tt
-------------

The figures below come from two runs of ``signoff sim signoff/collevel.toml lane --corner
tt`` on 20 December, schematic with draw 1 on every transistor of the slice, after the
model moved τ to the middle of its open span. The first run measured the DAC bank with the
counter over 256 codes and the second with the bank built from unit currents, which
matched its own settled check readings within 0.18 mV. Three codes moved by one step
between the runs. The lane compares 128
symbols, which proves the data path and the codes but no low error rate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit-current bank
     - Counter bank
     - Limit
   * - symbols / symbol_errors
     - 128 / 0
     - 128 / 0
     - at least 127 / 0
   * - eye_mv (worst of lo, mid, hi)
     - 77.14 (77.14, 78.05, 78.67)
     - 77.14 (77.14, 78.05, 78.67)
     - at least 30 at ss
   * - eye_ui
     - 0.672
     - 0.672
     - at least 0.30 at ss
   * - threshold_margin_mv (phase 0, phase 1)
     - 32.59 (32.59, 37.66)
     - 32.44 (32.44, 37.35)
     - printed
   * - model_eye_mid_mv
     - 67.37
     - 67.63
     -
   * - eye_mismatch_pct
     - 13.68
     - 13.35
     - at most 20
   * - eye_centre_offset_ps
     - −1.38
     - −1.38
     - at most 3 in size (design target)
   * - eye_peak_offset_ps
     - −12.48
     - −12.48
     -
   * - supply_mvpp, energy_pj
     - 2.09, 0.0434
     - 2.09, 0.0434
     - at most 40 at ss, at most 0.6 at tt
   * - ctle_offset_cal_mv, ctle_offset_run_mv
     - −1.19, −1.19
     - −1.19, −1.19
     -
   * - zero codes, slicers 0 to 7
     - 120, 115, 125, 127, 121, 115, 122, 130
     - 120, 115, 126, 127, 121, 115, 122, 130
     -
   * - final codes, slicers 0 to 7
     - 75, 115, 173, 200, 75, 115, 170, 200
     - 74, 115, 174, 200, 75, 115, 170, 200
     -
   * - signal-referred thresholds lo, mid, hi, phase 0 (mV)
     - −122.7, −3.0, +125.2
     - −124.5, −3.1, +128.3
     -
   * - signal-referred thresholds lo, mid, hi, phase 1 (mV)
     - −123.0, −0.9, +126.5
     - −123.1, −1.3, +126.8
     -
   * - cpu_s
     - 1,936
     - 2,872
     -

Calibration removes the draw's slicer offsets, which reach 30.7 mV before trim on this
draw (see "Offset trim"). The middle thresholds end at −3.0 and −0.9 mV, and the outer
thresholds of the two phases lie within 1.4 mV of each other. The smallest threshold
margin is 32.6 mV, against 40.7 mV in the last nominal lane, whose instant sat 12 ps
earlier where the worst eye was 88.5 mV.

The transistors' eye centre now sits 1.4 ps before the sampling instant, against the
−0.7 ps that the model predicted from its move of τ (see "Model bench"). The price is eye
height. On the lane's nominal inputs the model's ISI-only worst eye falls from about
91 mV at 112 ps to 66 mV at 124 ps, and on this draw its middle eye is 67.4 mV at
τ = 124 ps. The transistors' middle eye, read from the run's eye traces, is
88.6 mV 12 ps before the instant and 78.0 mV at it, so it falls about half as much. The
model therefore agrees with the transistors within 13.7 % rather than the 2.5 % of the
last nominal lane, which sampled at the peak. Why the transistors' eye stays flatter after
its peak has not been looked into.

Clock phases and package return
-------------------------------

Each phase's ``ckbuf`` drives only its own clock, and its ports are ``ckin ck vdd vss``.
The complement output had no load in ``rx_top`` and is gone with its four devices.

ck0 clocks four slicers and the demux, while ck1 clocks four slicers. The demux's ck0 pin
drives an inverter of 4 + 4 fins and the clock pins of nine TSPC flip-flops (27 pmos and
27 nmos fins). ``rx_top`` therefore hangs a dummy on ck1: a copy of the 4 + 4 fin
inverter, and one 22-fin device a side with source and drain on its rail. A fin held on
the rail loads more than the flip-flops' clocked fins, whose sources and drains sit on
internal nodes, so 27 fins a side would overshoot. The dummy costs four transistors and
the complement path gave back eight, so the lane's slice falls from 5,120 to 5,116.

The dummy was sized in a one-off deck outside the repository (both buffers through their
pads, four slicers with latches on each phase, ``demux14`` on ck0, nominal devices,
21 December). The table gives ck1's delay less ck0's.

.. list-table::
   :header-rows: 1

   * - Load on ck1
     - tt (ps)
     - ss_hot (ps)
     - ff_cold (ps)
   * - none
     - −1.00
     - −1.28
     - −0.82
   * - inverter and 22 + 22 fins on the rails (the dummy)
     - +0.02
     - +0.01
     - +0.03
   * - inverter and 27 + 27 fins on the rails
     - +0.20
     -
     -
   * - inverter and nine real flip-flops
     - +0.04
     - +0.04
     - +0.03

The package's 0.4 nH and 0.1 Ω are split evenly between the supply and its return in
``bench/lane_bench.sp``, and the slice's ground pin sits on vss_die. The pulse and kick
decks, which include the same file, put their blocks on vss_die too, and the model bench
reads the droop term from both resistors (still 1e-4 V/mA). supply_mvpp is now the peak
to peak of vdd_die − vss_die over the 8.9 ns from the release of rst at 1 ns to the last
compared word at tt. Before, it was vdd_die alone over the 8.0 ns of the compared words.
The die bounces as a whole as well: at tt vdd_die alone moves 8.7 mV and vss_die 7.8 mV,
but the supply between them only 2.4 mV. energy_pj still comes from the source's current
over the compared words. The operating-point deck solves the new nodes, and ``ic.sp``
still leaves out only vsup.

Both runs below are ``signoff sim signoff/collevel.toml lane --corner tt`` on 21
December (schematic, draw 1), run side by side on the shared machine. The run before
used commit ac877ef with only the new clock-delay and supply readouts added to the bench,
and its other figures match the README's tt column.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - symbols / symbol_errors
     - 128 / 0
     - 128 / 0
   * - eye_mv (lo, mid, hi)
     - 88.97 (88.97, 95.32, 95.27)
     - 89.45 (89.45, 94.87, 95.48)
   * - eye_ui
     - 0.688
     - 0.704
   * - threshold_margin_mv (phase 0, phase 1)
     - 43.22 (43.22, 43.25)
     - 40.42 (42.70, 40.42)
   * - supply_mvpp
     - 2.06 (vdd_die over the compared words)
     - 2.42 (vdd_die − vss_die from rst)
   * - energy_pj
     - 0.0433
     - 0.0431
   * - clock_delay_ck0_ps, clock_delay_ck1_ps
     - 30.77, 28.45
     - 29.59, 28.40
   * - clock_delay_difference_ps
     - −2.32
     - −1.19
   * - clock_delay_ps (pulse deck, places the clock)
     - 28.44
     - 27.39
   * - eye_centre_offset_ps
     - −1.05
     - −1.33
   * - eye_mismatch_pct
     - 3.26
     - 0.56
   * - cpu_s (two runs at once)
     - 2,365
     - 2,609

The phases still differ by 1.19 ps, and that is draw 1's mismatch in the two buffers. With
equal loads on both phases, ``bench/ckbuf.sp`` gives 0 ps on nominal devices and −1.19 ps
with draw 1 written on its two buffers as in the lane (``collevel_flatten`` with the
buffers aliased to ``xrx.xck0`` and ``xrx.xck1``). The −2.32 ps before was that plus about
1.1 ps of demux load. Without the complement stage both buffers are about 1 ps faster, and
the dummy gives ck1 back about that much, so ck0 moved by −1.18 ps and ck1 by −0.05 ps.

The lane places its clock from the pulse deck's clock delay, and that deck has no demux
load on either clock, so both lane phases now sample about 1 ps after the model's
instant, on top of the buffers' mismatch. The codes moved by up to two steps with the new
pulse deck, phase 1's lo threshold with them (−121.1 to −124.1 mV), and phase 1's smaller
margin has not been split between its codes and its later instant. On the run before,
vdd_die alone from the release of rst gives 2.33 mVpp, so the longer window adds about
0.3 mV and the return about 0.1 mV. The supply's extremes now fall within 0.4 ns of the
release of rst.

On the full model
-----------------

One run of ``signoff sim signoff/collevel.toml lane --corner tt`` on 21 December (commit
ff0168c, schematic with draw 1 on every transistor of the slice) trained the lane on the
full model, and one run of ``signoff sim signoff/collevel.toml model --corner tt`` just
before it, in its own folder, wrote the same ``params.txt``, pulse, curve and DAC tables
and the same codes. To see what the terms change, ``build/model/collevel_model`` was run
again on the lane's pulse, tables and offsets alone, as the lane's model had them before,
and once more with the curve added (model, same inputs, no deck rerun).

.. list-table::
   :header-rows: 1

   * - Figure
     - Full model (lane run)
     - Pulse, tables and offsets only
     - With the curve added
   * - codes lo / mid / hi / err, phase 0
     - 71 / 108 / 168 / 188
     - 68 / 108 / 169 / 193
     - 70 / 108 / 167 / 189
   * - codes lo / mid / hi / err, phase 1
     - 73 / 109 / 160 / 190
     - 70 / 109 / 163 / 194
     - 72 / 109 / 161 / 190
   * - L, phase 0 (codes)
     - 66.5
     - 70.5
     - 66.5
   * - tau_ps
     - 124
     - 124
     - 124
   * - model_eye_mid_mv
     - 88.10
     - 88.24
     - 88.09
   * - settle_words
     - 1,557
     - 1,553
     - 1,577

The zero codes are the same in all three. The curve alone moves L by four codes, and the
other terms move the codes by at most one more step. Against the transistors' middle eye
of 94.53 mV, the lane printed eye_mismatch_pct = 6.81 (limit 20), and the model's middle
eye without the terms would have been 6.66 % off. The curve compresses the outer levels
of a pulse that was measured at full swing, so L on the full model was likely low by that
compression (about 4 codes here). The pulse now comes from isolated +1 and −1 symbols, so
the outer level is compressed once (*Model bench*).

The other figures of the run were 128 symbols with no error, eyes of 82.43, 94.53 and
84.67 mV (lo, mid, hi), 0.704 UI, a threshold margin of 36.54 mV (phase 1 37.17 mV),
2.42 mVpp of supply noise, 0.0456 pJ/bit and an eye centre 0.63 ps before the instant.
The lane printed cpu_s = 2,477.8, against 2,308 at tt in the CI run of 20 December
started 21:21, when the lane simulated the runs it shared with the model and trim benches
and had no curve, supply, pole or kickback decks.

Cost
----

The second run printed 1,936 CPU-s. The wall times of its steps, one ngspice run at a
time on the shared machine, were about 2.4 min for the front end, reference and DAC bank,
2.4 min for the referral, 0.7 min for the pulse, 1.5 min for the aperture, 1.2 min for the
operating point and 24.0 min for the 10.5 ns transient of 5,116 transistors. The first
run's counter over 256 codes cost about 16 CPU-min more.
