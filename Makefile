# isthmus-slice build. Every step reads the template spec and writes under build/.

SYSTEM_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
# The source tree comes first on the path, so that a patched copy of the project runs its own code.
RUN := PYTHONPATH=$(CURDIR)/src $(PYTHON)
SIGNOFF ?= signoff
CONFIG := signoff/isthmus.toml
BACKEND ?= gdstk

.PHONY: all gds lef extract sizing unit rules signoff pending test clean

all: gds lef extract

$(INSTALLED): pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

gds: $(INSTALLED)
	$(RUN) -m isthmus_slice.build gds --backend $(BACKEND) --out build/gds

lef: $(INSTALLED)
	$(RUN) -m isthmus_slice.build lef --out build/lef

extract: gds lef
	$(SIGNOFF) extract $(CONFIG)

sizing: $(INSTALLED)
	$(RUN) benches/sizing.py

unit: $(INSTALLED)
	$(RUN) -m pytest -q tests

# Our own contact rules, which neither kit deck checks on these cells
rules: gds
	$(RUN) -m isthmus_slice.contact_rules --gds build/gds

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

signoff: gds lef
	$(SIGNOFF) run $(CONFIG)

test: unit pending rules signoff

clean:
	rm -rf build
