PYTHON ?= python3
CONFIG := signoff/galena.toml

.PHONY: all tables lane lane-wires channel test check clean plots chains snapshot crossed scan

.DEFAULT_GOAL := all

include meas/meas.mk
include model/model.mk
include bench/logic/logic.mk

all: build/bin/galena-meas $(MODEL_TARGETS) $(LOGIC_TARGETS)

tables:
	$(PYTHON) tables/sweep.py

lane: all
	signoff sim $(CONFIG) lane --corner tt

# the lane at ss with twice the corner's wire load on every local net, outside CI
lane-wires: all
	GALENA_WIRE_SCALE=2 signoff sim $(CONFIG) lane --corner ss --out build/lane-wires

# the lane at tt on transistors with its sampling point and DQ VREF moved, against the model,
# outside CI; the points reuse the header, netlist and block runs of one run of bench model
scan: all
	signoff sim $(CONFIG) model --corner tt --out build/scan/blocks
	$(PYTHON) bench/margin_scan.py --blocks build/scan/blocks/spec/model/tt --out build/scan/points
	$(PYTHON) bench/plot_margin_scan.py --csv build/scan/points/margin_scan.csv --out doc/margin_scan_tt.png \
		--title "margin scan, long channel, long mode, tt"

channel: all
	signoff sim $(CONFIG) channel --corner tt

test: all
	$(PYTHON) -m pytest -q tests

# The flow starts in the background with sign-off, because it is the longest run and the rest of
# sign-off does not need it. It holds build/flow.lock until it ends, and the flow bench waits on
# that lock before it reads the routed database. Its log goes to build/flow.log, whose end is
# printed if it fails; a failed flow leaves no wall time, so the flow bench fails too.
check: all
	@mkdir -p build
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	exec 9> build/flow.lock; flock 9; \
	$(MAKE) --no-print-directory flow > build/flow.log 2>&1 & flow=$$!; \
	exec 9>&-; \
	status=0; \
	signoff run signoff/galena.toml || status=1; \
	wait $$flow || { status=1; tail -n 40 build/flow.log; }; \
	wait $$tests || status=1; \
	echo "--- flow"; cat $(FLOW_DONE) 2>/dev/null || echo "the flow left no wall time"; \
	echo "--- pytest"; cat build/pytest.log; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# eye, bathtub and training plots from the runs that the last `make check` left
plots:
	for corner in tt ss; do \
		$(PYTHON) bench/plot_eye.py --csv build/signoff/galena/spec/lane/$$corner/lane_eye.csv \
			--out doc/lane_eye_$$corner.png \
			--title "DQ receiver output, long channel, long mode, $$corner (transistors)" || exit 1; \
	done
	$(PYTHON) bench/plot_bathtub.py --csv build/signoff/galena/spec/model/ss/bathtub.csv \
		--out doc/bathtub_ss.png --title "statistical eye, long channel, long mode, ss (model)"
	$(PYTHON) bench/plot_training.py --csv build/signoff/galena/spec/lane/ss/training.csv \
		--out doc/training_trace_ss.png --title "x16 training on the model at ss, long channel, long mode"

# the two delay lines are generated netlists
chains:
	$(PYTHON) spice/gen/delay_chains.py

# parameter snapshots of the block runs for the logic bench, which runs without corners
snapshot: all
	@mkdir -p bench/logic/snapshot
	for corner in tt ss ff; do \
		GALENA_SNAPSHOT=$(CURDIR)/bench/logic/snapshot/$$corner.params \
			signoff sim $(CONFIG) model --corner $$corner --out build/snapshot/$$corner || exit 1; \
	done

# each block's shortest bench at the crossed corners, outside CI
crossed:
	$(PYTHON) bench/crossed.py --out build/crossed

# the logic through the stock OpenROAD flow; it reruns only when the RTL or the flow's own files change
FLOW_CORES ?= $(shell nproc)
FLOW_DONE := build/flow/wall_time.txt

.PHONY: flow
flow: $(FLOW_DONE)

$(FLOW_DONE): $(wildcard rtl/*) $(filter-out %/__pycache__,$(wildcard flow/*))
	NUM_CORES=$(FLOW_CORES) bash flow/flow.sh
