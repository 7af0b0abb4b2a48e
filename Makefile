# jolic build and test targets
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test check pytest logic signoff lock loop trim400 corner tdczero osc tables plots clean

all: check

test: check signoff

check: pytest logic
	signoff lock

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	$(PYTHON) benches/logic.py

# every configuration, whole; the verdict is the tool's last line
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j 8 || exit 1; \
	done
	@echo "== open items (signoff/pending)"; cat signoff/pending

# injection lock at 800 MHz at typical on the ring deck, started 100 ps from the lock point, plotted in build/lock.png
# (doc/lock.png is the loop bench's step response, from a CI run)
lock:
	signoff sim benches/sweeps/lock.toml lock --corner tt
	$(PYTHON) scripts/plots.py lock build/signoff/lock.sim.lock/spec/lock/tt build/lock.png

# the loop bench at one corner, as CI runs it (71 minutes at fast beside the other benches in the CI run of 12ce816)
CORNER ?= fast
loop:
	signoff sim signoff/jolic.toml loop --corner $(CORNER)

# the trim curve at 400 MHz at the fast corner
trim400:
	signoff sim benches/sweeps/trim400.toml trim --corner fast

# the injection transfer's corner across the lock range at typical, each width step's whole phase
# response, plotted in doc/corner.png
corner:
	signoff sim benches/sweeps/corner.toml corner --corner tt
	$(PYTHON) scripts/plots.py corner build/signoff/corner.sim.corner/spec/corner/tt

# the TDC's zero, port to port, at the three corners and the four crossings, outside CI; each corner's
# band scan runs two ngspice processes
TDCZERO_JOBS ?= 1
tdczero:
	signoff run benches/sweeps/tdczero.toml -j $(TDCZERO_JOBS)
	@echo "results: build/signoff/tdczero/spec/table.md and values.csv"

osc:
	signoff sim signoff/jolic.toml osc --corner tt
	$(PYTHON) scripts/plots.py tuning build/signoff/jolic.sim.osc/spec/osc/tt

# every block once at the four corner crossings, outside CI; one crossing at a time keeps one
# ngspice process on the shared machine
.PHONY: crossings
CROSSINGS_JOBS ?= 1
crossings:
	signoff run benches/sweeps/crossings.toml -j $(CROSSINGS_JOBS)
	@echo "results: build/signoff/crossings/spec/table.md, values.csv and report.json; each crossing's runs in build/signoff/crossings/spec/crossings/CROSSING"

tables:
	$(PYTHON) scripts/device_tables.py

clean:
	rm -rf build
