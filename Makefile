# SISTEL build: C++ tools, the Verilated logic, tests and sign-off

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD    := build

.PHONY: all tools test loop check plots clean

all: tools rtl

# measurement tools
tools: $(BUILD)/tools/loopmeas $(BUILD)/tools/test_measure

$(BUILD)/tools/loopmeas: tools/loopmeas/main.cpp tools/loopmeas/measure.cpp tools/loopmeas/measure.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tools/loopmeas/main.cpp tools/loopmeas/measure.cpp

$(BUILD)/tools/test_measure: tests/meas/test_measure.cpp tools/loopmeas/measure.cpp tools/loopmeas/measure.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tests/meas/test_measure.cpp tools/loopmeas/measure.cpp

# logic
include mk/rtl.mk

# unit tests
test: tools rtl rtl-test
	$(BUILD)/tools/test_measure $(BUILD)/tools/loopmeas

# closed loop on transistors at the typical corner
loop: all
	signoff sim signoff/sistel.toml loop --corner tt

# the whole sign-off, then what is still open
check: test
	signoff run signoff/sistel.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# plots from the last loop run at tt; the PNG files are committed
LOOP_TT := $(BUILD)/signoff/sistel.sim.loop/spec/loop/tt
plots:
	gnuplot -e "csv='$(LOOP_TT)/phase_error.csv'; out='doc/plots/lock_tt.png'" doc/plots/lock.gp
