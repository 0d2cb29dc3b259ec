# Clock synthesiser: set-up, tests, benches and sign-off

PYTHON ?= python3
CONFIG ?= signoff/pll.toml
CORNER ?= tt

.PHONY: setup test signoff bench-% crossings tables clean divider-window model-hops

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

bench-%: setup
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Each block's shortest bench once at the crossings of the specification's ranges, outside CI
CROSSINGS ?= slow_cold fast_hot_low slow_mos_fast_passives
CROSSING_BENCHES ?= dtc buffer divider pump bias ldo
crossings: setup
	mkdir -p build
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim design/crossings.toml $$bench --corner $$corner || echo "crossing run failed: $$bench $$corner"; \
	done; done 2>&1 | tee build/crossings.log

# Sampling windows of the divider cells, outside CI (about an hour a corner on two cores)
divider-window: setup
	signoff sim design/sweeps.toml divider_window --corner $(CORNER)

# Model hops with the logic's cold start, outside CI (about 20 CPU minutes a corner)
model-hops: setup
	signoff sim design/sweeps.toml model_hops --corner $(CORNER)

tables:
	$(PYTHON) design/tables.py tt
	$(PYTHON) design/tables.py slow
	$(PYTHON) design/tables.py fast

clean:
	rm -rf build

.PHONY: logic-cosim logic-bench logic-reset logic-synth logic-cases flow

logic-cosim:
	sh logic/build_cosim.sh build/logic

logic-bench:
	$(PYTHON) benches/logic.py

logic-reset:
	$(PYTHON) benches/reset.py

# Logic bench corner files from the vco, dtc and pump runs that signoff leaves under build/signoff
# (FIGURES=file takes the figures from a file instead)
logic-cases:
	$(PYTHON) design/logic_cases.py $(if $(FIGURES),--figures $(FIGURES))

logic-synth:
	yosys -q -p "read_liberty -lib $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; read_slang rtl/pll_logic.sv rtl/pll_regs.sv rtl/pll_seq.sv rtl/pll_band.sv rtl/pll_gain.sv rtl/pll_sdm.sv rtl/pll_lms.sv rtl/pll_lock.sv --top pll_logic; synth -top pll_logic; stat"

# The logic through OpenROAD-flow-scripts, in a folder under build/, outside CI (about 50 CPU minutes)
flow:
	$(PYTHON) benches/flow.py
