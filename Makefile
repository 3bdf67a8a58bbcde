CONFIG := signoff/iceiq.toml
CORNER ?= tt

.PHONY: all test layout layout-plot downconvert bench signoff ron predistort plots crossings clean

all: test

test:
	python3 -m pytest -q tests

downconvert: layout
	signoff sim $(CONFIG) downconvert --corner $(CORNER)

bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

ron:
	signoff sim $(CONFIG) ron --corner slow_cold

predistort:
	python3 -m iceiq.predistort

plots:
	signoff sim $(CONFIG) trim --corner tt
	python3 -m iceiq.plot_response build/signoff/iceiq.sim.trim/spec/trim/tt doc/filter_response_tt.png

signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/iq_core.toml

# short benches at the crossings, outside CI
# Every bench runs even when one fails, so the recorded figures are complete.
CROSSINGS := crossings/iceiq.toml
CROSSING_CORNERS := slow_cold,fast_hot_low,slow_lowrc_hot,fast_highrc_cold,sf_cold,fs_cold

crossings: layout
	@status=0; \
	for entry in trim:3 stability:3 mismatch:3 startup:1; do \
	  bench=$${entry%:*}; cores=$${entry#*:}; \
	  echo "signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $$cores"; \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $$cores \
	    --out build/crossings/$$bench || status=1; \
	done; \
	exit $$status

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/iq_core.py

layout-plot: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/plot_core.py

clean:
	rm -rf build
