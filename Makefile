# Clock synthesiser: set-up, tests, benches and sign-off

PYTHON ?= python3
CONFIG ?= signoff/pll.toml
CORNER ?= tt

.PHONY: setup test signoff bench-% tables clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

bench-%: setup
	signoff sim $(CONFIG) $* --corner $(CORNER)

tables:
	$(PYTHON) design/tables.py tt
	$(PYTHON) design/tables.py slow
	$(PYTHON) design/tables.py fast

clean:
	rm -rf build

.PHONY: logic-cosim logic-bench logic-reset logic-synth

logic-cosim:
	sh logic/build_cosim.sh build/logic

logic-bench:
	$(PYTHON) benches/logic.py

logic-reset:
	$(PYTHON) benches/reset.py

logic-synth:
	yosys -q -p "read_slang rtl/pll_logic.sv rtl/pll_regs.sv rtl/pll_seq.sv rtl/pll_band.sv rtl/pll_gain.sv rtl/pll_sdm.sv rtl/pll_lms.sv rtl/pll_lock.sv --top pll_logic; synth -top pll_logic; stat"
