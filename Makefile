# ditlay: venv, build, tests and sign-off

VENV := .venv
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# Python of the venv. ihp-hdl21 7.0.0 refuses Python 3.13, which is python3 on a
# plain Debian 13 machine, so take the first of python3.11 and python3.12 that runs.
PYTHON_VERSIONS := 3.11 3.12
ifeq ($(origin PYTHON),undefined)
PYTHON := $(shell for version in $(PYTHON_VERSIONS); do \
	python$$version -c 'import sys' >/dev/null 2>&1 && { echo python$$version; break; }; done)
endif
PYTHON_NEED := ditlay's venv needs Python 3.11 or 3.12, because ihp-hdl21 7.0.0 refuses later versions

.PHONY: all python venv build test lock ringcheck wide-space klayout-lvs sizing mc signoff acceptance clean

all: venv build signoff

# Python of the venv, or a stop that names the need
python:
	@if [ -z "$(PYTHON)" ]; then \
	    echo "$(PYTHON_NEED): neither python3.11 nor python3.12 runs here (install one as the README's Set-up gives it for Debian 13, or set PYTHON)" >&2; \
	    exit 1; \
	fi
	@version=$$($(PYTHON) -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null); \
	case " $(PYTHON_VERSIONS) " in \
	    *" $$version "*) echo "venv Python: $(PYTHON) ($$version)" ;; \
	    *) echo "$(PYTHON_NEED): $(PYTHON) is $${version:-not a Python that runs}" >&2; exit 1 ;; \
	esac

# Project venv with the pinned packages
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@$(MAKE) --no-print-directory python
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# Every GDS and netlist from source
build: venv
	$(VENV)/bin/python -m ditlay build

test: venv
	$(VENV)/bin/python -m pytest

# Substrate and n-well rings of every arm, switch cell, ring cell, pair, ladder and attenuator
ringcheck: build
	$(VENV)/bin/python -m ditlay.ringcheck build/gds/arm_*.gds build/gds/switch_cell_*.gds build/gds/*_ring_*.gds \
	    build/gds/pair_*.gds build/gds/ladder_*.gds build/gds/attenuator_*.gds

# Wide-line metal spaces of every cell, which the kit's KLayout deck passes between two wide lines
wide-space: build
	$(VENV)/bin/python -m ditlay.wide_space build/gds/*.gds

# The kit's KLayout LVS of every cell of the library against its CDL view
klayout-lvs: build
	$(VENV)/bin/python -m ditlay.klayout_lvs --config signoff/primitives.toml

# Sizing study: sweeps of the arms, then the design point and doc/sizing.rst, outside CI.
# JOBS ngspice runs at once, one thread each.
JOBS ?= $(shell nproc)
sizing: venv
	$(VENV)/bin/python -m ditlay.sizing run --workers $(JOBS)

# Monte Carlo of the Cal loss: RUNS fixed-seed mismatch samples of the sp bench at tt, run by
# signoff sim outside CI, with their mean, sigma, least, greatest and yield
RUNS ?= 1000
mc: build
	$(VENV)/bin/python -m ditlay.measure.monte_carlo --samples $(RUNS)

# Copy the specification's locked limits into the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Both sign-off configurations, whole
signoff: build
	signoff run signoff/primitives.toml
	signoff run signoff/trcal_switch.toml

# Own checks after both sign-offs: the switch's figures, and the kit's KLayout LVS on the cells built for them
acceptance: venv
	$(VENV)/bin/python -m ditlay.measure.s21_agreement build/signoff/trcal_switch/spec/values.csv
	$(VENV)/bin/python -m ditlay.measure.nf_against_loss build/signoff/trcal_switch/spec/values.csv
	$(VENV)/bin/python -m ditlay.measure.corner_summary build/signoff/trcal_switch/spec/values.csv
	$(VENV)/bin/python -m ditlay.klayout_lvs --config signoff/primitives.toml

clean:
	rm -rf build
