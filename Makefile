# pll16g build

CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror
DEPFLAGS = -MMD -MP

BUILD = build
BIN = $(BUILD)/bin

MEAS_LIBRARY = meas/table.cpp meas/signal.cpp meas/figures.cpp meas/response.cpp
MEAS_OBJECTS = $(MEAS_LIBRARY:%.cpp=$(BUILD)/%.o)
PLLMEAS_OBJECTS = $(MEAS_OBJECTS) $(BUILD)/meas/main.o
MEAS_TEST_OBJECTS = $(MEAS_OBJECTS) $(BUILD)/tests/meas_test.o

VERILATOR = verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VERILATED = $(BUILD)/verilated
VERILATED_OBJECTS = $(VERILATED)/Vpll_ctrl__ALL.a $(VERILATED)/verilated.o $(VERILATED)/verilated_threads.o
RTL = rtl/pll_ctrl.sv
MODEL_LIBRARY = model/parameters.cpp model/filter.cpp model/loop_model.cpp
MODEL_OBJECTS = $(MODEL_LIBRARY:%.cpp=$(BUILD)/%.o)
PLLMODEL_OBJECTS = $(MODEL_OBJECTS) $(BUILD)/model/main.o
MODEL_TEST_OBJECTS = $(MODEL_OBJECTS) $(BUILD)/tests/model_test.o
LOGIC_BENCH_OBJECTS = $(MODEL_OBJECTS) $(BUILD)/rtl/logic_bench.o

.PHONY: all test clean check signoff pending times loop model bank-step loop-full loop-linear logic reset-test
.DELETE_ON_ERROR:

all: $(BIN)/pllmeas $(BIN)/pllmodel $(BIN)/logic_bench

# Measurement program
$(BIN)/pllmeas: $(PLLMEAS_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BIN)/meas_test: $(MEAS_TEST_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -Imeas -c -o $@ $<

# Loop model around the Verilated pll_ctrl
# Verilator's own code is compiled by its makefile with its warning set, which
# silences the unused-value warnings that its generated code gives. Verilator
# leaves its output alone when the source text has not changed, so the time
# stamps are renewed here to keep make from running it again.
$(VERILATED)/Vpll_ctrl.mk: $(RTL)
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc $(RTL) --top-module pll_ctrl --prefix Vpll_ctrl --Mdir $(VERILATED)
	@touch $@

$(VERILATED_OBJECTS) &: $(VERILATED)/Vpll_ctrl.mk
	$(MAKE) -C $(VERILATED) -f Vpll_ctrl.mk Vpll_ctrl__ALL.a verilated.o verilated_threads.o \
		CXX=$(CXX) OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2 CFG_WITH_CCWARN=yes CFG_CXXFLAGS_STD=-std=c++17
	@touch $(VERILATED_OBJECTS)

$(PLLMODEL_OBJECTS) $(BUILD)/tests/model_test.o: CXXFLAGS += -Imodel -isystem $(VERILATED) \
	-isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
$(BUILD)/model/loop_model.o: $(VERILATED)/Vpll_ctrl.mk

$(BIN)/pllmodel: $(PLLMODEL_OBJECTS) $(VERILATED_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(BIN)/model_test: $(MODEL_TEST_OBJECTS) $(VERILATED_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

# Logic bench around the loop model
$(BUILD)/rtl/logic_bench.o: CXXFLAGS += -Imodel

$(BIN)/logic_bench: $(LOGIC_BENCH_OBJECTS) $(VERILATED_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

# Tests
test: $(BIN)/pllmeas $(BIN)/meas_test $(BIN)/pllmodel $(BIN)/model_test
	$(BIN)/meas_test $(BIN)/pllmeas
	$(BIN)/model_test $(BIN)/pllmodel

# Sign-off, the whole configuration
signoff: all
	signoff run signoff/pll16g.toml

# Open items
pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Continuous integration: tests, then sign-off, then the open items
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory times || status=$$((status ? status : 1)); exit $$status

# Run time of every bench run of the last sign-off
times:
	@bash benches/times.sh $(BUILD)/signoff/pll16g

# Closed loop at typical, one corner
loop: all
	signoff sim signoff/pll16g.toml loop --corner tt

# Loop model on block parameters measured at typical, one corner
model: all
	signoff sim signoff/pll16g.toml model --corner tt

# One-code bank step while locked, at typical
bank-step: all
	signoff sim signoff/pll16g.toml bank_step --corner tt

# Settling run with every block on transistors, at typical (hours)
loop-full: all
	signoff sim signoff/pll16g.toml loop_full --corner tt

# Logic bench and reset test, one run each
logic: $(BIN)/logic_bench
	signoff sim signoff/pll16g.toml logic --corner tt

reset-test:
	signoff sim signoff/pll16g.toml reset --corner tt

# Linear loop response on the filter netlist, at typical
loop-linear:
	signoff sim signoff/pll16g.toml loop_linear --corner tt

# Remove only what this file builds, because signoff keeps its runs under build/ too
clean:
	rm -f $(BIN)/pllmeas $(BIN)/meas_test $(BIN)/pllmodel $(BIN)/model_test $(BIN)/logic_bench
	rm -rf $(BUILD)/meas $(BUILD)/tests $(BUILD)/model $(BUILD)/rtl $(VERILATED)

-include $(PLLMEAS_OBJECTS:.o=.d) $(BUILD)/tests/meas_test.d
-include $(PLLMODEL_OBJECTS:.o=.d) $(BUILD)/tests/model_test.d
-include $(BUILD)/rtl/logic_bench.d
