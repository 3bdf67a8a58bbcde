CONFIG := signoff/iceiq.toml
CORNER ?= tt

.PHONY: all test downconvert bench signoff ron predistort plots clean

all: test

test:
	python3 -m pytest -q tests

downconvert:
	signoff sim $(CONFIG) downconvert --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

ron:
	signoff sim $(CONFIG) ron --corner slow_cold

predistort:
	python3 -m iceiq.predistort

plots:
	signoff sim $(CONFIG) trim --corner tt
	python3 -m iceiq.plot_response build/signoff/iceiq.sim.trim/spec/trim/tt doc/filter_response_tt.png

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
