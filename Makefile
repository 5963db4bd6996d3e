# ----------------------------------------------------------------------------
# Makefile  set-up, tests and the default sample
# ----------------------------------------------------------------------------
PYTHON ?= python3
VENV   := .venv
RUN    := $(VENV)/bin/python

.PHONY: sample test signoff

sample: $(VENV)/installed
	$(RUN) -m vulpine sample

test: $(VENV)/installed
	$(RUN) -m pytest -q

signoff: sample
	signoff run signoff/vulpine.toml

# Python environment
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@
