Offset trim
===========

Every slicer is trimmed by its own DAC. With cal_short asserted the isolation opens, the
CTLE's inputs are shorted to the common mode, and rx_logic's two-pass search finds the
code at which each slicer decides ones and zeros equally often. The trim bench
(``collevel_bench trim``) checks that search on mismatch draws 1 to 4. Each draw gives
every transistor instance its own threshold shift (12 mV σ), keyed by the device's path in
``rx_top``, so draw 1 here is draw 1 of the lane.

What the bench does
-------------------

For each draw the bench measures on transistors what calibration sees, lets the logic
calibrate and train on the link model, and then measures each slicer's threshold at the
codes the logic chose.

1. Front end. One deck holds rx_term, bias and the CTLE with the draw's devices and both
   pads on one node, as they are behind the AC caps at DC. Two operating points give the
   CTLE's output offset (vop − von) with cal_short asserted and released, and the output
   common mode.
2. DAC bank. The reference is solved alone for vcs, and the eight DACs then run on a
   source at that voltage. DAC 0, the pilot, runs alone through a transient of held
   codes, and each other DAC is read at the same codes from operating points that start
   at the pilot's nets. Every source instance's current and every bus voltage are read
   at the base codes, at eight spread codes for each DAC and at the check codes. Each
   DAC's vthp and vthn at all 256 codes are built from these currents (see below) and
   compared with the settled pins at the check codes.
3. Referral. Each slicer with its latch is placed in a deck of its own
   (``referral<i>.sp``) with its input and threshold sources, and its trip point is
   bisected at threshold differences of −300, −150, 0, +150 and +300 mV about the
   slicer's own DAC common mode. The middle point gets 10 steps (0.47 mV) and the outer
   ones 8 steps (1.3 and 1.6 mV), because only the middle one decides the zero code. The
   middle point runs first, and each outer point is then sought near it (see Searches
   with an expected trip). The threshold table of slicer i is its referral taken at its
   own DAC's vthp − vthn, so it holds the slicer's own offset.
4. Model. ``collevel_model`` runs with ``dac_per_slicer = 1``, the eight tables and
   ``offset_v_i`` set to minus the CTLE's output offset with cal_short asserted, because
   a positive output offset lowers the threshold that the signal sees. The transmitter
   stays live during calibration. The zero codes come from model.txt and the final codes
   from codes.txt. Any state but TRACK at the end fails the bench and names the state
   (for example CAL_FAIL with its cal_fail bits).
5. Trip points. A deck of the same kind for each slicer (``trips<i>.sp``) bisects it at
   its DAC's vthp and vthn at three codes (7 steps in a ±15 mV window about the
   referral's prediction, 0.23 mV): the zero code the logic found, the nominal zero code
   and the final operating code.
   The pins are those built in step 2, so they lie within the bank's check bound of the
   transistors' own. A trip within one step of either end of its window fails the bench.
6. Threshold source. The trip decks hold the pins on ideal sources, so every residual
   gains the kickback shift measured at calibration and every operating error the shift
   of its slicer's role (see Threshold source below). The shifts are measured once a
   corner on nominal devices, before the draws.

Searches with an expected trip
------------------------------

Most steps of a bisection decide things we already know. A slicer's trip at the zero
code lies within a few millivolts of what its table predicts, so the first probes of a
30 mV window only confirm the side. Each search therefore carries an expected trip and a
band about it. A step whose midpoint lies outside the band is taken as decided towards
the band and costs no transient. The steps inside the band are simulated as before, on
the same midpoints, so the search ends in the bracket that the full bisection would
reach.

The bounds that were taken without a transient are then checked. When the final bracket
rests on such a bound, that bound is probed once, and a decision against the band sends
the whole search round again with every step simulated. The log names such a search with
a ``guess_missed`` line, and every search prints its transients in a ``probes`` line.

.. list-table::
   :header-rows: 1

   * - Search
     - Expected trip
     - Band
   * - Referral, middle point
     - none
     -
   * - Referral, outer points
     - the slicer's middle point plus the nominal slicer's rise to that point
     - ±20 mV
   * - Trip at the zero code
     - the table at that code
     - ±4 mV
   * - Trip at the nominal zero code
     - the table at that code
     - ±1.5 mV
   * - Trip at the operating code
     - the table at that code
     - ±5 mV

The bands come from the tt run of 21 December before this change (draws 1 to 4). The
outer points lay up to 23 mV from their expectation, the trips at the zero and operating
codes up to 3.9 and 4.3 mV, and those at the nominal zero code up to 1.3 mV, where the
table is read next to its finely searched middle point. Replayed on those trips, the
bands cost on average 5.8 transients for an outer point rather than 8, and 5.8, 4.0 and
5.9 for the three trips rather than 7, counting the searches that run again. The runs
after the change spent 32 to 36 transients a slicer on the referral and 15 to 18 on the
trip points.

Each slicer has a deck of its own, because a slicer alone runs only the transients its
own searches need, and because it is cheaper. The 24 trip searches of draw 1 at tt, run
without bands, cost 42.3 CPU-s in eight decks of one slicer and 64.0 CPU-s in one deck
of eight, whose time steps follow every slicer's regeneration. A slicer's trip depends on
those time steps by a millivolt or two, so the figures of a slicer moved when it left
the deck of eight (*CPU ledger*, Trim bench by step).

DAC bank from unit currents
---------------------------

A DAC steers 63 units of four LSB and two binary cells between its loads. We number the
units 8r + c by row and column, with column 7 of each row being the fixed source on bus
r + 1. Unit e is on at a code when e is below the unary count (code / 4), and the
binary cells follow b1 and b0. A unit takes bus r through its a switch when the column
count exceeds c, and bus r + 1 through its b switch otherwise. Bus k is switched to vthn
at codes of 32k and above. So at any code we know which switch carries each element and
which output it feeds.

A unit's current is not fixed. The bus switches act as cascodes, so a bus stops near
0.45 V when its output is higher, and between 0.32 and 0.45 V a unit loses about 1.5 %
of its current. The knee moves with each bus switch's own threshold, which showed up as
one DAC of draw 1 erring by 0.33 mV when the current was taken as a function of the
output voltage. We therefore model each element's current as a function of its bus
voltage:

* Base readings at code 0 (every unit through its b switch) and code 252 (through its
  a switch) give each element's current on both paths, both near 0.32 V.
* Eight spread readings (codes 8, 40, 72 and so on, turned round the DACs) give a
  shape, the current against bus voltage relative to the base, averaged over the
  DAC's elements in 10 mV bins.
* The same readings with the base ones give each bus's drop below the output it is
  switched to, as a function of that output's voltage.

The loads (Rload on each side, and a common resistor where the DAC has one) come from the
base readings themselves, so leakage into them is taken in. At each code the bench solves
top = VDD − Rcommon (Ip + In), vthp = top − Rload,p Ip and vthn = top − Rload,n In for
the currents the elements give at their bus voltages, in six passes. The DAC's loads now
hang straight from VDD, so it has no top net, the bench reads top as VDD and Rcommon is
zero.

The check codes are never used in the fit. They are code 255, both sides of every row
carry (31 and 32 up to 223 and 224), and one unit carry on each DAC (11 and 12 on DAC 0,
43 and 44 on DAC 1, and so on). The transient holds the last code of each row from 223
down to 31 and then the first code of each row from 32 up to 224, so that no edge raises
the five low bits at once (*Design failures and their fixes*, "Bank transients that
stopped where the low bits rise"). A difference in vthp − vthn above 0.3 mV, or 0.9 mV on
one pin, fails the bench. The pin bound is wider because the slicer sees the pins'
common mode only through its common-mode rejection. The errors of every check go to
``bank_check.txt`` in the draw's folder.

Some details matter for the numbers:

* The DACs take vcs from a source. A large code jump kicks vcs through the sources'
  gates by about 1 mV, and the reference loop then takes tens of nanoseconds to recover.
  The gates draw no current at DC, so the operating point is the same.
* A hold lasts 1 ns × ln(jump × 2.8 mV / 10 µV), so a one-code step settles in 6 ns and
  a jump over the whole range in 11.5 ns.
* The transient runs at reltol 1e-4, because at the default 1e-3 the element currents
  and the pins disagree by up to 0.05 %, a few tenths of a millivolt. At reltol 1e-4
  the operating point only converges with abstol raised to 10 pA.
* The bits switch in 20 ps. With 50 ps or 500 ps edges the transient stopped with a
  time step too small in the middle of the first large jump.
* The pilot runs alone, and the records are joined at the holds' read times. The eight
  DACs in one deck found no operating point on draw 1 at ss_cold, and alone they took
  115 s where together they took 150 s, because each transient then restarts only at its
  own DAC's edges. A transient that stops on a code edge runs again with gear steps.
* The shunt is 10 GΩ. The counter's 1 GΩ takes about 0.5 nA from each unit's drain,
  which made the loads read 0.1 % to 1 % apart from code to code. With 1 TΩ and
  100 GΩ the operating point failed at ss_cold.

Only the pilot runs the transient, and its record also keeps the voltage of every net of
the DAC (327 nets) at each hold. Each other DAC is read at each hold from an operating
point of its own (``bank_dac<i>/point<k>.sp``, with the DAC's devices in ``dac.sp``
beside it), whose ``.nodeset`` lines start it at the pilot's nets. The DACs of a draw
differ only by mismatch, so Newton's method converges there in 7 to 9 iterations, while
an operating point started from nothing falls back to gmin stepping and takes about
150 (*Design failures and their fixes*, "DAC bank operating points were too slow to
replace the counter"). An operating point is the settled answer that the transient
approaches. On draw 1 at tt the other seven DACs' transfers read this way lie within
0.009 mV in vthp − vthn of those from their own transients.

A point starts from the pilot's hold with the fewest differing row and column lines, and
then the nearest code. The unit carries of DACs 1 to 7 are not among the pilot's codes.
Code 43 starts from 40, which differs from it only in b1 and b0, but there the binary
cells' inverters have to flip, and that point fell back to gmin stepping (145 iterations,
DAC 1 of draw 1 at tt). The nets of the binary cells therefore come from the nearest hold
with the same two low bits (11 for 43), and the same point then converged in 8
iterations. These counts come from operating points run by hand on draw 1's decks at tt
(schematic, 21 December).

A DAC whose operating point fails at any hold runs the transient and its fallbacks as the
pilot does, and ``points_failed.txt`` in its folder gives the reason. No point failed or
needed gmin stepping in the trim bench's runs at tt and ff_cold of 21 December, nor in
draw 1's bank at ss_hot, ss_cold and ff_hot, run by hand through the bench's bank code on
the same day (schematic; *CPU ledger*, DAC bank from the pilot's nets).

The nominal zero code is the code whose threshold is nearest 0 V on nominal devices,
from steps 2 and 3 run once on slicer 0 with no draw. The same nominal tables give a
model run whose sampling instant τ sets the outer level, L = 3 h(τ), from the pulse
response of the nominal front end. That run and every draw's model run take the
isolation's feedthrough and each phase's clock offset from the model bench's decks run on
nominal devices in ``trim_terms`` (*Model bench*, Terms from block decks), and the draws'
runs take the kickback shifts of the stage below, as their trip points do. The run for L
writes the shifts as zero, because the model places τ before the bring-up and the
thresholds cannot move it.

Every threshold is referred to the signal at the slicer input. The slicer decides one
when vop − von exceeds its trip point, and in operation vop − von is the signal plus
the CTLE's output offset with cal_short released, so the threshold that the signal sees
is the trip point less that offset.

Threshold source
----------------

In the slice a slicer's threshold gates are not held by ideal sources. They hang on the
DAC's outputs, 20 kΩ loads with 32 fF and the gates' own capacitance (a pole of about
0.65 ns at tt), and the slicer kicks them at every clock edge. The bench measures what
this does to the threshold that the signal sees, on nominal devices, in the kickback
stage of ``collevel_bench trim``, which also runs alone as ``collevel_bench kick``.

The deck (``trim_kick/<case>_dac/kick.sp`` in the run folder, 448 transistors) holds one
DAC at a fixed code with its lines driven through 100 Ω, one slicer with its latch, the
bench clock through 50 Ω with 15 ps edges, and the slicer's inputs behind 170 Ω a side
(the CTLE's output resistance with loads near 150 Ω) at the CTLE's output common mode in
operation. Every net has its wire load. The DAC runs on a source at vcs, the output of the
shared reference and bias at the nominal DAC bank's operating point, because the
reference's loop and its 2 pF hold vcs against the kick. With the reference and bias in
the transient, hi's case at tt made the same 28 decisions, its pins stayed within
0.013 mV, and it took 76 CPU-s against 55. The same deck with vthp and vthn on ideal
sources at the DAC's operating point (``<case>_ideal``) gives the threshold against which
the shift is taken. In each row of the DAC the units whose column lines sit at one level at
the case's code carry equal voltages, so they run as one instance with m set to their
count, and the deck holds 160 to 208 transistor instances for its 448 transistors (*Model
bench*, Merged instances). Its operating point and searches both run on that DAC.

Each clock is either a data clock or a probe. Data clocks sit L/3 above or below the probe
level (10 mV in the calibration case, whose inputs are close to the threshold), and they
set the density of ones. A probe sits at the probe level itself, and after it a bench
source moves the level against the probe's decision by a step. The step holds for the
probes of the first nanosecond, while the DAC output settles, and then shrinks by a fixed
ratio. The threshold is taken at the middle of the last bracket, between the level of the
last probe that decided 1 and that of the last probe that decided 0, and the half-width of
that bracket is its uncertainty. Once the probes alternate each counts as one half, so the
slots below give the densities of calibration and of operation.

.. list-table::
   :header-rows: 1

   * - Case
     - Code
     - Slots
     - Ones
     - Clocks
     - Steps
   * - cal (calibration, and mid in operation)
     - the nominal zero code
     - 1 0 p
     - 1/2
     - 24 (3 ns)
     - 1 mV, then × 0.5
   * - hi
     - the code nearest +2L/3
     - 0 p
     - 1/4
     - 28 (3.5 ns)
     - 1.5 mV, then × 0.7
   * - err
     - the code nearest +L
     - 0 0 0 p
     - 1/8
     - 40 (5 ns)
     - 2 mV, then × 0.7

Every probe follows a data clock of a fixed value, because the slicer remembers its last
decision. With a probe after every probe the search settles anywhere in a band of about
1 mV (Design failures and their fixes, "A probe after a probe"). The search on the DAC
starts from the threshold found on ideal sources, so it only has the shift to find. A
search whose probes all decided alike, whose last 0 lies above its last 1 or whose
bracket is wider than 0.4 mV fails the bench.

Lo needs no run of its own. Its code mirrors hi's about the zero code (its pins are hi's
swapped) and it decides 1 where hi decides 0, on 3/4 of its clocks, so on nominal devices
its shift is minus hi's. Mid shares calibration's code and density. Both were checked at
tt on 21 December with the bench's decks and two more cases (schematic, nominal devices).
The lo case (code 84, slots 1 p) gave −2.27 mV against hi's +2.27, and the zero code with
its data clocks at L/3 gave −0.08 mV, as calibration did.

The shift follows the code far more than the density. At the zero code the pins are
balanced and the shift is within 0.1 mV. At the outer codes the threshold pair is
unbalanced, and its two gates are pulled apart through their gate capacitance each time
the tail switches. An ideal source holds them, while the DAC's 20 kΩ lets them follow, so
at the start of every evaluation the pins sit about 1.1 mV (hi's code) and 1.5 mV (err's)
away from their operating point at tt. The kick itself averages out. Over the last 2 ns of
hi's run the pins' difference lies 0.012 mV from its operating point, which is a net
imbalance below 1 nA. The threshold moves 1.4 to 3.1 % further from zero at hi's code,
depending on the corner. In the same tt check, hi's code with densities of 1/4, 1/2 and
3/4 (slots 0 p, 1 0 p and 1 p) gave 2.27, 2.33 and 2.42 mV.

The residual gains calibration's shift, because the logic's zero code is the one at
which the slicer decides half ones, and each operating error gains the shift of its
slicer's role (lo, mid, hi, err). Note that the logic here trains on the model, whose
thresholds do not carry the shift. In the slice the level loops measure each outer
slicer's level with its own DAC and threshold pair (ACQ_ERR, ACQ_HI and ACQ_LO), so a
shift that grows with the code is largely taken up by the levels, and the operating
errors printed here bound what the model misses.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - residual_mv
     - largest threshold error at the zero code the logic found, over the 32 slicers (limit 12 mV)
   * - pretrim_mv
     - the same at the nominal zero code, which is the error calibration must remove
   * - operating_mv
     - largest error at the final codes against the targets −2L/3 (lo), 0 (mid), +2L/3 (hi) and +L (err)
   * - offset_sigma_mv
     - rms of the 32 pretrim errors
   * - reach_mv
     - smallest span of any slicer's own table from the nominal zero code to code 0 or code 255
   * - headroom_mv
     - 0.95 reach_mv − (L + 4 offset_sigma_mv), positive when the error slicer fits
   * - kick_shift_cal_mv, kick_shift_mid_mv, kick_shift_lo_mv, kick_shift_hi_mv, kick_shift_err_mv
     - threshold on the DAC less the threshold on ideal sources, for each role (mid is calibration's, lo is minus hi's)
   * - kick_threshold_<case>_mv, kick_ideal_<case>_mv, kick_uncertainty_<case>_mv
     - the two thresholds of a case and the sum of their brackets' half-widths
   * - kick_code_<case>, kick_density_<case>
     - the case's code, and the share of ones over the second half of its clocks on the DAC
   * - kick_cpu_s
     - CPU seconds of the kickback stage
   * - cpu_s
     - CPU seconds of the bench and its ngspice and model runs

Each draw's worst is printed with the suffix ``_draw1`` to ``_draw4``, and each slicer's
errors and zero code with ``_i_drawN``. The per-draw worst keeps its sign.

Cost
----

Two draws run at once, so at most two ngspice runs share the machine. The DAC bank holds
each of the eight DACs (483 devices) alone through 27 held codes in about 230 ns of
simulated time, after the reference's operating point. Each slicer's own deck (57
devices) runs its searches as transients of 211 ps, about 33 for the referral and 16 for
the trip points on average. The bench prints its CPU by step, and writes every ngspice
run's CPU to ``ngspice_cpu.txt``. In ``signoff sim signoff/collevel.toml trim`` of 21
December (schematic, commit 301db33) it printed:

.. list-table::
   :header-rows: 1

   * - Step
     - CPU-s at tt
     - CPU-s at ff_cold
   * - DAC bank, four draws
     - 511
     - 642
   * - Referral, four draws
     - 285
     - 280
   * - Trip points, four draws
     - 128
     - 142
   * - Kickback stage
     - 191
     - 183
   * - Pulse response, feedthrough and clock decks, nominal slice, front end
     - 168
     - 188
   * - Total (cpu_s)
     - 1,290
     - 1,440

A DAC costs about 15 CPU-s at tt, of which saving its 257 device currents at every time
point takes about 4 and its operating point about 1. At ff_cold one DAC of draw 1 stops
on a code edge and passes on its fourth try with gear steps, which costs it about 90 CPU-s. The *CPU ledger* (Trim bench by step) keeps the runs
before and after the slicer decks were split, with the attempts that were dropped. Before
the bank was built from unit currents it counted every draw's eight DACs through the 256
codes (13.5 min a draw), and the bench cost about 65 CPU-min. The slicer decks keep their
2 ps step limit. A 4 ps limit moved the trip points of draw 1 by up to 15 mV, and even 2 ps
leaves a few millivolts (*Design failures and their fixes*, "Trip points that follow the
deck's time steps").

The kickback stage runs its three cases two at a time before the draws, each as an
operating point of the DAC, a search on ideal sources (57 transistors) and a search on the
DAC (540 transistors, 11.5 ns in all over the three cases, about 710 time points a
nanosecond at the 2 ps step limit). The DAC's searches cost 16 CPU-s a simulated
nanosecond, 29 ms a transistor-nanosecond. Its kick_cpu_s was 164 to 200 CPU-s a corner
(2.7 to 3.3 CPU-min) in the runs of 21 December under Results, so the five corners add
about 15 CPU-min to a CI run. The unbalanced codes need their 3.5 and 5 ns because the
pins' common mode settles with a time constant near 1 ns at ss, and err probes only
every fourth clock.

Results
-------

The tt figures below come from ``signoff sim signoff/collevel.toml trim --corner tt`` on
20 December at 10:00 (schematic, logic on the model, draws 1 to 4). The row
trim_residual was met with 3.70 mV against at most 12 mV.

.. list-table:: Trim at tt (schematic, logic on the model)
   :header-rows: 1

   * - Figure
     - Draw 1
     - Draw 2
     - Draw 3
     - Draw 4
   * - residual_mv (worst slicer)
     - −2.73
     - −2.84
     - −3.70
     - −1.49
   * - pretrim_mv (worst slicer)
     - 31.09
     - −34.50
     - −34.17
     - 30.90
   * - operating_mv (worst slicer)
     - 3.32
     - −2.85
     - −2.93
     - −2.69
   * - CTLE output offset, cal_short asserted and released
     - −1.19 and −1.19
     - −1.03 and −1.03
     - 3.70 and 3.70
     - −14.91 and −14.91
   * - Zero codes of slicers 0 to 7
     - 120, 115, 125, 127, 121, 115, 122, 130
     - 122, 139, 116, 126, 123, 118, 123, 132
     - 132, 123, 125, 132, 127, 134, 140, 128
     - 122, 124, 125, 121, 118, 126, 123, 115
   * - Largest bank check error, vthp − vthn and one pin (mV)
     - 0.149 and 0.110
     - 0.199 and 0.151
     - 0.161 and 0.155
     - 0.228 and 0.162

.. list-table:: Headroom at tt over the 32 slicers
   :header-rows: 1

   * - Quantity
     - Value
   * - Nominal zero code
     - 127
   * - Outer level L = 3 h(τ)
     - 180.0 mV
   * - Offset sigma (rms of the pretrim errors)
     - 17.4 mV
   * - Smallest reach about the nominal zero code
     - 322.2 mV
   * - headroom_mv = 0.95 × 322.2 − (180.0 + 4 × 17.4)
     - +56.2 mV

The slicer offsets dominate the error before trim. The CTLE's output offset is 15 mV on
draw 4 and under 4 mV on the others, and releasing cal_short moves it by less than
0.01 mV, so the isolation adds almost nothing to the residual. All but three residuals
are negative, and the worst, slicer 7 of draw 3 at −3.70 mV, took code 128 where code 129
would have been about 1 mV high. In the 1 TΩ run the same slicer took code 129 and the
worst residual was 2.93 mV (slicer 1 of draw 3), and the residuals of the other slicers
moved by up to 0.5 mV between the two runs.

Every corner
~~~~~~~~~~~~

The clean-clone CI run of 20 December (``bash .ci/run``, started 11:17, schematic, logic
on the model, draws 1 to 4) ran the bench at every corner on the design as committed,
with the model's instant at the middle of its open span, which raises L. The tt, ss_hot
and ss_cold runs gave the figures below. The ff corners were still running when this
note was written.

.. list-table:: Trim over draws 1 to 4 in the CI run
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
   * - residual_mv (limit 12)
     - 3.70
     - 2.60
     - 2.81
   * - pretrim_mv
     - 34.50
     - 33.40
     - 28.50
   * - operating_mv
     - 4.99
     - 4.09
     - 8.24
   * - offset_sigma_mv
     - 17.5
     - 16.2
     - 15.8
   * - reach_mv
     - 322.2
     - 301.0
     - 283.6
   * - level_mv (L = 3 h(τ))
     - 188.3
     - 197.2
     - 209.7
   * - headroom_mv
     - +47.6
     - +24.1
     - −3.4
   * - cpu_s
     - 1,449
     - 1,682
     - 1,608

At ss_cold the error slicer at L plus four sigma no longer fits 0.95 of the smallest
reach. L there is 209.7 mV at the new instant, above the 200 mV of the level window, and
the reach is shortest at ss. Bring-up still reached TRACK on all four draws, so the miss
is against the four-sigma budget. It was listed as pending (offset_headroom) until the
front end with less boost below met it.

Pulse without kickback
----------------------

The pulse that the model takes L and τ from had kept the slicers' kickback as glitches at
every clock edge (*Design failures and their fixes*). With the pulse deck's thresholds beyond every
outer level, the clean-clone CI run of 20 December started 15:27 (commit fc187a2,
schematic, logic on the model, draws 1 to 4) gave the figures below; single runs on the
code one step older gave the same figures at tt, ss_hot, ss_cold and ff_hot. At ff_cold
it is the first CI run on record to pass: draw 4's DAC 3 found no operating point at one
hold under KLU, and the holds ran again on the Sparse solver (*Design failures and their fixes*, "A
DAC hold with no operating point at ff_cold").

.. list-table:: Trim over draws 1 to 4, pulse free of kickback
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - residual_mv (limit 12)
     - 3.70
     - 2.60
     - 2.81
     - 3.13
     - 5.22
   * - pretrim_mv
     - 34.50
     - 33.40
     - 28.50
     - 35.62
     - 40.73
   * - operating_mv
     - 3.27
     - 3.74
     - 6.77
     - 3.74
     - 3.98
   * - offset_sigma_mv
     - 17.5
     - 16.2
     - 15.8
     - 18.2
     - 20.2
   * - reach_mv
     - 322.2
     - 301.0
     - 283.6
     - 351.5
     - 373.8
   * - level_mv (L = 3 h(τ))
     - 183.4
     - 197.5
     - 206.8
     - 165.7
     - 148.8
   * - headroom_mv
     - +52.6
     - +23.7
     - −0.6
     - +95.6
     - +125.7
   * - cpu_s
     - 1,242
     - 1,493
     - 1,402
     - 1,874
     - 1,256

The residuals are those of the morning's CI run to within 0.01 mV at tt, ss_hot, ss_cold and ff_hot.
L fell by 4.9 mV at tt and 2.9 mV at ss_cold and rose by 0.3 mV at ss_hot, and the
headroom at ss_cold rose from −3.4 to −0.6 mV: the error slicer at L plus four sigma still
misses 0.95 of the smallest reach there by 0.6 mV. L also leaves the 150 to 200 mV window
at ss_cold (206.8 mV) and at ff_hot (148.8 mV). Both were listed as pending then
(offset_headroom and level_window).

Front end with less boost
-------------------------

With the shelf capacitor at 22 fF and the degeneration capacitor at 90 fF
(*Front-end boost at the eye centre*), the clean-clone CI run of 20 December started 16:47 (commit
cb240dc, schematic, logic on the model, draws 1 to 4) gave:

.. list-table:: Trim over draws 1 to 4, front end with less boost
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - residual_mv (limit 12)
     - 3.70
     - 2.60
     - 2.81
     - 2.68
     - 5.22
   * - pretrim_mv
     - 34.50
     - 33.40
     - 28.50
     - 35.62
     - 40.73
   * - operating_mv
     - 2.93
     - 4.45
     - 5.88
     - 4.59
     - 6.04
   * - offset_sigma_mv
     - 17.5
     - 16.2
     - 15.8
     - 18.2
     - 20.2
   * - reach_mv
     - 322.2
     - 301.0
     - 283.6
     - 351.5
     - 373.8
   * - level_mv (L = 3 h(τ))
     - 164.6
     - 177.3
     - 185.2
     - 152.0
     - 135.9
   * - headroom_mv
     - +71.3
     - +43.9
     - +21.0
     - +109.3
     - +138.6
   * - cpu_s
     - 1,340
     - 1,577
     - 1,503
     - 2,140
     - 1,383

The error slicer at L plus four sigma now fits 0.95 of the smallest reach at every
corner, with 21.0 mV to spare at ss_cold, and offset_headroom left the pending list. L is
inside the 150 to 200 mV window at four corners and 135.9 mV at ff_hot, which kept
level_window in the pending list until the front end with device capacitors below.

Front end with device capacitors
--------------------------------

With the degeneration capacitor and half of the shelf capacitor built from devices and
342 Ω loads (*Front-end boost at the eye centre*, attempt 3), the clean-clone CI run of 20 December
started 21:21 (commit 5248c09, schematic, logic on the model, draws 1 to 4) gave:

.. list-table:: Trim over draws 1 to 4, front end with device capacitors
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - residual_mv (limit 12)
     - 2.86
     - 2.79
     - 2.30
     - 4.18
     - 5.37
   * - pretrim_mv
     - 35.35
     - 34.12
     - 29.14
     - 36.46
     - 41.31
   * - operating_mv
     - 4.79
     - 3.46
     - 5.47
     - 5.09
     - 5.37
   * - offset_sigma_mv
     - 17.7
     - 16.5
     - 16.1
     - 18.7
     - 20.6
   * - reach_mv
     - 331.0
     - 311.2
     - 288.8
     - 360.0
     - 386.5
   * - level_mv (L = 3 h(τ))
     - 178.6
     - 178.6
     - 187.9
     - 178.0
     - 156.3
   * - headroom_mv
     - +64.9
     - +51.2
     - +22.1
     - +89.1
     - +128.4
   * - cpu_s
     - 1,233
     - 1,419
     - 1,352
     - 1,860
     - 1,172

L is inside the 150 to 200 mV window at every corner, so level_window left the pending
list, and the error slicer at L plus four sigma fits 0.95 of the smallest reach with 22.1
mV to spare at ss_cold. The reach rose by 4 to 13 mV, because the CTLE's output common
mode, which the slicers' threshold gain follows, fell by about 10 mV with the larger
loads. At every corner the trim bench took 11 of its runs from the ngspice cache (draw 1's
front end, DAC reference, DAC bank and referral, which the lane and model benches of the
same corner also need), and its cpu_s was 8 to 15 % lower than in the run started 16:47.
At ff_cold it simulated 68 runs against 42 elsewhere, because some DAC banks there fall
back to other step methods and then to operating points at the holds, some of which run
again alone on the Sparse solver.

On the front end that carries its own boost the error slicer misses again at ss_cold, by
1.0 mV (headroom_mv −0.95 with a reach of 254.3 mV and σ of 17.0 mV; CI run of
21 December started 12:57, commit a06c9b2, schematic, draws 1 to 4). That stands in the
pending list as error_slicer_headroom.

Threshold source at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``collevel_bench kick`` ran at each corner on 21 December between 06:32 and 06:43, with
the corner's header and leaf cells as signoff hands them to a command bench (schematic,
nominal devices). Each shift is the threshold on the DAC less that on ideal sources,
referred to the slicer input, with the sum of the two brackets' half-widths after ±.

.. list-table:: Kickback shift of the threshold (mV, schematic, nominal devices)
   :header-rows: 1

   * - Corner
     - Codes cal, hi, err
     - cal and mid (1/2)
     - hi (1/4)
     - lo (3/4), minus hi
     - err (1/8)
     - kick_cpu_s
   * - tt
     - 127, 171, 192
     - −0.08 ± 0.03
     - +2.27 ± 0.04
     - −2.27
     - +3.23 ± 0.17
     - 200
   * - ss_hot
     - 127, 173, 195
     - −0.05 ± 0.03
     - +1.65 ± 0.06
     - −1.65
     - +2.40 ± 0.12
     - 179
   * - ss_cold
     - 128, 181, 206
     - +0.05 ± 0.03
     - +1.76 ± 0.06
     - −1.76
     - +2.61 ± 0.17
     - 164
   * - ff_cold
     - 128, 166, 186
     - +0.08 ± 0.03
     - +3.64 ± 0.06
     - −3.64
     - +4.84 ± 0.12
     - 168
   * - ff_hot
     - 128, 159, 174
     - +0.08 ± 0.03
     - +2.56 ± 0.06
     - −2.56
     - +3.64 ± 0.17
     - 188

Calibration's shift stays within 0.1 mV at every corner, so the residual barely moves.
The outer slicers' thresholds move outwards, by up to 3.6 mV for hi and lo and 4.8 mV
for err at ff_cold, and the operating errors gain as much.

The whole bench ran once at tt with the shifts taken in (``signoff sim
signoff/collevel.toml trim --corner tt``, 21 December, started 06:50, schematic, logic on
the model, draws 1 to 4, every run simulated). It printed the same kickback figures as the
stage alone, and:

.. list-table:: Trim at tt with the threshold source (schematic, logic on the model)
   :header-rows: 1

   * - Figure
     - With the shifts
     - Worked back without them
   * - residual_mv (limit 12)
     - 2.94 (slicer 2 of draw 3)
     - 2.86 (the same slicer)
   * - operating_mv
     - 4.64 (slicer 3 of draw 2, err)
     - 4.79 (slicer 2 of draw 3, hi)
   * - pretrim_mv, offset_sigma_mv, reach_mv, headroom_mv
     - 35.35, 17.7, 331.0, +64.9
     - unchanged
   * - cpu_s, of which kick_cpu_s
     - 1,672, of which 202
     -

The figures without the shifts are those of the clean-clone CI run of 20 December started
21:21 under "Front end with device capacitors" above, so nothing else moved. The worst
operating error fell, because the hi slicer that set it erred low by 4.79 mV and its shift
is +2.27 mV, while the err slicers now err high by up to 4.64 mV.
