# collevel-rx

collevel-rx is a 16 GBd PAM4 receiver slice (32 Gb/s) for the ports of a switch or
retimer chip, designed on the ASAP7 predictive FinFET kit at 0.7 V. Instead of a VGA
that scales the signal to fixed thresholds, the slice moves its thresholds to the signal.
Each clock phase has an error slicer at the outer level L, and on every symbol decided +3
the sign of its error is integrated into L. This is the decision-directed gain detector
and integrating loop filter of MDFE read channels ("Feedback Design for Sampled Analog:
Phase and Gain Detection in MDFE", sections 4.1.2 and 4.3), with the loop gain switched
from an acquisition value to a tracking value. The outer data thresholds follow at ±2L/3.

```
 bench TX -- AC caps -- channel (RLGC, 8 dB at 8 GHz) -- pads 150 fF --+      die
                                                                         v
       +---------+    +------+  vop/von  +-- 4 StrongARM slicers (lo mid hi err) -- SR latch --+-- t2b --+ phase 0
 inp ->| rx_term |--->| ctle |---------->+      ^ 8-bit tdac each                              |         |
 inn ->| 50 ohm  |    +------+           +-- 4 StrongARM slicers (lo mid hi err) -- SR latch --+-- t2b --+ phase 1
       +---------+       ^ bias <- iref         ^ ckbuf x2 <- ckp, ckn (8 GHz)                            |
        cal_short                                                                     demux14 (TSPC 1:4) v
                                                            dout[23:0] at 2 GHz, clk2g, clk1g -> rx_logic
```

The analog slice is hand-written SPICE in `cells/`, one subcircuit a file. The level loop
is SystemVerilog in `rtl/`, and the link model that trains it is C++ in `model/`, built
around the Verilated loop. The lane bench in `tools/bench/` characterises the blocks at
the corner it is given, runs the model to find the loop's codes, and then simulates the
whole slice on transistors with those codes, through the channel and the package supply.

## Results

The figures below come from one `signoff run` of `signoff/collevel.toml` on a clean clone
(19 December, nominal devices, no mismatch draw). Every lane figure is from the schematic
(transistors with the estimated 0.15 fF wire loads), with the PRBS7 pattern sent through
the channel and the package supply. The lane compares 128 symbols a corner, which proves
the data path and the codes but no low error rate.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| symbols compared / symbol errors | 128 / 0 | 128 / 0 | 128 / 0 | 128 / 0 | 128 / 0 | at least 127 / 0 |
| worst eye at the slicer input (mV) | 51.9 | 34.3 | 30.1 | 73.0 | 67.1 | at least 30 at ss |
| eye width (UI) | 0.48 | 0.34 | **0.27** | 0.61 | 0.62 | at least 0.30 at ss |
| smallest threshold margin (mV) | 22.5 | 9.3 | 6.3 | 30.8 | 28.0 | printed |
| on-die supply noise (mVpp) | 0.83 | 0.62 | 0.67 | 1.15 | 1.23 | at most 40 at ss |
| energy (pJ/bit) | 0.042 | 0.037 | 0.036 | 0.048 | 0.051 | at most 0.6 at tt |
| level ratio at the slicer input | 0.956 | 0.907 | 0.917 | 0.961 | 0.965 | |
| model's middle eye against the transistors (%) | 1.1 | **24.8** | 12.0 | 0.9 | 0.6 | at most 20 |
| loop codes lo / mid / hi / err | 68 / 127 / 186 / 215 | 65 / 128 / 191 / 222 | 54 / 128 / 202 / 238 | 79 / 128 / 177 / 200 | 87 / 128 / 169 / 190 | |

A later clean-clone run, after the lane's starting point moved to a 1 GΩ shunt, gave the
same symbols and errors and eyes within 0.1 mV (ss_hot 34.4 mV, ss_cold 30.1 mV), and
ended in `SIGNOFF OPEN` with every failed row on the pending list. Two binding rows are
missed and stand in `signoff/pending`: the eye width at ss_cold
(0.272 UI) and the model's agreement at ss_hot (24.8 %). The CTLE peaks 9.6 dB (ss_hot)
and 10.1 dB (ss_cold) at 8 GHz over its DC gain with eight slicers as its load
(`bench/ctle.sp`, schematic), against at least 6 dB.

Plots in `doc/plots/`: `channel_loss.png` is the channel's SDD21 from `make plot-channel`
(schematic of the RLGC ladder, no pads), `eye_tt.png` the slicer input around every
sampling instant of the tt lane and `training_tt.png` the model's codes during training
at tt, both from the sign-off run above (`make plot-eye plot-trace` on its run folder).
The eye shows that the model's sampling instant sits about 15 ps ahead of the centre of
the transistors' eye at tt, which costs eye height that a later clock-phase step can win
back.

The codes come from the link model, which trains both phases' level loops on the pulse
response and DAC transfer measured at the same corner. With nominal devices there is no
offset calibration yet, so every zero code is the DAC code whose threshold is nearest
0 V. Every row that is not met or not built is listed, with its reason, in
`signoff/pending`.

## Running

The project needs `signoff`, the sign-off tool installed on the design machines. Only a
run whose last line reads `SIGNOFF PASS` is signed off. Rows that are not met yet are
listed in `signoff/pending`, and a run with open rows ends in `SIGNOFF OPEN`.

| Command | What it does |
|---|---|
| `make lane` | builds everything and runs the lane at the typical corner (`signoff sim`) |
| `make test` | builds everything, runs the unit tests and then `signoff run` on `signoff/collevel.toml`, and prints the pending list |

Both start from a fresh clone. `.ci/run` installs the Debian packages that the build uses
(`gnuplot-nox`, `libfftw3-dev`) and then calls `make test`. ngspice, Verilator, Icarus and
the ASAP7 kit under `$PDK_ROOT` come with the design machines.

Other targets: `make channel` regenerates `bench/channel.sp` from `tools/chgen.cpp`,
`make plot-channel` draws the channel's loss, `make model` and `make test-model` build and
test the link model.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | the slice's subcircuits, `rx_top` at the top |
| `bench/` | the generated channel and block testbenches |
| `rtl/` | the level loop |
| `model/` | the link model around the Verilated loop |
| `tools/` | the lane bench, the channel generator, the pattern and transmitter |
| `tests/` | unit tests, their cases and fixtures |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | design review table, failure notes, CPU ledger, plots |
