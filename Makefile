# Clock synthesiser: builds, tests, benches and sign-off

PYTHON ?= python3
CONFIG ?= signoff/pll.toml
CORNER ?= tt
BUILD := build

.PHONY: all build test signoff bench-% tables plots clean

all: build

build:
	@true

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

tables:
	$(PYTHON) design/tables.py

clean:
	rm -rf $(BUILD)
