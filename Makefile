# pll16g build

CXX = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror
DEPFLAGS = -MMD -MP

BUILD = build
BIN = $(BUILD)/bin

MEAS_LIBRARY = meas/table.cpp meas/signal.cpp meas/figures.cpp
MEAS_OBJECTS = $(MEAS_LIBRARY:%.cpp=$(BUILD)/%.o)
PLLMEAS_OBJECTS = $(MEAS_OBJECTS) $(BUILD)/meas/main.o
MEAS_TEST_OBJECTS = $(MEAS_OBJECTS) $(BUILD)/tests/meas_test.o

.PHONY: all test clean check signoff pending loop bank-step loop-full loop-linear
.DELETE_ON_ERROR:

all: $(BIN)/pllmeas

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

# Tests
test: $(BIN)/pllmeas $(BIN)/meas_test
	$(BIN)/meas_test $(BIN)/pllmeas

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
	$(MAKE) --no-print-directory pending; exit $$status

# Closed loop at typical, one corner
loop: all
	signoff sim signoff/pll16g.toml loop --corner tt

# One-code bank step while locked, at typical
bank-step: all
	signoff sim signoff/pll16g.toml bank_step --corner tt

# Settling run with every block on transistors, at typical (hours)
loop-full: all
	signoff sim signoff/pll16g.toml loop_full --corner tt

# Linear loop response on the filter netlist, at typical
loop-linear:
	signoff sim signoff/pll16g.toml loop_linear --corner tt

# Remove only what this file builds, because signoff keeps its runs under build/ too
clean:
	rm -f $(BIN)/pllmeas $(BIN)/meas_test
	rm -rf $(BUILD)/meas $(BUILD)/tests

-include $(PLLMEAS_OBJECTS:.o=.d) $(BUILD)/tests/meas_test.d
