# collevel-rx: build, lane and tests

BUILD ?= build
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
SIGNOFF ?= signoff
CONFIG := signoff/collevel.toml

.PHONY: all lane test test-units test-measure test-dac test-dac-slicer test-dac-lines test-trim test-kick test-dac-bank test-mismatch test-model-bench \
	test-spice test-model-terms test-lane-deck clean

all: $(BUILD)/tools/collevel_bench $(BUILD)/tools/collevel_flatten model

include tools/tools.mk
include model/model.mk

# lane bench
BENCH_SOURCES := tools/bench/lane.cpp tools/bench/characterise.cpp tools/bench/kick.cpp tools/bench/measure.cpp tools/bench/spice.cpp \
	tools/bench/corner.cpp tools/bench/mismatch.cpp tools/bench/dac.cpp tools/bench/dac_slicer.cpp tools/bench/model_bench.cpp tools/bench/model_terms.cpp tools/bench/trim.cpp tools/bench/draw.cpp tools/bench/dac_bank.cpp \
	tools/txpwl.cpp
BENCH_OBJECTS := $(patsubst %.cpp,$(BUILD)/obj/%.o,$(BENCH_SOURCES))

$(BUILD)/obj/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -MMD -MP -Itools -c $< -o $@

$(BUILD)/tools/collevel_bench: $(BENCH_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/tests/test_measure: $(BUILD)/obj/tests/test_measure.o $(BUILD)/obj/tools/bench/measure.o \
		$(BUILD)/obj/tools/bench/spice.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

test-measure: $(BUILD)/tests/test_measure
	$(BUILD)/tests/test_measure tests/cases

$(BUILD)/tools/collevel_flatten: $(BUILD)/obj/tools/bench/flatten_main.o $(BUILD)/obj/tools/bench/mismatch.o \
		$(BUILD)/obj/tools/bench/spice.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/tests/test_mismatch: $(BUILD)/obj/tests/test_mismatch.o $(BUILD)/obj/tools/bench/mismatch.o \
		$(BUILD)/obj/tools/bench/spice.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/tests/test_dac: $(BUILD)/obj/tests/test_dac.o $(filter-out $(BUILD)/obj/tools/bench/lane.o,$(BENCH_OBJECTS))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

test-dac: $(BUILD)/tests/test_dac
	$(BUILD)/tests/test_dac tests/cases

$(BUILD)/tests/test_dac_lines: $(BUILD)/obj/tests/test_dac_lines.o $(filter-out $(BUILD)/obj/tools/bench/lane.o,$(BENCH_OBJECTS))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

# The benches' DAC lines against rx_logic's on Icarus. The test must also fail on a decoder
# whose rows start one code late and on a machine without Icarus.
DAC_LINES_RUN := $(BUILD)/test_dac_lines_run

test-dac-lines: $(BUILD)/tests/test_dac_lines
	@rm -rf $(DAC_LINES_RUN) && mkdir -p $(DAC_LINES_RUN)/broken/tb
	$(BUILD)/tests/test_dac_lines tests/cases rtl $(DAC_LINES_RUN)/rtl
	@cp rtl/*.sv $(DAC_LINES_RUN)/broken && cp rtl/tb/* $(DAC_LINES_RUN)/broken/tb
	@patch -s -p2 -d $(DAC_LINES_RUN)/broken < tests/cases/dac_lines/rows_one_code_late.patch
	@! $(BUILD)/tests/test_dac_lines tests/cases $(DAC_LINES_RUN)/broken $(DAC_LINES_RUN)/broken_run \
		> $(DAC_LINES_RUN)/broken.txt
	@! env PATH=/nonexistent $(BUILD)/tests/test_dac_lines tests/cases rtl $(DAC_LINES_RUN)/no_icarus \
		> $(DAC_LINES_RUN)/no_icarus.txt 2>&1
	@echo "DAC lines faults: the late rows and the missing Icarus both caught"

$(BUILD)/tests/test_model_bench: $(BUILD)/obj/tests/test_model_bench.o \
		$(filter-out $(BUILD)/obj/tools/bench/lane.o,$(BENCH_OBJECTS))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

test-model-bench: $(BUILD)/tests/test_model_bench
	$(BUILD)/tests/test_model_bench tests/cases
# The model's parameter reader checks the lines that the benches write for it.
$(BUILD)/tests/test_model_terms: $(BUILD)/obj/tests/test_model_terms.o $(BUILD)/obj/model/link.o \
		$(filter-out $(BUILD)/obj/tools/bench/lane.o,$(BENCH_OBJECTS))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

test-model-terms: $(BUILD)/tests/test_model_terms
	@mkdir -p $(BUILD)/test_model_terms_run
	$(BUILD)/tests/test_model_terms tests/cases $(BUILD)/test_model_terms_run

$(BUILD)/tests/test_trim: $(BUILD)/obj/tests/test_trim.o $(filter-out $(BUILD)/obj/tools/bench/lane.o,$(BENCH_OBJECTS))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

test-trim: $(BUILD)/tests/test_trim
	@rm -rf $(BUILD)/test_trim_run
	@mkdir -p $(BUILD)/test_trim_run
	$(BUILD)/tests/test_trim tests/cases $(BUILD)/test_trim_run

$(BUILD)/tests/test_kick: $(BUILD)/obj/tests/test_kick.o $(filter-out $(BUILD)/obj/tools/bench/lane.o,$(BENCH_OBJECTS))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

test-kick: $(BUILD)/tests/test_kick
	$(BUILD)/tests/test_kick tests/cases

$(BUILD)/tests/test_dac_bank: $(BUILD)/obj/tests/test_dac_bank.o $(filter-out $(BUILD)/obj/tools/bench/lane.o,$(BENCH_OBJECTS))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

test-dac-bank: $(BUILD)/tests/test_dac_bank
	$(BUILD)/tests/test_dac_bank tests/cases

$(BUILD)/tests/test_dac_slicer: $(BUILD)/obj/tests/test_dac_slicer.o $(filter-out $(BUILD)/obj/tools/bench/lane.o,$(BENCH_OBJECTS))
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

test-dac-slicer: $(BUILD)/tests/test_dac_slicer
	$(BUILD)/tests/test_dac_slicer

$(BUILD)/tests/test_spice: $(BUILD)/obj/tests/test_spice.o $(BUILD)/obj/tools/bench/spice.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

test-spice: $(BUILD)/tests/test_spice
	@rm -rf $(BUILD)/test_spice_run
	@mkdir -p $(BUILD)/test_spice_run
	$(BUILD)/tests/test_spice $(BUILD)/test_spice_run

$(BUILD)/tests/test_lane_deck: $(BUILD)/obj/tests/test_lane_deck.o $(BUILD)/obj/tools/bench/spice.o
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

test-lane-deck: $(BUILD)/tests/test_lane_deck
	$(BUILD)/tests/test_lane_deck tests/cases $(BUILD)/test_lane_deck_run

test-mismatch: $(BUILD)/tests/test_mismatch
	@mkdir -p $(BUILD)/test_mismatch_run
	$(BUILD)/tests/test_mismatch tests/cases $(BUILD)/test_mismatch_run

-include $(wildcard $(BUILD)/obj/*/*.d $(BUILD)/obj/*/*/*.d)

# the lane at the typical corner
lane: all
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# unit tests, then the sign-off run
test-units: all
	@tools/run_tests.sh $(MAKE) test-measure test-dac test-dac-slicer test-dac-lines test-trim test-kick test-dac-bank test-mismatch test-model-bench test-spice test-model-terms test-lane-deck test-prbs \
		test-channel test-crossed test-model test-logic test-logic-mutants

test: test-units
	$(SIGNOFF) run $(CONFIG)
	@echo "== signoff/pending =="
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# plots from a recorded lane run at the typical corner (make lane first)
LANE_RUN ?= build/signoff/collevel.sim.lane/spec/lane/tt

plot-eye:
	@test -s $(LANE_RUN)/lane/eye.txt || (echo "no lane run in $(LANE_RUN), run make lane" && false)
	gnuplot -e "set terminal png size 640,400; \
		set output 'doc/plots/eye_tt.png'; \
		set xlabel 'Time from the sampling instant (ps)'; set ylabel 'vop - von (mV)'; \
		set xrange [-62:62]; set grid; set key off; \
		plot '$(LANE_RUN)/lane/eye.txt' using 1:2 with lines lw 0.5 lc rgb '#1f4e9c'"

plot-trace:
	@test -s $(LANE_RUN)/model/trace.csv || (echo "no lane run in $(LANE_RUN), run make lane" && false)
	gnuplot -e "set terminal pngcairo size 640,400 font ',10'; \
		set output 'doc/plots/training_tt.png'; set datafile separator ','; \
		set xlabel 'Word (1 GHz)'; set ylabel 'DAC code'; set grid; set yrange [0:300]; set key top center horizontal; \
		set xrange [0:3000]; \
		plot '$(LANE_RUN)/model/trace.csv' every ::1 using 1:(\$$4) with lines lw 2 title 'lo', \
		'' every ::1 using 1:(\$$5) with lines lw 2 title 'mid', \
		'' every ::1 using 1:(\$$6) with lines lw 2 title 'hi', \
		'' every ::1 using 1:(\$$7) with lines lw 2 title 'err'"

.PHONY: plot-eye plot-trace
