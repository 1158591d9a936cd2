# SISTEL build: C++ tools, the Verilated logic, tests and sign-off

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD    := build
PDK_ROOT ?= /opt/pdk

.PHONY: all tools test loop step-compare frequency-step record-frequency-step record-loop record-model gains check plots clean model model-test

all: tools rtl model

# measurement library, one program a bench in meas/tools and one test a part in tests/meas
MEAS_LIB     := $(wildcard meas/*.cpp)
MEAS_HEADERS := $(wildcard meas/*.hpp)
MEAS_TOOLS   := $(patsubst meas/tools/%.cpp,$(BUILD)/meas/%,$(wildcard meas/tools/*.cpp))
MEAS_TESTS   := $(patsubst tests/meas/%.cpp,$(BUILD)/meas/%,$(wildcard tests/meas/*.cpp))

MEAS_ARCHIVE := $(BUILD)/meas/lib/libmeas.a

tools: $(MEAS_TOOLS) $(MEAS_TESTS)

# the library is compiled once into an archive, which every program links
$(BUILD)/meas/lib/%.o: meas/%.cpp $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(MEAS_ARCHIVE): $(patsubst meas/%.cpp,$(BUILD)/meas/lib/%.o,$(MEAS_LIB))
	ar rcs $@ $^

$(BUILD)/meas/%: meas/tools/%.cpp $(MEAS_ARCHIVE) $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $< $(MEAS_ARCHIVE)

$(BUILD)/meas/test_%: tests/meas/test_%.cpp tests/meas/expect.hpp $(MEAS_ARCHIVE) $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $< $(MEAS_ARCHIVE)

# logic
include mk/rtl.mk

# loop model: the logic Verilated on its own prefix, the model library, its program and its tests
MODEL_BUILD     := $(BUILD)/model
MODEL_OBJ       := $(MODEL_BUILD)/obj
MODEL_VERILATED := $(MODEL_OBJ)/libVpll_model.a $(MODEL_OBJ)/libverilated.a
MODEL_HEADERS   := $(wildcard model/*.hpp)
MODEL_OBJECTS   := $(patsubst model/%.cpp,$(MODEL_BUILD)/lib/%.o,$(wildcard model/*.cpp))
MODEL_LIBRARY   := $(MODEL_BUILD)/libsistel_model.a
MODEL_PROGRAM   := $(MODEL_BUILD)/sistel_model
MODEL_TESTS     := $(patsubst tests/model/%.cpp,$(MODEL_BUILD)/%,$(wildcard tests/model/test_*.cpp))
MODEL_INCLUDES  := -isystem $(MODEL_OBJ) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd
MODEL_LINK      := $(MODEL_LIBRARY) $(MODEL_VERILATED) -pthread

model: $(MODEL_PROGRAM) $(MODEL_TESTS)

$(MODEL_VERILATED) &: $(RTL_CORE)
	@mkdir -p $(MODEL_OBJ)
	$(VERILATOR) --cc --build -j $(RTL_JOBS) --Mdir $(MODEL_OBJ) \
	  --prefix Vpll_model --top-module pll_ctrl \
	  --compiler gcc -MAKEFLAGS CXX=$(CXX) -CFLAGS "$(RTL_CXXFLAGS)" $(RTL_CORE)

$(MODEL_BUILD)/lib/%.o: model/%.cpp $(MODEL_HEADERS) $(MODEL_VERILATED)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -c -o $@ $<

$(MODEL_LIBRARY): $(MODEL_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(MODEL_PROGRAM): model/tools/sistel_model.cpp $(MODEL_LIBRARY) $(MODEL_HEADERS)
	$(CXX) $(CXXFLAGS) -o $@ $< $(MODEL_LINK)

$(MODEL_BUILD)/test_%: tests/model/test_%.cpp tests/model/check.hpp tests/meas/expect.hpp $(MODEL_LIBRARY) $(MODEL_HEADERS)
	$(CXX) $(CXXFLAGS) -o $@ $< $(MODEL_LINK)

# Each test takes the folder of the test cases and the model's build folder.
model-test: model
	@set -e; for test in $(MODEL_TESTS); do $$test tests/cases $(MODEL_BUILD); done

# unit tests
# Each test program takes the build folder, so that it can run the programs it tests.
test: tools rtl rtl-test model-test
	@set -e; for test in $(MEAS_TESTS); do $$test $(BUILD)/meas; done

# the large acquisition on transistors at one corner (make loop CORNER=ss), with its progress every 30 s
CORNER ?= tt
LOOP_OUT := $(BUILD)/loop/$(CORNER)
loop: all
	@mkdir -p $(LOOP_OUT)
	LOOP_RUN=acquisition bash tools/loop_progress.sh $(LOOP_OUT)/spec/loop/$(CORNER) $(BUILD)/loop_$(CORNER).out \
	  signoff sim signoff/sistel.toml loop --corner $(CORNER) --out $(LOOP_OUT)

# The step run's first 20 cycles at one corner and time step (make step-compare CORNER=ff STEP=3p), for
# the comparison of time steps recorded in doc/runs/step_compare
STEP ?= 2p
step-compare: all
	LOOP_CYCLES=21 LOOP_WINDOW=20 LOOP_STEP=$(STEP) \
	  signoff sim signoff/sistel.toml loop --corner $(CORNER) --out $(BUILD)/step_compare/$(CORNER)_$(STEP)

# The frequency step on transistors at ff (word 0.5 fine LSB off, boost free, 100 cycles), whose curve
# make record-frequency-step copies to doc/runs/frequency_step beside the model's answer
FREQUENCY_OUT := $(BUILD)/frequency_step/ff
frequency-step: all
	@mkdir -p $(FREQUENCY_OUT)
	LOOP_RUN=frequency bash tools/loop_progress.sh $(FREQUENCY_OUT)/spec/loop/ff $(BUILD)/frequency_step_ff.out \
	  signoff sim signoff/sistel.toml loop --corner ff --out $(FREQUENCY_OUT)

FREQUENCY_RUN := $(FREQUENCY_OUT)/spec/loop/ff
record-frequency-step:
	@mkdir -p doc/runs/frequency_step
	cp $(FREQUENCY_RUN)/phase_error.csv doc/runs/frequency_step/ff.csv
	cp $(FREQUENCY_RUN)/model_curve.csv doc/runs/frequency_step/ff_model.csv
	cp $(FREQUENCY_RUN)/model_params.txt doc/runs/frequency_step/ff_model_params.txt
	grep '^loop ff:' $(BUILD)/frequency_step_ff.out > doc/runs/frequency_step/ff.figures.txt

# the whole sign-off, then what is still open
check: test
	signoff run signoff/sistel.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# plots; the PNG files are committed. The lock plot takes make loop's acquisition runs as recorded in
# doc/runs/acquisition, where make record-loop copies the curves of the latest runs.
LOCK_RECORD := doc/runs/acquisition/tt.csv doc/runs/acquisition/ss.csv doc/runs/acquisition/ff.csv
TUNING := $(BUILD)/signoff/sistel.sim.dco/spec/dco
TUNING_TABLES := $(TUNING)/tt/tuning.txt $(TUNING)/ss/tuning.txt $(TUNING)/ff/tuning.txt

plots: doc/plots/lock.png doc/plots/tuning.png doc/plots/phase_noise.png doc/plots/transfer.png

record-loop:
	@for corner in tt ss ff; do \
	  cp $(BUILD)/loop/$$corner/spec/loop/$$corner/phase_error.csv doc/runs/acquisition/$$corner.csv || exit 1; done

# The model plots take the model bench's tables of the sign-off run recorded in doc/runs/model:
# phase noise by source at ss, the worst corner for jitter, and the transfer of each gear at tt.
doc/plots/phase_noise.png: doc/runs/model/ss/jitter_psd.txt doc/plots/phase_noise.gp
	gnuplot -e "table='< grep -v ^# $<'; corner='ss'; out='$@'" doc/plots/phase_noise.gp

doc/plots/transfer.png: doc/runs/model/tt/transfer.txt doc/plots/transfer.gp
	gnuplot -e "table='< grep -v ^# $<'; corner='tt'; out='$@'" doc/plots/transfer.gp

# The model bench's parameter files and tables of the last make check, into doc/runs/model
MODEL_RUNS := $(BUILD)/signoff/sistel/spec/model
record-model:
	@for corner in tt ss ff; do mkdir -p doc/runs/model/$$corner && \
	  cp $(MODEL_RUNS)/$$corner/model_params.txt $(MODEL_RUNS)/$$corner/model_tables/jitter_psd.txt \
	     $(MODEL_RUNS)/$$corner/model_tables/transfer.txt doc/runs/model/$$corner/ || exit 1; done

# The tracking gear at fixed beta with the calibration off, which sets CAL_TARGET, on the model
# bench's parameter file at one corner (make gains CORNER=ss)
MODEL_PARAMS ?= $(MODEL_RUNS)/$(CORNER)/model_params.txt
gains: model
	$(MODEL_PROGRAM) gains --params $(MODEL_PARAMS) --table $(BUILD)/gains_$(CORNER).txt

doc/plots/lock.png: $(LOCK_RECORD) doc/plots/lock.gp
	gnuplot -e "dir='doc/runs/acquisition'; out='$@'" doc/plots/lock.gp

doc/plots/tuning.png: $(TUNING_TABLES) doc/plots/tuning.gp
	gnuplot -e "dir='$(TUNING)'; out='$@'" doc/plots/tuning.gp

# the DCO bench writes one tuning table a corner
$(TUNING_TABLES) &: benches/dco.sh benches/dco_core.sp $(wildcard circuits/*.sp)
	signoff sim signoff/sistel.toml dco
