# Clock synthesiser: set-up, tests, benches and sign-off

PYTHON ?= python3
CONFIG ?= signoff/pll.toml
CORNER ?= tt

.PHONY: setup test signoff bench-% divider-window model-hops tables clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

bench-%: setup
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Sampling windows of the divider cells, outside CI (about an hour a corner on two cores)
divider-window: setup
	signoff sim $(CONFIG) divider_window --corner $(CORNER)

# Model hops with the logic's cold start, outside CI (about 20 CPU minutes a corner)
model-hops: setup
	signoff sim $(CONFIG) model_hops --corner $(CORNER)

tables:
	$(PYTHON) design/tables.py tt
	$(PYTHON) design/tables.py slow
	$(PYTHON) design/tables.py fast

clean:
	rm -rf build
