# jolic build and test targets
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test check pytest logic signoff lock osc tables plots clean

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

# 800 MHz lock at typical, then the lock-transient plot
lock:
	signoff sim signoff/jolic.toml loop --corner tt
	$(PYTHON) scripts/plots.py lock build/signoff/jolic.sim.loop/spec/loop/tt

osc:
	signoff sim signoff/jolic.toml osc --corner tt
	$(PYTHON) scripts/plots.py tuning build/signoff/jolic.sim.osc/spec/osc/tt

tables:
	$(PYTHON) scripts/device_tables.py

clean:
	rm -rf build
