* collevel-rx lane operating point, the analog part of the slice alone
*
* The operating point does not converge with the clocks parked at mid-rail in the
* slicers, latches and demux, so the lane bench writes rx_top_op.sp, the slice without
* them, flattens it with lane_slice.sp on the lane's draw into slice_op.sp, and solves
* this deck for the lane's initial state. shunt.sp sets rshunt, which lets the undriven
* demux outputs solve.

.include "corner.sp"
.include "timing.sp"
.include "lane_bench.sp"
.include "codes.sp"
.include "slice_op.sp"
.include "shunt.sp"

.control
op
print all > op.txt
echo analysis_done
.endc
.end
