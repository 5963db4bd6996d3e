# ----------------------------------------------------------------------------
# Makefile  set-up, tests and the default sample
# ----------------------------------------------------------------------------
PYTHON ?= python3
VENV   := .venv
RUN    := $(VENV)/bin/python

.PHONY: sample dcalc map extract lines sweep fit drivers test signoff system

sample: system $(VENV)/installed
	$(RUN) -m vulpine sample

dcalc: system $(VENV)/installed
	$(RUN) -m vulpine dcalc

map: system $(VENV)/installed
	$(RUN) -m vulpine map

extract: system $(VENV)/installed
	$(RUN) -m vulpine extract --corner tt --corner ss --corner ff

lines: system $(VENV)/installed
	$(RUN) -m vulpine lines

sweep: system $(VENV)/installed
	$(RUN) -m vulpine sweep

fit: system $(VENV)/installed
	$(RUN) -m vulpine fit

drivers: system $(VENV)/installed
	$(RUN) -m vulpine.drivers.tables --corner tt sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__buf_8
	$(RUN) -m vulpine.drivers.validate --corner tt --sample sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__buf_8
	$(RUN) -m vulpine.drivers.holders --corner tt sky130_fd_sc_hd__inv_2
	$(RUN) -m vulpine.drivers.holding --corner tt sky130_fd_sc_hd__inv_2

test: system $(VENV)/installed
	$(RUN) -m pytest -q

signoff: sample
	signoff run signoff/vulpine.toml

# System packages
system:
	PYTHON="$(PYTHON)" scripts/install-system

# Python environment
$(VENV)/installed: pyproject.toml | system
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@
