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

RESULTS_TABLE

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
