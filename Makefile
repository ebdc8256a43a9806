CORNER ?= tt
CORNERS := tt ss ff
BUILD := build
STAND_INS := zintap_bias zintap_dco zintap_divider zintap_tdc zintap_bbpfd zintap_outbuf
RTL := $(wildcard rtl/*.sv)
MEAS_SOURCES := $(wildcard meas/*.txt meas/src/* meas/tests/*)

ifneq ($(filter $(CORNER),$(CORNERS)),$(CORNER))
$(error unknown corner '$(CORNER)': use one of $(CORNERS))
endif

.PHONY: all meas cosim cosim-check test loop loop-behavioural loop-early dco tdc model logic reset-test plots flow fit datasheet \
        tdc-layout tdc-layout-plot tdc-samples divider bbpfd bias outbuf noise signoff clean

all: meas cosim

# BUILD
meas: $(BUILD)/bin/zmeas

$(BUILD)/bin/zmeas: $(MEAS_SOURCES)
	cmake -S meas -B $(BUILD)/meas -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/meas -j2
	cmake --install $(BUILD)/meas --prefix $(BUILD)

cosim: $(BUILD)/cosim/zintap_cosim.so

$(BUILD)/cosim/zintap_cosim.so: $(RTL) bench/logic/build_cosim.sh bench/logic/trk_bits.sh
	bash bench/logic/build_cosim.sh

# TESTS
test: meas cosim
	ctest --test-dir $(BUILD)/meas --output-on-failure
	bash bench/logic/cosim_check.sh
	bash bench/logic/reset_test.sh
	bash bench/logic/run.sh
	python3 bench/noise/test_estimate.py
	python3 bench/tdc/test_search.py
	bash model/build.sh
	$(BUILD)/model/model_tests tests/cases/model
	bash tests/cases/model/agreement_test.sh
	bash tests/cases/model/sample_key_test.sh
	python3 tools/test_datasheet.py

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

# The feedback 50 ps early after the step (review case S2), outside CI
loop-early: meas cosim
	CORNER=$(CORNER) RUN_TAG=early LOOP_LATE=-50e-12 bash bench/loop/run.sh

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

# The cold-start survey takes the extracted TDC's mismatch samples, which sign-off runs have; SURVEY=1 asks for it here
model: meas
	CORNER=$(CORNER) SURVEY=$(or $(SURVEY),0) FIT_JSON=$(BUILD)/fit/$(CORNER).json bash bench/model/run.sh

# Thresholds of the TDC's 20 mismatch samples at tt, ss and ff for that survey, into tests/cases/model
tdc-samples: tdc-layout
	bash bench/model/tdc_samples.sh

# TDC layout into $(BUILD)/layout, and its picture
# Magic exits 0 after a Tcl error, so the log's DRC line and the GDS are checked.
tdc-layout:
	mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/zintap_tdc.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/zintap_tdc.tcl \
	    > $(BUILD)/layout/magic.log 2>&1 || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	grep -q "^zintap_tdc drc_count 0$$" $(BUILD)/layout/magic.log && test -s $(BUILD)/layout/zintap_tdc.gds || \
	    { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	grep "^zintap_tdc bbox_um" $(BUILD)/layout/magic.log

tdc-layout-plot: tdc-layout
	$(PYTHON_EXE) tools/plot_layout.py $(BUILD)/layout/zintap_tdc.gds doc/plots/tdc_layout.png

# Stock OpenROAD flow on the logic into $(BUILD)/flow/base, slow and fast corners
flow:
	bash bench/flow/run.sh

# doc/datasheet.md from the last sign-off run's report
datasheet:
	python3 tools/datasheet.py --report $(BUILD)/signoff/zintap/report.json --tdc-report $(BUILD)/signoff/tdc/report.json \
		--pending signoff/pending --run-name "clean-clone CI run of commit 93cce54" --out doc/datasheet.md

# SIGN-OFF
signoff: meas cosim
	signoff run signoff/zintap.toml

clean:
	rm -rf $(BUILD)
