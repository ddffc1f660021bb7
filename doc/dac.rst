Threshold DAC
=============

Each slicer's threshold pair is driven by its own 8-bit current-steering DAC
(``cells/tdac.sp``). The DAC steers 255 equal source instances of one LSB each between
two 20 kΩ loads, so that vthp − vthn runs from about −360 mV at code 0 to +360 mV at code
255 at tt. A higher code moves current into vthn and raises the threshold. One reference
(``cells/tdac_ref.sp``) sets the instance current for all eight DACs.

The slicer does not take this difference one for one. Its threshold pair sits at the
DAC's common mode, which lies 48 to 61 mV below the CTLE's outputs at tt and the cold
corners and within 7 mV of them at the hot ones, so the slicer's threshold gain (its
threshold at the input over vthp − vthn) is 0.96 at code 255 at ss_cold, 0.99 at tt and
1.02 to 1.04 at the others. The reach and step that the specification sets at the
slicer input are therefore read there (Threshold at the slicer input).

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

A degenerated source instance moves its current by r for a 12 mV threshold shift.
``bench/tdac_source_shift.sp`` puts two instances on the reference's gate line, one of
them shifted by 12 mV, and gives r = 5.0 % at tt (70 nA and 0.21 V across the resistor),
5.0 % at ss_hot and 4.8 % at ff_cold (ngspice at each corner on 21 December, cells of
commit 533b176, schematic). The first cut ran its instances at 0.16 V, where r is about
6 %. We could not go further, because an instance that is on sits below vthn, which falls
to 0.31 V at the top code at ss, and the instance needs about 80 mV across it.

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

The step must stay at or below 4 mV at the slicer input at ff, where the nominal LSB is
about 3.04 mV (2.97 mV at the DAC's output and a threshold gain of 1.02 to 1.03). That
leaves 0.96 mV, or 0.32 LSB, for mismatch. With σ = 0.13 LSB this is 2.5σ, a little under
the expected largest of 63 carries on each of four draws. The w = 4, k = 4 array is
therefore a close fit rather than a safe one. The two rows of the table that would give
margin need about 250 more transistors a DAC.

Full scale
----------

The reference holds 3/7 of VDD across ``Rreplica`` with a loop around 64 replica
instances, which are the same device and resistor as the DAC's. Each instance then
carries VDD × 3/7 / (64 · Rreplica), and the DAC step is 2 · Rload · VDD × 3/7 /
(64 · Rreplica). Resistor spread cancels in Rload / Rreplica, so only VDD moves the
step at the DAC's output (2.68 mV at ss_hot against 2.97 mV at ff_cold on nominal
devices).

The full-scale error σ_FS comes from three places:

* the loop amplifier's input offset, with 48 instances a side (2.5 mV) and eight
  degenerated load instances a side (1.9 mV referred to the input), about 3.1 mV against
  0.30 V, so 1.0 %
* the 64 replica instances, r / √64 = 0.6 %
* the DAC's own 255 instances, r / √255 = 0.3 %

Together σ_FS ≈ 1.2 %. The reach must hold on a draw that errs low, so the nominal reach
at ss must be at least 320 × (1 + 2.5 σ_FS) = 330 mV on either side of the zero code,
at the slicer input. With a threshold gain of 0.96 at ss_cold that asks about 344 mV of
the DAC's output, and the step at ff grows with it. Rreplica (65.96 kΩ) splits the
difference. At ss_cold the DAC's output reaches 333 mV above the zero code on its lowest
draw, and the slicer input 328 mV on nominal devices and 322 mV on that draw, while the
largest step at the slicer input at ff is 3.93 mV (Results).

Common mode and pole
--------------------

The loads hang straight from VDD. The common mode is VDD − Itotal · Rload/2, and Itotal
is a fixed fraction of VDD over a resistance, so the common mode is a fixed fraction of
VDD (0.517 V at tt, 0.490 V at ss and 0.542 V at ff). It does not move with the code,
because the total current is the same at every code. A full-scale error of 1.2 % moves it
by about 2 mV. This is as high as a load to VDD allows, since one output falls by the
whole full scale. The CTLE's outputs sit at 0.565 V at tt, 0.497 and 0.547 V at ss_hot and
ss_cold, and 0.604 and 0.547 V at ff_cold and ff_hot (front-end operating points of the
dac bench), and the threshold pair's fifth instance a side makes up for the gap at the
cold corners.

The 32 fF on each output with the 20 kΩ load and the slicer's gates sets the output pole.
On a step from code 0 to 255 (``bench/tdac_step.sp``, schematic, nominal devices, lines
from the logic) its time constant is 0.615 ns at tt, 0.80 ns at ss_hot and 0.45 ns at
ff_cold. The pole hides most of the glitch when a code changes: going from 127 to 128 the
output still moves 3.2 mV at tt, 3.1 mV at ss_hot and 3.3 mV at ff_cold before it
settles, about 1.1 LSB (ngspice at each corner on 23 December, on the cells with the
loads straight from VDD).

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

``collevel_bench dac`` runs at each corner on nominal devices and on mismatch draws 1 to
4, where every transistor gets its own delvtrand (σ = 12 mV) keyed by the path it has as
slicer 0's DAC in the slice. For each of these five device sets it writes one deck with
the bias, the reference and four copies of the DAC on the reference's vcs. Every copy
draws as slicer 0's DAC, so the four copies are one DAC standing at four codes at once. A
counter transient holds each code for 4.5 ns (five time constants of the slowest pole)
and reads vthp − vthn at the end of every hold.

The counter gives the DAC's own output. The bench then reads it as slicer 0 sees it
(Threshold at the slicer input) and prints the worst of the five device sets there
(reversals, step_mv, range_pos_mv, range_neg_mv and lsb_mv), each set's own figures beside
them (``step_mv_draw1`` and so on), the same figures of the DAC's output
(``output_step_mv`` and so on), the threshold and threshold gain at each searched code, the
front end's output common mode, the common mode and power of the nominal devices, and
the CPU seconds of each stage. Power is one DAC plus an eighth of the reference.

The zero code is the code whose threshold at the slicer input is nearest 0 V, and the
reach is measured from it up to code 255 and down to code 0. The slicer and its clock are
nominal devices in every set: a slicer's own offset moves its zero code, and the trim
bench budgets it against the reach (*Offset trim*).

Threshold at the slicer input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Slicer 0 runs with its latch on its own DAC, held at one code on a source at the
reference's vcs (the reference's loop and its 2 pF hold vcs against the kick, as in the
trim bench's kickback stage). Its clock comes from the bench clock (400 mVpp through
50 Ω with 15 ps edges and the 150 fF pad) through ck0's buffer, which also drives the
other three slicers of the phase with their latches and rx_top's copy of the demux's
clock load. The inputs sit at the front end's output common mode, from an operating
point of the termination, bias and CTLE at the corner, behind the CTLE's 210 Ω loads.
The copy of the demux's load is rx_top's own, which phase 1 carries. With demux14 itself
on ck0 (held in reset with its data inputs low) the bench's knot decks of the CI run
below gave the same thresholds at code 255 at tt and code 192 at ff_cold, and 0.31 mV
less at code 255 at ss_cold (ngspice by hand, 23 December), at about four times the
transistors.

The threshold is found in one transient. Every clock is a probe, and after each
decision the input difference moves against it, by 2 mV in the first nanosecond, then
by 0.7 of the step before down to 0.5 mV. The DAC's output takes on the slicer's
kickback with its 0.45 to 0.8 ns pole, and the threshold moves with it by a few
millivolts, so the search runs 48 clocks and the threshold is the mean input of the last
32 probes, whose decisions must be between a quarter and three quarters ones. That is
the input at which the slicer decides 1 half the time with its DAC in the state that
such decisions leave. At ss_hot the kickback follows the recent decisions strongly
enough that the probes run in cycles of about thirty clocks rather than alternating, so
the mean covers about one cycle there and holds to about 1 mV: in 64-clock runs of every
knot and draw search at ss_hot (23 December) the mean of probes 16 to 47 lay within
0.9 mV of that of 32 to 63, and within 0.22 mV at the other corners. A search that ends
unsettled runs once more with 96 clocks and a mean over 48.

On nominal devices the DAC's units that share a held level run as one instance each row,
and the search runs at codes 0, 32, 64, 96, 128, 160, 192, 224 and 255, from 128
outwards, each starting from the slope of the two before. Those nine thresholds against
the counted vthp − vthn of the same codes give a monotone cubic (Fritsch and Carlson),
through which every set's counted transfer is read. The step, the reversals, the zero
code and the reach of every set come from that reading. A draw's DAC also moves its own
common mode, by about half its full-scale error, and the threshold gain with it. So every
draw whose reach through the curve lies within 3 mV of the smallest of the five sets is
searched again at that end on its own DAC, every instance with its own shift, and that
search gives its reach. In the five-corner run of 23 December (repaired cells, 64-clock
search) those searches lay 0.9 mV below to 2.8 mV above the curve, above it at tt and ss
and below it at ff_cold, where the full scale that errs low lowers the gain.

A decision follows the time step, so the searches run at 0.5 ps. The bench's knot decks
at ss_cold, ff_cold and ff_hot (codes 0, 128, 192 and 255, repaired cells, 23 December,
run by hand from the bench's folders) gave at 0.25 ps the same thresholds as at 0.5 ps
within 0.38 mV (eleven of twelve alike), at 0.75 ps within 1.09 mV and at 1 ps within
4.0 mV (code 192 at ff_cold). The search's own resolution is half its 0.5 mV floor step.

Four copies on one counter
~~~~~~~~~~~~~~~~~~~~~~~~~~

The counter runs through codes 0 to 63, and copy k stands at codes 64k to 64k + 63, so 64
holds read all 256 codes and every code is read once. Over its 64 codes a copy moves its
columns, b1 and b0 exactly as the counter does, and takes those lines from the counter.
Only one of its row pairs moves, at its code 64k + 32, where the counter's own row1 and
row1b move, so that pair takes the counter's row1 and row1b. Every other row stands still
and is tied to vdd or ground.

.. list-table:: Row lines of the copies (the complements are the other way round)
   :header-rows: 1

   * - Copy
     - Codes
     - Tied to vdd
     - On the counter's row1
     - Tied to ground
   * - 0
     - 0 to 63
     -
     - row1
     - row2 to row7
   * - 1
     - 64 to 127
     - row1, row2
     - row3
     - row4 to row7
   * - 2
     - 128 to 191
     - row1 to row4
     - row5
     - row6, row7
   * - 3
     - 192 to 255
     - row1 to row6
     - row7
     -

``copy_line_nets`` in ``tools/bench/dac.cpp`` finds these nets from ``dac_code_lines``.
``make test-dac-lines`` reads each copy's instance line back, works out the lines that
the copy sees at each hold, and checks them against rx_logic's at every code on every DAC,
beside the check of ``dac_code_lines`` itself.

A transient of ASAP7 devices costs about the same for every device and Newton iteration,
and the counter spends about 17 time points on each hold. One DAC with the reference, the
bias and a slicer placed 670 transistors in the deck for each code it read. The four
copies share the 234 transistors of the bias and reference, which leaves about 450 for
each code. The copies carry no slicer, because its gates draw no current and as a load it
only slows the pole.

Codes 64, 128 and 192 are read at the end of the first hold, 4.5 ns after the operating
point, and each step into them comes from two copies. The copies are the same devices on
the same vcs, so such a step is the DC step of one DAC.

Each deck's operating point goes straight to source stepping (``noopiter gminsteps=0``).
At ss_hot Newton, dynamic gmin stepping and true gmin stepping all failed before source
stepping solved, which took about 45 CPU-s a device set. Source stepping alone solved the
first hold of every device set at every corner in 1.1 to 4.1 CPU-s, and on the four decks
where we compared it with ngspice's whole chain of methods no output differed by more than
2.3 µV. A count that fails runs again with the whole chain, then with gear steps, then on
the Sparse solver.

Reading accuracy
~~~~~~~~~~~~~~~~

We compared the count of nominal devices with operating points of the same deck, one
``op`` at each hold with the counter's lines altered in between (runs by hand on the
bench's decks, schematic, 21 December). The count reads every one of the 256 codes
within 0.023 mV of its operating point at tt (0.008 mV rms) and within 0.029 mV at ff_cold
(0.004 mV rms). At ss_hot the 84 codes of 21 holds (0 to 11, 31, 32, 35, 51, 55, 59 and 61
to 63) lie within 0.051 mV (0.025 mV rms). These operating points of ss_hot went through
ngspice's whole chain of methods at about 40 CPU-s each, so we did not compare all 64 holds
there.

Nearly every reading lies a little low, because the settling after a code change has a
tail of about 0.9 ns at tt (from the lags at holds of 3.0, 3.5 and 4.5 ns below), slower
than the output pole. The largest lags sit at codes 223 to 255 at tt and ss_hot, and at
the row carries at ff_cold (224, −0.029 mV). The old single
DAC with its slicer lagged alike, by 0.023 mV at code 255 at tt. A shorter hold reads
further low, so the hold stays at 4.5 ns, where ss_hot already reaches 0.05 mV.

The attempts below were runs by hand of the bench's nominal deck at tt (schematic,
21 December), and the lags are against the operating points above.

.. list-table:: Attempts that were not kept
   :header-rows: 1

   * - Attempt
     - Time points
     - Largest lag against the operating points (mV)
     - Why it was dropped
   * - the bench (4.5 ns holds, 20 ps edges, 1 ns step limit)
     - 1,093
     - 0.024
     -
   * - 3.5 ns holds
     - 1,029
     - 0.070
     - lags past 0.05 mV at tt
   * - 3.0 ns holds
     - 1,021
     - 0.123
     - lags past 0.05 mV at tt
   * - no step limit
     - 1,021
     - 0.026
     - no saving: 78.7 CPU-s against 77.1
   * - reltol 2e-4 in place of 1e-4
     - 1,085
     - 0.027
     - 2 % fewer Newton iterations at tt and 8 % at ff_cold
   * - edges of 30, 50, 100 or 200 ps
     -
     -
     - the transient stopped on an edge where b0 rises (into counter code 19 at 30 ps, 33
       at 50 ps, 1 at 100 and 200 ps)

A hold costs so many time points because ngspice cuts the step to a tenth at every
breakpoint. A 20 ps edge is taken in four steps of up to 8 ps, and the step then has to
double ten times from 1.6 ps before it reaches the 1 ns limit. Slower edges would start
that doubling higher, but the transients then stopped with a time step too small on an
edge where b0 rises. With 100 ps edges it stopped alike on KLU, on Sparse and with
a wire capacitor on ``iref``, the node that ngspice named.

Old and new bench at tt
~~~~~~~~~~~~~~~~~~~~~~~

Both runs are ``signoff sim signoff/collevel.toml dac --corner tt`` on 21 December
(schematic), one after the other on a machine shared with a few other runs (load average
1.2 to 4). The old bench is commit 533b176 (18:17 to 18:27 UTC) and the new one commit
425f978 (19:26 to 19:32 UTC). The old bench printed no lsb_mv or CPU figure for each set,
so those are read from its own waveforms (``dac.txt``) and its ``ngspice_cpu.txt``.

.. list-table:: Figures of each device set, old bench and new
   :header-rows: 1

   * - Set
     - step_mv
     - range_pos_mv
     - range_neg_mv
     - lsb_mv
     - reversals, zero_code
     - CPU-s
   * - nominal, old
     - 3.0117
     - 352.873
     - 355.900
     - 2.7795
     - 0, 128
     - 111.1
   * - nominal, new
     - 3.0171
     - 352.868
     - 355.911
     - 2.7795
     - 0, 128
     - 68.6
   * - draw 1, old
     - 3.6077
     - 352.532
     - 352.772
     - 2.7659
     - 0, 127
     - 116.7
   * - draw 1, new
     - 3.6080
     - 352.533
     - 352.776
     - 2.7659
     - 0, 127
     - 72.0
   * - draw 2, old
     - 3.2185
     - 348.630
     - 349.461
     - 2.7376
     - 0, 127
     - 123.2
   * - draw 2, new
     - 3.2064
     - 348.629
     - 349.466
     - 2.7376
     - 0, 127
     - 65.1
   * - draw 3, old
     - 3.5535
     - 344.810
     - 347.823
     - 2.7162
     - 0, 128
     - 125.2
   * - draw 3, new
     - 3.5618
     - 344.803
     - 347.836
     - 2.7162
     - 0, 128
     - 75.0
   * - draw 4, old
     - 3.6039
     - 352.726
     - 351.539
     - 2.7618
     - 0, 127
     - 110.8
   * - draw 4, new
     - 3.6044
     - 352.726
     - 351.543
     - 2.7618
     - 0, 127
     - 79.8

.. list-table:: Worst of the five and the nominal figures
   :header-rows: 1

   * - Figure
     - Old bench
     - New bench
   * - reversals
     - 0
     - 0
   * - step_mv
     - 3.6077
     - 3.6080
   * - range_pos_mv
     - 344.810
     - 344.803
   * - range_neg_mv
     - 347.823
     - 347.836
   * - lsb_mv
     - 2.7795
     - 2.7795
   * - common_mode_v
     - 0.494811
     - 0.494809
   * - power_uw
     - 14.164
     - 14.163
   * - reference_power_uw
     - 12.743
     - 12.743
   * - cpu_s
     - 587.2
     - 360.4

Code by code, the 256 readings of nominal devices differ from the old bench's by at most
0.015 mV (code 192, 0.002 mV rms), and those of the draws by at most 0.015 mV as well.
The largest differences sit at codes 64, 128 and 192, which the new bench reads 4.5 ns
after the operating point while the old one read them after a major carry and its lag.
The step 63 to 64 of draw 2 moved by −0.012 mV for the same reason. Every set keeps its
zero code, every figure in millivolts moved by less than 0.015 mV, and the power by
0.01 %.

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

The figures below come from the dac bench in the clean-clone CI run of 23 December
started 05:40 UTC (commit e18b4c1, schematic). Every figure is the worst of nominal
devices and draws 1 to 4, except the common modes, the threshold gain and the power,
which are nominal. Power is one DAC plus an eighth of the reference.

.. list-table:: At the slicer input, worst of five at each corner
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Reversals
     - Reach above (mV)
     - Reach below (mV)
     - LSB (mV)
     - Threshold gain at code 255
     - CPU (s)
   * - tt
     - 3.68
     - 0
     - 347.9
     - 350.0
     - 2.795
     - 0.987
     - 757
   * - ss_hot
     - 3.66
     - 0
     - 348.5
     - 351.9
     - 2.792
     - 1.041
     - 968
   * - ss_cold
     - 3.48
     - 0
     - 322.0
     - 324.5
     - 2.582
     - 0.960
     - 878
   * - ff_cold
     - 3.93
     - 0
     - 374.5
     - 377.6
     - 3.024
     - 1.017
     - 963
   * - ff_hot
     - 3.92
     - 0
     - 382.8
     - 380.5
     - 3.056
     - 1.029
     - 916

.. list-table:: At the DAC's output, worst of five, and the common modes
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Reach above (mV)
     - Reach below (mV)
     - DAC common mode (V)
     - CTLE's output common mode (V)
     - Power (µW)
   * - tt
     - 3.67
     - 351.0
     - 354.0
     - 0.517
     - 0.565
     - 14.4
   * - ss_hot
     - 3.54
     - 332.1
     - 335.1
     - 0.490
     - 0.497
     - 11.5
   * - ss_cold
     - 3.56
     - 333.4
     - 336.3
     - 0.491
     - 0.547
     - 11.4
   * - ff_cold
     - 3.82
     - 368.8
     - 372.0
     - 0.543
     - 0.604
     - 18.5
   * - ff_hot
     - 3.77
     - 368.1
     - 371.3
     - 0.541
     - 0.547
     - 18.6

The smallest reach is on draw 3 at ss_cold, whose full scale errs 2.3 % low, from its own
searches at codes 255 and 0 (323.2 and −323.2 mV). The largest step is 3.93 mV on draw 4
at ff_cold, 3.82 mV at the DAC's output times the local threshold gain there, which is
the tightest margin of the DAC, 0.07 mV. At ss the slicer input has less reach than the
DAC's output (gain 0.96 at ss_cold), at ff more (1.02 to 1.03), and the ff step grows with
it.

Before the repair, with the common resistor and four threshold instances, the same bench
(``signoff sim signoff/collevel.toml dac`` at five corners, 23 December, schematic, a
64-clock search) gave:

.. list-table:: At the slicer input before and after the repair
   :header-rows: 1

   * - Corner
     - Reach above (mV), before / after
     - Reach below (mV), before / after
     - Step (mV), before / after
     - Threshold gain at code 255, before / after
   * - tt
     - 337.9 / 347.9
     - 339.4 / 350.0
     - 3.63 / 3.68
     - 0.976 / 0.987
   * - ss_hot
     - 318.0 / 348.5
     - 321.3 / 351.9
     - 3.43 / 3.66
     - 0.969 / 1.041
   * - ss_cold
     - 305.6 / 322.0
     - 307.9 / 324.5
     - 3.33 / 3.48
     - 0.926 / 0.960
   * - ff_cold
     - 382.6 / 374.5
     - 383.5 / 377.6
     - 4.09 / 3.93
     - 1.053 / 1.017
   * - ff_hot
     - 363.1 / 382.8
     - 364.7 / 380.5
     - 3.74 / 3.92
     - 1.001 / 1.029

The bench's CPU is three stages at each corner: the five counts (201 to 388 CPU-s), the
nine searches on nominal devices (254 to 336 CPU-s) and three to four searches on the
draws' own DACs (276 to 494 CPU-s, most at ss_hot). It was 352 to 480 CPU-s a corner when
it read the DAC's output alone, in a CI run on a slower machine (*CPU ledger*).
