# Link model around the Verilated rx_logic, and the logic bench

BUILD ?= build
VERILATOR ?= verilator

MODEL_BUILD := $(BUILD)/model
MODEL_VERILATED := $(MODEL_BUILD)/verilated
MODEL_LOOP_VERILATED := $(MODEL_BUILD)/verilated_loop
MODEL_VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
RTL_SOURCES := $(sort $(wildcard rtl/*.sv))

# Plain -O2 everywhere, because gcc 12 miscompiles under -march=native on some hosts.
MODEL_OPT := -O2
MODEL_VERILATOR_FLAGS := --cc --build -Wall \
	-MAKEFLAGS "OPT_FAST=$(MODEL_OPT) OPT_SLOW=$(MODEL_OPT) OPT_GLOBAL=$(MODEL_OPT)"
MODEL_CXXFLAGS := -std=c++17 $(MODEL_OPT) -Wall -Wextra -MMD -MP \
	-Imodel -Itools -I$(MODEL_VERILATED) -I$(MODEL_LOOP_VERILATED) \
	-isystem $(MODEL_VERILATOR_ROOT)/include -isystem $(MODEL_VERILATOR_ROOT)/include/vltstd

MODEL_LIBRARY_OBJECTS := $(MODEL_BUILD)/link.o $(MODEL_BUILD)/simulate.o
MODEL_VERILATED_LIBRARIES := $(MODEL_VERILATED)/Vrx_logic__ALL.a $(MODEL_VERILATED)/libverilated.a
MODEL_LOOP_LIBRARIES := $(MODEL_LOOP_VERILATED)/Vlevel_loop__ALL.a $(MODEL_LOOP_VERILATED)/libverilated.a
MODEL_STAMP := $(MODEL_VERILATED)/.built
MODEL_LOOP_STAMP := $(MODEL_LOOP_VERILATED)/.built

.PHONY: model test-model test-logic test-logic-faults

model: $(MODEL_BUILD)/collevel_model $(MODEL_BUILD)/logic_bench

test-model: $(MODEL_BUILD)/test_model $(MODEL_BUILD)/collevel_model
	$(MODEL_BUILD)/test_model $(MODEL_BUILD)/collevel_model $(MODEL_BUILD)/test

# Lint, a synthesis with no latch, then the logic bench, which must pass every case and find
# no unknown output after reset.
YOSYS ?= yosys

test-logic: $(MODEL_BUILD)/logic_bench
	$(VERILATOR) --lint-only -Wall --top-module rx_logic $(RTL_SOURCES)
	@mkdir -p $(MODEL_BUILD)/logic_bench_run
	$(YOSYS) -q -l $(MODEL_BUILD)/logic_bench_run/yosys.log \
		-p 'read_slang $(RTL_SOURCES) --top rx_logic; synth -top rx_logic; select -assert-none t:$$dlatch t:$$_DLATCH*' \
		> /dev/null
	$(MODEL_BUILD)/logic_bench --rtl rtl --scratch $(MODEL_BUILD)/logic_bench_run \
		> $(MODEL_BUILD)/logic_bench_run/figures.txt
	@cat $(MODEL_BUILD)/logic_bench_run/figures.txt
	@grep -qx 'failures = 0' $(MODEL_BUILD)/logic_bench_run/figures.txt
	@grep -qx 'reset_unknowns = 0' $(MODEL_BUILD)/logic_bench_run/figures.txt
	@$(MAKE) --no-print-directory test-logic-faults

# The bench must fail without its RTL or without Icarus, and must see an output that reset
# leaves unknown (reg_rdata holding its own value, boost without its reset value).
LOGIC_FAULTS := $(MODEL_BUILD)/logic_faults

test-logic-faults: $(MODEL_BUILD)/logic_bench
	@rm -rf $(LOGIC_FAULTS) && mkdir -p $(LOGIC_FAULTS)/empty $(LOGIC_FAULTS)/broken/tb
	@! $(MODEL_BUILD)/logic_bench --rtl $(LOGIC_FAULTS)/empty --scratch $(LOGIC_FAULTS) \
		> $(LOGIC_FAULTS)/empty.txt 2> /dev/null
	@! grep -q reset_unknowns $(LOGIC_FAULTS)/empty.txt
	@! env PATH=/nonexistent $(MODEL_BUILD)/logic_bench --rtl rtl --scratch $(LOGIC_FAULTS) \
		> $(LOGIC_FAULTS)/no_icarus.txt 2> /dev/null
	@! grep -q reset_unknowns $(LOGIC_FAULTS)/no_icarus.txt
	@cp rtl/*.sv $(LOGIC_FAULTS)/broken && cp rtl/tb/* $(LOGIC_FAULTS)/broken/tb
	@sed -i 's/reg_rdata <= .0;/reg_rdata <= reg_rdata;/' $(LOGIC_FAULTS)/broken/rx_registers.sv
	@$(MODEL_BUILD)/logic_bench --rtl $(LOGIC_FAULTS)/broken --scratch $(LOGIC_FAULTS) \
		> $(LOGIC_FAULTS)/broken.txt 2> /dev/null
	@grep -q '^reset_unknowns = [1-9]' $(LOGIC_FAULTS)/broken.txt
	@mkdir -p $(LOGIC_FAULTS)/unreset_boost/tb
	@cp rtl/*.sv $(LOGIC_FAULTS)/unreset_boost && cp rtl/tb/* $(LOGIC_FAULTS)/unreset_boost/tb
	@sed -i '/boost *<= BOOST_PRODUCT;/d' $(LOGIC_FAULTS)/unreset_boost/rx_registers.sv
	@$(MODEL_BUILD)/logic_bench --rtl $(LOGIC_FAULTS)/unreset_boost --scratch $(LOGIC_FAULTS) \
		> $(LOGIC_FAULTS)/unreset_boost.txt 2> /dev/null
	@grep -q '^reset_unknowns = [1-9]' $(LOGIC_FAULTS)/unreset_boost.txt
	@echo "logic bench faults: no RTL, no Icarus and the unreset reg_rdata and boost all caught"

# Mutants of rx_logic, each a deliberate test bug in tests/faults/logic that removes one
# failure path or one hold of the logic. Each is built in a copy of rtl, model and tools
# (warnings not fatal, -O1 for a shorter build) and the logic bench must fail on it. A
# mutant that the bench misses fails the target unless signoff/pending lists it under
# logic_mutant_NAME with its reason; a patch that does not apply, a build that fails or a
# bench that prints no failures figure fails it always.
LOGIC_MUTANT_PATCHES := $(sort $(wildcard tests/faults/logic/*.patch))
LOGIC_MUTANTS := $(MODEL_BUILD)/logic_mutants
LOGIC_MUTANT_RESULTS := $(patsubst tests/faults/logic/%.patch,$(LOGIC_MUTANTS)/%.txt,$(LOGIC_MUTANT_PATCHES))
LOGIC_MUTANT_INPUTS := $(RTL_SOURCES) $(wildcard rtl/tb/*) $(wildcard model/*.cpp model/*.hpp) \
	model/model.mk $(wildcard tools/*.hpp)

LOGIC_MUTANT_JOBS ?= $(shell nproc)

.PHONY: test-logic-mutants logic-mutant-results
logic-mutant-results: $(LOGIC_MUTANT_RESULTS)

test-logic-mutants:
	@test -n "$(LOGIC_MUTANT_PATCHES)" || { echo "no mutant under tests/faults/logic"; exit 1; }
	@$(MAKE) --no-print-directory -j$(LOGIC_MUTANT_JOBS) logic-mutant-results
	@cat $(LOGIC_MUTANT_RESULTS)
	@status=0; for result in $(LOGIC_MUTANT_RESULTS); do \
		name=$$(basename $$result .txt); \
		if ! grep -q '^caught ' $$result; then \
			if grep -q "^logic_mutant_$$name " signoff/pending; then \
				echo "listed miss: $$name (signoff/pending)"; \
			else \
				echo "not caught and not listed: $$name"; status=1; \
			fi; \
		fi; \
	done; exit $$status

$(LOGIC_MUTANTS)/%.txt: tests/faults/logic/%.patch $(LOGIC_MUTANT_INPUTS)
	@rm -rf $(LOGIC_MUTANTS)/$* $@ && mkdir -p $(LOGIC_MUTANTS)/$*
	@cp -r rtl model tools $(LOGIC_MUTANTS)/$*/
	@cd $(LOGIC_MUTANTS)/$* && patch -s -p1 < $(CURDIR)/$<
	@$(MAKE) --no-print-directory -s -C $(LOGIC_MUTANTS)/$* -f model/model.mk BUILD=build \
		VERILATOR="$(VERILATOR) -Wno-fatal" MODEL_OPT=-O1 build/model/logic_bench \
		> $(LOGIC_MUTANTS)/$*/build.log 2>&1
	@cd $(LOGIC_MUTANTS)/$* && build/model/logic_bench --rtl rtl --scratch scratch \
		> figures.txt 2> cases.log; true
	@failures=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $(LOGIC_MUTANTS)/$*/figures.txt); \
	test -n "$$failures" || { echo "$*: the logic bench printed no failures figure"; exit 1; }; \
	failed=$$(sed -n 's/^FAIL  //p' $(LOGIC_MUTANTS)/$*/cases.log | paste -sd, -); \
	if [ "$$failures" -gt 0 ]; then \
		echo "caught $*: $$failures failed checks in $$failed" > $@; \
	else \
		echo "missed $*: every case passed" > $@; \
	fi

# Verilated rx_logic, and the level loop alone for its unit tests
$(MODEL_STAMP): $(RTL_SOURCES) model/model.mk
	@mkdir -p $(MODEL_VERILATED)
	$(VERILATOR) $(MODEL_VERILATOR_FLAGS) -Mdir $(MODEL_VERILATED) --prefix Vrx_logic \
		--top-module rx_logic $(RTL_SOURCES)
	@touch $@

$(MODEL_LOOP_STAMP): rtl/level_loop.sv model/model.mk
	@mkdir -p $(MODEL_LOOP_VERILATED)
	$(VERILATOR) $(MODEL_VERILATOR_FLAGS) -Mdir $(MODEL_LOOP_VERILATED) --prefix Vlevel_loop \
		rtl/level_loop.sv
	@touch $@

# The stamps are link prerequisites too, because make does not look at a library's time
# again after Verilator has rebuilt it.
$(MODEL_VERILATED_LIBRARIES): $(MODEL_STAMP)
$(MODEL_LOOP_LIBRARIES): $(MODEL_LOOP_STAMP)
MODEL_LINK = $(CXX) $(MODEL_OPT) $(filter-out %.built,$^) -pthread -o $@

# Model objects. They depend on the stamps, not only on the headers named in their .d files,
# because make reads those header times before Verilator has rewritten them, and an object
# built against an older root class reads the wrong signals.
$(MODEL_BUILD)/%.o: model/%.cpp $(MODEL_STAMP)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_BUILD)/tests/%.o: tests/%.cpp $(MODEL_STAMP) $(MODEL_LOOP_STAMP)
	@mkdir -p $(dir $@)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_BUILD)/collevel_model: $(MODEL_BUILD)/main.o $(MODEL_LIBRARY_OBJECTS) \
		$(MODEL_VERILATED_LIBRARIES) $(MODEL_STAMP)
	$(MODEL_LINK)

$(MODEL_BUILD)/logic_bench: $(MODEL_BUILD)/logic_bench.o $(MODEL_LIBRARY_OBJECTS) \
		$(MODEL_VERILATED_LIBRARIES) $(MODEL_STAMP)
	$(MODEL_LINK)

# Both models share the Verilator runtime of the first.
$(MODEL_BUILD)/test_model: $(MODEL_BUILD)/tests/test_model.o $(MODEL_LIBRARY_OBJECTS) \
		$(MODEL_VERILATED)/Vrx_logic__ALL.a $(MODEL_LOOP_VERILATED)/Vlevel_loop__ALL.a \
		$(MODEL_VERILATED)/libverilated.a $(MODEL_STAMP) $(MODEL_LOOP_STAMP)
	$(MODEL_LINK)

-include $(wildcard $(MODEL_BUILD)/*.d $(MODEL_BUILD)/tests/*.d)
