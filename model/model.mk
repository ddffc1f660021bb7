# Link model around the Verilated level loop

BUILD ?= build
VERILATOR ?= verilator

MODEL_BUILD := $(BUILD)/model
MODEL_VERILATED := $(MODEL_BUILD)/verilated
MODEL_VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

# Plain -O2 everywhere, because gcc 12 miscompiles under -march=native on some hosts.
MODEL_OPT := -O2
MODEL_CXXFLAGS := -std=c++17 $(MODEL_OPT) -Wall -Wextra -MMD -MP \
	-Imodel -Itools -I$(MODEL_VERILATED) \
	-isystem $(MODEL_VERILATOR_ROOT)/include -isystem $(MODEL_VERILATOR_ROOT)/include/vltstd

MODEL_LIBRARY_OBJECTS := $(MODEL_BUILD)/link.o $(MODEL_BUILD)/simulate.o
MODEL_VERILATED_LIBRARIES := $(MODEL_VERILATED)/Vlevel_loop__ALL.a $(MODEL_VERILATED)/libverilated.a
MODEL_STAMP := $(MODEL_VERILATED)/.built

.PHONY: model test-model

model: $(MODEL_BUILD)/collevel_model

test-model: $(MODEL_BUILD)/test_model $(MODEL_BUILD)/collevel_model
	$(MODEL_BUILD)/test_model $(MODEL_BUILD)/collevel_model $(MODEL_BUILD)/test

# Verilated level loop
$(MODEL_STAMP): rtl/level_loop.sv model/model.mk
	@mkdir -p $(MODEL_VERILATED)
	$(VERILATOR) --cc --build -Wall -Mdir $(MODEL_VERILATED) --prefix Vlevel_loop \
		-MAKEFLAGS "OPT_FAST=$(MODEL_OPT) OPT_SLOW=$(MODEL_OPT) OPT_GLOBAL=$(MODEL_OPT)" \
		rtl/level_loop.sv
	@touch $@

$(MODEL_VERILATED_LIBRARIES): $(MODEL_STAMP)

# Model objects
$(MODEL_BUILD)/%.o: model/%.cpp | $(MODEL_STAMP)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_BUILD)/tests/%.o: tests/%.cpp | $(MODEL_STAMP)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_BUILD)/collevel_model: $(MODEL_BUILD)/main.o $(MODEL_LIBRARY_OBJECTS) $(MODEL_VERILATED_LIBRARIES)
	$(CXX) $(MODEL_OPT) $^ -pthread -o $@

$(MODEL_BUILD)/test_model: $(MODEL_BUILD)/tests/test_model.o $(MODEL_LIBRARY_OBJECTS) $(MODEL_VERILATED_LIBRARIES)
	$(CXX) $(MODEL_OPT) $^ -pthread -o $@

-include $(wildcard $(MODEL_BUILD)/*.d $(MODEL_BUILD)/tests/*.d)
