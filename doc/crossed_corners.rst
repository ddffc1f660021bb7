Crossed corners
===============

The five locked corners pair slow devices with low supply and slow passives, and fast
devices with high supply and fast passives. The specification's ranges also allow the
crossings between them: a process with the other end's supply, temperature or passive
spread. ``make crossed`` runs each block's shortest deck once at six such crossings,
outside CI, and writes every figure the deck prints to ``build/crossed/summary.txt``
(``tools/crossed.cpp``). Each deck runs as sign-off would run it, with the crossing's
model card, temperature and parameters in place of its own. A run counts as failed unless
ngspice exits 0 without an error and prints the deck's ``analysis_done`` line, which every
crossed deck prints only after each of its transients reached its stop time (``make
test-crossed`` tries this on a stand-in deck and on two of the decks stopped early).

One deck can also run at chosen crossings, for example
``make crossed-demux14 CROSSINGS=ff_cold_slow_rc``. Note that such a run rewrites that
deck's summary with the chosen crossings only. The summary takes the lines of the form
``name = value``, so the figures that slicer_threshold and tdac_step echo without an
equals sign stay in each run's ``run.log``.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Devices
     - VDD (V)
     - Temperature (°C)
     - rscale and cscale
   * - ss_cold_fast_rc
     - ss
     - 0.665
     - 0
     - 0.85
   * - ss_hot_fast_rc
     - ss
     - 0.665
     - 125
     - 0.85
   * - ss_cold_high_supply
     - ss
     - 0.735
     - 0
     - 1.15
   * - ff_hot_low_supply
     - ff
     - 0.665
     - 125
     - 0.85
   * - ff_hot_low_supply_slow_rc
     - ff
     - 0.665
     - 125
     - 1.15
   * - ff_cold_slow_rc
     - ff
     - 0.735
     - 0
     - 1.15

Every figure at a crossing is from the schematic with nominal devices. The ctle, pulse,
tdac_step, slicer_timing and ckbuf decks ran at all six crossings, and slicer_threshold
and demux14 at five, in the ``make crossed`` run of 20 December on the retuned front end.
The rest ran on 20 December with these commands:

* ``make crossed-supply_noise`` (six crossings)
* ``make crossed-demux14 CROSSINGS=ff_cold_slow_rc``
* ``make crossed-slicer_threshold CROSSINGS=ff_cold_slow_rc``
* ``make crossed-tdac_step CROSSINGS=ff_hot_low_supply_slow_rc`` (a rerun, to read the
  deck's own settling lines)

The ctle and pulse decks ran again on 21 December on the front end of attempt 4 (``make
crossed-ctle`` and ``make crossed-boost``), and the CTLE, cursor, outer-level and pulse-eye
rows below are from those runs at the product setting. The supply_noise deck, which
includes the front end, was not run again at the crossings.

Results
-------

.. list-table:: Every figure against its target
   :header-rows: 1

   * - Figure
     - Target
     - Over the crossings
     - Result
   * - CTLE peaking at 8 GHz, the stage alone at the product setting
     - at least 6 dB with slow devices (specification)
     - 6.89 to 9.98 dB
     - pass
   * - CTLE level ratio on long holds
     - at least 0.95 with slow devices (design target)
     - 0.974 to 0.986 with slow devices, 0.946 at ff_hot_low_supply_slow_rc
     - pass
   * - Cursors h(−T)/h(0) and h(+T)/h(0) at the product setting
     - at most 0.08 in size (design target)
     - 0.050 at worst
     - pass
   * - Outer level L at the product setting
     - 150 to 200 mV (design target)
     - 136.5 to 196.8 mV
     - miss at ss_cold_fast_rc and ss_hot_fast_rc
   * - L plus four sigma of offset
     - at most 0.95 × 320 mV = 304 mV (design target)
     - 268 mV at ff_cold_slow_rc, 258 mV at the next
     - pass
   * - Pulse eye at the product setting
     - at least 55 mV and 0.40 UI with slow devices (design target)
     - 61.8 mV and 0.67 UI at worst
     - pass
   * - Threshold DAC reach from the zero code
     - at least 320 mV (specification), 330 mV on nominal devices (design target)
     - 333.2 to 371.3 mV
     - pass
   * - Slicer weakest branch at ±125 mV
     - at least 0.8 of its gain (design target)
     - 0.793 to 0.980
     - miss at ss_hot_fast_rc
   * - Slicer resolving time for 2 mV
     - at most 40 ps (design target)
     - 12 to 19 ps
     - pass
   * - Clock buffer edges
     - at most 15 ps (design target)
     - 4.3 to 13.2 ps
     - pass
   * - Demux power
     - at most 2 mW (design target)
     - 79 to 117 µW
     - pass
   * - Supply noise with the demux allowance
     - at most 20 mVpp with slow devices (decap design target)
     - 12.3 to 16.6 mVpp
     - pass

The specification's supply noise limit of 40 mVpp holds the lane's own figure, which is
not run at the crossings. L plus four sigma takes L at the product setting from ``make
crossed-boost`` and σ = 17.7 mV, the CTLE's 7.9 mV and the slicer's 15.9 mV combined
(``bench/ctle_offset.sp`` and ``bench/slicer_offset.sp`` with ngspice at tt, 20 draws
each, 21 December, commit 533b176, schematic). The slicer's threshold gain (0.982 to
1.005) has no target of its own, but it scales the DAC's reach at the slicer input.

Front end with its own boost
----------------------------

The front end of attempt 4 (*Front-end boost at the eye centre*) carries a two-bit boost setting. The
ctle deck prints the stage's peaking at every setting, and ``make crossed-boost`` runs the
pulse deck at every setting. The table holds both at the six crossings (``make
crossed-ctle`` and ``make crossed-boost``, 21 December, schematic, nominal devices, the
model's instant at the middle of the PRBS7 open span). Stage is the peaking from the CTLE's
gates to the loaded slicer inputs, and front end is the peaking from the pad.

.. list-table:: Boost settings at the crossings (setting 1 is the product setting)
   :header-rows: 1

   * - Crossing
     - Setting
     - Stage (dB)
     - Front end (dB)
     - h(−T)/h(0)
     - h(+T)/h(0)
     - L (mV)
     - Pulse eye (mV, UI)
   * - ss_cold_fast_rc
     - 0
     - 6.45
     - 6.69
     - −0.000
     - +0.079
     - 128.8
     - 46.6, 0.66
   * - 
     - 1
     - 7.33
     - 7.65
     - −0.001
     - +0.032
     - 136.8
     - 61.8, 0.69
   * - 
     - 2
     - 8.14
     - 8.51
     - −0.001
     - −0.015
     - 143.5
     - 72.1, 0.70
   * - 
     - 3
     - 8.84
     - 9.25
     - −0.001
     - −0.055
     - 150.9
     - 63.7, 0.70
   * - ss_hot_fast_rc
     - 0
     - 6.01
     - 6.22
     - +0.001
     - +0.085
     - 129.3
     - 48.0, 0.62
   * - 
     - 1
     - 6.89
     - 7.19
     - +0.000
     - +0.036
     - 136.5
     - 63.4, 0.67
   * - 
     - 2
     - 7.68
     - 8.04
     - −0.000
     - −0.009
     - 144.1
     - 76.2, 0.69
   * - 
     - 3
     - 8.37
     - 8.76
     - −0.000
     - −0.048
     - 151.3
     - 68.6, 0.67
   * - ss_cold_high_supply
     - 0
     - 7.74
     - 8.05
     - +0.001
     - +0.056
     - 164.7
     - 64.7, 0.64
   * - 
     - 1
     - 8.82
     - 9.20
     - +0.000
     - −0.005
     - 173.7
     - 90.7, 0.67
   * - 
     - 2
     - 9.73
     - 10.15
     - +0.000
     - −0.054
     - 184.5
     - 79.6, 0.69
   * - 
     - 3
     - 10.48
     - 10.91
     - +0.000
     - −0.092
     - 193.3
     - 68.1, 0.67
   * - ff_hot_low_supply
     - 0
     - 6.94
     - 7.23
     - +0.000
     - +0.064
     - 141.5
     - 58.1, 0.67
   * - 
     - 1
     - 8.19
     - 8.57
     - −0.000
     - −0.010
     - 152.8
     - 83.1, 0.72
   * - 
     - 2
     - 9.22
     - 9.65
     - −0.000
     - −0.070
     - 164.4
     - 69.8, 0.70
   * - 
     - 3
     - 10.05
     - 10.49
     - −0.000
     - −0.110
     - 174.7
     - 58.3, 0.69
   * - ff_hot_low_supply_slow_rc
     - 0
     - 8.27
     - 8.63
     - +0.002
     - +0.029
     - 174.8
     - 80.5, 0.64
   * - 
     - 1
     - 9.65
     - 10.07
     - +0.001
     - −0.045
     - 186.7
     - 89.3, 0.67
   * - 
     - 2
     - 10.69
     - 11.12
     - +0.001
     - −0.093
     - 202.0
     - 77.8, 0.64
   * - 
     - 3
     - 11.47
     - 11.87
     - +0.001
     - −0.117
     - 212.7
     - 65.5, 0.59
   * - ff_cold_slow_rc
     - 0
     - 8.61
     - 8.92
     - +0.001
     - +0.026
     - 182.1
     - 83.6, 0.67
   * - 
     - 1
     - 9.98
     - 10.35
     - +0.001
     - −0.050
     - 196.8
     - 89.8, 0.70
   * - 
     - 2
     - 11.04
     - 11.44
     - +0.001
     - −0.104
     - 210.7
     - 74.4, 0.69
   * - 
     - 3
     - 11.85
     - 12.25
     - +0.001
     - −0.136
     - 221.5
     - 59.8, 0.64

The product setting already restores at least 6 dB of stage peaking and keeps both cursors
within 0.08 h(0) at every crossing, so no crossing needs another setting for those two
targets. The largest eye at a crossing comes from setting 2 at both ss crossings with fast
passives (72.1 and 76.2 mV), where the resistors fall 15 % while the MOS capacitors fall
as well, so the second zero moves up about 35 %, and from setting 1 at the other four. The
outer level stays below 150 mV at both ss crossings with fast passives at settings 0 to 2
(best 144.1 mV at setting 2) and reaches 151 mV only at setting 3, where the eye is
smaller. The level ratio at ff_hot_low_supply_slow_rc (0.946) misses 0.95, whose target
holds with slow devices.

CTLE
----

``bench/ctle.sp``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Peaking at 8 GHz (dB)
     - DC gain (dB)
     - Level ratio
     - Output common mode (V)
   * - ss_cold_fast_rc
     - **5.18**
     - −6.75
     - 0.986
     - 0.536
   * - ss_hot_fast_rc
     - **5.20**
     - −7.47
     - 0.991
     - 0.507
   * - ss_cold_high_supply
     - 8.61
     - −5.14
     - 0.986
     - 0.548
   * - ff_hot_low_supply
     - 5.43
     - −5.94
     - 0.989
     - 0.462
   * - ff_hot_low_supply_slow_rc
     - 8.48
     - −5.11
     - 0.980
     - 0.438
   * - ff_cold_slow_rc
     - 8.89
     - −3.93
     - 0.986
     - 0.503

The peaking follows the passives, not the devices. ff_hot_low_supply peaks only 5.43 dB
as well, but the specification's row holds slow devices only. The isolation switch loses
at most 0.5 dB at 8 GHz, and the feedthrough with cal_short asserted stays below −136 dB.

Front end
---------

``bench/pulse.sp`` gives the unit pulse from a +3 and a −3 pulse, and
``collevel_crossed`` computes the PRBS7 eye from it by superposition at the best
instant:

.. list-table::
   :header-rows: 1

   * - Crossing
     - h(−T)/h(0)
     - h(+T)/h(0)
     - Outer level L (mV)
     - Eye (mV / UI)
     - Supply noise (mVpp)
   * - ss_cold_fast_rc
     - +0.002
     - −0.007
     - **131.6**
     - 68.9 / 0.69
     - 1.3
   * - ss_hot_fast_rc
     - −0.002
     - +0.006
     - **116.0**
     - 64.2 / 0.69
     - 1.4
   * - ss_cold_high_supply
     - −0.001
     - −0.009
     - **214.1**
     - 89.1 / 0.66
     - 1.9
   * - ff_hot_low_supply
     - 0.000
     - −0.006
     - **146.1**
     - 77.3 / 0.70
     - 2.2
   * - ff_hot_low_supply_slow_rc
     - −0.001
     - −0.006
     - **212.0**
     - 90.9 / 0.61
     - 2.4
   * - ff_cold_slow_rc
     - 0.000
     - −0.013
     - **247.0**
     - 104.2 / 0.62
     - 3.0

The equalisation and the eye hold at every crossing, but the outer level leaves the
150 to 200 mV window at all six. With the combined offset σ of 17.2 mV that the offset
decks gave on the cells of 20 December (CTLE and slicer, 20 draws each at tt), L + 4σ is
316 mV at ff_cold_slow_rc, 283 mV at ss_cold_high_supply and 281 mV at
ff_hot_low_supply_slow_rc.

Front end of attempt 3
----------------------

The tables above are from the cells with metal capacitors. The third front end
(*Front-end boost at the eye centre*) builds the degeneration capacitor and half of the shelf capacitor
from devices, whose capacitance follows the process and not cscale, so a crossing of
devices against passives now pulls the two zeros apart where the locked corners keep them
together. ``make crossed-ctle crossed-pulse`` on those cells (20 December, schematic,
nominal devices) gave:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Peaking at 8 GHz (dB)
     - h(+T)/h(0)
     - Outer level L (mV)
     - Eye (mV / UI)
   * - ss_cold_fast_rc
     - **4.33**
     - +0.039
     - **120.8**
     - 58.2 / 0.67
   * - ss_hot_fast_rc
     - **4.33**
     - +0.042
     - **113.2**
     - 53.8 / 0.67
   * - ss_cold_high_supply
     - 6.77
     - −0.054
     - **202.8**
     - 97.2 / 0.69
   * - ff_hot_low_supply
     - 5.46
     - −0.014
     - **147.3**
     - 77.1 / 0.70
   * - ff_hot_low_supply_slow_rc
     - 7.46
     - **−0.086**
     - **212.0**
     - 83.4 / 0.66
   * - ff_cold_slow_rc
     - 8.02
     - **−0.112**
     - **262.7**
     - 90.9 / 0.69

The level ratio stays at 0.975 to 0.990 and |h(−T)/h(0)| at most 0.0013. Slow devices
with fast passives peak 4.33 dB, against 3.88 dB with the cells before, and still miss
6 dB. Fast devices with slow passives now over-equalise past 0.08 h(0), and L at
ff_cold_slow_rc grows from 247.0 to 262.7 mV, so L + 4σ (σ 17.2 mV, as above) is 331 mV
there.
That exceeds 0.95 of the locked corners' reach (304 mV) but fits 0.95 of the 371 mV that
the DAC reaches at that crossing's own supply (353 mV). The eye holds at every crossing.

Threshold DAC
-------------

The DAC's reach is a static figure, so we take it from operating points. The table
gives the differential output at codes 0, 127, 128 and 255 from one operating point each
(an extra deck, see the last section), and the reach from the zero code to the nearer end.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code 0 (mV)
     - Code 127 / 128 (mV)
     - Code 255 (mV)
     - Reach (mV)
   * - ss_cold_fast_rc
     - −336.3
     - ∓1.42
     - +336.3
     - 334.9
   * - ss_hot_fast_rc
     - −334.6
     - ∓1.41
     - +334.6
     - 333.2
   * - ss_cold_high_supply
     - −372.9
     - ∓1.60
     - +372.9
     - 371.3
   * - ff_hot_low_supply
     - −335.1
     - ∓1.41
     - +335.1
     - 333.7
   * - ff_hot_low_supply_slow_rc
     - −335.8
     - ∓1.44
     - +335.8
     - 334.4
   * - ff_cold_slow_rc
     - −372.8
     - ∓1.60
     - +372.8
     - 371.2

The full scale is 3/7 of VDD across the replica, so the reach follows the supply alone
and the crossings match the locked corners of the same supply (334 mV at ss_hot).
``bench/tdac_step.sp`` had given −327.8 and +323.7 mV at ff_hot_low_supply_slow_rc,
but it reads code 255 only 3.99 ns after a full-scale step, and with slow passives
about 2 % of the step is still settling then (its 63 % point is 0.81 ns in the rerun).
The step deck's ends are therefore settling figures, not the reach.

The earlier note that the small step settles in 1.02 to 1.03 ns read the deck's absolute
times, and the step's edge is at 1.0075 ns. The rerun at ff_hot_low_supply_slow_rc prints
21 ps from the edge to the last crossing of half an LSB below code 128, and a 3.5 mV
glitch at the 127 to 128 carry.

Slicer
------

``bench/slicer_threshold.sp`` gives the fraction of its gain that each threshold
branch keeps at ±125 mV:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Weakest branch
   * - ss_cold_fast_rc
     - 0.825
   * - ss_hot_fast_rc
     - **0.793**
   * - ss_cold_high_supply
     - 0.886
   * - ff_hot_low_supply
     - 0.867
   * - ff_hot_low_supply_slow_rc
     - 0.909
   * - ff_cold_slow_rc
     - 0.980

The threshold gain is 0.994 to 1.005 at the first five crossings and 0.982 at
ff_cold_slow_rc. At ff_cold_slow_rc the deck also prints an offset σ of 20.1 mV from its
per-instance sensitivities. The same deck gives 18.3 mV at tt, where 20 draws of
``bench/slicer_offset.sp`` give 15.8 mV, so the sensitivities read about 16 % high.
``bench/slicer_timing.sp`` resolves its test inputs in 12 to 19 ps at every crossing.

Clock buffer and demux
----------------------

``bench/ckbuf.sp`` gives edges of 4.3 to 13.2 ps and a duty cycle of 49.2 to 50.5 % at
every crossing. ``bench/demux14.sp`` ran with no error at every crossing and draws 79 to
100 µW at the first five and 116.5 µW at ff_cold_slow_rc. The deck prints only its power.
At ff_cold_slow_rc a one-off script outside the repository also read its waveform: clk2g
and clk1g run at 2 and 1 GHz, and each of the 24 outputs carries its own input in symbol
order over eight words.

Supply noise
------------

``bench/supply_noise.sp`` is the pulse deck with a current allowance for the blocks it
leaves out (On-die decoupling, Supply noise), so it is pessimistic against the lane.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Supply noise (mVpp)
     - Supply power (µW)
   * - ss_cold_fast_rc
     - 12.3
     - 1388
   * - ss_hot_fast_rc
     - 12.4
     - 1574
   * - ss_cold_high_supply
     - 15.6
     - 1592
   * - ff_hot_low_supply
     - 13.6
     - 1872
   * - ff_hot_low_supply_slow_rc
     - 16.3
     - 1659
   * - ff_cold_slow_rc
     - 16.6
     - 1840

The noise is highest with slow passives and at high supply. With slow passives the
decap's damping resistor, which the current spikes see above a few hundred MHz, is 35 %
larger than with fast ones. Every crossing stays below the 20 mVpp target.

Causes and mends
----------------

Most figures in this note were made on the front end with metal capacitors, Cshelf 28 fF
and Cdegen 110 fF. The front end then moved to 22 fF and 90 fF, where the CTLE deck alone
ran again at ss_cold_fast_rc and ss_hot_fast_rc (3.88 and 3.93 dB), and then to the device
capacitors of attempt 3, where the ctle and pulse decks ran again at all six crossings
(section "Front end of attempt 3"). The other decks do not depend on the front end's
capacitors and have not run again. The sweeps below are on the metal-capacitor cells.

The mends below are for a later step. None of them is in the cells, because each one
moves the lanes of the locked corners.

CTLE peaking with fast passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the peaking is 8.18 dB. Moving only the resistors to 0.85 gives 6.84 dB,
moving only the capacitors gives 6.54 dB, and moving both gives 5.18 dB. So the loss is
set by the passives' time constants. The sweep below shows that the input shelf matters
most. Above its zero the shelf is a capacitive divider of Cshelf against the device
capacitance at the tap (the isolation switches and the CTLE pair's gates), which does
not scale with cscale. The degeneration matters much less, because each source also sees
its 170 Ω tail resistor, which Cdegen does not bypass. Raising Rdegen from 350 to 500 Ω
adds only 0.45 dB of peaking at ss_hot_fast_rc.

.. list-table:: Peaking at 8 GHz (dB) against the shelf and degeneration capacitors
   :header-rows: 1

   * - Cshelf / Cdegen (fF)
     - ss_cold_fast_rc
     - ss_hot_fast_rc
     - ss_cold
     - ss_hot
     - ff_cold_slow_rc
   * - 28 / 110 (as built)
     - 5.18
     - 5.20
     - 8.18
     - 8.11
     - 8.88
   * - 34 / 110
     - 5.96
     - 5.98
     - 8.76
     - 8.68
     - 9.48
   * - 40 / 110
     - 6.57
     - 6.58
     - 9.17
     - 9.09
     - 9.91
   * - 28 / 140
     - 5.55
     - 5.54
     - 8.60
     - 8.51
     - 9.50

A fixed 40 fF shelf meets 6 dB, but it costs the slow-passive crossings their eye width:

.. list-table:: Pulse deck with Cshelf at 28 and 40 fF
   :header-rows: 1

   * - Crossing
     - L (mV), 28 / 40 fF
     - Eye (mV / UI), 28 fF
     - Eye (mV / UI), 40 fF
   * - ss_cold_fast_rc
     - 131.6 / 138.0
     - 68.9 / 0.69
     - 67.1 / 0.67
   * - ss_hot_fast_rc
     - 116.0 / 128.3
     - 64.2 / 0.69
     - 62.5 / 0.64
   * - ss_cold_high_supply
     - 214.1 / 239.3
     - 89.1 / 0.66
     - 68.7 / 0.42
   * - ff_hot_low_supply
     - 146.1 / 152.2
     - 77.3 / 0.70
     - 74.3 / 0.70
   * - ff_hot_low_supply_slow_rc
     - 212.0 / 236.7
     - 90.9 / 0.61
     - 70.5 / 0.46
   * - ff_cold_slow_rc
     - 247.0 / 277.1
     - 104.2 / 0.62
     - 80.8 / 0.50

Note that the fast-passive crossings keep eyes of 64 to 69 mV and 0.69 UI with 5.2 dB
of peaking, so the row is missed there without a loss of eye. The mend we propose is a
one-bit passive trim of the shelf, with 12 fF per side switched in only when the
passives are fast. That gives 6.6 dB there and leaves the slow-passive corners as they
are. It costs two switched capacitors at the tap nodes, where we expect an off switch to
leave a few fF of junction capacitance, and a register bit. It also needs a way to know
the passive corner, either a production trim or an on-die RC delay counted against the
8 GHz clock by rx_logic.

Outer level
~~~~~~~~~~~

L follows the CTLE's gain at 8 GHz. Over the six crossings, L in dB(mV) is that gain
plus 43.4 dB within 0.6 dB:

.. list-table::
   :header-rows: 1

   * - Crossing
     - DC gain (dB)
     - Gain at 8 GHz (dB)
     - L (mV)
   * - ss_hot_fast_rc
     - −7.47
     - −2.27
     - 116.0
   * - ss_cold_fast_rc
     - −6.75
     - −1.57
     - 131.6
   * - ff_hot_low_supply
     - −5.94
     - −0.51
     - 146.1
   * - ff_hot_low_supply_slow_rc
     - −5.11
     - 3.37
     - 212.0
   * - ss_cold_high_supply
     - −5.13
     - 3.48
     - 214.1
   * - ff_cold_slow_rc
     - −3.93
     - 4.95
     - 247.0

The gain at 8 GHz spreads by 7.2 dB, against the 2.5 dB that the window allows. The DC
gain gives 3.5 dB of it. The loads follow rscale (1.0 dB from 0.85 to 1.15 at ss_cold),
and the CTLE current follows the devices and the supply through the resistive tails. The
peaking gives the other 3.7 dB, from the passives' time constants as above. The locked
corners hold the window because their passives move against their devices. At a
crossing both move the same way.

No fixed sizing brings 7.2 dB into 2.5 dB, so we propose two mends:

* A level target that follows the DAC's full scale. The upper end of the window exists
  so that L + 4σ fits in 0.95 of the DAC's reach, and the reach follows VDD (334 mV at
  0.665 V, 371 mV at 0.735 V). Written against the corner's own reach, the rule holds at
  every crossing (see below). The lower end protects the eye, and the smallest eye at
  the crossings is 64.2 mV at L = 116 mV, above the 55 mV target, so the eye target
  would replace it. This costs no devices.
* The shelf trim above, which lifts L at the fast-passive crossings (116 to 128 mV at
  ss_hot_fast_rc). Holding the DC gain as well would need a CTLE tail current that
  tracks 1/rscale and the devices' gm, for example a constant-gm bias. That costs a bias
  cell with a start-up circuit, and it gives up the resistive tails, which were chosen
  because their current follows VDD. We have not simulated it.

L plus four sigma at ff_cold_slow_rc
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the front end of attempt 4 L at the product setting is 196.8 mV here, so L + 4σ is 268
mV, inside 304 mV (see Results). The miss below belongs to the cells with metal
capacitors. There L + 4σ was 316 mV with σ = 17.2 mV. If the slicer's σ grows from tt to
ff_cold_slow_rc as the slicer deck's sensitivities do (18.3 to 20.1 mV), the combined σ is
18.6 mV and L + 4σ is 322 mV. Both exceed 0.95 × 320 = 304 mV. But the DAC reaches 371.2
mV at this crossing, the slicer's threshold gain is 0.982, and a draw can lower the full
scale by 2.5 σ_FS (3 %). Against that reach, 0.95 × 371.2 × 0.982 × 0.97 = 336 mV, so the
error slicer still fits, with 14 to 20 mV to spare. The mend is the level target above,
written against the corner's own reach. At ff_hot_low_supply_slow_rc, the low-supply case
with a high L, the same rule with the lowest threshold gain of the other crossings (0.994)
gives 0.95 × 334.4 × 0.994 × 0.97 = 306 mV against 281 mV.

Slicer branch at ss_hot_fast_rc
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The branch's linearity comes from the 2.2 kΩ source resistors, which follow rscale. At
ss_hot (1.15) they are 2.53 kΩ and the weakest branch keeps 0.83. At ss_hot_fast_rc
(0.85) they are 1.87 kΩ with the weakest devices, and it keeps 0.793. The mend is 2.6 kΩ,
which gives 2.21 kΩ with fast passives. Extra deck runs with 2.6 kΩ give:

.. list-table::
   :header-rows: 1

   * - Figure
     - 2.2 kΩ
     - 2.6 kΩ
   * - Weakest branch at ss_hot_fast_rc
     - 0.793
     - 0.811
   * - Offset σ from sensitivities, ss_hot_fast_rc (mV)
     - 17.7
     - 18.0
   * - Offset σ from sensitivities, ff_cold_slow_rc (mV)
     - 20.1
     - 20.7
   * - Resolving time, ss_hot_fast_rc (ps)
     - 19.3
     - 20.0
   * - Resolving time, ss_cold (ps)
     - 15.6
     - 16.3

It costs about 2 to 3 % more offset and 0.7 ps of resolving time, and 0.811 leaves
little margin over 0.8.

DAC reach at ff_hot_low_supply_slow_rc
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This was not a miss. The 323.7 mV came from the step deck before it had settled, and
the operating points give 334.4 mV, which meets the 330 mV target on nominal devices.
No mend is needed in the DAC.

Extra decks
-----------

The causes above come from short decks that are not in the repository. Each is a copy
of a project deck with one value made a parameter, run with ``collevel_crossed`` at the
crossings, or with the crossing's parameters edited to a locked corner where the tables
say ss_cold or ss_hot.

.. list-table::
   :header-rows: 1

   * - Deck
     - Change from the project deck
     - Where
   * - DAC ends
     - ``bench/tdac_step.sp`` with static bits and four operating points
     - six crossings
   * - CTLE sweeps
     - ``bench/ctle.sp``, AC only, with Rdegen, Cdegen and Cshelf as parameters
     - ss crossings, ff_cold_slow_rc, ss_cold, ss_hot
   * - Pulse with a 40 fF shelf
     - ``bench/pulse.sp`` with Cshelf at 40 fF
     - six crossings
   * - Slicer with 2.6 kΩ
     - ``bench/slicer_threshold.sp`` and ``bench/slicer_timing.sp`` with the source
       resistors as a parameter
     - tt, ss_hot_fast_rc, ff_cold_slow_rc, ss_cold

Cost
----

The runs of 20 December took about 390 CPU-s for ``supply_noise`` at six crossings
(55 to 72 s each), 165 CPU-s for ``demux14`` and 240 CPU-s for ``slicer_threshold`` at
ff_cold_slow_rc, and 135 CPU-s for the ``tdac_step`` rerun. The extra decks took about
1,300 CPU-s, most of it in four slicer_threshold copies (170 to 215 s each) and six pulse
runs (40 to 55 s each). Every run used one ngspice thread.
