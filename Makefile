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
RECEIVER_BENCHES := duty loop tia_ac light_loss light_step

.PHONY: setup receiver test pytest signoff sizing layout model model-sweep crossings clean figures

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

receiver: setup
	signoff sim signoff/shoal_rx.toml duty --corner $(CORNER)

sizing: setup
	$(PYTHON) -m shoal.sizing

layout: setup
	$(PYTHON) layout/draw.py build/gds

model: build/model/shoal_rx.osdi

build/model/shoal_rx.osdi: model/shoal_rx.va
	mkdir -p build/model
	openvaf $< -o $@

crossings: setup layout
	rm -rf build/crossings
	$(MAKE) $(CROSSING_CORNERS:%=build/crossings/blocks/%/spec/table.md) \
	  $(SIGNOFF_CORNERS:%=build/crossings/receiver/%/spec/table.md) \
	  $(CROSSING_CORNERS:%=build/crossings/receiver/%/spec/table.md)
	$(PYTHON) -m shoal.crossings build/crossings doc/crossings.rst

build/crossings/blocks/%/spec/table.md:
	signoff sim benches/crossings_blocks.toml $(BLOCK_BENCHES) --corner $* --samples 0 -j 2 --out build/crossings/blocks/$* \
	  || echo "signoff sim exited $$? at $*: a missed row, or a run that gave no table (shoal.crossings then fails)"

build/crossings/receiver/%/spec/table.md:
	signoff sim benches/crossings_rx.toml $(RECEIVER_BENCHES) --corner $* --samples 0 -j 2 --out build/crossings/receiver/$* \
	  || echo "signoff sim exited $$? at $*: a missed row, or a run that gave no table (shoal.crossings then fails)"

# the model over optical power and extinction, run once outside CI (about 12 minutes): make model-sweep
model-sweep: setup model
	rm -rf build/model_sweep
	$(MAKE) $(SIGNOFF_CORNERS:%=build/model_sweep/fits/%/spec/table.md)
	$(PYTHON) -m shoal.model_sweep build/model_sweep/fits $(SIGNOFF_CORNERS) --csv doc/model_sweep.csv --rst doc/model_sweep.rst

build/model_sweep/fits/%/spec/table.md:
	signoff sim signoff/shoal_rx.toml model --corner $* --out build/model_sweep/fits/$* \
	  || echo "signoff sim exited $$? at $*: a missed row, or a fit that failed (shoal.model_sweep then fails)"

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
