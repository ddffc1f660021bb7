Threshold DAC
=============

Each slicer's threshold pair is driven by its own 8-bit current-steering DAC
(``cells/tdac.sp``). The DAC steers 255 equal source instances of one LSB each between
two 20 kΩ loads, so that vthp − vthn runs from about −350 mV at code 0 to +350 mV at code
255. The slicer's threshold gain is 1.00, so this difference is the threshold at the
slicer input. A higher code moves current into vthn and raises the threshold. One
reference (``cells/tdac_ref.sp``) sets the instance current for all eight DACs.

Segmentation
------------

The six upper bits drive a unary array of 63 units of four LSB. Each unit is four source
instances with a pair of NMOS steering switches. The two lower bits are plain binary
cells of two instances and one instance. Every instance in the DAC is the same device at
the same current, 69 nA at tt, with its own 3 MΩ degeneration resistor (0.21 V).

The units sit in eight rows of eight, less the last one. Row r steers its units between
bus r and bus r+1 according to the column count, and bus k goes to vthn once at least k
rows are full. A unit therefore only needs its column line, and each row needs one switch
pair for its bus. The row and column lines come from rx_logic, so the cell holds no
decoder (Lines from the logic).

As an example, code 37 (unary count 9, binary 1) fills row 0, turns on the first unit of
row 1 through bus 1, and puts one binary instance on bus 0. Its lines are row1, col0 and
b0 high, with every complement but row1b and col0b. Going from code 39 (unary
count 9, binary 3) to code 40 (unary count 10, binary 0) is a major carry: the second unit
of row 1 turns on and the three binary instances turn off.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Port
     - Use
   * - tdac
     - row7 … row1, row7b … row1b
     - row k is high when code[7:5] is at least k, and row kb is its complement. They
       switch bus k between vthn and vthp.
   * - tdac
     - col6 … col0, col6b … col0b
     - col k is high when code[4:2] is above k, and col kb is its complement. They steer
       the units of column k.
   * - tdac
     - b1, b0
     - the code's two low bits, for the binary cells
   * - tdac
     - vcs
     - gate line of every source instance, from tdac_ref
   * - tdac
     - vthp, vthn
     - outputs to the slicer's threshold pair, 32 fF each to ground
   * - tdac_ref
     - vbn
     - tail bias of the loop amplifier, from bias (vbn_dac)
   * - tdac_ref
     - vcs
     - gate line shared by the eight DACs

Step mismatch
-------------

A degenerated source instance moves its current by r for a 12 mV threshold shift. We
measured r = 4.8 % (ss_hot), 5.0 % (tt) and 5.1 % (ff_cold) at the design point of 69 nA
and 0.21 V across the resistor (schematic, one instance against one shifted by 12 mV,
in a single-device deck at each of the three corners). The first cut ran its instances
at 0.16 V, where r is about 6 %. We could not go further, because an instance that is on sits below vthn, which
falls to 0.31 V at the top code at ss, and the instance needs about 80 mV across it.

A unit of weight w LSB built from k instances gives a major-carry step with
σ ≈ r·w·√(2/k) LSB when the binary cells are counted like one more unit. Here the binary
cells hold three instances, so the carry from 4n+3 to 4n+4 has σ = r·√(4 + 3) = 2.65 r.

.. list-table:: Major-carry step against segmentation (r = 5 %)
   :header-rows: 1

   * - Unary weight w (LSB)
     - Instances k a unit
     - Source instances
     - Carry σ (LSB)
   * - 8 (first cut, r = 6 %)
     - 2
     - 63
     - 0.48 by the formula, 0.34 to 0.40 measured
   * - 4 (this design)
     - 4
     - 255
     - 0.13
   * - 4
     - 8
     - 507
     - 0.11
   * - 2
     - 2
     - 255
     - 0.09, with 127 steering pairs and a 7-bit decode

The step must stay at or below 4 mV at ff, where the nominal LSB is about 2.91 mV. That
leaves 1.09 mV, or 0.37 LSB, for mismatch. With σ = 0.13 LSB this is 2.8σ, which is about
the expected largest of 63 carries on each of four draws. The w = 4, k = 4 array is
therefore a close fit rather than a safe one. The two rows of the table that would give
margin need about 250 more transistors a DAC.

Full scale
----------

The reference holds 3/7 of VDD across ``Rreplica`` with a loop around 64 replica
instances, which are the same device and resistor as the DAC's. Each instance then
carries VDD × 3/7 / (64 · Rreplica), and the DAC step is 2 · Rload · VDD × 3/7 /
(64 · Rreplica). Resistor spread cancels in Rload / Rreplica, so only VDD moves the
step (2.62 mV at ss against 2.91 mV at ff).

The full-scale error σ_FS comes from three places:

* the loop amplifier's input offset, with 48 instances a side (2.5 mV) and eight
  degenerated load instances a side (1.9 mV referred to the input), about 3.1 mV against
  0.30 V, so 1.0 %
* the 64 replica instances, r / √64 = 0.6 %
* the DAC's own 255 instances, r / √255 = 0.3 %

Together σ_FS ≈ 1.2 %. The reach must hold on a draw that errs low, so the nominal reach
at ss must be at least 320 × (1 + 2.5 σ_FS) = 330 mV on either side of the zero code.
Rreplica (66.95 kΩ) is set for a nominal LSB of 2.63 mV at ss_hot, which gives 334 mV
on the shorter side.

Common mode and pole
--------------------

The loads hang from a common resistor (1.36 kΩ) to VDD. The common mode is
VDD − Itotal · (Rcommon + Rload/2), and Itotal is a fixed fraction of VDD over a
resistance, so the common mode is a fixed fraction of VDD (0.50 V at tt). It does not
move with the code, because the total current is the same at every code. A full-scale
error of 1.2 % moves it by about 2 mV.

The 32 fF on each output with the 20 kΩ load and the slicer's gates sets the output pole.
On a step from code 0 to 255 (``bench/tdac_step.sp``, schematic, nominal devices, with
the decoders still in the cell) its time constant was 0.63 ns at tt, 0.81 ns at ss_hot and
0.46 ns at ff_cold. The pole hides most of the glitch when a code changes: going from 127
to 128 the output still moved 3.6 mV at tt (3.3 mV at ss_hot, 3.8 mV at ff_cold) before it
settled, about 1.3 LSB. With the lines from the logic it moves 3.1 mV at tt.

Cost in the lane
----------------

.. list-table:: Transistors
   :header-rows: 1

   * - Part
     - One DAC
     - Reference
   * - Source instances
     - 255
     - 64
   * - Steering switches (56 units, 2 binary cells)
     - 116
     -
   * - Row bus switches
     - 16
     -
   * - Binary inverters
     - 4
     -
   * - Loop amplifier
     -
     - 130
   * - Total
     - 391
     - 194

Each transistor in the slice costs about 0.63 CPU-s in one lane run, CI runs the lane
ten times, and there are eight DACs, so one transistor of the DAC costs about 50 CPU-s of
CI. The first cut had 199 transistors a DAC including its own replica loop. The eight
DACs and the reference then held 4,058 transistors against 1,592, which added about
1,550 CPU-s (26 CPU-min) to each lane run and about 260 CPU-min to CI. The lane grew from
2,570 to 5,036 transistors (counted on the flattened ``rx_top``). The DAC had 483
transistors with its row and column decoders and has 391 since they moved into rx_logic,
so the eight DACs and the reference now hold 3,322.

Lines from the logic
--------------------

The DAC takes its 30 lines from rx_logic rather than an 8-bit binary code. The cell used
to decode the code in two static thermometer decoders, one for the rows and one for the
columns, 46 transistors each. The codes stand still during a lane run, but those 736
transistors of the slice were evaluated at every time point like all the others. rx_logic
now holds a flop for every line (``rtl/dac_decode.sv``), loaded on the same clk1g edge as
the code register, so all lines of a DAC change together once a word (rx_logic, DAC lines).

The unit array is unchanged. Each unit takes col k and col kb and each row's bus switches
take row k and row kb, just as they took the decoders' outputs, so a code steers the same
units as before. Row 4 and column 3 were the bits b7 and b4 themselves and are now lines
like the others. The inverters that make b1b and b0b stay in the cell.

Every bench deck makes the lines from one function, ``dac_code_lines`` in
``tools/bench/dac.cpp``. ``make test-dac-lines`` runs rx_logic on Icarus with every code
forced onto every DAC and fails on any line that differs from that function.

The slice drops from 5,192 to 4,456 transistors (14.2 %) and loses the 368 wire
capacitors of the decoders' nets, counted on ``bench/lane_slice.sp`` flattened with
``collevel_flatten`` before and after. The dac bench at tt gave the same transfer
(``signoff sim signoff/collevel.toml dac --corner tt``, schematic, 21 December, one run
on each version):

.. list-table:: dac bench at tt, worst of nominal devices and draws 1 to 4
   :header-rows: 1

   * - Figure
     - Decoders in the cell
     - Lines from the logic
   * - step_mv
     - 3.602
     - 3.608
   * - reversals
     - 0
     - 0
   * - range_pos_mv
     - 344.80
     - 344.81
   * - range_neg_mv
     - 347.83
     - 347.82
   * - lsb_mv
     - 2.7795
     - 2.7795
   * - common_mode_v
     - 0.4948
     - 0.4948
   * - power_uw
     - 14.15
     - 14.16
   * - cpu_s
     - 641
     - 532

Code by code, the two transfers differ by at most 0.045 mV on any of the five devices
(0.006 mV rms), at row carries such as code 224, which lies within the counter's
tolerance (reltol 1e-4 of about 0.5 V). Every draw keeps its zero code. The bench's
deck lost 92 of its transistors, and its cpu_s fell by 17 % on a machine shared with
other runs. The power comes from the supply current read at the end of each hold, and
the two runs' readings at one code differ by −0.35 to +1.4 µA against about 18 µA, so
the power figure cannot resolve the decoders' leakage.

On the step deck (``bench/tdac_step.sp`` at tt, run by hand on both versions on
21 December) the time constant from code 0 to 255 went from 0.627 to 0.616 ns, because
the lines no longer wait for the decoder, and the glitch from 127 to 128 from 3.60 to
3.14 mV.

The dac bench
-------------

``collevel_bench dac`` runs at each corner. It places the bias, the reference, one DAC and
a slicer in reset as its load, and counts through the 256 codes with a transient that
holds each code for 4.5 ns (five time constants of the slowest pole). The transfer is
read at the end of every hold. It does this on nominal devices and on mismatch draws 1
to 4, where every transistor gets its own delvtrand (σ = 12 mV) keyed by the path it has
as slicer 0's DAC in the slice. It prints the worst of the five: reversals, step_mv,
range_pos_mv, range_neg_mv and lsb_mv, with each draw's own figures beside them.

The zero code is the code whose threshold is nearest 0 V, and the reach is measured from
it up to code 255 and down to code 0.

Counter rather than a DC sweep
------------------------------

The rows that this bench feeds are static, so a DC sweep over the code looks like the
cheaper way to read the transfer. We tried one on 20 December on the bench's own
flattened deck (schematic, tt, nominal devices, KLU and the 1 GΩ shunt): the counter's bit
sources were replaced by a swept source ``Vcode`` and eight B-sources that make bit k of
the code through the same 100 Ω, under ``.dc Vcode 0 255 1``. The decks were run by hand
with ngspice, outside the bench. The sweep does not pay, and the bench keeps the counter.

Newton from the last code's solution fails at every code change, even where only b0
moves, and ngspice then falls back to gmin stepping from scratch. On KLU the sweep stopped
at code 5, where gmin stepping, source stepping and the transient operating point all
failed (trouble with node ``iref``). On the Sparse solver every code went through gmin
stepping, 38 codes in 163 s of wall time before we stopped it. On draw 4 at ss_cold gmin
and source stepping failed at the first operating point on KLU, as they do for the
counter.

The fallback at each code change stayed with a 10 MΩ or 1 MΩ shunt on every node,
without the slicer, with reltol = 1e-3 and abstol = 100 pA, and with 500 iterations
allowed a point (``itl2``). A chain of four inverters of the same devices steps through an
abrupt input change without it, so the trouble lies in the DAC. We suspect the 69 nA
source instances and their steering switches in weak inversion, whose nodes have to move
by a few hundred millivolts along an exponential, and the compiled BSIM-CMG model may
give Newton no voltage limiting there. Neither was tested further.

Ramping each bit from one code's level to the next's over the sweep step helps only at
fine steps. At 0.25 and 0.1 code a step the fallback still came at most code changes. At
0.02 code every point converged from the last one, at about four iterations a point.

.. list-table:: DAC transfer by counter and by sweep, tt, nominal devices
   :header-rows: 1

   * - Method
     - Codes
     - CPU (s)
     - Iterations a code
   * - Counter, 4.5 ns a code (the bench)
     - 0 to 255
     - 124.5
     - 59
   * - Sweep, abrupt bits, codes 0 to 3 at 0.1 code a step
     - 0 to 3
     - 13.2, of which 3.2 for the first operating point
     - about 600 at each code change
   * - Sweep, ramped bits, 0.02 code a step
     - 0 to 3
     - 8.2 (ngspice's analysis time), with the first operating point
     - about 210
   * - Sweep, ramped bits, 0.05 code a step
     - 0 to 30 (stopped)
     - 69
     - gmin stepping at 9 of the first 30 codes

The counter's run took 15,181 iterations over 4,468 time points. Every iteration costs
6 to 8 ms on this deck (1,986 equations, about 90 % of it in the device models), so a
sweep would have to settle each code in well under 60 iterations to win. No sweep came
through all 256 codes at a cost near the counter's, so the two were not compared code by
code.

The DAC bank that the lane, model and trim benches build on each draw reads every DAC at
27 holds from a transient and falls back to an operating point at each hold. Its codes
jump further between holds than the sweep's did between codes, so a sweep is not
expected to help there either. Its two decks for draw 1 at ff_cold, run
again by hand on 20 December, took 12.9 CPU-s for the transient over the holds (DAC 6,
2,929 iterations) and 50.4 CPU-s for the 27 operating points (DAC 7, gmin stepping at
26 of them). The bank therefore keeps its transient first, but now runs it on DAC 0 of
each draw only. The other seven DACs are read from operating points that start at DAC 0's
nets, which converge in a few iterations with no gmin stepping (*Offset trim*, DAC bank
from unit currents).

Results
-------

The figures below come from one run of ``collevel_bench dac`` at each corner (schematic,
20 December). Every figure is the worst of nominal devices and draws 1
to 4, except the common mode and power, which are nominal. Power is one DAC plus an
eighth of the reference.

.. list-table:: Worst of five at each corner
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Reversals
     - Reach above (mV)
     - Reach below (mV)
     - LSB (mV)
     - Common mode (V)
     - Power (µW)
     - CPU (s)
   * - tt
     - 3.60
     - 0
     - 344.8
     - 347.8
     - 2.780
     - 0.495
     - 14.1
     - 635
   * - ss_hot
     - 3.46
     - 0
     - 325.9
     - 328.8
     - 2.630
     - 0.469
     - 11.4
     - 702
   * - ss_cold
     - 3.48
     - 0
     - 327.6
     - 330.5
     - 2.642
     - 0.471
     - 11.2
     - 718
   * - ff_cold
     - 3.76
     - 0
     - 362.4
     - 365.6
     - 2.920
     - 0.520
     - 18.3
     - 788
   * - ff_hot
     - 3.70
     - 0
     - 361.3
     - 364.5
     - 2.912
     - 0.518
     - 18.5
     - 636

.. list-table:: Largest step on each draw (mV)
   :header-rows: 1

   * - Corner
     - Nominal
     - Draw 1
     - Draw 2
     - Draw 3
     - Draw 4
   * - tt
     - 3.02
     - 3.60
     - 3.21
     - 3.55
     - 3.60
   * - ss_hot
     - 2.94
     - 3.46
     - 3.07
     - 3.37
     - 3.39
   * - ss_cold
     - 2.84
     - 3.48
     - 3.04
     - 3.43
     - 3.47
   * - ff_cold
     - 3.14
     - 3.72
     - 3.34
     - 3.71
     - 3.76
   * - ff_hot
     - 3.11
     - 3.68
     - 3.32
     - 3.61
     - 3.70

The largest steps sit at the carries into a new row (31 to 32, 63 to 64) and at unit
carries where one unit came out strong, as the carry arithmetic predicts. The worst step
is 3.76 mV on draw 4 at ff_cold, so the margin under 4 mV is about 0.08 LSB. No draw has a
reversal, and the smallest step anywhere is about 1.6 mV. The smallest reach is at ss,
where draw 3 loses about 3 % of the nominal full scale and still reaches 325.9 mV. The
four draws move the full scale by −0.5 % to −2.4 % at ss_hot, a little wider than the
1.2 % σ estimated above, so the reach margin of about 6 mV is thin as well.

Operating points at codes 31 and 32 on draw 1 at ff_cold give a step of 3.716 mV, against
3.722 mV from the count, so a 4.5 ns hold reads the transfer within 0.01 mV.
