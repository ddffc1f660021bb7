* collevel-rx lane: the slice through package and channel, PRBS7 PAM4 at 16 GBd
*
* The lane bench writes the run's pieces into its lane folder and runs this deck there.
* To rerun it by hand, go to that folder (build/signoff/collevel.sim.lane/spec/lane/tt/lane
* for a run at tt) and type: ngspice -b ../../../../../../../bench/lane.sp
* The folder holds corner.sp (models, leaf cells and wire scale), timing.sp (clock phase,
* reset and stop time), tx.sp, codes.sp (the logic's codes and boost setting), slice.sp,
* ic.sp and a .spiceinit that loads the OSDI models. slice.sp is lane_slice.sp with rx_top and demux14 flattened down to their
* transistors, each carrying its delvtrand of mismatch draw 1 (12 mV sigma), keyed by its
* path under xrx as in the trim bench.

.include "corner.sp"
.include "timing.sp"
.include "lane_bench.sp"
.include "codes.sp"
.include "slice.sp"

* Start from the operating point of the analog part. The clocked logic sets itself
* within a cycle, and rst holds the demux. ic.sp leaves out vsup, because KLU cannot
* place an .ic between a voltage source and an inductor and then skips the transient.
.include "ic.sp"

* A 3 ps maximum step kept every data bit, the three eyes within 0.8 mV and the threshold
* margin within 0.9 mV of a 2 ps run at tt, with 22 % fewer time points (CPU ledger, Lane
* transient at a 3 ps step). Error-slicer decisions within a few mV of their level do move.
.options klu
.csparam tran_stop={stop}
.tran 1p {stop} 0 3p uic

.control
run

* A transient that stops early can still exit 0, and linearize would pad its waveforms
* with zeros up to the stop time, so nothing is written and no end marker is printed
* unless the last time point reached the stop time.
let tran_end = time[length(time) - 1]
if tran_end lt tran_stop - 1e-15
  echo transient ended at $&tran_end s before its stop time
else
  linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16) v(dout17) v(dout18) v(dout19) v(dout20) v(dout21) v(dout22) v(dout23) v(clk2g) v(clk1g) v(xrx.vop) v(xrx.von) v(xrx.ck0) v(xrx.ck1) v(ckpsrc) v(cknsrc) v(vdd_die) v(vss_die) i(vsup)
  set wr_singlescale
  set wr_vecnames
  wrdata lane.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(dout16) v(dout17) v(dout18) v(dout19) v(dout20) v(dout21) v(dout22) v(dout23) v(clk2g) v(clk1g) v(xrx.vop) v(xrx.von) v(xrx.ck0) v(xrx.ck1) v(ckpsrc) v(cknsrc) v(vdd_die) v(vss_die) i(vsup)
  echo analysis_done
end
.endc
.end
