Front-end boost at the eye centre
=================================

Once the lane sampled at the middle of the open span, three targets of the front end missed
at the eye centre (clean-clone CI run of 20 December started 15:27): h(+T)/h(0) was −0.087 at tt, −0.106 at
ss_hot and −0.110 at ss_cold against at most 0.08 in size (post_cursor_ratio); the outer
level L was 206.8 mV at ss_cold and 148.8 mV at ff_hot against 150 to 200 mV
(level_window); and at ss_cold the error slicer at L plus four sigma missed 0.95 of the
DAC's reach by 0.6 mV (offset_headroom). All three come from the boost: the input shelf
and the CTLE's degeneration are RC zeros, and with every R and C 15 % up at ss and 15 %
down at ff, ss boosts more than it needs and ff less.

Attempt 1: less boost from both zeros
-------------------------------------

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
cells (185.2 mV at ss_cold over 135.9 mV at ff_hot in the table above) and by 1.39 as
built (206.8 over 148.8 mV), against 200/150 = 1.33 for the window, so no common gain puts
every corner inside it; that needs a boost that moves less with the RC corner.

Applied: the lane and benches with less boost
---------------------------------------------

The cells now have Cshelf 22 fF and Cdegen 90 fF, and the ``shelf_capacitor_decimal`` and
``degeneration_capacitor_decade`` faults were rewritten for the new values. In the
clean-clone CI run of 20 December started 16:47 (commit cb240dc, schematic, draw 1) the
lane gave the figures below, against the run of 15:27 on the old cells.

.. list-table:: Lane on draw 1, old cells (15:27) and new cells (16:47)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - symbol errors of 128
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - worst eye (mV)
     - 77.1 / 88.9
     - 59.0 / 79.0
     - 60.6 / 82.8
     - 84.7 / 61.0
     - 78.6 / 55.2
   * - eye width (UI)
     - 0.67 / 0.69
     - 0.58 / 0.64
     - 0.59 / 0.62
     - 0.72 / 0.66
     - 0.72 / 0.66
   * - smallest threshold margin (mV)
     - 33.0 / 42.0
     - 25.9 / 36.9
     - 23.0 / 34.1
     - 36.1 / 21.9
     - 35.5 / 24.1
   * - h(+T)/h(0)
     - −0.087 / −0.021
     - −0.106 / −0.065
     - −0.110 / −0.067
     - −0.019 / +0.052
     - −0.015 / +0.054
   * - L from the trim bench (mV)
     - 183.4 / 164.6
     - 197.5 / 177.3
     - 206.8 / 185.2
     - 165.7 / 152.0
     - 148.8 / 135.9
   * - headroom of the error slicer (mV)
     - +52.6 / +71.3
     - +23.7 / +43.9
     - −0.6 / +21.0
     - +95.6 / +109.3
     - +125.7 / +138.6
   * - model agreement (%)
     - 6.3 / 3.9
     - 7.4 / 2.7
     - 12.3 / 6.6
     - 0.8 / 7.4
     - 0.03 / 6.7

The change trades the slow corners against the fast ones. h(+T) is now within 0.08 h(0)
at every corner, the headroom is positive at every corner, and the ss eyes grew by about
20 mV. The ff corners are now under-equalised (h(+T) near +0.05), and their eyes fell by
about 24 mV. The worst eye over the five corners fell from 59.0 mV (ss_hot) to 55.2 mV
(ff_hot), and the smallest threshold margin from 23.0 mV (ss_cold) to 21.9 mV (ff_cold).
L at ff_hot is further below the window, and the CTLE peaks 6.93 and
6.96 dB at ss, 0.9 dB over its limit where it had 2.1 dB. The crossed corners with fast
passives lost more peaking (*Crossed corners*). A boost that moves less with the
RC corner would give back both ends; attempt 3 below is that design.

Attempt 3: capacitors that follow the gate capacitance
------------------------------------------------------

In the PDK's models a FinFET's gate capacitance moves with the process: a PMOS in inversion
gives 0.0655 fF a fin at tt, 0.0555 at ss and 0.081 at ff (about −15 % and +25 %), and the
gate-to-contact capacitance of an off rvt device gives 0.0226, 0.0211 and 0.0240 fF a fin
(about ±6 %). Metal capacitors follow cscale (±15 %), the same way as the resistors, so every
RC zero made of them moves by −28 to +32 % (0.85² and 1.15² at the locked corners), and the
shelf's high-frequency gain, a divider of the shelf capacitor against the CTLE's gate
capacitance, rises at ss as well. Both push ss to more boost and ff to less, which is why L
spread by 1.36 over the corners in attempt 1.

The third attempt builds the degeneration capacitor from two PMOS devices in inversion to the
supply (3,400 fins a side, 110 fF across at tt), so its zero moves by only −2 to +6 % over
the corners, and makes half of the shelf capacitor from an off rvt device (490 fins, 11 fF)
beside an 11 fF metal capacitor. The loads went from 322 to 342 Ω to put L in the middle of
the window. The four devices cost nothing measurable in lane time. The pulse decks below are
those of attempt 1 (schematic, nominal devices, the link model's instant), run on cells
changed as listed, 20 December.

.. list-table:: Pulse at the eye centre, attempt 3 (schematic pulse deck, link model's instant)
   :header-rows: 1

   * - Cells
     - Corner
     - Eye (mV)
     - h(+T)/h(0)
     - L (mV)
   * - PMOS degeneration 2,750 fins, metal shelf 22 fF
     - tt / ss_hot / ss_cold / ff_cold / ff_hot
     - 89.1 / 87.1 / 90.3 / 82.3 / 71.1
     - −0.021 / −0.032 / −0.034 / +0.013 / +0.023
     - 165.2 / 171.8 / 179.9 / 157.6 / 140.3
   * - as above, shelf of 975 fins alone
     - tt / ss_hot / ss_cold / ff_cold / ff_hot
     - 89.2 / 90.3 / 94.8 / 83.5 / 77.2
     - −0.021 / −0.002 / −0.003 / −0.036 / −0.025
     - 165.2 / 158.7 / 167.2 / 169.2 / 149.8
   * - PMOS 3,400 fins, shelf 11 fF metal and 490 fins
     - tt / ss_cold / ff_cold / ff_hot
     - 83.1 / 89.3 / 79.2 / 74.0
     - −0.047 / −0.042 / −0.043 / −0.028
     - 169.8 / 178.3 / 168.8 / 148.8
   * - as above with 342 Ω loads (applied)
     - tt / ss_hot / ss_cold / ff_cold / ff_hot
     - 88.9 / 92.6 / 96.0 / 84.7 / 78.8
     - −0.042 / −0.034 / −0.037 / −0.040 / −0.024
     - 178.6 / 178.6 / 187.9 / 178.0 / 156.3

The PMOS alone brought the spread of L to 1.28, and the shelf of fringe capacitance alone to
1.13, but that shelf lost peaking at ss (5.6 dB in the ctle bench). The applied mix spreads
L by 1.20 and keeps it inside 150 to 200 mV at every corner on these decks, with h(+T)
within 0.05 h(0) and an ISI-only eye of at least 78.8 mV. The ctle bench
(``signoff sim signoff/collevel.toml ctle --corner ss_hot,ss_cold``, 20 December) gives
6.30 dB of peaking at ss_hot and 6.36 dB at ss_cold, against at least 6; 0.6 dB less than
with the metal capacitors, because ss no longer gets the extra boost of its slow RC. The
capacitance per fin of each device is from an AC run of 100 fins at 5 GHz at each corner's
process, supply and temperature, and rests on the PDK's predictive models only.

The ``shelf_capacitor_decimal`` fault now writes 1.1 fF for the n-side metal half of the
shelf. On a patched copy the ctle bench gives 4.97 dB of peaking at ss_hot and 5.01 dB at
ss_cold (single run, 20 December), so ctle_peaking still catches it. The degeneration
capacitor's decade slip no longer moves a gating row of the model, and its fault was
replaced by ``shelf_device_decade`` (the Faults section of the model bench's document).

Attempt 3 in the lane
~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of 20 December started 21:21 (commit 5248c09, schematic, draw 1)
confirms the pulse decks:

.. list-table:: Lane and trim bench with device capacitors (CI run started 21:21)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - symbol errors of 128
     - 0
     - 0
     - 0
     - 0
     - 0
   * - worst eye (mV)
     - 89.0
     - 90.9
     - 95.4
     - 82.1
     - 77.4
   * - eye width (UI)
     - 0.69
     - 0.64
     - 0.64
     - 0.72
     - 0.72
   * - smallest threshold margin (mV)
     - 43.2
     - 42.3
     - 41.9
     - 34.2
     - 31.6
   * - h(+T)/h(0)
     - −0.042
     - −0.034
     - −0.037
     - −0.040
     - −0.024
   * - L from the trim bench (mV)
     - 178.6
     - 178.6
     - 187.9
     - 178.0
     - 156.3
   * - headroom of the error slicer (mV)
     - +64.9
     - +51.2
     - +22.1
     - +89.1
     - +128.4
   * - model agreement (%)
     - 3.3
     - 0.7
     - 3.8
     - 0.5
     - 0.5

L is inside the 150 to 200 mV window at every corner, h(+T) within 0.05 h(0), and the
worst eye over the five corners rose from 55.2 to 77.4 mV and the smallest threshold
margin from 21.9 to 31.6 mV against the run started 16:47. The ctle bench in the same run
peaks 6.30 dB at ss_hot and 6.36 dB at ss_cold. The price is at the crossings of devices
against passives, where the device capacitors and the resistors now move apart
(*Crossed corners*, "Front end of attempt 3").

Attempt 4: the CTLE carries its own boost
-----------------------------------------

A review of the trained lane found that the CTLE stage of attempt 3 was nearly flat. Its
170 Ω resistive tails sat in parallel with Rs/2 = 175 Ω, so its zero was at 8.4 GHz, and
from its gates to the loaded slicer inputs it peaked only 1.40 dB at ss_hot and 1.55 dB
at ss_cold. The termination's RC shelf made up the rest of the 6.30 and 6.36 dB that the
ctle deck then read from the pad. The specification's front end is a 50 Ω termination
followed by one source-degenerated CTLE stage, and its peaking row is the stage's own, so
the boost moved into the stage and the termination became a flat tap.

The design
~~~~~~~~~~

.. list-table:: Front end of attempt 4 (nominal values, tt)
   :header-rows: 1

   * - Part
     - Value
     - Why
   * - Termination
     - 15 Ω + 35 Ω per side to the centre tap
     - a flat 0.7 tap through 10.5 Ω, no boost of its own
   * - Isolation switch
     - PMOS slvt, 48 fins a side
     - within 0.4 dB of flat to 16 GHz at every corner; an NMOS has under 0.2 V of drive at
       this common mode
   * - Centre tap
     - replica of a sixteenth of one CTLE half, load 1.3 × 16 × 210 Ω
     - the tap sits 0.3 I·RL (about 40 mV) below the outputs, which is the input pair's Vds
       margin on long runs
   * - Input pair
     - nmos_slvt, 16 × 32 fins a side, 0.63 mA a side
     - gm 16 mS at tt, at the bias core's current density
   * - Loads
     - 210 Ω
     - outputs at 0.50 to 0.61 V over the corners, near the DACs' 0.5 V common mode
   * - Degeneration
     - Rs = 650 Ω across, current tails (nmos_lvt, 16 × 12 fins a side)
     - gm·Rs/2 between 4.8 and 5.4 at the five corners
   * - Low-frequency shelf
     - 350 Ω into an inverted PMOS of 12,700 fins (800 fF) at each source
     - lifts the middle band 4 dB over DC against the channel's skin loss, and lowers the
       swing of long runs
   * - Boost capacitor
     - PMOS in inversion, base 1,110 fins and segments of 1,320 and 2,640 fins a side
     - 159, 212, 265 and 318 fF a side at settings 0 to 3; the product setting is 1
   * - Tail bias
     - constant-gm core in ``bias`` (Nn2 eight times Nn1, Rb 7.2 kΩ)
     - gm of the pair follows 1/Rb, so gm·R holds over process and temperature

The arithmetic at tt and the product setting goes as follows. Each source sees Rs/2 =
325 Ω, the tail's output resistance (about 3 kΩ, so 293 Ω together), the shelf branch of
350 Ω and 800 fF, and Cs = 212 fF. The degeneration impedance has poles at 0.30 and
5.0 GHz, which are the stage's zeros, and 1 + gm·Z(s) has roots at 0.50 and 16 GHz, the
stage's poles. The output pole of 210 Ω with the eight slicers, the input pair's drains and
the wire lies above 40 GHz. So the gain rises about 4.4 dB between 0.3 and 0.5 GHz, holds
to the second zero and rises again toward 16 GHz. At 8 GHz, between the second zero and its
pole, it depends on the RC products and little on gm. The DC gain from the gates is
gm·RL/(1 + gm·R0) = 3.3/5.7 = 0.59 (−4.6 dB against −5.0 dB measured). Every capacitor of
the degeneration is a PMOS in inversion, whose capacitance falls about 15 % at ss as the
resistors rise 15 %, so the zeros and poles move only a few percent over the corners (the
same arithmetic at ss_cold, ss_hot, ff_cold and ff_hot puts the second zero at 4.96 to
5.02 GHz and its pole at 15.9 to 17.4 GHz).

Headroom is tightest at ss_hot, with 0.665 V: 0.17 V across the loads (0.69 mA a side
through 241 Ω), 0.24 V across the input pair (which saturates at 0.10 V) and 0.26 V across
the tails (which saturate at 0.13 V), from an operating point of the front end on nominal
devices. On a long run of outer levels the source follows the gate by about 0.1 V, so the
tails and the pair keep a few tens of mV each, and the ctle deck reads a level ratio of
0.968 there.

The boost setting is two bits of switched Cs segments. A segment's plate at vdd inverts
its PMOS (0.063 fF a fin at tt) and at vss leaves only the overlap (0.023 fF a fin), and
both sides share the plate, so the plate carries no differential current. Segments of Rs
would have moved the DC gain and the outer level with the boost. The setting comes from
the CTLE_BOOST register of rx_logic, whose reset value is the product setting, and
reaches the cell through rx_top's boost1 and boost0 pins.

How it was found
~~~~~~~~~~~~~~~~

The stage was explored on pulse and AC decks of the front end with the slicers held in
reset (hand runs of 21 December, schematic, nominal devices, the model's instant at the
middle of the PRBS7 open span). Four steps stand out.

* The worked point of the plan (resistive tails of 174 Ω, Rs 900 Ω, a MOS Cs, 144 Ω loads
  and a 0.6 tap) peaked 6.4 to 7.5 dB over the corners, but its gm·Rd follows the tail
  current and gm/Id, so one setting left h(+T)/h(0) between −0.04 (ss_hot) and −0.13
  (ff_cold). The old NMOS half of the isolation switch also lost 3 dB more at 16 GHz at
  ss_hot than at ff_cold, which the 48-fin slvt PMOS removed.
* Current tails with a fixed current gave flat h(+T) but spread the outer level by 1.5 over
  the corners, because gm·R then follows the resistors and gm/Id. Tails whose current
  makes gm follow 1/R (the constant-gm core, first emulated with ideal currents) held both.
* A single degeneration zero left a long positive tail (h(+2T) near +0.03) and, at a tap
  large enough for the outer level, a level ratio of 0.91 to 0.94 on long holds. The
  low-frequency shelf and the centre tap below the outputs mend both.
* With the shelf and the replica at 1.3 times the scaled load, a 0.7 tap puts the outer
  level between 158 and 179 mV over the five corners on the pulse decks.

Attempt 4 in the lane
~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of 21 December started 12:57 (commit a06c9b2, schematic, draw 1)
carried the lane with no symbol error at tt, ss_hot, ss_cold and ff_hot, and the lane at
ff_cold ran alone afterwards on the same commit (the README's results). Against attempt 3
in the lane:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - worst eye (mV), attempt 4
     - 82.4
     - 85.9
     - 83.0
     - 75.9
     - 76.8
   * - worst eye (mV), attempt 3
     - 89.0
     - 90.9
     - 95.4
     - 82.1
     - 77.4
   * - h(+T)/h(0), attempt 4
     - −0.011
     - −0.001
     - −0.002
     - −0.014
     - −0.020
   * - level ratio, attempt 4
     - 0.927
     - 0.921
     - 0.915
     - 0.936
     - 0.935

The stage now meets its own peaking row with 2.3 dB to spare at ss_hot and leaves the
cursors near zero, but it compresses the outer levels more on the PRBS (level ratio 0.92
to 0.94 at the slicer input, against 0.97 to 0.98 before), so the worst eye lost 0.6 mV
(ff_hot) to 12.4 mV (ss_cold) and the worst eye over the corners fell from 77.4 to 75.9 mV. That is margin
given back, and it stands in ``signoff/pending``. The tap of 0.6 with 245 Ω loads, tried
on the pulse decks, gave about 2 mV more eye and is the next step.
