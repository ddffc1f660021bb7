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
150 to 200 mV window at all six. The CTLE's gain is a resistor ratio, while its tail
current follows the devices and the supply, so the level moves with the passive spread
against the process. At ff_cold_slow_rc, L = 247 mV plus four times the 17.2 mV offset σ
is 316 mV, above 0.95 of the DAC's ±320 mV reach, so an adverse draw there could clamp
the error slicer and end bring-up in SAT_FAIL.

Threshold DAC (``bench/tdac_step.sp``, nominal devices): the ends of the transfer sit at
−335.5 and +335.3 mV at ss_cold_fast_rc, −333.7 and +333.6 mV at ss_hot_fast_rc, −364.6
and +360.0 mV at ss_cold_high_supply, −334.0 and +333.8 mV at ff_hot_low_supply, −327.8
and +323.7 mV at ff_hot_low_supply_slow_rc and −363.3 and +358.7 mV at ff_cold_slow_rc.
At ff_hot_low_supply_slow_rc that leaves 3.7 mV above the 320 mV reach on nominal
devices, less than the 2.5 σ_FS (about 10 mV) that a low-erring draw takes, because the
supply sets the full scale and the hot fast devices leak at the top code. The output
settles a small step in 1.02 to 1.03 ns at every crossing.

Slicer (``bench/slicer_threshold.sp``): the threshold gain is 0.994 to 1.005, and the
weakest branch keeps 0.825 (ss_cold_fast_rc), 0.793 (ss_hot_fast_rc), 0.886
(ss_cold_high_supply), 0.867 (ff_hot_low_supply) and 0.909 (ff_hot_low_supply_slow_rc) of
its gain at ±125 mV, so ss_hot_fast_rc is just under the 0.8 of the plan.
``bench/slicer_timing.sp`` resolves its test inputs in 12 to 19 ps at every crossing,
against 40 ps. The clock buffer (``bench/ckbuf.sp``) gives edges of 4.3 to 13.2 ps and a
duty cycle of 49.2 to 50.5 % at every crossing, against 15 ps.

The demux deck ran at five crossings with no error (79 to 100 µW), and the remaining runs
(``demux14`` at ff_cold_slow_rc, ``slicer_threshold`` at ff_cold_slow_rc, and
``supply_noise`` at all six) had not finished when these figures were written.
