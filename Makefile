# SISTEL build: C++ tools, the Verilated logic, tests and sign-off

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD    := build
PDK_ROOT ?= /opt/pdk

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

# plots; the PNG files are committed. The lock plot takes the last loop run at tt (make loop).
TUNING := $(BUILD)/tuning
TUNING_FINE := 0 32 64

plots: doc/plots/lock_tt.png doc/plots/tuning_tt.png

doc/plots/lock_tt.png: $(LOOP_TT)/phase_error.csv doc/plots/lock.gp
	gnuplot -e "csv='$<'; out='$@'" doc/plots/lock.gp

doc/plots/tuning_tt.png: $(TUNING)/tuning.txt doc/plots/tuning.gp
	gnuplot -e "data='$<'; out='$@'" doc/plots/tuning.gp

# every band at three fine codes, one ngspice run for each fine code
$(TUNING)/tuning.txt: $(foreach f,$(TUNING_FINE),$(TUNING)/fine_$(f).log)
	grep -h '^code ' $^ | sort -n -k3 -k2 > $@

$(TUNING)/fine_%.log: benches/dco_tune.sp $(wildcard circuits/*.sp)
	@mkdir -p $(@D)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'osdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi' > $(@D)/.spiceinit
	sed -e 's|^\.include \.\./circuits/|.include $(CURDIR)/circuits/|' \
	    -e 's|^compose codes values .*|compose codes values $(foreach b,$(shell seq 0 31),$(b) $* 16)|' \
	    benches/dco_tune.sp > $(@D)/fine_$*.sp
	cd $(@D) && ngspice -b fine_$*.sp > fine_$*.log 2>&1
	grep -q '^end of run' $@
