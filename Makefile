# ----------------------------------------------------------------------------
# Makefile: views, tests and the project's venv
# ----------------------------------------------------------------------------

PYTHON3 ?= python3.11
VENV    := .venv
FURROW  := $(VENV)/bin/furrow

.PHONY: views update-views lib block test install

# views of the library cells
views: $(FURROW)
	$(FURROW) views --out build/views

# committed views, rewritten in place
update-views: $(FURROW)
	$(FURROW) views --out views

# Liberty of every cell at the specification's corners
lib: $(FURROW)
	$(FURROW) lib

# rf8x4 and hd8x4 routed, simulated and reported
block: $(FURROW)
	$(FURROW) block

test:
	bash .ci/run

install:
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"

$(FURROW): pyproject.toml
	$(MAKE) install
	touch $@
