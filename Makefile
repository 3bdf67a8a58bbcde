CONFIG := signoff/iceiq.toml
CORE_CONFIG := signoff/iq_core.toml
CORNER ?= tt
RUN ?= local run of commit $(shell git rev-parse --short HEAD)

.DEFAULT_GOAL := help

.PHONY: help requirements results record-irr record-twotone duty-chain clock-skew all test model layout layout-plot downconvert bench signoff ron predistort plots crossings clean

help:
	@echo "make test            tests of the measurement and trim package"
	@echo "make downconvert     main job, the downconvert bench at CORNER (default tt)"
	@echo "make bench           one bench at one corner, e.g. make bench BENCH=trim CORNER=fast_hot"
	@echo "make signoff         whole sign-off of iceiq and iq_core"
	@echo "make results         results table from the sign-off into README.md and doc/datasheet.md (RUN names the run)"
	@echo "make layout          draw iq_core into build/gds"
	@echo "make layout-plot     draw the core's layout into doc/iq_core_layout.png"
	@echo "make model           build the Verilog-A model"
	@echo "make record-irr      record the image rejection of the model"
	@echo "make record-twotone  record the two-tone run of the model"
	@echo "make duty-chain      downconvert bench at tt with the clock at 45 and 55 % duty, into doc/runs.md"
	@echo "make clock-skew      core bench at every corner with CLK_N 50 ps early and late"
	@echo "make plots           filter response per trim code at tt"
	@echo "make ron             Ron bench of the mixer switch at slow_cold"
	@echo "make predistort      predistortion of the filter's damping and cross-coupling resistors"
	@echo "make crossings       short benches and the core at the crossings, outside CI"
	@echo "make requirements    install the Python packages of requirements.txt"
	@echo "make all             same as make test"
	@echo "make clean           remove build/"

# pip runs again only when requirements.txt changes
REQUIREMENTS_STAMP := build/requirements.stamp

requirements: $(REQUIREMENTS_STAMP)

$(REQUIREMENTS_STAMP): requirements.txt
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

all: test

test: requirements model
	python3 -m pytest -q tests

MODEL_OSDI := build/models/iq_downconverter.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): models/iq_downconverter.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# model records, outside CI; the record is written to doc/records.md even when the run fails
RECORDS := records/iceiq.toml
RECORD_CORNERS := tt,slow_cold,fast_hot

record-irr record-twotone: record-%: requirements layout model
	@command="signoff sim $(RECORDS) record_$* --corner $(RECORD_CORNERS) -j 3 --out build/records/$*"; \
	echo "$$command"; status=0; $$command || status=$$?; \
	python3 -m iceiq.records $* build/records/$* $$status "$$command"

# whole chain at other clock duties, outside CI; the record is written to doc/runs.md even when the run fails
CHAIN_DUTIES := 45,55
CHAIN_OUT := build/chain/duty

duty-chain: requirements layout model
	@command="signoff sim $(CONFIG) downconvert --corner tt --at duty=$(CHAIN_DUTIES) -j 2 --out $(CHAIN_OUT)"; \
	echo "$$command"; status=0; $$command || status=$$?; \
	python3 -m iceiq.duty_chain $(CHAIN_OUT) $$status "$$command" $(CHAIN_DUTIES)

# the core's quadrature with CLK_N early and late, at every corner on the extraction, outside CI
CLOCK_SKEWS := -50,50

clock-skew: requirements layout
	signoff sim $(CORE_CONFIG) core_quadrature --samples 0 --at skew=$(CLOCK_SKEWS) -j 3 --out build/chain/skew

downconvert: requirements layout model
	signoff sim $(CONFIG) downconvert --corner $(CORNER)

bench: requirements layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

ron:
	signoff sim $(CONFIG) ron --corner slow_cold

predistort:
	python3 -m iceiq.predistort

plots:
	signoff sim $(CONFIG) trim --corner tt
	python3 -m iceiq.plot_response build/signoff/iceiq.sim.trim/spec/trim/tt doc/filter_response_tt.png

signoff: requirements layout model
	signoff run $(CONFIG)
	signoff run signoff/iq_core.toml

results:
	python3 -m iceiq.results --run "$(RUN)" --write README.md --write doc/datasheet.md \
	  $(CONFIG) $(CORE_CONFIG)

# short benches at the crossings, outside CI
# Every bench runs even when one fails, so the recorded figures are complete.
CROSSINGS := crossings/iceiq.toml
CORE_CROSSINGS := crossings/iq_core.toml
CROSSING_CORNERS := slow_cold,fast_hot_low,slow_lowrc_hot,fast_highrc_cold,sf_cold,fs_cold
CROSSING_DUTIES := 45,55

crossings: layout
	@status=0; \
	for entry in trim:3 stability:3 mismatch:3 startup:1; do \
	  bench=$${entry%:*}; cores=$${entry#*:}; \
	  echo "signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $$cores"; \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $$cores \
	    --out build/crossings/$$bench || status=1; \
	done; \
	echo "signoff sim $(CORE_CROSSINGS) core_quadrature --corner $(CROSSING_CORNERS) --samples 0 --at duty=$(CROSSING_DUTIES) -j 3"; \
	signoff sim $(CORE_CROSSINGS) core_quadrature --corner $(CROSSING_CORNERS) --samples 0 \
	  --at duty=$(CROSSING_DUTIES) -j 3 --out build/crossings/core_quadrature || status=1; \
	exit $$status

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/iq_core.py

layout-plot: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/plot_core.py

clean:
	rm -rf build
