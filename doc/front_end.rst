Front-end boost at the eye centre
=================================

Since the lane samples at the middle of the open span, three targets of the front end
miss at the eye centre (``signoff/pending``): h(+T)/h(0) is −0.087 at tt, −0.106 at
ss_hot and −0.110 at ss_cold against at most 0.08 in size (post_cursor_ratio); the outer
level L is 206.8 mV at ss_cold and 148.8 mV at ff_hot against 150 to 200 mV
(level_window); and at ss_cold the error slicer at L plus four sigma misses 0.95 of the
DAC's reach by 0.6 mV (offset_headroom). All three come from the boost: the input shelf
and the CTLE's degeneration are RC zeros, and with every R and C 15 % up at ss and 15 %
down at ff, ss boosts more than it needs and ff less.

Attempt 1: less boost from both zeros (not applied)
---------------------------------------------------

The pulse deck of each corner's single lane run of 20 December on commits 34a4663 and
8c14a8c (schematic, nominal devices, the
deck that ``characterise_pulse`` writes, with the slicers' thresholds beyond the signal)
was run again with the cells changed, and the link model's sampling instant, the middle of
its open span, was taken on each pulse as the lane's model run takes it. The unchanged
deck gives the lane's own τ, h(+T)/h(0) and L at tt, ss_cold and ff_hot. Eye is the
model's worst eye at τ from that pulse alone (ISI only).

.. list-table:: Pulse at the eye centre (schematic pulse deck, link model's instant)
   :header-rows: 1

   * - Cells
     - Corner
     - τ (ps)
     - Eye (mV)
     - h(+T)/h(0)
     - L (mV)
   * - as built (Cdegen 110 fF, Cshelf 28 fF)
     - tt / ss_cold / ff_hot
     - 124 / 126 / 123
     - 73.2 / 59.1 / 79.9
     - −0.087 / −0.110 / −0.015
     - 183.4 / 206.8 / 148.8
   * - Cdegen 90 fF
     - tt / ss_cold / ff_hot
     - 124 / 127 / 123
     - 79.9 / 65.9 / 81.2
     - −0.063 / −0.093 / +0.003
     - 178.9 / 200.4 / 146.1
   * - Cshelf 24 fF
     - tt / ss_hot / ss_cold / ff_hot
     - 124 / 126 / 126 / 123
     - 79.9 / 67.0 / 68.2 / 74.0
     - −0.061 / −0.092 / −0.096 / +0.019
     - 173.9 / 187.7 / 196.8 / 141.5
   * - Cshelf 22 fF
     - tt / ss_hot / ss_cold / ff_cold / ff_hot
     - 124 / 126 / 127 / 123 / 123
     - 83.2 / 72.2 / 72.3 / 76.1 / 66.5
     - −0.045 / −0.081 / −0.089 / +0.033 / +0.038
     - 168.8 / 182.3 / 189.8 / 155.0 / 137.8
   * - Cdegen 90 fF and Cshelf 22 fF
     - tt / ss_hot / ss_cold / ff_cold / ff_hot
     - 124 / 127 / 127 / 123 / 124
     - 88.8 / 77.8 / 80.0 / 68.7 / 61.1
     - −0.021 / −0.065 / −0.067 / +0.052 / +0.054
     - 164.6 / 177.4 / 185.2 / 152.0 / 135.9

With both zeros moved (Cdegen 90 fF, Cshelf 22 fF) h(+T) stays within 0.08 h(0) at every
corner, the ISI-only eye at ss grows from about 59 to 78 and 80 mV, and L at ss_cold falls
to 185.2 mV, which would leave the error slicer about 21 mV of headroom there with the
same σ and reach. The CTLE deck (``signoff sim signoff/collevel.toml ctle`` on a copy with
both changes, 20 December) gives 6.93 dB of peaking at ss_hot and 6.96 dB at ss_cold
against at least 6 (5.86 dB at tt and 4.24 at ff_hot, where the row does not apply). The
cost is at ff: the eye there falls to 61 to 69 mV, still above ss, and L at ff_hot falls
to 135.9 mV, further below the window. L spreads by 1.36 over the corners with these
cells and by 1.39 as built, against 1.33 for the window, so no common gain puts every
corner inside it; that needs a boost that moves less with the RC corner.

Not applied in this round, because the change needs the lane, trim and model benches
again at every corner, the ``shelf_capacitor_decimal`` fault rewritten for the new
shelf capacitor, and the crossed corners again (their ss corners with fast passives
already peak only 5.2 dB).
