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
±125 mV, left the threshold gain G at 0.55 while the branch ratio still missed 0.8. Both
pairs are now copies of each other and both are degenerated with 2.2 kΩ, so G is 1.00
within 0.5 % over ±360 mV and the weakest branch keeps 0.83 of its gain at ss_hot
(``bench/slicer_threshold.sp``).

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
sampling instant. The bench placed the clock edges for a first symbol at 100 ps, but
the transmitter starts symbols on the 62.5 ps grid, so the first one left at 125 ps and
every sample fell 25 ps ahead of the model's eye centre. The eye 25 ps later was 52 to
66 mV, as the model predicted. The transmitter now starts at exactly two symbol periods
and the clock delay is taken from that time, and the same lane ran with no error.

DAC sweep and lane operating point at the cold corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first clean-clone sign-off the DAC's DC sweep stopped at code 56 at ss_cold
(Newton carried from one code to the next across a jump of every bit), and the
operating point of the slice's analog part failed at ff_cold with a 100 GΩ shunt. The
DAC transfer is now one operating point a code, each from scratch, and the lane tries
shunts of 100 GΩ, 1 GΩ and 100 MΩ in turn for its starting point. A singular-matrix
warning inside gmin stepping is no longer taken as a failed run, because ngspice
recovers from it; an error, an aborted analysis or a missing end marker still is.

Logic, model and lane bench
---------------------------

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
