Design failures and their fixes
===============================

Each entry is a design failure met on the way, with its cause and the fix that went in.
The first group came up while building the first lane at the typical corner, the second
while building rx_logic, the full model and the corners.

First lane
----------

Clock buffer bias loaded the receiver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first AC-coupled receiver used a 6 kΩ feedback resistor and a 30 fF coupling
capacitor. The resistor loaded the inverter so much that its output swung only from 0.28
to 0.37 V, and the duty cycle was 61.5 %. The fix is a 40 kΩ feedback resistor with a
5 fF coupling capacitor, a 200 ps bias time constant. The buffer now settles within
0.7 ns at every corner (``bench/ckbuf.sp``).

Threshold pair gain with only the threshold pair degenerated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Degenerating only the slicer's threshold pair, to keep each branch's gain above 0.8 at
±125 mV, left the two pairs with different transconductances, so the threshold gain G
fell well below one while the branch ratio still missed 0.8. Both pairs are now copies of
each other and both are degenerated with 2.2 kΩ. At ss_hot G is then within 0.6 % of one
over ±360 mV and the weakest branch keeps 0.83 of its gain (``bench/slicer_threshold.sp``
with ngspice on 21 December, commit 533b176, schematic).

Divider operating point at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The TSPC divider's internal nodes float at DC while its clock is stopped, and the
operating point of the demux failed at ss. An extra pull-up in ``div2`` fixed it at tt,
and the demux testbench ramps its supplies from zero.

Lane operating point
~~~~~~~~~~~~~~~~~~~~

The whole slice has no operating point that ngspice can find: the self-biased clock
buffers park both clocks at mid-rail, where the StrongARM slicers, the latches and the
TSPC stages have no well-defined state, and the DAC's units run at tens of nA. Gmin and
source stepping failed and the transient operating point ran out of time step. The lane
bench now solves the operating point of the analog part alone (termination, CTLE, bias,
DACs, clock buffers and decoupling, with a 100 GΩ shunt on every node so the undriven
nets solve) and starts the transient from it with ``uic``. The clocked cells set
themselves within a clock cycle, and rst holds the demux while they do.

Bit extraction in the DAC sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC sweep makes the eight bits from one swept voltage. Its first version added
0.01 inside the floor for bit 7, so code 127 read as 255 and the transfer showed a
full-scale jump at mid code. The bits are now taken from the code plus one half, which
never lies near an integer boundary.

Lane sampled 25 ps early
~~~~~~~~~~~~~~~~~~~~~~~~

The first whole lane at tt gave 34 symbol errors in 128 with every eye closed at the
sampling instant (the lane bench on 19 December, on the tree before the first commit,
schematic, nominal devices). The bench placed the clock edges for a first symbol at
100 ps, but the transmitter starts symbols on the 62.5 ps grid, so the first one left at
125 ps and every sample fell 25 ps ahead of the model's eye centre. The eye 25 ps later
was 52 to 66 mV, as the model predicted. The transmitter now starts at exactly two symbol
periods and the clock delay is taken from that time, and the same lane ran with no error.

DAC sweep and lane operating point at the cold corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first clean-clone sign-off the DAC's DC sweep stopped at code 56 at ss_cold
(Newton carried from one code to the next across a jump of every bit), and the
operating point of the slice's analog part failed at ff_cold with a 100 GΩ shunt. The
DAC transfer is now one operating point a code, each from scratch, and the lane tries
shunts of 100 GΩ, 1 GΩ and 100 MΩ in turn for its starting point. A singular-matrix
warning inside gmin stepping is no longer taken as a failed run, because ngspice
recovers from it; an error, an aborted analysis or a missing end marker still is.

Front end, DAC, logic, model and benches
----------------------------------------

Model binary not relinked after the logic changed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After an edit to rtl/level_loop.sv, Verilator rebuilt the model library but make did not
relink collevel_model, so a run gave exactly the previous codes. The library targets had no
recipe of their own, and make does not look at their time again once the stamp rule has run.
The link rules now list the Verilator stamp as a prerequisite and filter it out of the link
line.

Outer levels dithered by two codes at the end of ACQ_HI and ACQ_LO
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first rx_logic took five words from a decision to its own code (votes, level, level
codes and the output register). On a link without ISI the bang-bang loop then cycled by
about ±1.5 codes, and Lhi and Llo froze wherever the cycle stood when their step ended, up to
1.8 codes from the true level. The moving level now reaches its own code through round(L)
straight from the level register, and the loop codes are registered only once, at the top.
With the votes registered for timing the delay is four words, and the frozen levels land
within about one code.

Calibration check fails with a large isolation feedthrough
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench's case with the transmitter live first used a feedthrough of 0.05, and
calibration ended in CAL_FAIL on one to four slicers. With an outer level of 180 mV the
feedthrough puts the −3 and +3 symbols at ±9 mV, beyond the r ± 3 check points (±7.8 mV), so
a quarter of the decisions fall on the wrong side and the 75 % and 25 % checks fail. The
check is right to flag this. The case now uses the specified default of 0.02. A sweep on
the model with the final logic passed at 0.035 and failed at 0.04 (seeds 1 to 3), so the
isolation must keep feedthrough times the outer level under about 6 mV.

A hi slicer beyond the DAC's reach spoils lo's calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With −0.40 V of offset on hi of phase 0, parking hi at code 255 no longer makes it decide 0,
so in the first pass lsb reads the inverse of lo's decision and lo also sets cal_fail.
Bring-up still ends in CAL_FAIL, which is the required outcome, but cal_fail then names an
innocent slicer as well. The beyond-range case now has two runs: one with mid and err beyond
range, which are never parked, so the cal_fail bits can be checked exactly, and one with hi
beyond range, which must set hi's bit and may set lo's.

Model read the wrong signals after the RTL changed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the reset synchronizers were added, the model reported bring-up ending in SETTLE on
runs that reach TRACK. simulate.o had not been rebuilt, because make checked the Verilated
headers named in its dependency file before Verilator rewrote them, so it read the logic's
state and levels at the offsets of the older root class. The model objects now depend on
the Verilator stamp itself. The same change moved the first register write past the
synchronizers' two words, where it had been lost to reset.

Calibration trials counted one word short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first offset calibration judged each trial on the counter before the last word was
added, so it counted 31 words (248 decisions) against limits set for 32 words (128, 192
and 64 ones). The search then needed 51.6 % ones instead of half, and the checks were 77 %
and 26 % instead of 75 % and 25 %. The last word's popcount is now added to the count
before the trial is judged.

Large outer level fails calibration with the transmitter live
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With calibration fixed to count 32 words, the logic bench run with a 375 mV outer level and
the default feedthrough of 0.02 ended in CAL_FAIL instead of reaching the SAT_FAIL it was
written for. At 7.5 mV the live PRBS on the slicers reaches the r − 3 and r + 3 check points
(7.8 mV), which is the feedthrough limit found above. That run now takes the isolation as
ideal (the ctle bench measures below −115 dB), and a second run reaches the same clamp from
a −0.17 V err offset at the nominal 180 mV level with the default feedthrough.

Weak error DAC escapes SAT_FAIL in acquisition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With both err DACs at half gain (reach 166 mV against a 180 mV level), bring-up reached
TRACK instead of SAT_FAIL. ACQ_ERR settled at L = 105 codes, well inside the err DAC,
because hi at 2L/3 on its full-gain DAC had already risen above the +3 level, so +3
decisions became rare and the words without one held L down. In TRACK, L then climbed to
the clamp and ΔL moved hi and lo with it. The sequencer now also ends in SAT_FAIL when a
code stays clamped for 256 words in CHECK or TRACK, and the bench keeps this run.

Stale CTLE curve in a shared model folder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model picks up ``ctle_curve.csv`` by its name beside ``dac.csv``. A test that wrote a
compressing curve into the shared scratch folder changed the next run's bring-up test in
the same folder, which then found an outer level of 28 codes instead of 64. The curve test
now writes into a folder of its own, and ``model.txt`` names the curve and supply tables
it read (``ctle_curve``, ``dac_supply``), so a stale file shows in every run.

The lane samples at the model's largest eye, not at the eye centre
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the clock placed from the measured clock buffer delay (28.4 ps) and slicer
aperture (1.3 ps), the tt lane (schematic, 128 symbols) finds the phase of its largest
worst eye 0.15 ps from the sampling instant, but the middle of the open span 11.9 ps
after it. The cause is the model's choice of tau: it takes the phase of the largest
worst-eye height, and on this front end that phase lies 12 ps ahead of the middle of
the model's own open span (107 to 139 ps against tau = 111 ps, from the same run's
pulse). The fix belongs in the model, which must place tau at the eye centre, or the
target must name the largest eye as the sampling phase.

The old half-ramp constant was not an aperture
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane placed its clock 7.5 ps earlier than the clock delay alone asked for. That is
half the 15 ps ramp of the bench clock PULSE, whose zero crossing is the reference of
the measured clock delay, so it stays as a named constant. The slicer aperture, measured
by bisection on a 100 mV input step, is 1.3 ps at tt and 0.9 to 1.7 ps at the other
corners.

A shorter settling moved the eyes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Releasing rst at 0.5 ns and skipping one word instead of two kept every bit right but
moved the middle eye from 64.1 to 69.0 mV and the supply noise from 0.83 to 1.43 mVpp at
tt. The waveforms of the two runs agree within 0.17 mV at the slicer input after 1 ns, so
the change came from the compared window. The symbol that sets the middle eye was read
at 0.99 ns, 12 symbols after the pattern began, in the short run, and 127 symbols later
on the other clock phase in the long one. The pulse response's tail beyond 12 UI still
sums to about 6 mV, so the early symbols lack part of their ISI. The settling was kept
at 1 ns with two skipped words, and KLU alone was kept.

The aperture deck took kickback for the input step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 20 mV step, the first zero crossing of the slicer input came from kickback at an
earlier clock edge, and the deck reported an aperture of -475 ps. The deck now finds the
source's own step first and searches for the input's crossing from 5 ps before it.

Mirrored CTLE tails spread the outer level over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With tails mirrored from vbn_ctle, the CTLE current stayed fixed while its load resistors
moved with rscale, and the termination moved the input swing the same way. Retuning the
shelf and zero alone gave L from 115 to 191 mV over the corners (AC estimate), a ratio of
1.66 against the 1.33 that the 150 to 200 mV window allows. The tails are now resistors,
and the centre tap of rx_term sits at half of vdd, so the CTLE current falls at ss and
rises at ff. The pulse deck now gives L from 154 to 195 mV.

CTLE output common mode moved the slicer's threshold gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A retune with 265 Ω loads put the CTLE output at 0.55 V, 50 mV above the threshold DAC's
common mode. The slicer's signal pair then had more gain than its threshold pair, and
the threshold gain G fell to 0.84 (``bench/slicer_offset.sp`` known-answer case), which
would have cut the DAC's reach at the slicer input by the same factor. The loads are now
322 Ω with more degeneration and a one-third input tap, which brings the output back to
0.51 V at tt and G to 0.95.

Balanced operating point stalled the pulse transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pulse deck's operating point leaves every slicer and latch balanced while the clock
buffers rest at mid-rail. At tt, after the CTLE retune, the transient then started with
35 fs steps and had reached only 7 ps after 140 CPU s. Setting vthp 1 mV above vthn makes
the operating point pick a side, and the run takes 40 to 55 CPU s at every corner. The
±3 pulse pair cancels the offset it adds.

Pulse source with a zero width held its peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The demux allowance in the supply noise deck was first written as ngspice ``pulse``
sources with a pulse width of 0. ngspice takes a zero width as the default, which is the
whole run, so the spike became a 5.6 mA step, the slice drew 10.5 mW and the supply
showed 9.7 mVpp of package ringing. The sources now have a 0.1 ps flat top.

Instance parameter by name in a control loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the mismatch loops, ``alter @n.xctle.$device[delvtrand] = value`` was not expanded and
left every draw at zero. The form ``alter n.xctle.$device delvtrand = value`` works, and
each offset deck now starts with a known-answer case that fails the run if the shift did
not reach the devices.

Operating point of the DAC with its shared reference at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first counter transient of the new DAC and its reference failed its operating point
at ss_cold (and once at ff_cold from a code other than 0), with every node NaN and a
singular matrix at the thermal node of an idle source instance. KLU or a .nodeset from the
reference alone did not help every time. A 1 GΩ shunt on every node (``rshunt=1e9``)
solves it at every corner. The shunt takes under 1 nA from any node, against 69 nA in one
source instance.

Slow bit edges in the counter transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A counter with 300 ps bit edges stopped with a time step too small in the middle of the
first edge. With 20 ps edges through 100 Ω the same deck runs through. The benches keep
20 ps edges.

Binary cells at half and quarter density
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first binary cells used instances at half and quarter of the unit current, with
larger degeneration resistors. Near the top codes, where vthn is low, those instances had
less drain headroom than the unit instances and lost more current, which left a nominal
step of 3.24 mV at 247 to 248 at ff_cold (0.38 LSB of DNL with no mismatch). The binary
cells now use two and one instances equal to the unit's. With that change and 0.21 V
across every degeneration resistor, the largest nominal step at ff_cold is 3.09 mV.

One operating point a code
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the shared reference in the deck, an operating point from scratch took about 4 s
(722 Newton iterations of gmin stepping), so 256 codes on five draws would take well over
an hour a corner. A DC sweep of a code source failed at the first step. The dac bench and
the lane's characterisation therefore count through the codes in one transient instead.

Warm-started DC sweep of the DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second try at a DC sweep, with the bits made by B-sources from the swept code and the
counter's shunt, ran from each code's solution to the next. Newton failed at every code
change, even of b0 alone, so each code paid for gmin stepping from scratch. At tt on
nominal devices the sweep stopped at code 5 on KLU, and on the Sparse solver it took
about 4 s of wall time a code. Shunts down to 1 MΩ, looser tolerances, 500 iterations a
point and a deck without the slicer changed nothing. Bits ramped between codes converged
only at 0.02 code a step, at about 210 iterations a code against the counter's 59. The
dac bench keeps the counter (Threshold DAC, Counter rather than a DC sweep).

NaN in the middle of a count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dac bench at ff_cold stopped on draw 2 at code 245 with a time step too small and
NaN on every node, after the nominal count and draw 1 had run through with gear steps.
The same deck with trapezoidal steps ran to the end and gave the same transfer pattern
as the other corners. The bench now counts with trapezoidal steps and reruns a count that
fails once with gear steps.

Gear steps read the row carries low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On draw 1 at ff_cold the counter gave a step of 3.61 mV at 31 to 32 with gear steps and
3.72 mV with trapezoidal steps. Operating points at codes 31 and 32 on the same draw give
3.716 mV, so the gear count read the row carry about 0.1 mV low after a 4.5 ns hold. The
trapezoidal count agrees within 0.01 mV, and every corner is counted with it.

NaN in the block deck's count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bench/tdac_dc.sp`` counts with PULSE bit sources. It stopped near code 31 at tt on the
same NaN with trapezoidal and with gear steps, after singular-matrix warnings at the
thermal nodes of steering switches during the operating point. The dac bench's count,
with PWL bits and a rerun on failure, runs through at every corner. The block deck is not
fixed yet and says so.

Kickback deck without a shunt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first kickback deck of the model bench held phase 0's thresholds 300 mV apart with
vthp below vthn, and its first transient stopped in the operating point at tt with
"timestep too small". The same deck solved with the thresholds the other way round and at
VDD ± 20 mV. The deck now carries ``.options rshunt=1e9`` like the DAC decks and holds the
thresholds 200 mV apart, and the operating point solves.

Vector elements in ngspice echo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC supply deck printed its three sweep points with ``echo $&d[0]``, and ngspice
answered "no such variable" for every element. The run then failed on the ngspice error
rather than on a wrong number. Each element is now copied into a scalar with ``let``
before it is echoed.

Step time constant from a short record
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC pole measurement takes the last sample as the final value. Its test showed that a
record cut off 200 ps after the step still gave a time constant, far too short, with no
error. The measurement now throws unless the record runs three time constants past the
86.5 % point.

Supply current of a source placed from the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC supply deck measures the DAC and reference currents through 0 V sources placed from
vdd to each block's supply. ngspice gives a positive current into a source's positive node,
so the first version's ``-i(vdac)`` came out negative and the first tt run put 1.49 mA of
load on the package instead of about 1.82 mA. The sign is fixed, and every supply current
that the model bench measures must now be positive or the bench fails.

A slicer read at its first evaluation showed a false offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench first read each bisection step at the slicer's first evaluation (86 ps),
to halve the transient. On nominal devices at tt this put the trip point at +15 mV with a
zero threshold difference and made the referral lopsided (-184 and +119 mV at -150 and
+150 mV). Fed to the model, the lopsided table ended bring-up in CHECK_FAIL with Llo
clamped at 0. Read at the second evaluation (211 ps), the same deck gives +0.6 mV and
-145/+146 mV, so the bench now pays for the second evaluation.

A DC sweep over the codes was too slow for the DAC bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A `.dc` sweep of one code source, with behavioural sources splitting it into the eight
bits, was tried on the front end and eight DACs. Every code changes several bits at once,
so each point needed a fresh Newton solve, and the sweep ran at about 2.5 s a code (11
minutes a draw). The bench counts the bank through the codes with the dac bench's counter
transient instead.

Referral windows below 0 V were inverted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench searched each referral point between 0.7 and 1.3 times the threshold
difference, widened by 120 mV. For a negative difference the two ends swap, so at -300 mV
the window was -330 to -270 mV, and slicers whose trip lay above -270 mV ended at the
window's edge. The edge check caught it and both draws of the first tt trial failed
after 16 minutes. The window now takes the smaller and larger of the two products, with
a test on both sides of 0 V.

DAC operating point on draw 4 at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first clean-clone CI run with every block merged, the dac bench stopped at
ss_cold: on draw 4 the transient's first operating point failed with a time step too
small at ``xbias.pdiode``, under KLU with trapezoidal and then with gear steps, after the
gmin and source stepping had both failed on a singular matrix at a thermal node. The
DAC's own runs had passed there before the front end's slicer, whose new instances draw
other offsets, was merged. The same deck solved on the Sparse solver, and with KLU and a
100 MΩ shunt. The count now runs a third time with trapezoidal steps on the Sparse solver
when both KLU runs fail.

The largest eye was the wrong sampling instant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model took τ at the largest worst eye of its scan. The PAM4 eye of the retuned front
end is lopsided, so that instant is not the middle of the eye. At tt the model's eye is
open from 101.5 to 145.5 ps, but its largest opening is at 112 ps, only 10.5 ps after the
early edge of that span and 33.5 ps before the late one. The lane then found the
transistors' eye centre 11.3 ps after its sampling instant. The model now takes the middle
of its widest open span, with each edge interpolated to zero height as the lane does, and
keeps the largest-eye instant only as ``largest_eye_ps``. On the pulses of one model bench
run at each corner τ moves by −6 to +12 ps (*Model bench*).

DAC reach read from the step deck at a crossed corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossed corners first took the DAC's reach from ``bench/tdac_step.sp``, which gave
+323.7 mV at ff_hot_low_supply_slow_rc, only 3.7 mV above 320 mV. That deck reads code
255 3.99 ns after a full-scale step, and with slow passives about 2 % of the step is
still settling then. Operating points at codes 0, 127, 128 and 255 give ±335.8 mV and a
reach of 334.4 mV. The crossed corners now quote the reach from operating points and keep
the step deck for settling and glitch.

DAC bank operating points were too slow to replace the counter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Direct operating points of the eight DACs took 200 to 1,800 Newton iterations each
(7 to 60 s), because every one fell back to gmin stepping, and a DC sweep over the codes
failed its continuation at every code change, even with the bits moved in 20 steps. The
bank now reads its currents and checks from one transient of held codes, with vcs from a
source solved on the reference alone, since a large code jump kicked the real vcs by
1 mV for tens of nanoseconds.

DAC bank transfer taken against the output voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first unit-current model scaled each element by a shape of the output voltage. On
draw 1 at tt one DAC missed its check by 0.33 mV around code 160, because one of its bus
switches, acting as a cascode, capped its bus lower than the others. The model now takes
each element's current against its bus voltage and each bus's drop against its output,
and the worst check error on draw 1 is 0.18 mV.

DAC bank transient with a 2 ns step limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To save time points, the bank's transient was given a 2 ns step limit. In the first tt
run of the trim bench, draw 1 then stopped at 144 ns with a time step too small on the
unit-carry edge, under KLU and again on the Sparse solver, while draws 2 to 4 passed.
With the 1 ns limit the same draw had passed. The limit is back at 1 ns, and a failed
bank now runs again with gear steps before it tries the Sparse solver.

DAC bank operating point at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 1 TΩ shunt the bank's operating point passed at tt and ss_hot, but at ss_cold it
failed on draws 1 and 2 under KLU with gmin stepping, source stepping and the transient
operating point, with both trapezoidal and gear steps, and the Sparse attempt was still
in its operating point after 8 minutes when the run was stopped. A 100 GΩ shunt failed
too (3 minutes), and 10 GΩ solved in 291 iterations. Both decks of the bank now use
10 GΩ at every corner, and the tt and ss_hot runs were made again. In the next ss_cold
run draw 1 failed its operating point once more, with the reference's new vcs, while
draw 2 passed. Each DAC alone with the same holds found its operating point, and the
eight together took 115 s against 150 s for the whole bank, so every DAC now runs alone
and the records are joined.

DAC bank transient at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every DAC alone, the model bench at ff_cold still stopped on draw 1. DAC 4 ran into
a time step too small on its ``top`` node at 74.5 ns, after a code edge, with
trapezoidal steps at either the 1 ns or a 0.1 ns step limit, and DAC 7 stopped at the
1 ns limit but ran through at 0.1 ns. The whole bank of eight had stopped the same way
at 43 to 74 ns on the Sparse solver with 1 GΩ and 10 GΩ shunts, with 100 Ω in every code
line and with 200 ps code edges, and gear steps stopped earlier than trapezoidal ones.
A DAC that fails now runs again at the 0.1 ns limit and then with the default tolerances
(reltol 1e-3, abstol 1 pA, vntol 1 µV) before gear steps. In the next model bench run at
ff_cold DAC 4 passed with the default tolerances, but DAC 7 stopped at 59 ns in all four
runs. A DAC whose four runs all fail is now read from an operating point at each hold,
with its codes altered between them, so it meets no code edge. DAC 7's 27 operating
points all solved, after gmin or source stepping on the first. The bank's check against
the settled readings judges the transfer in every case.

Kickback left in the pulse response
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pulse deck sent a +3 and, 1.5 ns later, a −3 symbol through the front end with its
eight clocked slicers as the load, and took half their difference as the pulse. All
slicers had a zero threshold, so each decided by the pulse's sign, and the kickback of a
slicer that decides one way differs from the kickback of one that decides the other. The
difference kept it as glitches of 1 to 4 mV at every clock edge, 62.5 ps apart, at every
corner (the ff_cold pulse of the model bench run of 20 December: +4 mV on the main cursor
at 120 ps and +1.5 to +2 mV at 186, 249, 312 and 375 ps). Where the model's τ scan put
every cursor on such a glitch, its eye fell from about 88 to 12 mV within 4 ps, so the
middle of the open span at ff_cold landed on a 49 mV notch while the transistors kept
85 mV (model agreement 46.4 %). The h(+T) near −0.1 h(0) at ss is not such a glitch:
the clean ss_hot pulse gives −0.106 at the same instant. The pulse deck now gives its slicers thresholds of ±0.3 V, beyond
every outer level, half of them each sign, so every slicer decides alike in both windows
and its kickback cancels; the model adds kickback on its own (``kick_mv``). The deck
writes the eight latch outputs and stops if any of them moves between the two windows.
On the same ff_cold deck the largest step from a 9 ps average fell from 1.8 to 0.8 mV
(the rest is the peak's own curvature), and the model's worst eye over 112 to 132 ps is a
plateau of 84 to 88 mV with no notch (schematic: the ff_cold pulse deck of that run, once
with each threshold setting; the lane's figures are in the README). With the thresholds
apart from the start, the deck's operating point then failed at tt and ss_cold (a time
step too small at ``vpkg`` after gmin and source stepping), so the thresholds now part
between 0.05 and 0.15 ns, after the operating point and before the first symbol at
0.5 ns. At ff_cold the two versions give pulses within 0.01 mV of each other.

A DAC hold with no operating point at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone CI run of 20 December the trim bench failed at ff_cold. On draw 4,
DAC 3's transient stopped on a code edge in all four of its runs, and in the run of an
operating point at each hold the third hold found none (time step too small on the DAC's
``top`` node after gmin stepping, source stepping and the transient operating point,
under KLU). That hold alone solved on the Sparse solver, and with a 1 GΩ shunt on
either solver, but the 1 GΩ shunt moved vthn by 4.4 mV against the 10 GΩ of every other
reading. A hold whose operating point fails now runs again alone on the Sparse solver
with the same 10 GΩ shunt; a hold that fails there too stops the bench with the holds'
numbers.

The clean-clone CI run of 21 December, on the CTLE that carries its own boost, failed
the same way at ff_cold with new codes: draw 4's DAC 3 at code 252 found no operating
point alone on the Sparse solver either (gmin, source and transient stepping all failed),
and draw 3's DAC 1 lost a hold in the run over all holds, which then ran every hold alone.
A DC sweep of vcs from 0 V to its working value in 20 steps, each starting from the
solution before it, reached code 252 on the Sparse solver (vthp 0.7053 V, vthn 0.3442 V),
and read code 0 of the same DAC within 0.4 µV of its operating point (runs by hand on
the decks the bench wrote, ``signoff sim signoff/collevel.toml trim --corner ff_cold``,
21 December). A hold that fails alone now takes that ramp before the bench stops; the
bank's check against the settled readings judges its reading like any other. The first
ramp the bench wrote gave its numbers to twelve digits, so twenty steps overshot the end by
1e-12 V and ngspice dropped the last point (the sweep stopped at 0.384 V); the ramp now
writes every digit and reached 0.404294519 V on the same deck.

Over-equalised at the eye centre
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the lane sampled at the eye centre and its pulse was free of kickback, the front end
of Cshelf 28 fF and Cdegen 110 fF showed h(+T)/h(0) of −0.087 at tt, −0.106 at ss_hot and
−0.110 at ss_cold against at most 0.08 in size, L of 206.8 mV at ss_cold against at most
200, and 0.6 mV too little headroom for the error slicer at ss_cold (clean-clone CI run of
20 December started 15:27). Both boost zeros are RC products, which run 32 % slow at ss
(rscale × cscale = 1.15² at the locked ss corners), so ss boosted more than its channel
needs. On pulse decks the two capacitors were swept
(*Front-end boost at the eye centre*), and the front end then had Cshelf 22 fF and Cdegen 90 fF. The
CTLE deck gives 6.93 dB (ss_hot) and 6.96 dB (ss_cold) of peaking against at least 6. The
cost falls on the corners with fast passives: L at ff_hot falls further below the
window, and the crossings ss_cold_fast_rc and ss_hot_fast_rc now peak only 3.88 and
3.93 dB (5.18 and 5.20 dB before).

Shared runs missed on a comment line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first key of the ngspice cache kept every line of the included files. The netlist
that signoff writes for each bench begins with a comment naming the bench (``* The cells
of bench model``), so the model and trim benches' decks gave different keys although
they simulate the same cells. Comment and blank lines now stay out of the key, except the
deck's title line, which ngspice prints in the log.

A device line dropped with a warning
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A resistor line without a value (``R1 top mid``) makes ngspice print "is not a valid
resistor instance line, ignored!" and carry on without the resistor, and
``run_ngspice`` took such a run as good. It found none of its markers of a failure in the
log. The cache's unit test met this with a deck meant to fail. ``run_ngspice`` now fails
a run whose log holds "instance line, ignored". None of the logs of the lane, model and
trim benches' tt runs of 20 December (with and without the cache) holds that warning.

A fault caught by a crash
~~~~~~~~~~~~~~~~~~~~~~~~~

With the device capacitors of the third front end the degeneration capacitor's decade
slip no longer makes the link model err, so the model's circuit fault moved to a decade
slip in the shelf's devices (``shelf_device_decade``). In the clean-clone CI run of 20
December started 21:21 its patched copy made 8 ripple errors at tt, 380 at ff_cold and
none at ss_hot, but at ss_cold the first bring-up ended in CAL_FAIL (the live transmitter
reaches the slicers through the larger shelf capacitance) and the model bench stopped
with an error there. signoff counts a row that a run could not measure as an error, not
as a failure, so the fault was not caught and the faults check failed. The cause was in
the bench, which took a bring-up that stopped short of TRACK for a failed run. That is a
result of the design: the model still writes every figure and exits with 3. The bench now
prints the figures, with settle_words at the run's 6,000 words (a bring-up that never
settled) and bring_up_track = 0, and it still stops when the ripple run does not reach
TRACK, because ripple_errors then has nothing to count.

CTLE that carries its own boost
-------------------------------

Resistive tails at a raised common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first stage of the fourth front end kept the worked point's resistive tails (174 Ω,
Rs 900 Ω, a MOS Cs near 430 fF a side, 144 Ω loads, a 0.6 tap) and took its centre tap from
a diode-connected replica of one half. It peaked 6.4 to 7.5 dB, but gm*Rd then follows the
tail current and gm/Id, which fall at ss_hot and rise at ff_cold, so with one boost setting
h(+T)/h(0) ran from −0.04 at ss_hot to −0.13 at ff_cold on the pulse decks (schematic,
nominal devices, slicers in reset, hand runs of 21 December). A constant-gm reference
feeding the same resistive tails did not help: at ss_hot the stage had no headroom for
more current, so its gm stayed at 12.8 mS whatever the reference asked. The stage now has
current tails from a constant-gm core (``cells/bias.sp``), which free Rs from the tail's
DC drop, and gm*Rs/2 near 5 makes the 8 GHz gain depend on RC products rather than on gm.

Compression on long runs
~~~~~~~~~~~~~~~~~~~~~~~~

With current tails the level ratio on long holds of each level fell to 0.91 to 0.94 at a
0.7 tap (hand runs of 21 December on exploration decks with ideal tail currents). On a long
run of outer levels the source follows the gate, so the input pair's Vds loses about 0.1 V
to the source and 0.07 V to the output, and at ss_hot it kept 0.05 V at the held level. Two
changes mend it. The centre tap sits 0.3 I*RL below the outputs (the replica carries 1.3
times the scaled load), which gives the pair 40 mV more Vds, and the low-frequency shelf
(350 Ω into 800 fF at each source) lowers the stage's DC gain 4 dB below its middle band, so
the long runs swing less than the outer level. The ctle deck now gives 0.97 to 0.98 at the
five corners.

Clock-high slicers in the ctle deck's operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ctle deck loads the CTLE with phase 0's slicers held with the clock high, as one phase
is at every instant of the lane. ngspice's operating point left those latches balanced
(7.5 mV apart) whatever the node set, and the transient that follows for the level ratio
stopped at the first edge with a time step too small while the four latches regenerated.
The deck keeps the clock-high state for its AC runs, where it loads the CTLE with
conducting input pairs as evaluation does, and puts every slicer in reset before the
transient. The AC peaking with the lane's load is within 0.02 dB of the peaking with all
eight slicers in reset at ss_hot.

Operating point of the clocked decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the die sat on the package's return and the bias had its constant-gm core, the pulse
and kickback decks lost their operating point on some runs: gmin and source stepping
failed, and so did ngspice's transient operating point ("trouble with node vdd_pkg").
It happened at ff_cold for the pulse deck and at ss_cold and tt for a kickback run after
another transient, on nominal cells and on the shelf fault's copy (model and lane benches,
21 December). Each deck parks the clock buffers at their trip points, where the chain of
inverters has a very high gain, and the bias core has a second, zero-current solution. A
failing deck solved when either was removed, with a stronger start-up for the core, with
its nodes set near their working point, or with other solver options, and the answer it
found was the same. The fix has four parts: a 1 MΩ start-up resistor in place of 20 MΩ, a
node set for the bias core in the clocked decks, a fresh solution (``reset``) before each
later run of the kickback deck, and a retry of a failed pulse or kickback deck with
``noopiter``, ``itl1=500`` or a 10 GΩ shunt, each failed try kept in its own log. The
five-corner run of the shelf fault's copy then used one retry (the kickback deck at
ff_cold).

Threshold source
----------------

A probe after a probe
~~~~~~~~~~~~~~~~~~~~~

The first kickback deck probed at every clock, and its search settled at −1.69 mV with
one step schedule and at −1.03 mV with another, for the same slicer on ideal sources at
the zero code (tt). The slicer remembers its last decision. On ideal sources at hi's code
a probe after a 1 tripped 1.2 mV higher than one after a 0, so with a probe at every clock
the decisions alternate anywhere in the band between the two, and the search stops where
its step runs out. Every probe now follows a data clock of a fixed value.

The kickback search fell behind its threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first search started from the referral table and shrank its step by 0.6 from the
first probe (2.5 mV). At tt the threshold on the DAC kept rising while the pins settled,
the last ten probes of hi decided 0, and the shift read 2.00 mV where the present search
finds 2.27 mV. At ss_hot every probe of err decided 0 and the level ended 3.8 mV above the
table's threshold, still climbing: the table put err's threshold on ideal sources 2 mV
low, and the kick added 2.4 mV. At ff_hot a probe straight after the operating point
decided 1 before the pins had moved, and took 1.5 mV of err's reach the wrong way. The
steps now hold while the DAC output settles, the search on the DAC starts from the
threshold found on ideal sources, err takes 2 mV steps because it probes only every
fourth clock, and every run starts with a data clock.

A search judged by its last three probes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A check that failed any search whose last three probes decided alike stopped
calibration's search at ss_hot, although its probes bracketed the threshold within
0.06 mV and the level was closing in from below with halving steps. The bench now takes
the last bracket, and fails a search only when its probes all decided alike, its last 0
lies above its last 1 or its bracket is wider than 0.4 mV.

Kickback deck at a 3 ps step limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kickback deck stopped at its first clock edge with a time step too small at a 3 ps
maximum step (at iref, with the reference in the deck) and at 4 ps and 10 ps (at b0, the
DAC's bit input, on a vcs source). It keeps the 2 ps of the other slicer decks.

CPU of the trim bench
---------------------

Trip points that follow the deck's time steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slicer decks of the trim bench step at most 2 ps, and their trips are not converged at
that step. We ran the 24 trip searches of draw 1 at tt again from the decks of the run of
21 December before the decks were split, each slicer in a deck of its own, at 2, 1 and
0.5 ps (schematic). Against 0.5 ps the 2 ps trips lay 3.31 mV rms and up to 5.86 mV off,
and those of the old deck of eight 3.49 mV rms and up to 5.86 mV. At 1 ps they came
within 0.63 mV rms and 1.41 mV. Between the two decks at 2 ps, 18 trips agreed exactly,
one moved by 0.47 mV and five by 0.94 to 1.41 mV, close to the 1.2 mV by which a probe
after a 1 trips above one after a 0 (A probe after a probe). Each probe is read on its
second evaluation, and the first comes straight from the operating point, so near the
trip it can fall either way with the time steps.

So residual_mv, pretrim_mv and operating_mv carry a time-step error of a few millivolts,
different on every slicer. This is not fixed. A 1 ps step in the decks of one slicer would
bring it under 1.5 mV, for 55.4 CPU-s on those 24 searches against 42.3 at 2 ps (and 64.0
in the old deck of eight), about 130 CPU-s more a corner. It would move every figure of
the bench by up to several millivolts, so it belongs with a new set of reference runs.

Operating points that failed slowly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the trim bench's ff_cold run of 21 December the DAC bank cost 1,659 CPU-s against
504 at tt. Four DACs lost their transient on a code edge and were read from operating
points. In the run over every hold, a hold that failed went through gmin stepping,
source stepping and ngspice's transient operating point, and the last alone took about
125 CPU-s before it gave up (DAC 3 of draw 4 at code 252, a time step too small). The
failed run then discarded all 27 holds, each ran again alone on the Sparse solver, where
code 252 failed as slowly once more, and only the ramp of vcs solved it.

The transient operating point never solved a hold at its default 10 µs of 100 ns steps.
With 100 ns of 10 ns steps it solved code 252 of that DAC in under a second, within 27 µV
on every node of the ramp's answer, which is inside the bank's tolerance (reltol 1e-4 of
0.7 V). Every hold deck now sets that shorter transient operating point, and the run over
every hold keeps the holds that solved. In the next ff_cold run every hold of the four
DACs solved in that first run, and the bank cost 1,020 CPU-s. The order of the fallbacks
is unchanged.

Bank transients that stopped where the low bits rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In both ff_cold runs of 21 December four DACs lost their transient, and every stop but
one came on an edge where the five low bits rise together: the edge from a row's first
code to the code below it (128 to 127, 160 to 159 and so on), which the bank took after
reading each carry from the top down. Read from the bottom up (31, 32, 63, 64 and so on)
the stops moved to the edges from a row's first code to the next row's last (32 to 63,
64 to 95), where the same five bits rise, and DAC 1 of draw 4 lost its transient instead
of DAC 3. The bank now reads the last code of each row from 223 down to 31, whose steps
change only the three high bits, and then the first code of each row from 32 up to 224.
No edge then raises the five low bits at once. The banks of draws 1 to 4 alone, run by
hand through the bench's bank code on the netlist and header of the second ff_cold run
(schematic, 21 December), kept every transient on draws 2, 3 and 4, and DAC 7 of draw 1
stopped on a one-bit edge (236 to 232) and ran through with gear steps. The four banks
cost 589 CPU-s against 1,020 in the order before. The bench's next ff_cold run on the new
order (commit 301db33) gave the same picture, with a bank of 642 CPU-s, and its nominal
DAC, which had passed only on the try with ngspice's default tolerances, passed on the
first.

Clock deck without an operating point
-------------------------------------

In the clean-clone CI run started 20:23 on 21 December (commit 58432f6) the clock deck of
the model terms found no operating point at ss_hot and ff_hot on draw 1 (model and lane
benches) and at ss_hot, ss_cold and ff_hot on nominal devices (trim bench). Dynamic gmin,
true gmin and source stepping all failed, with singular-matrix warnings on the CTLE's MOS
capacitors and the clock dummies, and every run of those benches stopped. The deck holds
the front end, both clock buffers with the slicers, latches, decoders and demux of
rx_top, and a reference phase, and at tt the deck had been the only corner run.

Copies of the failing decks, run by hand with ngspice (schematic, 21 December), solved
with 100 MΩ shunts and absolute tolerances of 100 pA and 10 µV (abstol and vntol), except
the nominal deck at ss_cold, which needed 10 MΩ. Neither the merged slicers, the pads held
at the clock's mean, nor the running clock's phase made the difference. The bench now
runs the deck as written and, only when that fails, again with those options in turn
(``clock_deck_retry`` prints which), so the figures of every deck that solved before are
unchanged. The proper mend is the lane's way: the analog part's operating point first and
the whole deck from it.

Lane transient stopped at a 3 ps step
-------------------------------------

In the same CI run the lane at ff_cold stopped at 0.62 ns, with a singular matrix on
vdd_die, and failed its end-of-run check. The 3 ps step had been compared with 2 ps only at
tt. The same deck rerun from its folder stopped at the same instant, and at a 2 ps step it
ran past it. The bench now runs a lane that stops early once more at 2 ps from a copy of
the deck in its folder and prints the step it used (``lane_step_ps``).

Logic: a dead link passed bring-up
----------------------------------

A reading of rx_logic (third design review, finding 29) found that the PRBS checker locked
on an all-zero stream. A lane of −3 symbols is all zeros, and from the reset seed of zeros
every prediction of b[n] = b[n−6] xor b[n−7] matched, so bring-up reached TRACK with no
error on a transmitter stuck at −3. A locked checker also never let go of a lost pattern.
The checker now never counts a word as clean when its seed or its bits are all zero, and a
locked checker that sees more than LOCK_LOSS_BITS bit errors in 64 words drops its lock,
reports it in STATUS and LOCK_LOSSES, and locks again (*rx_logic*, PRBS checker). The logic
bench's cases *every symbol −3*, *bits swapped* and *pattern slip* cover it.

Logic: forced codes moved the trained levels
--------------------------------------------

force_codes switched only the code register (finding 30). The loops kept voting on
decisions made at the forced codes, so err forced to 0 in TRACK drove L up into SAT_FAIL
and a release left hi and lo about 21 codes off. Forced codes now pause bring-up: the
sequencer, its clamp count, the loops and the calibration trial hold, and the loops drop
six words of votes after the release. The case *force and release* covers it.

Logic: a bench that passed broken logic
---------------------------------------

Each of six mutants that removed a failure path passed every case of the logic bench
(finding 31), because no case reached those paths. The bench now has a case for each path,
each ending in its state, and ``make test-logic-mutants`` runs the bench on 14 mutants,
which must all be caught (*rx_logic*, Verification).

Threshold DAC: reach at the slicer input
----------------------------------------

The dac bench read the reach and step as vthp − vthn at the DAC, and the DAC note took the
slicer's threshold gain as one. It is not. The threshold pair was a copy of the signal
pair, but it sits at the DAC's output common mode (0.474 V at ss_cold, 0.498 V at tt) while
the signal pair sits at the CTLE's (0.547 V and 0.565 V), so it has less gm. Where the
overdrive is small the threshold gain falls below one, and where it is large (ff_cold) the
signal pair compresses first and the gain rises above one towards the ends.
``bench/slicer_threshold.sp`` had measured the gain with both pairs at vdd − 0.2 V, a
common mode that the slice never gives the threshold pair.

With the dac bench reading slicer 0's threshold on its own DAC (*Threshold DAC*, Threshold
at the slicer input), the cells before the repair reached 305.6 and 307.9 mV at ss_cold
and 318.0 mV above the zero code at ss_hot, against 320 mV, and the largest step at
ff_cold was 4.09 mV, against 4 mV, with a threshold gain of 0.93 at code 255 at ss_cold
and 1.05 at ff_cold (``signoff sim signoff/collevel.toml dac`` at five corners,
23 December, schematic, a 64-clock search).

The DAC's common mode cannot reach the CTLE's. Its loads hang from vdd and one output
falls by the whole full scale, so the common mode is at most vdd less half of it, about
0.49 V at ss against 0.547 V. The repair closes as much of the gap as the loads allow and
sizes the threshold pair for the rest:

* the DAC's common resistor (1.36 kΩ, which had put the common mode at vdd − 0.2 V to
  match that bench) is gone, so the loads hang straight from vdd and the common mode
  rises by about 23 mV
* the threshold pair has five instances a side against the signal pair's four
* the full scale is 1.5 % larger (Rreplica 65.96 kΩ)

These attempts were run with the same bench at five corners on 23 December (schematic,
64-clock search) or, where marked, with a scratch copy of its search on nominal devices
at a 0.5 ps step. The first scratch runs loaded ck0 with only two slicers and ran at 1 ps,
so their gains sit a little high.

.. list-table:: Attempts
   :header-rows: 1

   * - Attempt
     - Result
   * - Common resistor removed alone (scratch, two slicers on ck0, 1 ps)
     - gain at code 255 0.974 at ss_cold, 1.058 at ff_cold: the ss reach closes on
       nominal devices but the ff_cold ends still expand
   * - Common resistor removed, six threshold instances (scratch)
     - 327.5 mV at code 255 at ss_cold, about 320 mV on draw 3 by its full scale
   * - Both pairs degenerated with 3.3 kΩ, six threshold instances at 3.2 kΩ (scratch)
     - gain 0.99 to 1.03 at tt, ss_cold and both ff corners, but the slicer's offset
       over 20 draws at tt rose from 15.6 to 27.6 mV rms (``bench/slicer_offset.sp``), so
       it was left out
   * - Common resistor removed, five threshold instances (the bench)
     - 318.4 mV above the zero code at ss_cold on draw 3, step 3.89 mV at ff_cold
   * - The same with the full scale 1.5 % larger (the bench)
     - 322.0 and 324.8 mV at ss_cold, step 3.93 mV at ff_cold: every DAC row met
