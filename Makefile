PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/galena.toml

.PHONY: all tables lane channel test check clean plots chains

all: build/bin/galena-meas

include meas/meas.mk

tables:
	$(PYTHON) tables/sweep.py

lane: all
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

channel: all
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

test: all
	$(PYTHON) -m pytest -q tests

# sign-off runs even when a test fails, so both results are printed
check: all
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# plots from the last `make lane` and `make channel` runs
plots:
	$(PYTHON) bench/plot_eye.py --csv build/signoff/galena.sim.lane/spec/lane/tt/lane_eye.csv \
		--out doc/lane_eye_tt.png --title "DQ receiver output, long channel, long mode, tt (transistors)"

# the two delay lines are generated netlists
chains:
	$(PYTHON) spice/gen/delay_chains.py
