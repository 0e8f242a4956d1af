# Receive lane
PYTHON ?= python3
CORNER ?= tt

.PHONY: test check lane logic clean

# Short tests, then the whole sign-off
test: check
	bash scripts/signoff_gate.sh signoff/lane.toml

check:
	$(PYTHON) -m pytest -q tests

# Transistor lane at one corner
lane:
	signoff sim signoff/lane.toml lane --corner $(CORNER)

logic:
	$(PYTHON) benches/logic.py

clean:
	rm -rf build spec
