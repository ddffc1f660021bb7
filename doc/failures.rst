Design failures and their fixes
===============================

Each entry is a failure met while building the first lane at the typical corner, with its
cause and the fix that went in.

Clock buffer bias loaded the receiver
-------------------------------------

The first AC-coupled receiver used a 6 kΩ feedback resistor and a 30 fF coupling
capacitor. The resistor loaded the inverter so much that its output swung only from 0.28
to 0.37 V, and the duty cycle was 61.5 %. The fix is a 40 kΩ feedback resistor with a
5 fF coupling capacitor, a 200 ps bias time constant. The buffer now settles within
0.7 ns at every corner (``bench/ckbuf.sp``).

Threshold pair gain with only the threshold pair degenerated
------------------------------------------------------------

Degenerating only the slicer's threshold pair, to keep each branch's gain above 0.8 at
±125 mV, left the threshold gain G at 0.55 while the branch ratio still missed 0.8. Both
pairs are now copies of each other and both are degenerated with 2.2 kΩ, so G is 1.00
within 0.5 % over ±360 mV and the weakest branch keeps 0.83 of its gain at ss_hot
(``bench/slicer_threshold.sp``).

Divider operating point at the slow corner
------------------------------------------

The TSPC divider's internal nodes float at DC while its clock is stopped, and the
operating point of the demux failed at ss. An extra pull-up in ``div2`` fixed it at tt,
and the demux testbench ramps its supplies from zero.

Lane operating point
--------------------

The whole slice has no operating point that ngspice can find: the self-biased clock
buffers park both clocks at mid-rail, where the StrongARM slicers, the latches and the
TSPC stages have no well-defined state, and the DAC's units run at tens of nA. Gmin and
source stepping failed and the transient operating point ran out of time step. The lane
bench now solves the operating point of the analog part alone (termination, CTLE, bias,
DACs, clock buffers and decoupling, with a 100 GΩ shunt on every node so the undriven
nets solve) and starts the transient from it with ``uic``. The clocked cells set
themselves within a clock cycle, and rst holds the demux while they do.

Bit extraction in the DAC sweep
-------------------------------

The DAC sweep makes the eight bits from one swept voltage. Its first version added
0.01 inside the floor for bit 7, so code 127 read as 255 and the transfer showed a
full-scale jump at mid code. The bits are now taken from the code plus one half, which
never lies near an integer boundary.

Lane sampled 25 ps early
------------------------

The first whole lane at tt gave 34 symbol errors in 128 with every eye closed at the
sampling instant. The bench placed the clock edges for a first symbol at 100 ps, but
the transmitter starts symbols on the 62.5 ps grid, so the first one left at 125 ps and
every sample fell 25 ps ahead of the model's eye centre. The eye 25 ps later was 52 to
66 mV, as the model predicted. The transmitter now starts at exactly two symbol periods
and the clock delay is taken from that time, and the same lane ran with no error.

DAC sweep and lane operating point at the cold corners
------------------------------------------------------

In the first clean-clone sign-off the DAC's DC sweep stopped at code 56 at ss_cold
(Newton carried from one code to the next across a jump of every bit), and the
operating point of the slice's analog part failed at ff_cold with a 100 GΩ shunt. The
DAC transfer is now one operating point a code, each from scratch, and the lane tries
shunts of 100 GΩ, 1 GΩ and 100 MΩ in turn for its starting point. A singular-matrix
warning inside gmin stepping is no longer taken as a failed run, because ngspice
recovers from it; an error, an aborted analysis or a missing end marker still is.
