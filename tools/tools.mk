# Channel generator, PRBS pattern and bench transmitter

BUILD ?= build
TOOLS_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
CHANNEL_RUN = $(BUILD)/test_channel_run

$(BUILD)/tools:
	mkdir -p $@

$(BUILD)/tools/chgen: tools/chgen.cpp | $(BUILD)/tools
	$(CXX) $(TOOLS_CXXFLAGS) -o $@ $<

$(BUILD)/tools/txpwl.o: tools/txpwl.cpp tools/txpwl.hpp tools/prbs.hpp | $(BUILD)/tools
	$(CXX) $(TOOLS_CXXFLAGS) -c -o $@ $<

$(BUILD)/tools/test_prbs: tests/test_prbs.cpp $(BUILD)/tools/txpwl.o tools/prbs.hpp tools/txpwl.hpp
	$(CXX) $(TOOLS_CXXFLAGS) -Itools -o $@ $< $(BUILD)/tools/txpwl.o

$(BUILD)/tools/test_channel: tests/test_channel.cpp $(BUILD)/tools/txpwl.o tools/txpwl.hpp
	$(CXX) $(TOOLS_CXXFLAGS) -Itools -o $@ $< $(BUILD)/tools/txpwl.o

channel: $(BUILD)/tools/chgen
	$(BUILD)/tools/chgen bench/channel.sp

# The committed channel must match its generator before it is simulated
test-channel: $(BUILD)/tools/chgen $(BUILD)/tools/test_channel
	$(BUILD)/tools/chgen $(BUILD)/tools/channel.sp > /dev/null
	cmp $(BUILD)/tools/channel.sp bench/channel.sp || \
		(echo "bench/channel.sp is stale, run make channel" && false)
	$(BUILD)/tools/test_channel tests/test_channel.sp $(CHANNEL_RUN)

test-prbs: $(BUILD)/tools/test_prbs
	$(BUILD)/tools/test_prbs

plot-channel: test-channel
	mkdir -p doc/plots
	gnuplot -e "set terminal pngcairo size 640,400 font ',10'; \
		set output 'doc/plots/channel_loss.png'; \
		set xlabel 'Frequency (GHz)'; set ylabel 'SDD21 (dB)'; \
		set xrange [0:32]; set yrange [-20:0]; set grid; set key off; \
		plot '$(CHANNEL_RUN)/sdd21.dat' using 1:2 with lines lw 2 lc rgb '#1f4e9c', \
		'$(CHANNEL_RUN)/sdd21_8ghz.dat' using 1:2 with points pt 7 ps 1.2 lc rgb '#c0392b', \
		'' using 1:2:(sprintf('  %.2f dB at 8 GHz', \$$2)) with labels left offset 0.5,0.8"

.PHONY: channel test-channel test-prbs plot-channel

# block decks at the crossed corners, outside CI: make -j3 crossed
CROSSED_DECKS ?= ctle pulse tdac_step slicer_threshold slicer_timing ckbuf demux14 supply_noise
# one deck at chosen crossings: make crossed-demux14 CROSSINGS=ff_cold_slow_rc
CROSSINGS ?=

$(BUILD)/tools/collevel_crossed: tools/crossed.cpp tools/crossed_run.hpp model/link.cpp tools/bench/spice.cpp | $(BUILD)/tools
	$(CXX) $(TOOLS_CXXFLAGS) -Itools -Imodel -o $@ $(filter %.cpp,$^)

$(BUILD)/tools/test_crossed: tests/test_crossed.cpp tools/crossed_run.hpp tests/check.hpp tools/bench/spice.cpp | $(BUILD)/tools
	$(CXX) $(TOOLS_CXXFLAGS) -Itools -o $@ $(filter %.cpp,$^)

# the end check on written logs, a stand-in deck and two real decks at one crossing
test-crossed: $(BUILD)/tools/test_crossed $(BUILD)/tools/collevel_crossed
	$(BUILD)/tools/test_crossed tests/cases $(BUILD)/test_crossed_run $(BUILD)/tools/collevel_crossed

crossed-%: $(BUILD)/tools/collevel_crossed
	@mkdir -p $(BUILD)/crossed
	$(BUILD)/tools/collevel_crossed $(addprefix --crossing ,$(CROSSINGS)) $(BUILD)/crossed/$* bench/$*.sp

# the pulse deck at every boost setting (the ctle deck prints every setting itself)
crossed-boost: $(BUILD)/tools/collevel_crossed
	@mkdir -p $(BUILD)/crossed
	for boost in 0 1 2 3; do \
		$(BUILD)/tools/collevel_crossed --boost $$boost $(addprefix --crossing ,$(CROSSINGS)) \
			$(BUILD)/crossed/pulse_boost$$boost bench/pulse.sp || exit 1; \
	done
	cat $(BUILD)/crossed/pulse_boost[0-3]/summary.txt > $(BUILD)/crossed/boost_summary.txt
	@echo "pulse figures at every boost setting in $(BUILD)/crossed/boost_summary.txt"

crossed: $(addprefix crossed-,$(CROSSED_DECKS))
	cat $(addsuffix /summary.txt,$(addprefix $(BUILD)/crossed/,$(CROSSED_DECKS))) > $(BUILD)/crossed/summary.txt
	@echo "figures of every crossing in $(BUILD)/crossed/summary.txt"

.PHONY: crossed crossed-boost test-crossed
