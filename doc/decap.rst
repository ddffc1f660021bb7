On-die decoupling
=================

The slice's supply comes in through a package of 0.4 nH and 0.1 Ω. The ``decap`` cell
holds 100 pF in series with a 1.3 Ω damping resistor between vdd and vss. The capacitor
supplies the current spikes of the clocked slicers, clock buffers and demux, and the
resistor damps the resonance of the capacitor with the package inductance.

Sizing
------

Seen from the die, the package and the decap form a series RLC loop. Its resonance and
quality factor are

.. math::

   f_0 = \frac{1}{2\pi\sqrt{L C}}, \qquad
   Q = \frac{\sqrt{L/C}}{R_\mathrm{pkg} + R_\mathrm{damp}}

with L = 0.4 nH and R_pkg = 0.1 Ω off die. Both on-die parts move with the corner
(cscale and rscale), and Q is highest at ff, where the capacitor and the resistor are
both 15 % low.

.. list-table::
   :header-rows: 1

   * - Corner
     - C (pF)
     - R_damp (Ω)
     - sqrt(L/C) (Ω)
     - f_0 (MHz)
     - Q
   * - ss
     - 115
     - 1.50
     - 1.87
     - 742
     - 1.17
   * - tt
     - 100
     - 1.30
     - 2.00
     - 796
     - 1.43
   * - ff
     - 85
     - 1.11
     - 2.17
     - 863
     - 1.80

For example at ff, sqrt(0.4 nH / 85 pF) = 2.17 Ω and 2.17 / (0.1 + 1.105) = 1.80. A smaller
capacitor needs a larger damping resistor for the same Q, and above a few hundred MHz
that resistor is what the current spikes see. With 60 pF and 1.7 Ω in the decap cell,
``bench/supply_noise.sp`` (below) gives 19.6 mVpp at ss_cold, too close to the 20 mVpp
target (ngspice on a copy of commit 533b176 with those two values, 21 December, schematic,
nominal devices).

Supply noise
------------

The supply noise is measured with ``bench/supply_noise.sp``. It is the pulse deck
(package, channel, rx_term, CTLE, both clock buffers and all eight clocked slicers with
their latches) plus a current allowance for the blocks it leaves out. The allowance is
the rest of the first lane's 1.34 mW at tt (0.042 pJ/bit at 32 Gb/s in the clean-clone
``signoff run`` of 19 December, schematic, nominal devices), about 0.4 mW, drawn as 20 ps
current spikes on every phase-0 clock edge (0.3 mW) and as 40 ps spikes at the 1 GHz word
rate (0.1 mW). The deck reports the peak-to-peak die supply from 1 ns to 3.5 ns, after the
clock buffers have settled. The deck's rows below ran with ngspice on 21 December
(commit 533b176, schematic, nominal devices), and the lane's rows are from the CI run of
21 December started 12:57 (commit a06c9b2, schematic, mismatch draw 1, 128 symbols).

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Supply noise (mVpp)
   * - ``bench/supply_noise.sp``
     - ss_cold
     - 14.8
   * - ``bench/supply_noise.sp``
     - ss_hot
     - 14.7
   * - lane bench, whole slice with the PRBS
     - ss_cold
     - 2.0
   * - lane bench, whole slice with the PRBS
     - ss_hot
     - 1.9

Note that the deck leaves out the real demux and divider waveforms, any code change of the
threshold DACs and the resistance of the on-die supply grid, and its transmitter sends two
isolated pulses rather than the PRBS. The lane measures the supply
of the whole slice with the PRBS running, and that is the figure the specification holds.
Its 2.0 mVpp at ss_cold and 1.9 mVpp at ss_hot show that the allowance, which aligns every
spike with the slicers' own, is pessimistic by a wide margin.

Area
----

ASAP7 gives no capacitor density, so we assume 10 fF/µm² for a thin-oxide MOS capacitor.
The 100 pF then takes 100 pF / (10 fF/µm²) = 10,000 µm², about 100 µm by 100 µm. The
1 nF of the first cut would have taken 0.1 mm². The damping resistor is small beside it.
