VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: setup receiver test pytest signoff sizing layout clean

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

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
