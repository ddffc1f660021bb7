CPU ledger
==========

Every command bench prints its own ``cpu_s``. The figures below are wall times of one
run on one core of the 8-core design machine, which equal CPU times here because each
ngspice run is single-threaded. ``signoff run`` starts the five corners of a bench at
once, so the lane's wall time in CI is about one lane run.

Lane at tt, ``collevel_bench lane`` (schematic, run of 19 December with nominal devices)
------------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Step
     - Simulation
     - CPU s
   * - DAC transfer
     - one DC sweep over 256 codes, one DAC and bias (now one operating point a code,
       about 220)
     - 42
   * - Pulse response
     - 3.5 ns transient, front end, clock buffers and eight slicers
     - 51
   * - Slicer referral
     - 7 × 16 bisection transients of 205 ps, one slicer
     - 25
   * - Link model
     - 6,000 words, two Verilated level loops
     - 0.1
   * - Operating point
     - analog part of the slice
     - 45
   * - Lane
     - 10.5 ns transient, whole slice (about 2,540 transistors), 2 ps maximum step
     - 1,544
   * - Total
     - printed as cpu_s
     - 1,702

The lane transient costs about 2.5 CPU-min for each simulated nanosecond, close to 30 ms
a transistor for each nanosecond. Most of the transistors sit in the eight DACs (199
each) and the demux (497).

Whole CI run
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-min each
     - CPU-min
   * - lane
     - 5 corners
     - about 28
     - about 140
   * - ctle (deck)
     - 5 corners
     - about 0.5
     - about 3
   * - unit tests (measurements, pattern, channel, model)
     - 1
     - about 1
     - 1

In the first clean-clone sign-off of 19 December the lane printed cpu_s of 1,541 (tt),
1,042 (ss_hot) and 1,534 (ff_hot), and the whole CI run took 28 minutes of wall time on
8 cores. The DAC transfer has since moved from one DC sweep to one operating point a
code, which adds about 3 CPU-min to each lane run (3.7 min at ss_cold). In the second
sign-off the lane printed 1,666 (tt), 2,530 (ss_cold) and 2,630 (ff_cold); at both cold
corners about ten of those minutes went into a 100 GΩ operating point that failed before
the 1 GΩ one converged, and that run took 46 minutes of wall time. The 1 GΩ shunt now
goes first, and the third clean-clone run, with every operating point converging at
1 GΩ, took 30 minutes of wall time (lane cpu_s 1,121 at ss_hot to 1,753 at
ff_cold).
