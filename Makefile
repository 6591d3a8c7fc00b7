# ditlay: venv, build, tests and sign-off

PYTHON ?= python3
VENV := .venv
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv build test lock ringcheck signoff clean

all: venv build signoff

# Project venv with the pinned packages
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# Every GDS and netlist from source
build: venv
	$(VENV)/bin/python -m ditlay build

test: venv
	$(VENV)/bin/python -m pytest

# Substrate and n-well rings of every arm, switch cell and ring cell
ringcheck: build
	$(VENV)/bin/python -m ditlay.ringcheck build/gds/arm_*.gds build/gds/switch_cell_*.gds build/gds/*_ring_*.gds

# Copy the specification's locked limits into the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Both sign-off configurations, whole
signoff: build
	signoff run signoff/primitives.toml
	signoff run signoff/trcal_switch.toml

clean:
	rm -rf build
