CPU ledger
==========

Every command bench prints its own ``cpu_s``. The figures below are CPU times of single
runs (one ngspice thread each), made on the 8-core design machine while other runs shared
it. ``signoff run`` starts the corners of every bench at once, so the lane's wall time in
CI is about one lane run.

Lane at tt
----------

``collevel_bench lane`` at tt on 20 December (schematic, nominal devices, about 5,040
transistors in the slice after the DAC redesign, KLU, 10.5 ns of transient):

.. list-table::
   :header-rows: 1

   * - Step
     - Simulation
     - CPU s
   * - DAC transfer
     - the dac bench's counter over 256 codes, one DAC with the shared reference
     - 290
   * - Pulse response
     - 3.5 ns transient, front end, clock buffers and eight slicers
     - 60
   * - Slicer referral
     - 7 × 16 bisection transients of 205 ps, one slicer
     - 31
   * - Slicer aperture
     - 12 short transients, one clock buffer and four slicers
     - 165
   * - Link model
     - rx_logic's whole bring-up, 6,000 words
     - 1
   * - Operating point
     - analog part of the slice
     - 50
   * - Lane
     - 10.5 ns transient, whole slice
     - 1,672
   * - Total
     - printed as cpu_s
     - 2,089

The lane transient costs about 32 ms a transistor for each simulated nanosecond with KLU,
against about 60 ms in the first lane with Sparse 1.3 and a lighter machine load. KLU
alone saved 8 % on the same deck (81.8 against 88.9 CPU-s a simulated nanosecond, runs A
and B of the lane bench's comparison). A shorter settling (rst at 0.5 ns, one skipped
word) kept every bit but moved the middle eye by 4.9 mV, because the compared symbols
then lack part of the pulse's long tail, so the lane keeps its 1 ns settling and two
skipped words.

The DAC redesign doubled the slice, from 2,570 to 5,036 transistors (*Threshold DAC*),
because meeting the 4 mV step on four draws needs units of four instances. The other
five corners of the lane printed cpu_s of 1,974 (ss_hot), 2,161 (ss_cold), 2,093 (ff_cold) and 1,983
(ff_hot) in the same series of runs.

Lane on draw 1
--------------

With draw 1 the lane measures the draw's front end, all eight DACs and eight slicer
referrals instead of one nominal DAC and slicer. Its tt run of 20 December printed
1,936 CPU-s with the DAC bank built from unit currents (about 5 CPU-min for the bank and
referrals, 24 min for the transient), and 2,872 CPU-s with the bank counted over 256
codes. The figures are in "Lane on a mismatch draw".

Whole CI run
------------

In the clean-clone CI run of 20 December the command benches printed 265.6 CPU-min in
all (lane 2,106 to 2,290 s a corner, dac 703 to 849 s, model 347 to 512 s), and
``signoff run`` took 40 minutes of wall time on 8 cores, with the lanes as the long pole.
The dac bench failed at ss_cold in that run (draw 4's operating point, see
*Design failures and their fixes*) and printed no CPU figure there.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-min each
     - CPU-min
   * - lane
     - 5 corners
     - 33 to 35
     - about 170
   * - dac (nominal and draws 1 to 4)
     - 5 corners
     - 10.5 to 13
     - about 58
   * - model
     - 5 corners
     - 5.5 to 6
     - about 29
   * - trim (draws 1 to 4), in sign-off but not yet in this CI run
     - 5 corners
     - 17 to 27 at tt
     - about 100 to 140 once in CI
   * - ctle (deck)
     - 5 corners
     - 0.3
     - 2
   * - logic
     - 1
     - 0.1
     - 0.1
   * - faults (ctle deck at five corners, logic bench once)
     - 2
     - 0.3 to 2
     - 3
   * - unit tests (measurements, flattener, DAC, model bench, trim, pattern, channel,
       model, logic)
     - 1
     - about 2
     - 2
   * - Total
     -
     -
     - about 265

The total stands above the 240 CPU-min that CI aims at, and below the 480 it must never
pass. The reason is the DAC: the specification's 4 mV step on every draw at ff needs a
major-carry σ near 0.12 LSB, which took 255 source instances a DAC, and the eight DACs
are static in the lane but are still evaluated at every time point. The dac bench itself
costs about five times its planned 2 CPU-min, because a counter transient spends about
17 time points on each code and an operating point a code took about 4 s with the shared
reference (*Threshold DAC*). The trim bench now builds each draw's transfers from unit
currents read in one transient of 27 held codes, checked against settled readings at
every row carry (Offset trim, DAC bank from unit currents). At tt on 20 December
(``signoff sim signoff/collevel.toml trim --corner tt``) it printed cpu_s = 1,009 with a
1 TΩ shunt on a quiet machine and 1,639 with the 10 GΩ shunt on a loaded one, where one
bank ran twice, against about 65 CPU-min when it counted every code. At five corners it
adds about 100 to 140 CPU-min to CI. That is far above its planned 4 CPU-min a corner,
because the bank still takes 110 to 160 s a draw and the slicer deck's 2 ps step makes
each of the 63 bisection transients of a draw cost 2 to 3 s. On a 2-core machine the lane alone would take about 85 minutes of
wall time. The levers left are the DAC's thermometer decode in rx_logic (92
static transistors a DAC, about 7 CPU-min of each lane run) and a cheaper dac bench.

CI with the lane on draw 1 and the trim bench
---------------------------------------------

The clean-clone CI run started at 11:17 on 20 December holds the lane and model bench on
draw 1, the trim bench at every corner and the third fault (the model bench again at
every corner with the CTLE's degeneration capacitor a decade off). Its trim runs printed
1,449 (tt), 1,682 (ss_hot) and 1,608 CPU-s (ss_cold). The other figures below come from
single runs of the same day on the same code or one step older, so the total is an
estimate.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-min each
     - CPU-min
   * - lane on draw 1
     - 5 corners
     - about 32 (1,936 CPU-s at tt)
     - about 160
   * - dac (nominal and draws 1 to 4), unchanged
     - 5 corners
     - 10.5 to 13
     - about 58
   * - model on draw 1
     - 5 corners
     - 6.5 to 10 (391 to 614 CPU-s)
     - about 40
   * - trim (draws 1 to 4)
     - 5 corners
     - 24 to 28
     - about 130
   * - faults: the model bench at five corners, the ctle deck, the logic bench
     - 3
     - 0.1 to 10
     - about 43
   * - ctle, logic and unit tests
     -
     -
     - about 4
   * - Total
     -
     -
     - about 435

This is below the 480 CPU-min that CI must never pass, but far above the 240 it aims at,
and on a 2-core machine it would take about 3.6 hours, beyond CI's 120-minute hard limit.
The trim bench is the new cost. Its DAC bank now runs each DAC alone and falls back to
finer steps and then to an operating point at each hold on the corners where a transient
stops on a code edge (ff_cold), and its slicer deck keeps the 2 ps step. The levers in
order of size are the slicer deck's bisections (63 transients a draw), the dac bench's
counter transient (which the unit-current bank could replace, checked at every major
carry), the DAC's thermometer decode moved into rx_logic, and the model fault on fewer
corners if the sign-off tool allows it.

CI with the pulse free of kickback
----------------------------------

The clean-clone CI run started at 15:27 on 20 December (``bash .ci/run`` on commit
fc187a2, nothing beside the clone, an empty HOME) ended with exit code 0 and SIGNOFF OPEN
after 79 minutes of wall time on 8 cores. Its command benches printed:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-s each
     - CPU-min
   * - lane on draw 1
     - 5 corners
     - 1,905 to 2,118
     - 165.3
   * - trim (draws 1 to 4)
     - 5 corners
     - 1,242 to 1,874 (ff_cold, where one DAC was read from operating points)
     - 121.1
   * - dac (nominal and draws 1 to 4)
     - 5 corners
     - 613 to 908
     - 58.3
   * - model on draw 1
     - 5 corners
     - 388 to 492
     - 36.1
   * - faults: the model bench at five corners with the degeneration fault, the ctle deck,
       the logic bench
     - 3
     - 382 to 556 for each model run
     - about 38
   * - ctle, logic and unit tests
     -
     -
     - about 4
   * - Total
     -
     -
     - about 423

This is under the 480 CPU-min that CI must never pass and far over the 240 it aims at. On
a 2-core machine it would take about 3.5 hours, beyond CI's 120-minute hard limit; that
stays written down here until the levers above are pulled. Nothing was done to them in
this round.

CI with the front end of less boost
-----------------------------------

The clean-clone CI run started at 16:47 on 20 December (commit cb240dc, the same command)
ended with exit code 0 and SIGNOFF OPEN after 89 minutes of wall time. Its benches
printed lane 2,140 to 2,298 CPU-s a corner (183.9 CPU-min), trim 1,340 to 2,140 (132.4),
dac 695 to 1,083 (67.6), model 458 to 644 (43.7) and the model fault 469 to 666 a corner (45.1), about
477 CPU-min in all with the small benches. The dac bench, whose cells did not change,
printed 16 % more than in the 15:27 run, and the lane and trim 9 to 11 % more, so most
of the rise is the machine's load: a few single-thread checks ran beside this run. The
total is close to the 480 CPU-min that CI must never pass, so the levers listed above come
first in the next round of work.

A DC sweep in place of the dac bench's counter
----------------------------------------------

A DC sweep over the code would have read the same static transfer without 4.5 ns of
transient a code. It fails to start a code from the last one's solution, so every code
pays for gmin stepping (Threshold DAC, Counter rather than a DC sweep). At tt on nominal
devices the counter took 124.5 CPU-s (15,181 iterations), a sweep with abrupt bits about
3.3 CPU-s for each code change, and the finest ramped sweep that converged at every point
about 210 iterations a code. Over 256 codes the ramped sweep would cost about three times
the counter and the abrupt one about seven times, so the dac bench is unchanged. The DAC bank's 27 holds cost 50.4 CPU-s as operating points
against 12.9 CPU-s as one transient (one DAC of draw 1 at ff_cold), so the bank keeps its
transient as well. Both figures come from decks run by hand with ngspice on 20 December
(schematic).

Shared ngspice runs
-------------------

The cache described here has been removed, because benches share no results. Every bench
now simulates each of its runs in its own run folder, and ``run_ngspice`` always runs
ngspice. The description is kept because the CI runs below were made with the cache.

``signoff run`` starts the lane, model and trim benches of a corner at once, and all three
simulate mismatch draw 1's front-end offset, DAC reference, eight DAC banks and slicer
referral with the same decks. Every ngspice run of the command benches goes through
``run_ngspice``, which keeps each run that passed its checks in ``build/ngspice_cache/``
under the project's root. A later run with the same inputs, in any bench and any folder,
copies the stored outputs into its own folder and simulates nothing. ``make clean``, or
removing ``build/``, empties the cache, so a clean clone (the CI case) starts with a cold
cache and the saving comes from the benches of one corner sharing their runs.

The key is a SHA-256 of every input of the run:

.. list-table::
   :header-rows: 1

   * - Input
     - How it enters the key
   * - The deck
     - its text, with every ``.include`` and ``.lib FILE SECTION`` replaced by the
       included file's own expanded text, so a deck written in the lane's folder and the
       same deck in the trim's folder give one key. A relative name is looked up as
       ngspice does, in the run folder first and then in the including file's folder.
       Comment and blank lines stay out, except the deck's title, which ngspice prints
       in the log.
   * - ``.spiceinit``
     - its text, and the content of each OSDI file that it loads
   * - ngspice
     - the binary's content, ``ngspice --version``, its ``spinit`` with the code models
       and OSDI files that spinit names, and every environment variable whose name begins
       with ``SPICE`` or ``NGSPICE``

A deck that reads a file which the key cannot follow runs as before, uncached, with a
line on the bench's stderr. These forms are refused:

- the control commands ``source``, ``load``, ``codemodel``, ``osdi``, ``pre_osdi``,
  ``shell``, ``cd``, ``snload``, ``snsave``, ``edit``, ``gnuplot``, ``hardcopy``,
  ``wrs2p``, ``setcs`` and ``inputdir``
- any line that holds ``file`` (``file=``, ``input_file``, ``state_file``, ``filesource``,
  ``rawfile``), ``d_cosim`` or ``sourcepath``
- an include that cannot be found, begins with ``~`` or holds ``$``, and a one-word
  ``.lib`` outside a library file
- ``wrdata``, ``write``, ``wrnodev`` or a ``>`` redirection to a path with a slash, and a
  log name with a slash
- a ``.spiceinit`` line other than ``set`` and ``osdi``

A stored run holds the log and every file in the run folder's top level that the run
created or changed, each with its size and SHA-256 in a manifest. A hit checks every file
against the manifest before it copies any, and a missing file, a changed file or a
manifest it cannot read stops the bench with an error naming the entry. A bench never
takes such an entry as a hit and never simulates over it. To repair the cache, remove
the entry's folder (or ``build/ngspice_cache/``). A run that fails is not stored. Each key
has its own lock file (``flock``), held while the run simulates and while a hit is read,
so when two benches ask for the same key the second waits for the first and then copies
its outputs.

The stored wrdata tables hold numbers only, and the logs hold no path of the run folder
(checked with ``grep`` over every entry of the cached run below). The benches read both
through their own folder's path, so a run copied into another folder reads the same.

Each bench prints on stderr how many of its runs it simulated, how many came from the
cache and how many ran uncached.
Saving at tt
~~~~~~~~~~~~

We ran the three benches at once, as ``signoff run`` does, with ``signoff sim
signoff/collevel.toml lane model trim --corner tt -j 3`` on 20 December (schematic, each
in a fresh export of the tree built with ``make -j2 all``). The run without the cache was
on commit ebeb63c (20:07 to 20:42 UTC), and the run with a cold cache on commit 1e9dfbb
(20:45 to 21:17 UTC). Other runs shared the machine in both.

.. list-table::
   :header-rows: 1

   * - Bench
     - cpu_s without the cache
     - cpu_s with a cold cache
     - ngspice runs simulated
     - ngspice runs from the cache
   * - lane
     - 2,050.5
     - 1,866.2
     - 19
     - 7
   * - model
     - 387.1
     - 201.8
     - 13
     - 4
   * - trim
     - 1,272.7
     - 868.5
     - 42
     - 11
   * - Total
     - 3,710.3
     - 2,936.5
     - 74
     - 22

The shared runs are draw 1's: front-end offset, DAC reference, the eight DAC
banks and the slicer referral, eleven runs that each bench needs and only one simulates.
Which bench simulates a run and which waits for it depends on which one asks first, so
the saving moves between the benches from run to run, and only the total means much. The
three benches printed the same figures with and without the cache, apart from the
model's ``model_cpu_s`` and ``symbols_per_s``, which are its own speed. Each pulse deck
stays apart: the lane's and the model's are alike but include netlists of different
cells (the lane's adds t2b, tspc_dff and div2), and the trim's pulse takes the nominal
DACs' threshold. The cache held 73 entries and 72 MB after the run.

The three benches used 774 CPU-s (12.9 CPU-min, 21 %) less at tt, and the whole run
took 32.5 instead of 35.4 minutes of wall time. If the other four corners save alike,
CI falls by about 65 CPU-min, from the 477 of the 16:47 run to about 410.

CI with device capacitors and the cache
---------------------------------------

Two clean-clone CI runs of 20 December ran on the front end with device capacitors and
with the ngspice cache: the one started 21:21 (commit 5248c09) and the one started 22:46
(commit 090baf2, which changes the model bench's handling of a bring-up short of TRACK
and nothing that a passing run prints). Their command benches printed the same figures.
Their CPU:

.. list-table::
   :header-rows: 1

   * - Bench
     - 21:21, CPU-s a corner
     - 21:21, CPU-min
     - 22:46, CPU-s a corner
     - 22:46, CPU-min
   * - lane on draw 1
     - 2,216 to 2,429
     - 191.1
     - 2,062 to 2,479
     - 191.9
   * - trim (draws 1 to 4)
     - 1,172 to 1,860
     - 117.3
     - 1,074 to 1,763
     - 118.7
   * - dac (nominal and draws 1 to 4)
     - 562 to 941
     - 60.0
     - 675 to 1,130
     - 69.9
   * - model on draw 1
     - 129 to 205
     - 13.8
     - 172 to 305
     - 17.4
   * - model fault (shelf_device_decade)
     - 299 to 384
     - about 28
     - 508 to 769
     - 50.7
   * - Total with ctle, logic and unit tests
     -
     - about 415
     -
     - about 453

In both runs the model and trim benches took 11 runs each from the cache at every corner,
and the lane simulated them. The model bench fell from 458 to 644 CPU-s a corner in the
16:47 run to under 310, and the trim bench by 8 to 15 %. The lane rose a little, because
it now simulates the shared runs that the others wait for, and the dac bench, whose cells
and deck did not change, moved by up to 20 % between the two runs with the machine's load.
The fault run's copy of the project starts with an empty cache, so its model bench
simulates everything. The run started 22:46 took 87 minutes of wall time and ended with exit
code 0, SIGNOFF OPEN and the faults check at 3 of 3. Its total is under the 480 CPU-min
that CI must never pass and far over the 240 it aims at; on a 2-core machine it would take
about 3.8 hours, beyond the 120-minute hard limit. The lane is the long pole: 3,864 of the slice's 5,120 transistors
are the eight DACs, whose codes stand still during the PRBS run. The levers left, in
order of size, are the DAC's thermometer decode in rx_logic, fewer bisection transients
in the trim bench, and a pulse deck whose netlist holds only its own cells, so that the
lane and the model share it.

Kickback stage of the trim bench
--------------------------------

The trim bench now measures the kickback shift of the DAC outputs before its draws
(Offset trim, Threshold source). On its own (``collevel_bench kick``, 21 December,
schematic) the stage printed kick_cpu_s of 164 to 200 CPU-s a corner, so the trim line
of the table above grows by about 15 CPU-min over the five corners. It runs three
searches on one DAC and slicer (540 transistors, 11.5 ns of transient in all), and
every one of its runs is simulated, never taken from the cache.

Without the cache, with the full model in the lane
--------------------------------------------------

With the cache removed and the lane characterising the full model in its own run, single
runs of ``signoff sim signoff/collevel.toml model --corner tt`` and ``signoff sim
signoff/collevel.toml lane --corner tt`` on 21 December (commit ff0168c, one after the
other, schematic, with a CI run sharing the machine) printed:

.. list-table::
   :header-rows: 1

   * - Bench
     - cpu_s at tt
     - At tt in the CI run of 20 December started 21:21 (with the cache)
   * - model on draw 1
     - 401.3
     - 161
   * - lane on draw 1
     - 2,477.8
     - 2,308

The model bench now simulates the eleven draw-1 runs that it took from the cache before,
and is close to the 387.1 CPU-s that it printed without the cache on 20 December. The lane
adds the front end's sweep and the DAC supply, pole, kickback and slicer supply decks of
the full model, about 100 CPU-s at tt in the model bench's own figures. If the other
corners move alike, CI grows by about 20 CPU-min for the model bench and about 10 for the
lane, and the trim bench gives back the 8 to 15 % that the cache saved it.

Model terms from block decks
----------------------------

The model bench, the lane and the trim bench now measure the isolation's feedthrough,
each phase's clock offset and the kickback shifts before their model runs (*Model bench*,
Terms from block decks). In ``signoff sim signoff/collevel.toml model --corner tt`` of
21 December (schematic, every run simulated) they cost:

.. list-table::
   :header-rows: 1

   * - Step
     - Simulation
     - CPU s
   * - Feedthrough and clock
     - two AC sweeps of 1,601 points on 489 transistors, and a 0.8 ns transient of 1,374
       transistors
     - 64
   * - Nominal DAC, slicer referral and the model run for L
     - one DAC and one slicer, as in the trim bench
     - 22
   * - Kickback stage
     - three searches on one DAC and slicer, 11.5 ns in all
     - 144
   * - Total
     - printed as model_terms_cpu_s
     - 230

The bench printed cpu_s = 586, so the terms are 39 % of it. The clock deck ran at 64 ms a
transistor-nanosecond on a machine loaded to about 14 runs on 8 cores. Over a CI run the
model bench and the lane pay about 230 s a corner each, the model fault's five runs as much
again, and the trim bench about 60 s a corner for the two decks on nominal devices, since
it already ran the kickback stage. That is about 63 CPU-min more, which takes the 453
CPU-min of the run started 22:46 past the 480 that CI must never pass. The kickback stage
is the largest part. The lane measures the terms once, inside the full model that it now
runs, so it no longer pays them beside a model run of its own.

Thermometer decode in rx_logic
------------------------------

The eight DACs now take their row and column lines from flops in rx_logic, and their two
thermometer decoders a DAC are gone (Threshold DAC, Lines from the logic). The slice
falls from 5,192 to 4,456 transistors (736 fewer, 14.2 %) and from 3,563 to 3,195
capacitors, counted on ``bench/lane_slice.sp`` flattened with ``collevel_flatten``. The
DACs hold 3,128 of the 4,456.

To price the change apart from the machine's load, the first 2 ns of the tt lane deck
were run with ngspice on 21 December (schematic, ``rusage all`` after the transient), once
with the slice before the change and once after. Both had the codes of the lane run below,
draw 1 and their own operating point, and ran one after the other on the shared machine
(load average 15 to 18 on 8 cores):

.. list-table::
   :header-rows: 1

   * - Slice
     - Transistors
     - CPU-s
     - Iterations
     - Accepted time points
     - ms an iteration
   * - Decoders in the DACs
     - 5,192
     - 388
     - 5,411
     - 1,309
     - 71.7
   * - Lines from the logic
     - 4,456
     - 298
     - 5,058
     - 1,310
     - 58.8

The transient costs 23 % less: 18 % less a Newton iteration, about the share of devices
that went, and 6.5 % fewer iterations for the same time points. That is 37 against 33 ms
a transistor for each simulated nanosecond. On the 10.5 ns lane transient it saves about
7 CPU-min a lane run, so about 37 CPU-min of a CI run with the lane at five corners and
twice that once lane_x2 runs.

The whole lane at tt (``signoff sim signoff/collevel.toml lane --corner tt``, 21 December
12:39 to 13:13, commit cb209cd, schematic, draw 1, a cold cache) printed cpu_s = 1,983.
Its 10.5 ns transient took 25.1 minutes of wall time at one ngspice thread, beside a CI
run and other lanes (load average 15 to 17 on 8 cores). Against the lane note's run of
21 December (1,936 CPU-s, 24.0 minutes for the transient of 5,116 transistors) and the
README's CI run (2,308 CPU-s at tt), the load hides the saving, so the trial above is the
measure of the change. The lane's figures are in the README (Results).

The DAC's own benches lose the same decoders. The dac bench at tt printed cpu_s = 532
against 641 before, its deck down from 762 to 670 transistors, and ``collevel_bench kick``
at tt printed kick_cpu_s = 140 on a deck of 448 transistors, against 200 in the runs of
21 December (*Offset trim*, Threshold source at every corner). Both ran on the loaded
machine.

Lane transient at a 3 ps step
-----------------------------

The lane deck runs its transient with a 3 ps maximum step, where it had 2 ps. We compared
the two at tt with ``signoff sim signoff/collevel.toml lane --corner tt`` on 21 December
(schematic, mismatch draw 1), one run at a time, each in its own copy of the tree with
its own empty build folder and cache. The 2 ps run used a copy of commit 9ba303c with only the
``.tran`` line set back to 2 ps (11:58 to 12:41 UTC), and the 3 ps run commit 9ba303c
itself (12:41 to 13:19 UTC). The codes, timing, initial state, transmitter and flattened
slice that the two transients read were the same byte for byte, so the step is the only
difference. The data bits are the 16 data bits of each of the 19 words after rst, read at
clk2g, and the transient's CPU was read from the ngspice process every second.

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps run
     - 3 ps run
     - Difference
   * - symbols compared / symbol errors
     - 128 / 0
     - 128 / 0
     -
   * - data bits read
     - 304
     - 304
     - none differ
   * - eye_lo_mv / eye_mid_mv / eye_hi_mv
     - 82.44 / 95.04 / 84.67
     - 82.17 / 94.59 / 83.92
     - −0.27 / −0.45 / −0.75
   * - eye_ui
     - 0.704
     - 0.704
     - 0
   * - threshold_margin_mv
     - 37.76
     - 36.91
     - −0.85
   * - supply_mvpp
     - 2.425
     - 2.432
     - +0.008
   * - energy_pj
     - 0.04555
     - 0.04561
     - +0.14 %
   * - slicer input at the 128 compared sampling instants
     -
     -
     - at most 0.85 mV
   * - time points of the transient (a ns)
     - 6,865 (654)
     - 5,323 (507)
     - −22 %
   * - CPU-s of the transient
     - 1,599
     - 1,463
     - −8.6 %
   * - cpu_s of the bench
     - 2,195
     - 2,106
     - −89

The machine was loaded in both runs (load average 11 to 17 on 8 cores), so the CPU figures
are high and noisy. The first 4 ns of the same deck, run by hand in each run's folder with
ngspice (schematic, 21 December, at a load near 17), took 755 CPU-s at 2 ps and 566 CPU-s
at 3 ps, 25 % less for 22 % fewer time points. With the 20 % that the trial on a quiet
machine showed, we expect the step to save 4 to 6 CPU-min a lane run, or 20 to 30 CPU-min
over the five corners.

The error slicers are where the step shows. Of their 152 bits in the same 19 words, 14
differ, all on +3 symbols and all from 0 at 2 ps to 1 at 3 ps, so the +3 symbols carried
err = 1 on 6 of 39 at 2 ps and on 20 of 39 at 3 ps. The hand runs above saved the DAC
outputs and latch outputs. Phase 0's error slicer decided 0 at 2 ps and 1 at 3 ps on the
three +3 symbols at 150.2, 152.6 and 156.2 mV, while its input moved by at most 0.4 mV and
its DAC output by 0.05 mV. Its effective threshold therefore moved by more than 6 mV inside
the slicer, whose aperture (1.0 ps) is far shorter than either step. The data slicers
keep about 37 mV of margin, so their bits do not change, and threshold_margin_mv comes from
the referral tables and the slicer input, so it cannot see such a shift. A lane figure that
counts error-slicer decisions, or any decision within a few mV of its threshold, would need
its own check at 2 ps or less.

The lane deck now writes its waveforms and prints its end marker only when the
transient's last time point reached the stop time. A transient that stops early exits with
code 0, and ``linearize`` fills the rest of its waveforms with zeros up to the stop time.
A small deck stopped at 3 ns of 10 printed the old unconditional marker and wrote zeros
from 3 ns on. ``make test-lane-deck`` runs the deck's control block on a stand-in circuit
to its stop time and cut short at 0.7 ns, and the cut run must fail.

No step above 3 ps was tried. A 5 ps step once stopped the lane after 30 time points, and
the error slicer already moves at 3 ps.

CI with the CTLE that carries its own boost
-------------------------------------------

The clean-clone CI run of 21 December started 12:57 (``bash .ci/run`` on commit a06c9b2,
an empty HOME) shared the 8-core machine with four to six other single-thread runs for
most of its time, at a load average of 10 to 18. The command benches printed:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - CPU-min
   * - lane on draw 1
     - 2,502
     - 2,612
     - 2,637
     - stopped at the 90-minute limit; 2,652 alone afterwards
     - 2,395
     - about 213
   * - trim (draws 1 to 4)
     - 1,351
     - 1,550
     - 1,576
     - 2,434
     - 1,228
     - 136
   * - dac (nominal and draws 1 to 4)
     - 649
     - 664
     - 799
     - 768
     - 684
     - 59
   * - model on draw 1, with the run cache
     - 186
     - 195
     - 251
     - 251
     - 219
     - 18

With the ctle deck, the logic bench, the unit tests and the three faults (the model bench
again at five corners for ``shelf_capacitor_decade``) the run comes to about 470 CPU-min,
just under the 480 that CI must never pass. The lane at ff_cold did not finish inside the
bench's 90 minutes of wall time on the loaded machine, so that run failed on the lane
rows. The CI run before it, on commit fed8ed2 with the same lane code,
carried the lane through all five corners. The trim bench at ff_cold is the dearest trim
run because its DAC bank falls back to an operating point at each hold and, for one hold,
to a ramp of vcs (*Design failures and their fixes*, A DAC hold with no operating point at
ff_cold). The budget of 330 CPU-min and 65 minutes is not met and stands in
``signoff/pending``.

Trim bench by step
------------------

The trim bench now prints its CPU by step (``cpu_<step>_s``, and ``cpu_<step>_s_drawN``
for each draw), and writes every ngspice run's own CPU time to ``ngspice_cpu.txt`` in its
folder. Each run is timed from its own child process, so the figures hold with two draws
running at once. The runs below are ``signoff sim signoff/collevel.toml trim --corner tt``
and ``--corner ff_cold`` of 21 December (schematic, logic on the model, draws 1 to 4),
one at a time on a machine loaded to about 15 runs on 8 cores. "Before" is commit cd65155,
which only adds the step figures to int15, and "after" is commit 301db33.

.. list-table::
   :header-rows: 1

   * - Step (figure)
     - Simulation
     - tt before
     - tt after
     - ff_cold before
     - ff_cold after
   * - DAC bank (``bank``)
     - per draw, the reference and eight DACs, each through 27 held codes
     - 504.3
     - 510.7
     - 1,658.8
     - 642.2
   * - Referral (``referral``)
     - per draw, five trip searches of each slicer
     - 472.4
     - 285.3
     - 484.5
     - 279.5
   * - Trip points (``trips``)
     - per draw, three trip searches of each slicer
     - 243.4
     - 128.4
     - 241.8
     - 141.8
   * - Kickback stage (``kick``)
     - three searches on one DAC and slicer, nominal devices
     - 186.8
     - 191.2
     - 155.2
     - 182.6
   * - Pulse response (``pulse``)
     - 3.5 ns of front end, clock buffers and eight slicers
     - 69.6
     - 70.1
     - 62.0
     - 77.6
   * - Feedthrough and clock (``terms``)
     - two AC sweeps and a 0.8 ns transient, nominal devices
     - 65.9
     - 61.8
     - 54.5
     - 72.7
   * - Nominal slice (``nominal``)
     - front end, one DAC and one slicer, nominal devices
     - 27.8
     - 27.0
     - 46.2
     - 30.9
   * - Front end (``curve``, ``front_end``) and the bench with its model runs
     -
     - 14.9
     - 15.8
     - 11.0
     - 13.1
   * - Total (``cpu_s``)
     -
     - 1,585.0
     - 1,290.3
     - 2,713.9
     - 1,440.4

At tt the bench fell from 26.4 to 21.5 CPU-min and at ff_cold from 45.2 to 24.0. The
kickback, pulse and terms steps did not change, so their spread of up to 33 % between the
runs is the machine's load. Runs on the commits between gave cpu_s = 1,259.5 (f6004af)
and 1,307.0 (c76e288) at tt, whose worst-slicer figures lie within 0.1 mV of those below
(the bank's new order moves its readings by microvolts, which moved a few trips by a
step or more), and 1,723.5 (c76e288) at ff_cold with a bank of 1,019.6.

Three changes made the difference.

* The slicer searches run in one deck a slicer, and each search simulates only the steps
  near the trip that its table predicts (Offset trim, Searches with an expected trip). Per
  draw the referral fell from 336 slicer transients to 255 to 284, and the trip points
  from 168 to 123 to 140, counting the 15 searches over the two runs whose guess missed
  and which ran again in full. A transient of one slicer costs less than an eighth of
  one of eight.
* In the DAC bank the run of an operating point at every hold keeps the holds that
  solved, and each operating point gives up its transient stage after 100 ns rather
  than 10 µs (*Design failures and their fixes*, "Operating points that failed slowly").
  At ff_cold this took the bank from 1,659 to 1,020 CPU-s.
* The bank reads the last code of each row from the top down and then the first code of
  each row from the bottom up, so that no edge raises the five low bits at once
  (*Design failures and their fixes*, "Bank transients that stopped where the low bits
  rise"). At ff_cold one DAC of 32 needed another try of its transient (it passed with
  gear steps), where nine had needed one and four of those were read from operating
  points, and the nominal DAC's transient now passes with the bank's own tolerances. The
  bank fell to 642 CPU-s there and costs what it did at tt.

The figures that the bench prints moved as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ff_cold before
     - ff_cold after
   * - residual_mv
     - 4.36
     - 3.98
     - 2.94
     - 2.94
   * - pretrim_mv
     - 43.40
     - 43.40
     - 44.25
     - 44.25
   * - operating_mv
     - 8.86
     - 8.42
     - 14.52
     - 13.17
   * - offset_sigma_mv
     - 19.07
     - 19.00
     - 19.13
     - 19.17
   * - reach_mv
     - 284.97
     - 284.04
     - 306.48
     - 306.48
   * - headroom_mv
     - +31.29
     - +30.71
     - +57.26
     - +57.12
   * - level_mv, nominal zero code
     - 163.14, 127
     - 163.14, 127
     - 157.39, 128
     - 157.36, 128
   * - kick shifts cal, hi, err (lo is minus hi, mid is cal)
     - −0.08, +2.16, +3.04
     - unchanged
     - +0.08, +3.75, +5.63
     - +0.08, +3.68, +5.63

At tt the nominal slice, the level and the kickback shifts are unchanged (0.000001 mV on
calibration's shift). At ff_cold the nominal DAC was read before from the transient with
ngspice's default tolerances, the third of its four tries, and now from the first, so the
level moved by 0.03 mV and hi's kickback shift by 0.07 mV, against the search's 0.04 to
0.06 mV uncertainty.

The draws' figures moved more than 0.2 mV because the trip of a slicer depends on the
time steps of the deck it sits in. Run alone, a slicer takes other time steps than in the
deck of eight, and 15 of the 32 pretrim errors at tt stayed within 0.01 mV while the
others moved by up to 1.65 mV (0.49 mV rms over the 32); at ff_cold 18 stayed and the
rest moved by up to 0.71 mV. The referral's points moved alike, so the logic found zero
codes one code apart on 7 of the 32 slicers at tt (3 at ff_cold) and operating codes one
or two codes apart on 11 (16 at ff_cold, where the DAC tables moved too), which accounts
for the larger moves of residual_mv, operating_mv and reach_mv. Both decks are several
millivolts from the converged answer (*Design failures and their fixes*, "Trip points that
follow the deck's time steps"), and the deck of one slicer is no farther: on draw 1 at tt
its 24 trips lay 3.31 mV rms from those at a 0.5 ps step, against 3.49 mV for the deck of
eight.

Attempts that were measured and not kept, each on one DAC of draw 1 at tt (14.8 CPU-s as
the bench runs it) or on the trips of draw 1 at tt:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Cost
     - Why it was dropped
   * - DAC bank with a 2 ns step limit
     - 8.0 CPU-s
     - pins 124 µV off at the reads
   * - DAC bank with ``.options interp``
     - 13.2 CPU-s
     - the interpolated record was wrong (vthp read 3.02 V)
   * - element currents from the voltage across each source's resistor
     - 12.6 CPU-s
     - 0.05 to 0.17 % off the device currents
   * - element currents through a 0 V source at each drain
     - 16.1 CPU-s
     - dearer than the device currents
   * - a stop at each read, printing the device currents there
     - 14.9 CPU-s
     - 749 time points against 638, no saving
   * - the row carries read from the bottom up, both sides together
     - draw 4's bank at ff_cold, 242 CPU-s against 313
     - another DAC lost its transient on the edges 32 to 63 and 64 to 95
   * - trips in one deck a slicer at a 1 ps step
     - 55.4 CPU-s, against 42.3 at 2 ps and 64.0 in the deck of eight
     - the figures would move by several millivolts, see the failure note

The bank without the device currents saved at all took 10.8 CPU-s, and its operating
point 1.2 CPU-s, so saving 257 device currents at every time point costs about a quarter
of the bank. The 27 holds stay, because 17 of them are the check at every major carry
that the unit-current transfers need, and the other 10 give the fit. Reading only the
codes that trim uses would add holds rather than remove them, since the model needs all
256 codes of every DAC before the logic has chosen any.

The budget is not met. At five corners the bench now costs about 105 CPU-min, if the
three corners not run here (21 to 28 CPU-min before) fall by the 5 CPU-min of tt, against
the 60 CPU-min it has. The largest steps are now the DAC bank (8.5 CPU-min at tt, 10.7 at
ff_cold), the referral (about 4.7) and the kickback stage (about 3). The DAC's
thermometer decode moving into rx_logic removes 92 of the 483 transistors of every DAC in
the bank and the kickback stage.

Referral and pulse of the full model
------------------------------------

The model bench and the lane both run the full model (``run_full_model``), and the model
fault repeats the model bench at five corners, so each CPU-second of its characterisation is
paid 15 times in a CI run. Two of its runs took a third of the model bench at tt: draw 1's
slicer referral in one deck of eight slicers and the pulse deck. The referral now searches
one deck a slicer, seeded by slicer 0, and the pulse deck is flattened with like slicers
paired and parallel fingers merged (*Model bench*, Referral and pulse at less cost).

"Before" is ``signoff sim signoff/collevel.toml model --corner tt`` on int15b (commit
533b176, 18:02 UTC), "after" the same command and ``--corner ss_cold`` on commit 1e6b564
(18:47 and 18:59 UTC), all on 21 December (schematic, draw 1). The CPU figures are the
runs' own, from ``ngspice_cpu.txt``.

.. list-table::
   :header-rows: 1

   * - Run or figure
     - tt before
     - tt after
     - ss_cold after
   * - Slicer referral of draw 1 (CPU-s)
     - 132.6, 42 transients of eight slicers
     - 63.0, 271 transients of one slicer
     - 65.9, 281 of one slicer
   * - Pulse deck (CPU-s)
     - 72.0, 609 transistor instances
     - 17.2, 167
     - 20.4, 167
   * - Both (CPU-s)
     - 204.6
     - 80.3
     - 86.3
   * - Draw 1's DAC bank, unchanged (CPU-s)
     - 79.1
     - 67.1
     - 62.8
   * - Terms decks, unchanged (CPU-s)
     - 316.9
     - 275.8
     - 273.3
   * - settle_words
     - 1,610
     - 1,557
     - 1,614
   * - ripple_errors
     - 0
     - 0
     - 0
   * - margin_mv (model estimate)
     - 22.06
     - 22.08
     - 22.88
   * - eye_mid_mv (model)
     - 91.59
     - 91.58
     - 98.22
   * - cpu_s
     - 636.8
     - 456.7
     - 453.1

The terms decks are the clock, kickback stage, kickback, DAC supply, DAC pole and
feedthrough decks. They and the bank did not change and ran 13 to 15 % faster after, so the
machine was less loaded then. Run back to back by hand with ngspice, the pulse deck took
74.6 CPU-s as it was and 13.6 CPU-s merged. The slicers' referral and table figures before
and after are in the *Model bench* note. Run with ``collevel_model`` on the before run's
``model`` folder, the new pulse alone gives 1,581 settle words and 22.08 mV, and the new
tables alone 1,581 words and 23.94 mV. settle_words follows the noise draws, which follow
the decisions during calibration, and slicer 1's zero code moved by one, so the 53 words
are no loss. The terms in ``params.txt`` did not change.

At tt the two runs fell by 124 CPU-s. If the other corners fall alike, a CI run saves about
31 CPU-min in the model bench, the model fault and the lane, and the trim bench, whose
pulse deck is the same, about 5 more.

``signoff sim signoff/collevel.toml trim --corner tt`` on commit 1e6b564 (19:08 UTC,
21 December, schematic, logic on the model) printed cpu_s = 758.8 against 1,290.3 in the
run under "Trim bench by step". That run was on commit 301db33, before the DAC's lines moved
to rx_logic, which took transistors from every DAC of the bank and the kickback stage, and
the machine was less loaded now (the terms decks, which did not change, took 22 % less).
Only the pulse step is this change's.

.. list-table::
   :header-rows: 1

   * - Figure
     - 301db33
     - 1e6b564
   * - cpu_pulse_s
     - 70.1
     - 12.0
   * - cpu_bank_s, cpu_referral_s, cpu_trips_s
     - 510.7, 285.3, 128.4
     - 207.2, 211.8, 99.6
   * - cpu_kick_s, cpu_terms_s, cpu_nominal_s
     - 191.2, 61.8, 27.0
     - 154.2, 48.4, 14.4
   * - residual_mv, pretrim_mv
     - 3.98, 43.40
     - 3.98, 43.40
   * - operating_mv
     - 8.42
     - 6.62
   * - offset_sigma_mv, reach_mv
     - 19.00, 284.04
     - 19.00, 283.57
   * - headroom_mv
     - +30.71
     - +27.75
   * - level_mv, nominal zero code
     - 163.14, 127
     - 165.63, 127
   * - kick shifts cal, hi, err (mV)
     - −0.08, +2.16, +3.04
     - −0.08, +2.20, +2.92

The nominal slicer's referral gave the same five trips as before. The level moved because
the model's instant did: τ is the whole picosecond nearest the middle of the open span, and
on the nominal tables it sat on the edge between 123 and 124 ps. The merged pulse, 15.5 µV
lower at its peak, tips it to 124 ps, where h is 1.2 mV higher, and L = f(3 h(τ)) rises by
2.5 mV. The same folder run with ``collevel_model`` on the old pulse gives τ = 123 ps. The
higher level moves the operating targets, the kickback cases (hi at code 172 rather than
171) and the headroom, which loses the 2.5 mV. The err shift and the draws' trips moved with
the DAC's lines: the model bench on int15b already printed +2.92 mV for err, and 15 of the
32 slicers' referrals differ from the earlier run's by a step or so.

Slicer resolution band
----------------------

The model bench and the lane now run ``bench/slicer_resolution.sp`` at their corner for
the model's sensitivity (*Model bench*, Slicer resolution band). Each run is 16 transients
of 345 ps on 95 transistors. Run alone with ngspice on 21 December (schematic, nominal
devices) it took:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - CPU (s)
     - 22.7
     - 17.0
     - 18.9
     - 20.9
     - 19.6

Inside ``signoff sim signoff/collevel.toml model --corner tt`` of the same day it printed
``sensitivity_cpu_s`` = 23.7. The model bench, the lane and the model fault run it 15 times
in a CI run, about 5 CPU-min. A capture that differs from its held decision adds a
second bisection of 14 transients, about 20 CPU-s at that corner. The first version of
the deck, with two priors, two bisections after each and 0.6 ns held runs, took 113 to
132 CPU-s at tt, and the shunts that now give its floating nodes a DC path took the
operating point before each transient from up to two thirds of the run to about a
quarter.

Term decks of the model
-----------------------

The model bench and the lane each characterise the full model in their own folder, and the
model fault repeats the model bench at five corners, so a CPU-second of these decks is paid
about 15 times in a CI run. The decks below are the kickback, clock, DAC supply, pole and
feedthrough decks and the kickback stage (*Model bench*, Terms). We ran ``signoff sim
signoff/collevel.toml model --corner tt`` on 21 December (schematic, draw 1) once on
commit 533b176 (load average near 1.3 on 8 cores) and once on commit 4d634ba (load near
3.4). The CPU of each ngspice run is from the bench's ``ngspice_cpu.txt``.

.. list-table::
   :header-rows: 1

   * - Deck
     - Before, CPU-s
     - After, CPU-s
     - What changed
   * - ``terms/kick/<case>_dac`` (cal, hi, err)
     - 30.5, 33.7, 47.5
     - 8.6, 13.6, 15.1
     - the held DAC's units that share a column level run as one instance each row, 208
       or 160 instances for 448 transistors
   * - ``terms/kick/<case>_ideal`` and ``_pins``
     - 11.6 and 1.8
     - 12.6 and 0.8
     - the pins from the merged DAC
   * - ``terms/clock/clock.sp``
     - 55.0
     - 39.4
     - the clock runs from before t = 0, 0.65 ns instead of 0.8, the reference's slicer
       pairs merged
   * - ``kick/kick.sp``
     - 30.4
     - 13.4
     - each phase's four slicers as one instance, the clock running from before t = 0
   * - ``dac_supply``
     - 25.0
     - 6.2
     - code 128 on the whole circuit, the other eight codes on the reference's vcs
   * - ``dac_pole/pole.sp``
     - 12.7
     - 4.7
     - 50 ps step limit instead of 10 ps
   * - ``terms/feedthrough/feedthrough.sp``
     - 8.4
     - 4.9
     - 400 points a sweep at 200 MHz instead of 1,600 at 50 MHz
   * - Total
     - 256.7
     - 119.3
     -

The bench's cpu_s fell from 509.4 to 361.5 and model_terms_cpu_s from 208.0 to 114.5, with
the after run on the more loaded machine. In the int15b run of 21 December that set these
decks at 317 CPU-s, the same cut would leave about 150. At ff_cold (the same command,
21 December, both commits at a load near 3.5) the decks took 279.5 and 180.8 CPU-s and the
bench printed cpu_s = 579.2 and 486.6. There the kickback deck's second run needed source
stepping for its operating point (29.2 CPU-s), as the clock deck did before and after.

A merged instance stands for K equal instances that carry equal voltages, which holds for
nominal devices on nets that sit at one level (*Model bench*, Merged instances). Its
figures match the full netlist's within what the decks resolve, and every term below that
moved by more than that moved because the old deck read it before it had settled.

.. list-table::
   :header-rows: 1

   * - Figure (model on schematic terms)
     - tt before
     - tt after
     - ff_cold before
     - ff_cold after
   * - dac_pole_ps
     - 725.31
     - 725.42
     - 546.27
     - 546.05
   * - V_i tables at VDD ± 20 mV, shift from VDD at codes 0 to 255
     -
     - within 16 µV
     -
     -
   * - kick_mv
     - 0.148
     - 0.196
     - 0.265
     - 0.297
   * - k_tau_ps_per_v
     - −33.67
     - −38.24
     - −27.05
     - −26.98
   * - load_ma
     - 1.921
     - 1.987
     - 2.090
     - 2.294
   * - feedthrough
     - 6.6682e-6
     - 6.6680e-6
     - 1.5309e-6
     - 1.5309e-6
   * - tau_offset_ps_0, tau_offset_ps_1
     - 1.302, 0.061
     - 1.320, 0.015
     - 1.079, 0.017
     - 1.065, 0.002
   * - kick_shift_cal_mv (and mid)
     - −0.079
     - −0.079
     - +0.079
     - +0.079
   * - kick_shift_hi_mv (lo is minus hi)
     - +2.156
     - +2.130
     - +3.684
     - +3.754
   * - kick_shift_err_mv
     - +2.922
     - +2.922
     - +5.628
     - +5.628
   * - settle_words
     - 1,610
     - 1,581
     - 1,575
     - 1,574
   * - ripple_errors
     - 0
     - 0
     - 0
     - 0
   * - margin_mv
     - 22.06
     - 22.12
     - 14.38
     - 17.13
   * - eye_mid_mv
     - 91.59
     - 91.50
     - 87.00
     - 87.00
   * - cpu_s
     - 509.4
     - 361.5
     - 579.2
     - 486.6

kick_mv, k_tau_ps_per_v and load_ma are now read where they have settled (*Model bench*,
Clocked decks read where settled). The pole moved by 0.11 ps and the feedthrough by 3e-5
of itself. The clock offsets moved by 0.05 ps at most, and the shifts by at most 0.07 mV,
against a search uncertainty of 0.03 to 0.17 mV. To see what moved the model's figures we
ran ``build/model/collevel_model`` again on the after run's ``model`` folder with one group
of terms set back at a time. At tt, kick_v alone back gave margin_mv = 23.88, the clock
offsets alone back gave 1,557 settle words and 23.93 mV, and the kickback shifts alone
back gave 19.74 mV, while k_tau, the load, the pole, the feedthrough and the ±20 mV tables
changed no figure. At ff_cold the load alone or the shifts alone back gave margin_mv =
14.38 and moved nothing else. margin_mv moves in steps of about one DAC code (2.7 mV) as a
term tips a trained code, and settle_words by some tens of words with the noise draws.

``collevel_bench kick`` (the trim bench's kickback stage with its nominal terms) at tt on
the two commits printed kick_cpu_s of 114.3 and 44.3 and terms_cpu_s of 51.3 and 33.4.
Its nominal clock offsets moved from 0.083 and 0.044 ps to 0.042 and 0.014 ps, which moved
the model's instant for L from 123 to 124 ps and L from 163.14 to 165.66 mV, so hi and err
ran one code higher (172 and 194) with shifts of +2.20 and +3.04 mV.

These were tried and not kept: a 3 ps step in the kickback stage (hi's ideal search lost
its bracket, every probe from 107 down to 99 mV deciding 1), a 3 ps step in the clock deck
(the offsets moved by 0.18 ps for 23 % fewer time points and no less CPU), KLU in the pole
deck (the transient stopped at 2.96 ns), and the kick from one run at VDD − 20 mV and one
at VDD + 20 mV, which would have saved the two supply runs but read the kick 16 % high.

Four copies in the dac bench
----------------------------

The dac bench now counts four copies of the DAC at once on one reference, each copy at 64
of the 256 codes, and takes each deck's operating point by source stepping alone
(*Threshold DAC*, Four copies on one counter). Every code is still read directly at the
end of a 4.5 ns hold. The runs below are ``signoff sim signoff/collevel.toml dac --corner
CORNER`` of 21 December (schematic), one at a time on a machine shared with other runs
(load average 1.2 to 4 on 8 cores). The old bench is commit 533b176 and the new one commit
425f978.

.. list-table::
   :header-rows: 1

   * - Figure
     - Old, tt
     - New, tt
     - New, ff_cold
     - New, ss_cold
     - New, ss_hot
   * - transistors in a deck
     - 670
     - 1,798
     - 1,798
     - 1,798
     - 1,798
   * - time points of a device set
     - 4,357 to 4,364
     - 1,088 to 1,094
     - 1,134 to 1,163
     - 1,116
     - 1,116 to 1,148
   * - CPU-s of a device set
     - 110.8 to 125.2
     - 65.1 to 79.8
     - 104.2 to 124.7
     - 70.1 to 89.3
     - 64.4 to 88.6
   * - cpu_s
     - 587.2
     - 360.4
     - 565.0
     - 412.5
     - 361.4
   * - run (UTC)
     - 18:17 to 18:27
     - 19:26 to 19:32
     - 19:33 to 19:42
     - 20:01 to 20:08
     - 20:08 to 20:14

The copies make most of the saving. A run of the copies with ngspice's whole chain of
operating-point methods, from the working tree before source stepping went in, printed
401.8 CPU-s at tt (18:30 to 18:37 UTC). Source stepping first then took about 5 CPU-s
from each device set at tt, and about 40 at ss_hot, where Newton and both kinds of gmin
stepping failed on every set before source stepping solved.

The machine's load moves a run's CPU by up to 25 %, so we also counted Newton iterations,
running the nominal decks by hand with ``rusage all`` (19:42 to 19:52 UTC):

.. list-table::
   :header-rows: 1

   * - Deck
     - Transient iterations
     - Time points
     - Iterations a point
     - Device-iterations (millions)
   * - old, tt
     - 13,686
     - 4,364
     - 3.1
     - 9.2
   * - new, tt
     - 3,716
     - 1,093
     - 3.4
     - 6.7
   * - old, ff_cold
     - 18,055
     - 4,601
     - 3.9
     - 12.1
   * - new, ff_cold
     - 5,204
     - 1,154
     - 4.5
     - 9.4

The copies need a few more iterations at each time point, which we put down to four DACs
switching at every edge, so the work fell to 73 % at tt and 77 % at ff_cold rather than
to the 67 % of the devices a code. Scaled from the tt run by these iteration counts,
ff_cold comes to about 500 CPU-s a corner on the same machine load.

The budget is about 420 CPU-s a corner (35 CPU-min over five corners). The bench meets it
at tt, ss_cold and ss_hot and stays above it at ff_cold, where the run printed 565 CPU-s
and the iteration count gives about 500. ff_hot was not run. The four corners above add
up to 1,699 CPU-s, so with ff_hot near ff_cold the bench comes to about 37 CPU-min against
its 35, where it printed 59 to 70 CPU-min in the CI runs of 20 and 21 December. The
levers that are left do not close the gap. A shorter hold reads past 0.05 mV from the
operating points, slower code edges stop the transient, and reltol = 2e-4 saves 2 % of
the iterations at tt and 8 % at ff_cold (*Threshold DAC*, Reading accuracy).

DAC bank from the pilot's nets
------------------------------

The bank now runs its transient of held codes on DAC 0 of each draw only, and reads the
other seven DACs at the same codes from operating points that start at DAC 0's nets
(*Offset trim*, DAC bank from unit currents). Such a point converges in 7 to 9 Newton
iterations and costs 0.10 to 0.12 CPU-s, where a hold of the transient costs about
0.25 CPU-s. The runs below are ``signoff sim signoff/collevel.toml trim --corner tt`` and
``--corner ff_cold`` of 21 December (schematic, logic on the model, draws 1 to 4), one at
a time at a load of 2 to 6 on 8 cores. "Before" is commit 533b176 and "after" is commit
2b84ba0, and the figures are CPU-s.

.. list-table::
   :header-rows: 1

   * - Step (figure)
     - tt before
     - tt after
     - ff_cold before
     - ff_cold after
   * - DAC bank (``bank``)
     - 222.6
     - 111.7
     - 292.7
     - 120.1
   * - of which draws 1, 2, 3, 4 (``cpu_bank_s_drawN``)
     - 51.9, 51.5, 58.9, 60.3
     - 28.5, 26.6, 28.3, 28.3
     - 83.1, 80.4, 64.6, 64.5
     - 34.3, 33.7, 26.7, 25.3
   * - Referral (``referral``)
     - 205.4
     - 221.9
     - 211.1
     - 191.5
   * - Trip points (``trips``)
     - 102.5
     - 96.8
     - 115.7
     - 96.0
   * - Kickback stage (``kick``)
     - 136.3
     - 96.4
     - 162.6
     - 152.2
   * - Pulse response (``pulse``)
     - 49.7
     - 44.8
     - 63.6
     - 64.5
   * - Feedthrough and clock (``terms``)
     - 53.4
     - 49.6
     - 69.6
     - 71.5
   * - Nominal slice (``nominal``)
     - 14.5
     - 17.2
     - 20.6
     - 21.1
   * - Front end and the bench with its model runs
     - 11.0
     - 13.4
     - 11.4
     - 12.2
   * - Total (``cpu_s``)
     - 795.4
     - 651.8
     - 947.3
     - 729.0

The bank fell to 50 % at tt and to 41 % at ff_cold. In a draw of the after runs the pilot
took 5.6 to 10.4 CPU-s and the other seven DACs 19 to 23 CPU-s for their 189 points.
The nominal slice's bank is DAC 0 alone and did not change. The bank code alone, run by
hand on draw 1 at tt (schematic, 21 December), gave 60.1 and 59.4 CPU-s before and 29.1
and 28.5 after, in alternate runs. Taking the mean of tt and ff_cold for every corner, the bank of a CI run
(five trim runs and fifteen characterisations of draw 1) falls from 38 to 18 CPU-min on
these figures, or from the 62 CPU-min of the loaded runs of 21 December to about 28.

No DAC of either run needed a fallback, before or after, and no point needed gmin
stepping. The fallbacks were checked by hand on draw 4 at ff_cold with a copy of the bank
code that sent the pilot to its operating points at each hold, whose nets then started
the other DACs' points, and with one that sent every DAC to its transient. Both banks
passed their check (worst 0.16 mV).

The figures that the bench prints moved as follows. The level, the nominal zero code and
the kickback shifts did not move.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ff_cold before
     - ff_cold after
   * - residual_mv
     - 3.98
     - 3.98
     - 2.93
     - 2.93
   * - pretrim_mv
     - 43.40
     - 43.40
     - 44.25
     - 44.25
   * - operating_mv
     - 7.40
     - 9.87
     - 14.70
     - 14.70
   * - offset_sigma_mv
     - 19.00
     - 19.07
     - 19.16
     - 19.17
   * - reach_mv
     - 283.57
     - 284.95
     - 306.50
     - 306.50
   * - headroom_mv
     - +30.24
     - +31.28
     - +57.17
     - +57.11

The bank itself moved by far less. Run by hand on draw 1 at tt before and after, the
eight transfers agree within 0.0085 mV in vthp − vthn and 0.007 mV on either pin, with
DAC 0 unchanged, and the worst check error is 0.144 mV in both. Taken through the before
run's threshold tables, the largest change of any code's threshold over the eight DACs
is 0.008 mV (DAC 5, code 191), against the DAC's 4 mV step. The printed figures moved
more because every referral deck sits at its DAC's common mode at code 128, which moved
by a few microvolts and so changed the decks' sources in the sixth digit. At tt 26 of
the 160 referral trips moved, by up to 3.3 mV (two steps of an outer point's search), and
at ff_cold 5 moved, by up to 1.6 mV (*Design failures and their fixes*, "Trip points
that follow the deck's time steps"). At tt that moved 4 zero codes and 11 operating
codes by a code or two, hence operating_mv.

The levers below were measured on 21 December on DAC 0 of draw 1 at tt, by hand on the
model bench's bank deck (schematic, 7.2 to 9.6 CPU-s on the loaded machine, 620 time
points, 1,950 iterations), or on the records of the trim bench's runs.

.. list-table::
   :header-rows: 1

   * - Lever
     - Measured
     - Kept
   * - four spread holds in place of eight
     - the transfer moved by 0.12 mV
     - no
   * - the fit from the base holds and the row carries, with no spread holds
     - transfers moved by up to 0.19 mV over the 32 DACs of the tt run at commit 301db33
     - no
   * - a 4 ns step limit
     - 515 time points, 0.017 mV
     - no, a 2 ns limit once stopped draw 1, and the transient is now one DAC in eight
   * - trtol 30, or gear steps with trtol 100
     - 478 and 477 time points, readings off by 0.06 and 1 mV
     - no
   * - 100 and 200 ps code edges
     - the transient stopped with a time step too small at ``top``
     - no
   * - device currents printed at a stop at each hold rather than saved
     - about 2 CPU-s of printing, more than the saving costs
     - no
   * - a DC sweep over the holds
     - gmin stepping at 16 of 26 holds (16.4 CPU-s), or at 2 with the bits moved in ten
       steps (7.4 CPU-s)
     - no
   * - an operating point at each hold, started at another DAC's nets
     - 7 to 9 iterations, where the transient's first operating point took 148
     - yes, for every DAC but the pilot
   * - four such points in one deck
     - 0.79 CPU-s, against 0.07 to 0.12 each alone; 27 in one deck took 177 CPU-s
     - no, one deck a point
   * - the 27 points in one ngspice run
     - 2.8 and 3.8 CPU-s, against 3.5 for 27 runs
     - no
   * - nodesets without the 252 source nodes
     - 14 iterations against 9
     - no
   * - the point's vectors written as ``all`` rather than by name
     - 0.106 against 0.146 CPU-s a point
     - yes

The nodeset lines of several copies cost more than in proportion, so the points keep one
DAC a deck. The transient of eight DACs in one deck costs 12 to 16 % more per device and
iteration than one DAC (the dac bench), and the pilot's operating point is now the only
one a draw that starts from nothing.

CI without the run cache
------------------------

The clean-clone CI run started 21:08 on 21 December (``bash .ci/run`` on commit dae7893,
nothing beside the clone, an empty HOME) is the first without the run cache, with the
full model characterised in the lane's own folder, the DAC decode in rx_logic, the lane
at a 3 ps step and the cheaper trim, dac and term decks above. It ended with SIGNOFF OPEN
after 54 minutes of wall time on 8 cores, of which the spec check took 37. Its
command benches printed (cpu_s, schematic):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - CPU-min
     - Budget (CPU-min)
   * - lane
     - 1,598
     - 1,574
     - 1,561
     - 1,941
     - 1,633
     - 138.4
     - 135
   * - trim (draws 1 to 4)
     - 605
     - 768
     - 731
     - 638
     - 729
     - 57.8
     - 60
   * - dac (nominal and draws 1 to 4)
     - 397
     - 387
     - 352
     - 480
     - 380
     - 33.3
     - 35
   * - model
     - 273
     - 387
     - 265
     - 276
     - 348
     - 25.8
     - 40
   * - faults: the model bench at five corners with the shelf capacitor a decade off,
       the ctle deck, the logic bench
     -
     -
     -
     -
     -
     - 25.8, nearly all the model bench's five runs
     - 37
   * - ctle deck, logic bench, unit tests and the build
     -
     -
     -
     -
     -
     - about 6
     - 8
   * - Total
     -
     -
     -
     -
     -
     - about 287
     - 330

The lane is the one line above its share, because of ff_cold. Its transient stopped at 0.62 ns at
the 3 ps step and ran again at 2 ps (*Design failures and their fixes*, Lane transient
stopped at a 3 ps step), which cost about 1,406 CPU-s for that transient alone (the first
CI run's ff_cold deck rerun at 2 ps with ngspice on 21 December, schematic). The clock deck needed its first retry at ss_hot and ff_hot and
up to two on nominal devices in the trim bench (*Design failures and their fixes*, Clock
deck without an operating point),
which the figures above include. The small benches' line is the figure of earlier runs,
since those steps print no cpu_s of their own.

lane_x2 runs the lane bench with every wire load doubled and its own characterisation,
so it should cost what the lane costs, about 140 CPU-min, and the flow's budget is 15.
With both, CI comes to about 440 CPU-min, under the 480 that it must never pass, and
at the 5.3 CPU-min of work a minute of wall time that this run shows, to about 83
minutes, under 95 but with little to spare.

Logic mutants in the unit tests
-------------------------------

``make test-logic-mutants`` joined the unit tests with the logic's failure paths (*rx_logic*,
Verification). It builds 14 copies of rx_logic and the logic bench and runs the bench on
each: about 8 CPU-min, user and system time, and 1.1 minutes of wall time with 8 jobs (run of
22 December, before the whole of CI). Almost all of it is the C++ build of each copy (about
30 CPU-s), against about 4.6 CPU-s for its bench run. The small benches' line above grows
from about 6 to about 14 CPU-min, and the estimate with lane_x2 and the flow from about
440 to about 448 CPU-min, still under the 480 that CI must never pass.

The clean-clone CI run of 22 December started 00:17 on commit 506cb4f, the first with the
mutants, took 55 minutes of wall time and ended with exit code 0, SIGNOFF OPEN and the faults
check at 3 of 3. Its benches printed, in CPU-min over the five corners: lane 143.1, trim
55.8, dac 34.1, model 29.9, and the shelf fault 25.7, 288.7 in all. With the ctle deck, the
unit tests, the mutants and the build, that is about 303 CPU-min. The lane's line moved from
138.4 to 143.1 with no change to its cells or deck, by 1 to 4 % at each corner; ff_cold, with
its 2 ps rerun, is the largest at 2,022 CPU-s. The CI run started 22:05 on 21 December, on
commit fd390bd, printed 140.2 for the same line.

The dac bench at the slicer input
---------------------------------

The dac bench now reads the DAC's transfer as slicer 0 sees it (*Threshold DAC*, Threshold
at the slicer input). On top of its five counts it runs nine searches of the slicer's
threshold on a nominal DAC whose held units run merged (about 165 transistors, 48 clocks
at 0.5 ps, 26 to 52 CPU-s each) and three or four on a draw's whole DAC (about 450
transistors, 87 to 172 CPU-s each). A search cannot run at a coarser step: at 0.75 ps
the thresholds moved by up to 1.1 mV and at 1 ps by up to 4.0 mV against 0.5 ps.

The clean-clone CI run of 23 December started 05:40 UTC on commit e18b4c1 took 44 minutes
of wall time and 235 CPU-min of user time, and ended with exit code 0, SIGNOFF OPEN and
the faults check at 3 of 3. Its benches printed, in CPU-s:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - CPU-min
     - Budget (CPU-min)
   * - lane
     - 946
     - 1,014
     - 902
     - 1,213
     - 893
     - 82.8
     - 135
   * - dac (counts, nominal searches, draw searches)
     - 757
     - 968
     - 878
     - 963
     - 916
     - 74.7
     - 35
   * - trim (draws 1 to 4)
     - 331
     - 431
     - 358
     - 346
     - 369
     - 30.6
     - 60
   * - model
     - 235
     - 412
     - 266
     - 197
     - 236
     - 22.4
     - 40

This machine ran the lane about 1.7 times faster than the one of 22 December (946 against
1,598 CPU-s at tt), so there the same run would take about 400 CPU-min. The dac bench is the
line over its budget, and it stands in ``signoff/pending``. The counts alone cost 201 to
388 CPU-s a corner here. A cheaper reading would search fewer codes on nominal devices,
or the draws' ends only where their reach lies near the limit; neither was tried.
