# rx_logic

`rx_logic` is the digital half of the slice. It takes the demux's 2 GHz words, brings them
to 1 GHz, finds each slicer's zero code with the inputs shorted, trains the thresholds of
both clock phases on the live signal and checks the received PRBS7. Everything runs on
clk1g except the 2:1 stage, which runs on clk2g. Both clocks come from the demux, with
clk1g = clk2g / 2 and rising edges aligned. After reset the logic brings the lane up on its
own, with no register write.

| Port | Direction | Width | Use |
|---|---|---|---|
| clk2g, clk1g | in | 1 | clocks from the demux |
| rst_n | in | 1 | asynchronous reset, active low |
| din | in | 24 | demux word, symbol k in din[3k+2:3k] = {err, msb, lsb}, symbol 0 earliest |
| reg_addr, reg_wdata, reg_we | in | 6, 32, 1 | register access on clk1g |
| reg_rdata | out | 32 | register read, one word after reg_addr |
| data | out | 32 | symbol k of the 1 GHz word in data[2k+1:2k] = {msb, lsb} |
| err | out | 16 | error decision of symbol k in err[k] |
| dac_lines | out | 240 | row and column lines of slicer i's DAC in dac_lines[30i+29:30i], i = 4 × phase + (0 lo, 1 mid, 2 hi, 3 err) |
| cal_short | out | 1 | shorts the slicer inputs during calibration |
| boost | out | 2 | CTLE boost setting, from CTLE_BOOST |

Symbol k of a word belongs to phase k mod 2. The modules are:

| File | Module | Contents |
|---|---|---|
| rx_logic.sv | rx_logic | top level and the code register |
| dac_decode.sv | dac_decode | row and column lines of one DAC, instantiated eight times |
| rx_deserializer.sv | rx_deserializer | 2:1 stage |
| offset_cal.sv | offset_cal | offset calibration |
| level_loop.sv | level_loop | level loop of one phase, instantiated twice |
| bringup.sv | bringup | bring-up sequencer |
| prbs_checker.sv | prbs_checker | PRBS7 checker and error counters |
| rx_registers.sv | rx_registers | control and status registers |
| reset_sync.sv | reset_sync | reset synchronizer, one for each clock |

rst_n asserts every flop at once and is released through a two-flop synchronizer in each
clock domain, so the logic leaves reset on the second edge of each clock after rst_n rises.
Register writes in those two words are lost.

## 2:1 stage

The din word captured on the clk2g edge that coincides with a clk1g rising edge carries
symbols 0 to 7, and the word on the next clk2g edge carries symbols 8 to 15. Both sit in
clk2g flops until the following clk1g edge, so the capture into the clk1g domain has a full
clk2g period from the later word and the hold check is between aligned edges. The demux must
launch its words with that framing, which is how the link model drives the logic.

## Offset calibration

Calibration runs while cal_short is asserted. With every slicer near zero, msb = t_mid and
lsb = t_lo xor t_hi cannot carry three independent decisions, so we calibrate in two
passes. In the first pass hi is parked at code 255, where it always decides 0, and lsb is
lo's own decision. Lo, mid and err are searched together. In the second pass lo is parked at
255, lsb is hi's decision and mid and err sit at their results. A lo slicer beyond the
DAC's reach cannot be parked at a decision of 0, so it spoils hi's pass, just as a hi slicer
beyond reach spoils lo's.

Each pass is a successive approximation over 8 bits followed by two checks, ten trials of
48 words. The first 16 words of a trial let the new codes pass through the DAC, slicer,
demux and 2:1 stage, and the last 32 words (256 decisions a slicer) are counted. A higher
code raises the threshold, so a search trial keeps its bit when more than 128 decisions are
ones. The result r is the last code at which the slicer still decides mostly 1. It is then
checked at r − 3, where at least 192 decisions (75 %) must be ones, and at r + 3, where at
most 64 (25 %) may be. A slicer whose result is 0, 1, 254 or 255, or which fails a check,
sets its bit in cal_fail. Calibration takes 960 words.

For example, a slicer whose input-referred offset is +26 mV on a DAC of 2.6 mV a code with
0 V at code 128 needs −26 mV from its DAC, so it calibrates to r = 117 or 118.

The PRBS still reaches the slicers through the isolation while cal_short is asserted. The
checks hold as long as that feedthrough keeps the outer level below the r ± 3 check points
(7.8 mV at 2.6 mV a code). With an outer level of 180 mV, calibration passed with a
feedthrough of 0.035 and failed the r − 3 check at 0.04 (link model, `collevel_model` on a
triangular pulse of 60 mV peak and a DAC of 2.6 mV a code, seeds 1 to 3).

## Level loops

Each phase has its own level loop. Its levels are 16-bit accumulators in 8.8 DAC codes,
counted from the zero codes, and clamped at 0 and 65,535. Every event adds µ when the
error-sign slicer is above the sample's level and subtracts µ otherwise. µ is 2⁻² code in
acquisition and 2⁻⁶ in tracking (the MU register). L starts from L_INIT, above the expected
level, because from above only true +3 symbols are decided +3. In acquisition a word with no
event lowers the level by µ, so a loop that starts above every sample keeps walking down.

Acquisition has three steps, so that each outer slicer measures its own level in its own
DAC codes. A gain difference between the DACs or threshold pairs of a phase then does not
move its outer thresholds. The logic rebuilds the thermometer as t_mid = msb,
t_hi = msb and not lsb, t_lo = msb or lsb.

| Step | err code | hi code | lo code | Level moved | Event | Sign from |
|---|---|---|---|---|---|---|
| ACQ_ERR | Zerr + L | Zhi + round(2L/3) | Zlo − round(2L/3) | L | +3 (msb and not lsb) | err |
| ACQ_HI | Zerr + round(2L/3) | Zhi + Lhi | Zlo − round(2L/3) | Lhi | msb and err | hi (not lsb) |
| ACQ_LO | Zerr − round(2L/3) | Zhi + round(2Lhi/3) | Zlo − Llo | Llo | not msb and not err | lo (lsb), inverted |
| TRACK | Zerr + L | Zhi + round(2(Lhi + ΔL)/3) | Zlo − round(2(Llo + ΔL)/3) | L | +3 | err |

Lhi and Llo start from L at the end of ACQ_ERR, and ΔL is L less its value at the end of
ACQ_ERR. Mid stays at Zmid. In ACQ_HI the err slicer stands in for hi, so a sample above
2L/3 counts as +3, and hi at Zhi + Lhi gives the sign. ACQ_LO is the mirror image on the −3
symbols, where Llo grows when lo decides 0.

Codes saturate at 0 and 255. While any code of a phase is clamped, its moving level may fall
but not rise, and a code still clamped at the end of any acquisition step ends bring-up in
SAT_FAIL. The clamp flag is registered, so a level can take one more step past the edge.

The product 2L/3 is taken as L × 2731 / 4096, rounded to nearest. The constant is 0.021
code high at full scale, so a value less than 0.021 code below a half rounds up (600 of the
65,536 levels). All other levels give exactly round(2L/3). The moving level reaches its own
code through round(L), which is always exact.

The loop is pipelined for 1 GHz. The votes of a word (two popcounts) are registered, the
level is updated in the next cycle, and the codes are computed from the level registers and
registered at the top level. A decision therefore reaches its own code four words later. The
2/3 terms take two more cycles, one for the sum Lhi + ΔL and one for the product. After every
change of step the loop ignores six words of votes, because those words were decided with
the previous step's codes.

## Bring-up

The sequencer starts when start is set, which it is after reset. Clearing start returns it
to RESET from any state, and setting it again runs the whole bring-up from calibration.

| State | Code | Codes in use | Leaves |
|---|---|---|---|
| RESET | 0 | loops at L_INIT | at once, to CAL, while start is set |
| CAL | 1 | calibration | to SETTLE when calibration ends, to CAL_FAIL on any cal_fail or after CAL_TIMEOUT words |
| SETTLE | 2 | loops at L_INIT | to ACQ_ERR after SETTLE_WORDS |
| ACQ_ERR | 3 | ACQ_ERR | to ACQ_HI after ACQ_ERR_WORDS, or SAT_FAIL |
| ACQ_HI | 4 | ACQ_HI | to ACQ_LO after ACQ_HI_WORDS, or SAT_FAIL |
| ACQ_LO | 5 | ACQ_LO | to CHECK after ACQ_LO_WORDS, or SAT_FAIL |
| CHECK | 6 | TRACK | to TRACK when the PRBS checker locks, to CHECK_FAIL after CHECK_TIMEOUT words, or SAT_FAIL |
| TRACK | 7 | TRACK | stays, or SAT_FAIL |
| CAL_FAIL | 8 | loops at L_INIT | stays |
| SAT_FAIL | 9 | frozen | stays |
| CHECK_FAIL | 10 | frozen | stays |

The loops already track in CHECK. A limit of zero words acts as one word.

Forced codes (force_codes in CONTROL) pause bring-up wherever it stands. The sequencer keeps
its state, its word count and its count of clamped words, the loops keep their levels, and
calibration starts the trial in progress again from its first word, so that no decision
taken at a forced code is counted. After the release each loop drops the votes of six words,
as after a change of step, because those words were decided with the forced codes. A force
and release in TRACK therefore leaves the trained state as it was, and a step interrupted by
a force lasts its own length plus the forced words. Clearing start still returns to RESET.

In CHECK and TRACK a code that stays clamped for 256 words in a row also ends in SAT_FAIL.
A loop can settle below the clamp in ACQ_ERR and reach it only while tracking. For example,
with err DACs at half the gain of the hi DACs, hi at 2L/3 rises above the +3 level before
the err code reaches 255, and the words without a +3 decision then hold L below the clamp.
In TRACK, L climbs on to the clamp and ΔL drags hi and lo with it.

## PRBS checker

The checker takes the 32 bits of a word as msb, lsb of symbol 0, then symbol 1 and so on,
which is the bit order of the bench transmitter. It predicts every bit from the previous
seven with b[n] = b[n−6] xor b[n−7] (x⁷ + x⁶ + 1). Until it locks it reseeds from the last
seven received bits of each word, and it locks after four clean words in a row. A clean word
has no mismatch, and neither its seed nor its own 32 bits are all zero. A stream of zeros
satisfies the recurrence, and it is what a lane of −3 symbols (Gray 00) or a transmitter
whose LFSR has fallen into its all-zero state sends, while PRBS7 never holds seven zeros in
a row. Such a lane therefore never locks, and CHECK ends in CHECK_FAIL.

Once locked the checker runs free. It counts bit errors, symbol errors (a symbol with either
bit wrong) and checked words, each in 32 bits that saturate. The counts start at the first
lock of a bring-up and are cleared while the sequencer is in RESET. The mismatches of a word
are registered, counted in the next cycle and added in the one after.

A locked checker sums the bit errors of its checked words in windows of 64 words, started
again at every lock. When a window passes LOCK_LOSS_BITS (512 from reset, a quarter of its
2,048 bits), the checker declares the lock lost: it reseeds from the received bits, locks
again after four clean words, sets lock_lost in STATUS and adds one to LOCK_LOSSES. A
pattern that has slipped has about half its bits wrong against the free-running prediction,
so it passes 512 within 33 checked words. While the checker hunts, the counts hold and the
sequencer stays in TRACK; the loops go on tracking. LOCK_LOSS_BITS of 2,048 or more never
declares a loss. lock_lost and LOCK_LOSSES are cleared while the sequencer is in RESET.

## DAC lines

Each threshold DAC takes its row and column lines from the logic rather than its binary
code, so the slice holds no decoder. dac_decode makes the lines from the code that the code
register takes on the same clk1g edge and holds them in flops of their own. All lines of a
DAC therefore change together, once a word, and the unit array sees no decoder hazard. The
code register stays: the registers read it back as CODES_0 and CODES_1, and the link model
reads it every word.

Slicer i's DAC takes dac_lines[30i+29:30i], in the order of the tdac ports.

| Bits | Lines | High when |
|---|---|---|
| [29:23] | row7 to row1 | row k: code[7:5] ≥ k |
| [22:16] | row7b to row1b | row k low |
| [15:9] | col6 to col0 | col k: code[4:2] > k |
| [8:2] | col6b to col0b | col k low |
| [1:0] | b1, b0 | code[1:0] |

For example, code 37 (binary 001 001 01) raises row1, col0 and b0 and every
complement but row1b and col0b. Reset puts code 128 on every DAC, which raises row1 to
row4 and every column complement.

## Registers

Addresses are word addresses on reg_addr. Writes take effect on the clk1g edge with reg_we
asserted. Unlisted addresses read 0.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | CONTROL | [0] start, [1] loop_enable, [2] force_codes | 0x3 | start runs bring-up, loop_enable lets the levels move, force_codes drives the DACs from FORCED_CODES and pauses bring-up |
| 0x01 | FORCED_CODES_0 | [31:0] | 0x80808080 | forced codes of slicers 0 to 3, slicer i in bits [8i+7:8i] |
| 0x02 | FORCED_CODES_1 | [31:0] | 0x80808080 | forced codes of slicers 4 to 7 |
| 0x03 | MU | [3:0] acquisition, [7:4] tracking | 0x62 | µ = 2⁻ⁿ code, n up to 8 (larger n acts as 8) |
| 0x04 | L_INIT | [15:0] | 0x6E00 | starting level, 8.8 code (110 codes) |
| 0x05 | SETTLE_WORDS | [15:0] | 16 | length of SETTLE |
| 0x06 | ACQ_ERR_WORDS | [15:0] | 512 | length of ACQ_ERR |
| 0x07 | ACQ_HI_WORDS | [15:0] | 512 | length of ACQ_HI |
| 0x08 | ACQ_LO_WORDS | [15:0] | 512 | length of ACQ_LO |
| 0x09 | CAL_TIMEOUT | [15:0] | 1024 | calibration watchdog in words |
| 0x0A | CHECK_TIMEOUT | [15:0] | 256 | words allowed for PRBS lock |
| 0x0B | CTLE_BOOST | [1:0] boost | 0x1 | CTLE boost setting on the boost output, reset to the product setting |
| 0x0C | LOCK_LOSS_BITS | [11:0] | 512 | bit errors in a window of 64 checked words above which a locked PRBS checker declares its lock lost |
| 0x10 | STATUS | [3:0] state, [4] cal_short, [5] locked, [6] lock_lost | 0x0 | sequencer state, PRBS lock, and a lock lost since bring-up started |
| 0x11 | CAL_FAIL | [7:0] | 0x00 | slicer i failed calibration. A lo or hi slicer beyond the DAC's reach also sets the bit of the other outer slicer of its phase. |
| 0x12 | SATURATION | [1:0] | 0x0 | a code of phase p is clamped now |
| 0x13 | ZERO_CODES_0 | [31:0] | 0x80808080 | zero codes of slicers 0 to 3 |
| 0x14 | ZERO_CODES_1 | [31:0] | 0x80808080 | zero codes of slicers 4 to 7 |
| 0x15 | CODES_0 | [31:0] | 0x80808080 | codes on the DACs, slicers 0 to 3 |
| 0x16 | CODES_1 | [31:0] | 0x80808080 | codes on the DACs, slicers 4 to 7 |
| 0x17 | LEVEL | [15:0] phase 0, [31:16] phase 1 | 0 | L, 8.8 code |
| 0x18 | LEVEL_HI | [15:0] phase 0, [31:16] phase 1 | 0 | Lhi, 8.8 code |
| 0x19 | LEVEL_LO | [15:0] phase 0, [31:16] phase 1 | 0 | Llo, 8.8 code |
| 0x1A | BIT_ERRORS | [31:0] | 0 | PRBS bit errors since the first lock |
| 0x1B | SYMBOL_ERRORS | [31:0] | 0 | PRBS symbol errors since the first lock |
| 0x1C | CHECKED_WORDS | [31:0] | 0 | words checked since the first lock |
| 0x1D | LOCK_LOSSES | [15:0] | 0 | locks lost since bring-up started, saturating |

Status registers show live values, so their reset column is the value during reset. The
levels load L_INIT one word after reset.

CTLE_BOOST sets the CTLE's boost, two bits of switched degeneration capacitance, through
the boost port. It resets to the product setting, BOOST_PRODUCT in `rx_registers.sv` (1,
binary 01), which the CTLE benches, the lane and the model's pulse response all assume. If
characterisation moves the product setting, that localparam is the only line of the logic
to change, and the logic bench follows it. Bring-up never writes the register, so a setting
that firmware writes for a crossing of process and supply holds through restarts until the
next reset.

## Verification

`make test-logic` lints the RTL with `verilator --lint-only -Wall`, synthesises it with
Yosys (`read_slang`, then `synth`) and fails on any latch, then runs the logic bench. The
synthesis gives about 10,950 generic cells. Of the 240 line flops it keeps 208, because
row4, col3, b1 and b0 equal bits of the code register and share its flops. Its longest path,
51 generic gates, runs from a loop's registered votes through the level update into the
level's base (Yosys `ltp` after `synth`, 22 December). The PRBS checker's popcounts have a
cycle of their own, which took its path from the mismatches into the bit error counter (53
gates before) off the top.

The logic bench (`build/model/logic_bench`, run from the project root) brings rx_logic up
on the link model with a synthetic link: a pulse of 60 mV sin² over 140 ps (cursors of
1.7 mV either side), DACs of 2.6 mV a code with 0 V at code 128, 1 mV of slicer noise and a
feedthrough of 0.02 during calibration. It reads no corner. Its runs last 6,000 words
(6,100 in the forced-codes case and 7,000 in the force in ACQ_HI), and each case counts its
failed checks. Each case ends in the state it must and checks the registers it names.

| Case | Expected |
|---|---|
| nominal, no register write | every state in order, TRACK with no PRBS error, zero codes 127 or 128, err, hi and lo codes within 2 of 128 + L, 128 ± 2L/3 |
| offsets of ±15 to ±30 mV, both signs, on every slicer | zero codes within 1.5 codes of 127.5 − offset / 2.6 mV and on the right side, clean TRACK |
| +0.40 V on mid of phase 1, −0.40 V on err of phase 0 | CAL_FAIL with exactly those two cal_fail bits |
| −0.40 V on hi of phase 0 | CAL_FAIL with hi's bit set. Lo's bit may be set too, because hi then decides 1 at code 255 and spoils lo's pass. |
| err slicers at −0.17 V, so the 180 mV level needs an err code near 262 | SAT_FAIL at the end of ACQ_ERR, err codes at 255, L never above L_INIT |
| outer level near 375 mV, beyond the 333 mV reach, with ideal isolation | SAT_FAIL at the end of ACQ_ERR, err codes at 255, L within 8 codes of the clamp |
| err DACs at half gain (166 mV reach) | SAT_FAIL from TRACK |
| DAC gains from 0.90 to 1.10 within each phase | hi, lo and err thresholds within 1.5 of their own codes of +2/3, −2/3 and 1 times the outer level, clean TRACK |
| calibration with the transmitter live | zero codes within one code of a run with perfect isolation, clean TRACK |
| forced codes, held in RESET, then started with other settings | forced codes on the DACs, bring-up starts on the write, ACQ_ERR lasts the written 400 words |
| from word 4,000, mid of phase 0 forced to 255 and hi to 0, with LOCK_LOSS_BITS at 4,095 | every phase 0 symbol wrong: PRBS symbol errors within 1 % of the model's count, 1.25 ± 0.03 bit errors a symbol error, still locked |
| CTLE_BOOST on rx_logic alone: two resets, writes of 1, 3, 0, 1 and 2 with bits [31:2] set, then writes to 0x0A, 0x0C and CONTROL | boost and the read-back at the product setting in and after each reset, at the written value after each write, unchanged by the other writes |
| 2 written to CTLE_BOOST before start, 3 written in ACQ_HI | clean TRACK, boost at 2 and then 3 on every word |
| every symbol −3 (a transmitter LFSR in its all-zero state) | CHECK_FAIL 256 words after CHECK began, never locked, no word checked |
| the two bits of each symbol swapped before the Gray map | the loops train, then CHECK_FAIL 256 words after CHECK began, never locked, no word checked |
| CAL_TIMEOUT of 500 words | CAL_FAIL 500 words after CAL began, cal_fail clear |
| a 13 mV rms band on lo, mid and err of phase 1 and hi of phase 0 | CAL_FAIL with exactly those four bits, each zero code within 8 of 127.5 and inside 2 to 253 |
| lo of phase 0 at +0.3 mV from code 128 to 131, err of phase 1 at −0.3 mV from code 125 to 128, ideal isolation | CAL_FAIL with exactly those two bits, zero codes 127 and 128: only r + 3 can fail the first and only r − 3 the second |
| +328.9 mV on mid of phase 0, −328.9 mV on err of phase 1 | results 1 and 254, which pass both checks, and CAL_FAIL with exactly those two bits |
| hi DAC of phase 0 at half gain, then lo DAC of phase 1 at half gain, in separate runs | SAT_FAIL at the end of ACQ_HI with that hi code at 255, and at the end of ACQ_LO with that lo code at 0 |
| both err codes forced to 0 for 1,000 words in TRACK and released; codes forced for 1,000 words in ACQ_HI; forced for 300 words in CAL; forced for 1,000 words from the first TRACK word with the err DACs at half gain | clean TRACK and L, Lhi and Llo unchanged while forced, every code within one of its trained value 10 words after the release; ACQ_HI lasts 1,512 words; CAL lasts 1,260 to 1,308 words with zero codes within one of the run without the force; SAT_FAIL 1,000 to 1,020 words later than without the force |
| the transmitter one symbol ahead from word 4,000 | TRACK to the end, one lock lost and lock_lost set, locked again, 513 to 2,560 bit errors, no wrong symbol by the model's count |

The bench also compiles the RTL with Icarus and runs `tb/rx_logic_reset_tb.sv`, which
holds reset for eight words with every input unknown, then drives the inputs and runs
3,000 words through bring-up while it reads every register, then resets again with the
inputs driven. It checks every output in the middle of each word. The bench prints:

| Figure | Meaning |
|---|---|
| failures | failed checks over all cases, plus one if the reset test could not run |
| cases | cases run |
| reset_unknowns | samples of an output with an x or z bit after reset, left out if the reset test could not run |
| cpu_s | CPU seconds of the bench and its Icarus run |

On the synthetic link the nominal bring-up leaves calibration at word 963, reaches TRACK at
word 2,523 and then checks 3,473 words with no PRBS error. Its settle_words, counted from the
end of calibration, is 1,555, set by the three 512-word acquisition steps. A whole bench run
of 18 cases took 3.4 to 4.0 CPU seconds (`make test-logic`, runs of 22 December).

`make test-logic-mutants` checks that the bench catches broken logic. Each patch in
`tests/faults/logic` is a deliberate test bug that removes one failure path or one hold: the
calibration watchdog, the CHECK_FAIL branch, the range check, the check at r + 3 or at
r − 3, SAT_FAIL at the end of ACQ_ERR, ACQ_HI or ACQ_LO or after 256 clamped words in TRACK,
the all-zero rule, the loss of lock, and the holds of the loops, the sequencer and
calibration while codes are forced. The target builds each mutant in a copy of `rtl`,
`model` and `tools` and runs the bench on it. It fails when the bench passes a mutant that
`signoff/pending` does not list as a miss (a line `logic_mutant_NAME` with its reason), and
always when a patch does not apply, a copy does not build or the bench prints no failures
figure. On 22 December it caught all 14
in about 8 CPU minutes, user and system time (1.1 minutes of wall time on 8 cores).

`make test-dac-lines` compiles the RTL with Icarus and runs `tb/dac_lines_tb.sv`, which
forces every code onto every DAC through FORCED_CODES (DAC i at (n + 37 i) mod 256 in
round n) and prints the lines. The test compares each DAC's lines after reset and in every
round with the decode that the SPICE benches use (`dac_code_lines` in
`tools/bench/dac.cpp`), and it must also fail on a decoder whose rows start one code late.
