Lane on a mismatch draw
=======================

The lane bench (``collevel_bench lane``) sends the PRBS7 PAM4 pattern at 16 GBd through the
channel and the package supply into the whole slice on transistors, ``rx_top`` with its
``demux14``, and compares the received symbols with those sent. Every transistor instance
of the slice carries mismatch draw 1 (12 mV σ of threshold shift), and the codes come from
the Verilated rx_logic, which calibrated and trained on the link model with that draw's
own thresholds. The lane therefore checks that the logic's codes trim the offsets of the
devices the lane actually simulates.

Draw 1 is the trim bench's draw 1. Each device's shift is keyed by its path under ``xrx``
(for example ``xrx.xdac3.<device>``), and the trim bench places its blocks alone under
the same paths, so both benches see the same devices (see "Offset trim").

How the lane is built
---------------------

1. Blocks on the draw. The front end's output offset with cal_short asserted and
   released, the eight DACs at every code and each slicer's referral are measured on
   draw 1 as in the trim bench, in the run's ``trim_draw1`` folder. Slicer i's
   table gives its threshold at the slicer input against code, offset included.
2. Pulse and aperture. These decks stay on nominal devices. Their threshold common mode
   is the mean of the eight DACs' (vthp + vthn) / 2 at code 128 on the draw.
3. Model. ``collevel_model`` runs with the eight tables and ``offset_v_i`` set to minus
   the front end's offset with cal_short asserted. It gives the zero codes, the final
   codes and the sampling instant τ. A bring-up that ends anywhere but TRACK fails the
   bench.
4. Slice. The bench flattens ``bench/lane_slice.sp`` (the ``xrx`` instance and the
   logic's input load) down to transistors with the draw written on each, into
   ``slice.sp`` in the lane folder, which ``bench/lane.sp`` includes. The operating point
   deck ``bench/lane_op.sp`` gets ``slice_op.sp``, the analog part flattened on the same
   draw, so the initial state belongs to the same devices.
5. Transient and comparison, as on nominal devices.

Each phase is judged against the thresholds of its own slicers at their final codes, read
from their tables and referred to the signal by taking off the front end's offset in
operation. The eye samples at the slicer input have the same offset taken off, so the
threshold margin sees exactly what each slicer decides. The eye heights and width do not
depend on it.

The lane prints these figures beside those it printed on nominal devices:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - draw
     - the mismatch draw of the slice (1)
   * - ctle_offset_cal_mv, ctle_offset_run_mv
     - the front end's output offset with cal_short asserted and released
   * - threshold_cm_mv
     - threshold common mode used by the pulse and aperture decks
   * - zero_code0 to zero_code7
     - each slicer's zero code from offset calibration
   * - code0 to code7
     - each slicer's final code
   * - threshold_P_lo_mv, threshold_P_mid_mv, threshold_P_hi_mv
     - signal-referred thresholds of phase P (0 or 1) at the final codes
   * - threshold_margin_phase0_mv, threshold_margin_phase1_mv
     - smallest threshold margin of each phase, whose worst is threshold_margin_mv

The model bench uses the same draw for its slicer tables and offsets (see "Model bench").
