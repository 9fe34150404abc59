VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# crossings, run once outside CI: make -j4 crossings. signoff sim exits non-zero on a missed
# row, which the table records; shoal.crossings fails on a missing table or a row with no verdict.
SIGNOFF_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
CROSSING_CORNERS := ff_hot_hv ss_hot_plow ss_cold_plow ff_cold_phigh ff_hot_phigh
BLOCK_BENCHES := tia_pair_ac pa_linearity dcr_open dcr_floor d2s_skew
RECEIVER_BENCHES := duty loop tia_ac chain light_loss light_step

.PHONY: setup receiver test pytest signoff sizing layout model model-sweep crossings clean figures qualify-bench qualify-netlist

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the README's first command: the drawn cells, then the duty testbench at one corner, nominal
# devices, both photocurrents (about a minute)
receiver: setup layout
	signoff sim signoff/shoal_rx.toml duty --corner $(CORNER) --samples 0 --out build/receiver

sizing: setup
	$(PYTHON) -m shoal.sizing

layout: setup
	$(PYTHON) layout/draw.py build/gds

# the qualifying logic: its Icarus testbench, and its gate netlist as a SPICE subcircuit of kit
# cells (the flow runs first), built into build/logic and never committed
qualify-bench: setup
	$(PYTHON) -m shoal.logic bench

qualify-netlist: build/logic/qualify.spice

build/logic/qualify.spice: rtl/qualify.sv $(wildcard flow/qualify/*) | setup
	$(PYTHON) -m shoal.logic flow
	$(PYTHON) -m shoal.logic netlist

model: build/model/shoal_rx.osdi

build/model/shoal_rx.osdi: model/shoal_rx.va
	mkdir -p build/model
	openvaf $< -o $@

crossings: setup layout
	rm -rf build/crossings
	$(MAKE) $(CROSSING_CORNERS:%=build/crossings/blocks/%/spec/table.md) \
	  $(SIGNOFF_CORNERS:%=build/crossings/receiver/%/spec/table.md) \
	  $(CROSSING_CORNERS:%=build/crossings/receiver/%/spec/table.md) \
	  $(CROSSING_CORNERS:%=build/crossings/offset/%/spec/table.md)
	$(PYTHON) -m shoal.crossings build/crossings doc/crossings.rst

build/crossings/blocks/%/spec/table.md:
	signoff sim benches/crossings_blocks.toml $(BLOCK_BENCHES) --corner $* --samples 0 -j 2 --out build/crossings/blocks/$* \
	  || echo "signoff sim exited $$? at $*: a missed row, or a run that gave no table (shoal.crossings then fails)"

build/crossings/receiver/%/spec/table.md:
	signoff sim benches/crossings_rx.toml $(RECEIVER_BENCHES) --corner $* --samples 0 -j 2 --out build/crossings/receiver/$* \
	  || echo "signoff sim exited $$? at $*: a missed row, or a run that gave no table (shoal.crossings then fails)"

# the offset testbench with its 30 mismatch samples, at the crossings alone
build/crossings/offset/%/spec/table.md:
	signoff sim benches/crossings_rx.toml offset --corner $* -j 2 --out build/crossings/offset/$* \
	  || echo "signoff sim exited $$? at $*: a missed row, or a run that gave no table (shoal.crossings then fails)"

# the model over optical power and extinction, run once outside CI (about 15 minutes): make model-sweep.
# make stops at the first corner that fails, and the sweep fails on any point outside the duty limits
# after writing its tables. make -j 2 model-sweep MODEL_JOBS=1 SWEEP_JOBS=2 keeps to two ngspice runs,
# and MODEL_SWEEP_OUT=DIR writes the tables outside doc/.
MODEL_JOBS ?= 4
SWEEP_JOBS ?= 8
MODEL_SWEEP_OUT ?= doc
model-sweep: setup model
	rm -rf build/model_sweep
	$(MAKE) $(SIGNOFF_CORNERS:%=build/model_sweep/fits/%/spec/table.md)
	$(PYTHON) -m shoal.model_sweep build/model_sweep/fits $(SIGNOFF_CORNERS) --jobs $(SWEEP_JOBS) \
	  --csv $(MODEL_SWEEP_OUT)/model_sweep.csv --rst $(MODEL_SWEEP_OUT)/model_sweep.rst

build/model_sweep/fits/%/spec/table.md:
	MODEL_JOBS=$(MODEL_JOBS) signoff sim signoff/shoal_rx.toml model --corner $* --out build/model_sweep/fits/$*

# datasheet figures, drawn from an existing signoff run of the receiver
# (MODEL_SWEEP=FILE adds the model's duty against optical power)
RUNS ?= build/signoff/shoal_rx
figures: setup
	$(PYTHON) -m shoal.plots $(RUNS) doc/figures $(if $(MODEL_SWEEP),--model-sweep $(MODEL_SWEEP))

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout model
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
