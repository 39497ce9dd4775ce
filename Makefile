# ============================================================================
# Makefile -- wakefront benches, tests and sign-off
# ============================================================================
SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON      ?= python3
CONFIG      := signoff/wakefront.toml
TYPICAL     := tt_027C_1v80

.PHONY: all deps frontend test check signoff phases stability startup blocks tables clean

all: test

# ---------------------------------------------------------------- set-up
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

# ---------------------------------------------------------------- main job
frontend: deps
	signoff sim $(CONFIG) frontend --corner $(TYPICAL) --out build/frontend

# ---------------------------------------------------------------- tests and sign-off
test: deps check signoff

check:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	@echo "---- signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG) | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# ---------------------------------------------------------------- single benches at typical
phases stability startup:
	signoff sim $(CONFIG) $@ --corner $(TYPICAL) --samples 0 --out build/$@

blocks:
	signoff sim $(CONFIG) bblna_char gm_char --out build/blocks

# ---------------------------------------------------------------- generated tables
tables:
	$(PYTHON) tools/match_fit.py
	$(PYTHON) tools/trim_table.py

clean:
	rm -rf build
