CORNER ?= tt
CORNERS := tt ss ff
BUILD := build
STAND_INS := zintap_bias zintap_dco zintap_divider zintap_tdc zintap_bbpfd zintap_outbuf
RTL := $(wildcard rtl/*.sv)
MEAS_SOURCES := $(wildcard meas/*.txt meas/src/* meas/tests/*)

ifneq ($(filter $(CORNER),$(CORNERS)),$(CORNER))
$(error unknown corner '$(CORNER)': use one of $(CORNERS))
endif

.PHONY: all meas cosim cosim-check test loop loop-behavioural dco tdc model logic reset-test plots flow fit datasheet \
        tdc-layout divider bbpfd bias outbuf noise signoff clean

all: meas cosim

# BUILD
meas: $(BUILD)/bin/zmeas

$(BUILD)/bin/zmeas: $(MEAS_SOURCES)
	cmake -S meas -B $(BUILD)/meas -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/meas -j2
	cmake --install $(BUILD)/meas --prefix $(BUILD)

cosim: $(BUILD)/cosim/zintap_cosim.so

$(BUILD)/cosim/zintap_cosim.so: $(RTL) bench/logic/build_cosim.sh
	bash bench/logic/build_cosim.sh

# TESTS
test: meas cosim
	ctest --test-dir $(BUILD)/meas --output-on-failure
	bash bench/logic/reset_test.sh
	bash bench/logic/run.sh
	python3 bench/noise/test_estimate.py
	bash model/build.sh
	$(BUILD)/model/model_tests tests/cases/model

reset-test:
	bash bench/logic/reset_test.sh

logic: cosim
	bash bench/logic/run.sh

cosim-check: cosim
	bash bench/logic/cosim_check.sh

# BENCHES
loop: meas cosim
	CORNER=$(CORNER) bash bench/loop/run.sh

loop-behavioural: meas cosim
	CORNER=$(CORNER) RUN_TAG=behavioural BEHAVIOURAL="$(STAND_INS)" bash bench/loop/run.sh

dco: meas
	CORNER=$(CORNER) bash bench/dco/run.sh

tdc: meas
ifeq ($(MC),1)
	CORNER=$(CORNER) bash bench/tdc/mc.sh
else
	CORNER=$(CORNER) bash bench/tdc/run.sh
endif

divider bias outbuf bbpfd: meas
	CORNER=$(CORNER) bash bench/$@/run.sh

# Phase noise and TDC noise estimate into $(BUILD)/fit/$(CORNER)/noise.json
noise:
	CORNER=$(CORNER) bash bench/noise/run.sh

# Tuning lines and lock transient from the last dco and loop runs at the corner
plots:
	bash bench/dco/plot.sh $(BUILD)/run/dco/$(CORNER) doc/plots/dco_tuning_$(CORNER).png
	bash bench/loop/plot.sh $(BUILD)/run/loop/$(CORNER) doc/plots/loop_lock_$(CORNER).png
	bash bench/model/plot.sh $(BUILD)/run/model/$(CORNER)/phase_noise.txt doc/plots/phase_noise_$(CORNER).png

# Loop model on the fit of the corner
fit: meas
	CORNER=$(CORNER) FIT_JSON=$(BUILD)/fit/$(CORNER).json bash bench/model/fit.sh

model: meas
	CORNER=$(CORNER) FIT_JSON=$(BUILD)/fit/$(CORNER).json bash bench/model/run.sh

# Listed in signoff/pending until they exist
flow tdc-layout datasheet:
	@echo "make $@: not built yet" >&2; exit 1

# SIGN-OFF
signoff: meas cosim
	signoff run signoff/zintap.toml

clean:
	rm -rf $(BUILD)
