Model bench
===========

``collevel_bench model`` runs the link model with ``rx_logic`` on terms that it measures
itself at the run's corner. It shares no results with the lane bench. It characterises the
blocks with short simulations, writes the model's input files into its ``model`` folder,
and runs ``build/model/collevel_model`` with a 20 mV, 1 MHz supply ripple over 4,000 words
of tracking. It then prints the model's figures beside the terms it used.

The bench fails when a simulation fails, a measured term is not a number or lies outside
what the model accepts, the model exits non-zero or a figure is missing from
``model.txt``.

Terms
-----

Every deck below is written by the bench from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.
The threshold tables come from the front end, DAC bank and slicers on mismatch draw 1, the
lane's draw, and every other deck runs on nominal devices. The CPU times are those of the
tt run on nominal devices in the results below.

.. list-table::
   :header-rows: 1

   * - Term
     - Model input
     - Deck and measurement
     - CPU (s)
   * - h
     - ``pulse.csv``
     - The lane's pulse deck (+3 then −3 through the channel into the loaded CTLE with
       eight clocked slicers)
     - 64
   * - V_i and V_os,i at VDD
     - ``dac0.csv`` to ``dac7.csv`` (``dac.csv`` repeats slicer 0's), ``offset_v_i``
     - The lane's draw measurement (see "Lane on a mismatch draw"): all eight DACs counted
       through every code, each referred to the slicer input through its own slicer's
       bisection at five DAC differences. ``offset_v_i`` is minus the front end's output
       offset with cal_short asserted.
     - 162 on nominal devices
   * - f
     - ``ctle_curve.csv``
     - ``front_end.sp``, a DC sweep of the transmitter's difference from −1.6 V to +1.6 V in
       50 mV steps, through 50 Ω a side into ``rx_term`` and the CTLE with eight slicers in
       reset. The prediction x is the sweep times the small-signal gain at 0 V, and y is
       vop − von less its value at 0 V.
     - 6
   * - V_i at VDD ± 20 mV
     - ``dac0_minus20mv.csv``, ``dac0_plus20mv.csv`` and so on to slicer 7
     - ``dac_supply.sp``, a DC sweep of the supply over VDD ± 20 mV at codes 0, 32, …, 224
       and 255 on one nominal DAC. The shift from VDD is interpolated linearly between
       these codes, added to each DAC's own count on the draw and referred through its
       slicer's referral at VDD.
     - 44
   * - dac_pole_ps
     - ``params.txt``
     - ``pole.sp``, a step of code 64 to 192 (bit 7 alone) with the slicer in reset as
       load. The time constant is t(86.5 %) − t(63.2 %), so the decoder's delay drops out.
     - 14
   * - kick_v
     - ``params.txt``
     - ``kick.sp``, the front end, clock buffers, decap and eight clocked slicers behind the
       package of ``lane_bench.sp`` with a quiet transmitter. Phase 0's thresholds sit
       200 mV to either side, so its four slicers decide all 1 in one run and all 0 in the
       other. kick_v is half the difference of vop − von at phase 1's clock edges.
     - 26
   * - k_g_per_v
     - ``params.txt``
     - ``front_end.sp``, the small-signal gain at VDD ± 20 mV (a ±50 mV sweep), as a
       relative change per volt
     - in f
   * - k_os_v_per_v
     - ``params.txt``
     - ``slicer_supply.sp``, the slicer's input threshold at a zero DAC difference by
       bisection at VDD ± 20 mV, each with that supply's CTLE output and DAC common modes
     - 6
   * - k_tau_ps_per_v
     - ``params.txt``
     - ``kick.sp``, the clock buffer's delay from the bench clock to ck0 at VDD/2 in two
       short runs at VDD ± 20 mV
     - in kick_v
   * - droop_v_per_ma, load_ma
     - ``params.txt``
     - The package's 0.1 Ω gives 1e-4 V/mA. The load is the mean supply current of
       ``kick.sp`` over its last two clock periods plus eight DACs and the reference from
       ``dac_supply.sp``.
     - none

The model's other settings are those of the lane (seed 1, 6,000 words, ``acq_words`` 512,
L_INIT 110, 1 mV rms noise), and the margin estimate assumes 1 mV rms noise and 0.02 UI
rms jitter.

The bisection for k_os resolves 0.05 mV, so at nominal devices, where the slicer is
symmetric, k_os is at that resolution (±0.005 V/V). The supply tables use the slicer
referral measured at VDD, so a change of the slicer's threshold gain with the supply is
not in them. k_tau holds the clock buffer only. The aperture and the CTLE's delay also
move with the supply and are left out. The load leaves out the demux and the logic.

Results
-------

The figures below come from one run of ``collevel_bench model`` at each corner, model on
schematic terms.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - settle_words
     - 1,581
     - 1,587
   * - ripple_errors
     - 0
     - 0
   * - margin_mv (1 mV rms, 0.02 UI rms)
     - 33.16
     - 4.03
   * - eye_mid_mv
     - 91.26
     - 84.64
   * - symbols_per_s
     - 1.90e6
     - 1.79e6
   * - Small-signal gain (V/V)
     - 0.271
     - 0.275
   * - dac_pole_ps
     - 725
     - 902
   * - kick_v (mV)
     - +0.21
     - +0.06
   * - k_g_per_v
     - 0.82
     - 1.14
   * - k_os_v_per_v
     - +0.0049
     - −0.0024
   * - k_tau_ps_per_v
     - −31.5
     - −47.8
   * - load_ma
     - 1.82
     - 1.35
   * - cpu_s
     - 327
     - 357

The lane's own steps take most of the CPU time. The DAC counter alone takes about 130 s at
tt, and the pulse deck 64 s, while the new terms add about 100 s. At ss_cold the counter
failed once with trap and ran again with gear, which added about 60 s.

The margin estimate at ss_cold is 4.03 mV, below the 10 mV of its stretch row. The
margin is set by the ISI and by the slope of the samples at the instant, and neither the
ripple nor the kickback enters it. The ripple run itself made no errors at either corner.
