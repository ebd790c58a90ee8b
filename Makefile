CORNER ?= typical
SEED ?= 7
VIEW ?= extracted
PYTHON ?= python3

.PHONY: all sim cal test deps signoff layout crossings record-offset record-linearity record-lo record-calibration model datasheet clean

all: sim

include rtl/rtl.mk

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, gdstk, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy gdstk pytest matplotlib

# The extracted view needs the core drawn and extracted as sign-off does it.
CORE_VIEW = $(if $(filter extracted,$(VIEW)),build/extracted/core.spice)

sim: deps cosim $(CORE_VIEW)
	@$(PYTHON) tools/report.py sim --corner $(CORNER) --view "$(VIEW)"

cal: deps cosim $(CORE_VIEW)
	@$(PYTHON) tools/report.py cal --corner $(CORNER) --seed "$(SEED)" --view "$(VIEW)"

test: deps cosim
	$(PYTHON) -m pytest -q tests

signoff: deps cosim
	signoff run signoff/slarim.toml

benches/headroom_probes.inc: tools/headroom_probes.py spice/*.cir benches/analog_top.inc
	$(PYTHON) tools/headroom_probes.py

layout: deps
	$(PYTHON) layout/core.py

build/gds/core.gds: layout/core.py | deps
	$(PYTHON) layout/core.py

build/extracted/core.spice: build/gds/core.gds spice/core.cir signoff/core.toml
	signoff extract signoff/core.toml core

# CROSSINGS
# Each block's shortest bench at the corners that the locked ones never pair, and the headroom
# bench hot at low supply. A missed row or a failed run is printed and the target goes on, so
# the logs in build/crossings hold every result.
CROSSINGS = slow,fast_hot_low,slow_fast_passives,fast_slow_passives,slow_hbt_hot,slow_hbt_hot_ss,slow_hbt_hot_tt,fast_cold_high
JOBS ?= 8

crossings: deps cosim layout
	mkdir -p build/crossings
	-signoff sim crossings/crossings.toml mixer headroom dac comparator startup stability powerup --corner $(CROSSINGS) \
		--samples 0 -j $(JOBS) --out build/crossings/corners 2>&1 | tee build/crossings/corners.log
	-signoff sim crossings/crossings.toml headroom --corner typical,slow,fast --at vdd=3.135 --at temp=85 \
		--samples 0 -j $(JOBS) --out build/crossings/hot_low 2>&1 | tee build/crossings/hot_low.log

# RECORDS
# The dac bench over 50 mismatch draws a corner, about an hour on 8 cores. Failed draws are listed
# in the record with their reason.
record-offset: deps cosim layout
	mkdir -p build
	-signoff sim records/offset.toml dac --corner typical,slow,fast --samples 50 -j $(JOBS) \
		--out build/record-offset 2>&1 | tee build/record-offset.log
	$(PYTHON) tools/offset_record.py build/record-offset doc/offset_record.md --command "make record-offset"

# The model fitted afresh at each corner and swept over RF power or LO amplitude, beside a few
# mixer bench runs with the extracted core. The script writes the record with every failed run
# and its reason, and then exits non-zero if any run failed.
record-linearity: deps cosim layout
	rm -rf build/record-linearity
	$(PYTHON) tools/model_records.py linearity build/record-linearity doc/linearity_record.md --command "make record-linearity"

record-lo: deps cosim layout
	rm -rf build/record-lo
	$(PYTHON) tools/model_records.py lo build/record-lo doc/lo_record.md --command "make record-lo"

# The calibration of 200 draws a corner through the Verilog-A model and the sar logic, with the
# DAC and comparator spread resampled from the offset record and the comparator bench. The fit
# takes about 5 minutes, the comparator samples about 10 on 8 cores, and the draws about 5. The whole
# bench's draws of seeds 1 to 5 take about 25 minutes more on 8 cores. They run only when WHOLE_RUN
# is left at its own folder and that holds none, so that WHOLE_RUN can point at earlier runs.
CALIBRATION_RUN = build/record-calibration
WHOLE_RUN ?= $(CALIBRATION_RUN)/whole
WHOLE_ARGUMENT = $(if $(filter-out $(CALIBRATION_RUN)/whole,$(WHOLE_RUN)), WHOLE_RUN=$(WHOLE_RUN))

record-calibration: deps cosim layout
	mkdir -p $(CALIBRATION_RUN)
	-signoff sim signoff/slarim.toml model --corner typical,slow,fast --samples 0 -j 3 \
		--out $(CALIBRATION_RUN)/fit 2>&1 | tee $(CALIBRATION_RUN)/fit.log
	-signoff sim signoff/slarim.toml comparator --corner typical,slow,fast --samples 50 -j $(JOBS) \
		--out $(CALIBRATION_RUN)/comparator 2>&1 | tee $(CALIBRATION_RUN)/comparator.log
	if [ "$(WHOLE_RUN)" = "$(CALIBRATION_RUN)/whole" ] && ! ls -d $(WHOLE_RUN)/spec/whole/*_sample_* > /dev/null 2>&1; then \
		signoff sim signoff/slarim.toml whole --corner typical,slow,fast --samples 5 -j $(JOBS) \
			--out $(WHOLE_RUN) 2>&1 | tee $(CALIBRATION_RUN)/whole.log; fi
	rm -rf $(CALIBRATION_RUN)/draws
	$(PYTHON) tools/calibration_record.py doc/calibration_record.md --fit $(CALIBRATION_RUN)/fit \
		--comparator $(CALIBRATION_RUN)/comparator --whole $(WHOLE_RUN) --runs $(CALIBRATION_RUN)/draws \
		--command "make record-calibration$(WHOLE_ARGUMENT)" > $(CALIBRATION_RUN)/record.log 2>&1; \
		status=$$?; cat $(CALIBRATION_RUN)/record.log; exit $$status


# MODEL
# The model bench compiles its own copy. This one is made first, so that an OpenVAF error stops
# make model before the block runs.
build/model/slarim.osdi: model/slarim.va
	mkdir -p build/model
	openvaf model/slarim.va -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

model: deps build/model/slarim.osdi build/extracted/core.spice
	@$(PYTHON) tools/report.py model --corner $(CORNER)

datasheet:
	@echo "make $@: the $@ is not built yet" >&2; exit 1

clean:
	rm -rf build
