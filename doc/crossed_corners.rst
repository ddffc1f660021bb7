Crossed corners
===============

The five locked corners pair slow devices with low supply and slow passives, and fast
devices with high supply and fast passives. The specification's ranges also allow the
crossings between them: a process with the other end's supply, temperature or passive
spread. ``make crossed`` runs each block's shortest deck once at six such crossings,
outside CI, and writes every figure the deck prints to ``build/crossed/summary.txt``
(``tools/crossed.cpp``). Each deck runs as sign-off would run it, with the crossing's
model card, temperature and parameters in place of its own.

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

CTLE
----

``bench/ctle.sp`` (schematic, nominal devices, run of 20 December on the retuned front
end):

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

The peaking follows the passives, not the devices. With fast passives the shelf and
degeneration zeros move up by 15 % and the peak moves to 14 to 17 GHz, so slow devices
with fast passives give 5.2 dB at 8 GHz, against at least 6 dB at the slow corner. This is
a miss at a crossing that the locked corners do not hold, and it is listed in
``signoff/pending`` (``crossed_corners``) until the zeros are set with margin at both
passive ends. The isolation switch loses at most 0.5 dB at 8 GHz, and the feedthrough
with cal_short asserted stays below −136 dB.

Other decks
-----------

Front end (``bench/pulse.sp``, the unit pulse taken from a +3 and a −3 pulse, and the
PRBS7 eye by superposition at the best instant, computed by ``collevel_crossed``):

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

With fast passives at ss the outer level falls below the 150 mV floor of the signal plan,
because the CTLE's gain is set by its resistor ratios but its tail current falls with the
devices. The eye stays open by 64 mV and 0.69 UI, and the DAC's reach is not at risk at
a lower level, so no locked row is missed here, but the level window is.

Threshold DAC (``bench/tdac_step.sp``, nominal devices): the ends of the transfer sit at
−335.5 and +335.3 mV at ss_cold_fast_rc, −333.7 and +333.6 mV at ss_hot_fast_rc, −334.0
and +333.8 mV at ff_hot_low_supply and −327.8 and +323.7 mV at ff_hot_low_supply_slow_rc.
The last leaves 3.7 mV above the 320 mV reach on nominal devices, less than the 2.5 σ_FS
(about 10 mV) that a low-erring draw takes, because the supply sets the full scale and
the hot fast devices leak at the top code. The 0.3 to 1 ns pole holds at every crossing
run (1.02 to 1.03 ns to settle a small step).

Slicer (``bench/slicer_threshold.sp``): the threshold gain is 1.005 at ss_cold_fast_rc and
ss_hot_fast_rc, and the weakest branch keeps 0.825 of its gain at ±125 mV at
ss_cold_fast_rc but 0.793 at ss_hot_fast_rc, just under the 0.8 of the plan.

The remaining decks and crossings (``slicer_timing``, ``ckbuf``, ``demux14`` and
``supply_noise`` at all six, ``pulse`` and ``slicer_threshold`` at the other four, and
``tdac_step`` at ss_cold_high_supply) had not finished when these figures were written,
and are listed in ``signoff/pending`` until they have run.
