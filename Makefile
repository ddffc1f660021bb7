# collevel-rx: build, lane and tests

BUILD ?= build
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
SIGNOFF ?= signoff
CONFIG := signoff/collevel.toml

.PHONY: all lane test test-units test-measure clean

all: $(BUILD)/tools/collevel_bench model

include tools/tools.mk
include model/model.mk

# lane bench
BENCH_SOURCES := tools/bench/lane.cpp tools/bench/measure.cpp tools/bench/spice.cpp \
	tools/bench/corner.cpp tools/txpwl.cpp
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

-include $(wildcard $(BUILD)/obj/*/*.d $(BUILD)/obj/*/*/*.d)

# the lane at the typical corner
lane: all
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# unit tests, then the sign-off run
test-units: all
	@tools/run_tests.sh $(MAKE) test-measure test-prbs test-channel test-model

test: test-units
	$(SIGNOFF) run $(CONFIG)
	@echo "== signoff/pending =="
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
