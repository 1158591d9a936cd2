# SISTEL build: C++ tools, the Verilated logic, tests and sign-off

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD    := build
PDK_ROOT ?= /opt/pdk

.PHONY: all tools test loop check plots clean

all: tools rtl

# measurement library, one program a bench in meas/tools and one test a part in tests/meas
MEAS_LIB     := $(wildcard meas/*.cpp)
MEAS_HEADERS := $(wildcard meas/*.hpp)
MEAS_TOOLS   := $(patsubst meas/tools/%.cpp,$(BUILD)/meas/%,$(wildcard meas/tools/*.cpp))
MEAS_TESTS   := $(patsubst tests/meas/%.cpp,$(BUILD)/meas/%,$(wildcard tests/meas/*.cpp))

tools: $(MEAS_TOOLS) $(MEAS_TESTS)

$(BUILD)/meas/%: meas/tools/%.cpp $(MEAS_LIB) $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $< $(MEAS_LIB)

$(BUILD)/meas/test_%: tests/meas/test_%.cpp $(MEAS_LIB) $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $< $(MEAS_LIB)

# logic
include mk/rtl.mk

# unit tests
# Each test program takes the build folder, so that it can run the programs it tests.
test: tools rtl rtl-test
	@set -e; for test in $(MEAS_TESTS); do $$test $(BUILD)/meas; done

# the whole lock run on transistors at the typical corner, with its progress every 15 s
LOOP_TT := $(BUILD)/signoff/sistel.sim.loop/spec/loop/tt
loop: all
	@mkdir -p $(BUILD)
	LOOP_RUN=transistor bash tools/loop_progress.sh $(LOOP_TT) $(BUILD)/loop_tt.out signoff sim signoff/sistel.toml loop --corner tt

# the whole sign-off, then what is still open
check: test
	signoff run signoff/sistel.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# plots; the PNG files are committed. The lock plot takes the loop bench's settling runs at three corners.
LOCK := $(BUILD)/signoff/sistel.sim.loop/spec/loop
LOCK_TABLES := $(LOCK)/tt/phase_error.csv $(LOCK)/ss/phase_error.csv $(LOCK)/ff/phase_error.csv
TUNING := $(BUILD)/signoff/sistel.sim.dco/spec/dco
TUNING_TABLES := $(TUNING)/tt/tuning.txt $(TUNING)/ss/tuning.txt $(TUNING)/ff/tuning.txt

plots: doc/plots/lock.png doc/plots/tuning.png

doc/plots/lock.png: $(LOCK_TABLES) doc/plots/lock.gp
	gnuplot -e "dir='$(LOCK)'; out='$@'" doc/plots/lock.gp

$(LOCK_TABLES) &: benches/loop.sh benches/loop.sp benches/loop_tune.sp $(wildcard circuits/*.sp)
	signoff sim signoff/sistel.toml loop

doc/plots/tuning.png: $(TUNING_TABLES) doc/plots/tuning.gp
	gnuplot -e "dir='$(TUNING)'; out='$@'" doc/plots/tuning.gp

# the DCO bench writes one tuning table a corner; its three corners run side by side
$(TUNING_TABLES) &: benches/dco.sh benches/dco_core.sp $(wildcard circuits/*.sp)
	signoff sim signoff/sistel.toml dco
