# ============================================================================
# Makefile -- wakefront benches, tests and sign-off
# ============================================================================
SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON      ?= python3
CONFIG      := signoff/wakefront.toml
CONFIGS     := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
TYPICAL     := tt_027C_1v80
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE  ?= python3
CORE_GDS    := build/layout/mixer_core.gds

.PHONY: all deps layout layout-png frontend test check signoff phases stability startup blocks tables clean

all: test

# ---------------------------------------------------------------- set-up
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

# ---------------------------------------------------------------- layout
layout: $(CORE_GDS)

$(CORE_GDS): layout/mixer_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	test -s $@

layout-png: $(CORE_GDS)
	$(PYTHON_EXE) tools/layout_png.py $< doc/mixer_core_layout.png

# ---------------------------------------------------------------- main job
frontend: deps layout
	signoff sim $(CONFIG) frontend --corner $(TYPICAL) --out build/frontend

# ---------------------------------------------------------------- tests and sign-off
test: deps check signoff

check:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and each must end in PASS or OPEN.
signoff: layout
	@echo "---- signoff/pending"
	@cat signoff/pending
	@status=0; \
	for config in $(CONFIGS); do \
	    log=build/signoff_$$(basename $$config .toml).log; \
	    signoff run $$config | tee $$log || true; \
	    tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------- single benches at typical
phases stability startup: layout
	signoff sim $(CONFIG) $@ --corner $(TYPICAL) --samples 0 --out build/$@

blocks: layout
	signoff sim $(CONFIG) bblna_char gm_char --out build/blocks

# ---------------------------------------------------------------- generated tables
tables:
	$(PYTHON) tools/match_fit.py
	$(PYTHON) tools/trim_table.py

clean:
	rm -rf build
