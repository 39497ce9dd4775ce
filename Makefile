# ============================================================================
# Makefile -- wakefront benches, tests and sign-off
# ============================================================================
SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON      ?= python3
CONFIG      := signoff/wakefront.toml
RECORDS     := records/crossings.toml
CROSSINGS   := ss_n40C_1v98,ff_085C_1v62,ss_n40C_1v62_rclow,ss_085C_1v62_rclow,ff_n40C_1v98_rchigh,ff_085C_1v98_rchigh,sf_n40C_1v98,sf_085C_1v98,fs_n40C_1v98,fs_085C_1v98
SKEWED      := sf_n40C_1v98,sf_085C_1v98,fs_n40C_1v98,fs_085C_1v98
CORNERS     := tt_027C_1v80,ss_n40C_1v62,ss_085C_1v62,ff_n40C_1v98
CONFIGS     := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
TYPICAL     := tt_027C_1v80
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE  ?= python3
CORE_GDS    := build/layout/mixer_core.gds

.PHONY: all deps layout layout-png frontend test check signoff phases stability startup wake pd_current wake_start blocks crossings op_table trim_span sweeps waves full_wake plots tables clean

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

wake pd_current wake_start: deps layout
	signoff sim signoff/wake.toml $@ --corner $(TYPICAL) --samples 0 --out build/$@

blocks: layout
	signoff sim $(CONFIG) bblna_char gm_char --out build/blocks

# ---------------------------------------------------------------- records outside CI
# A missed row must not stop the summary, which fails on any lost run.
crossings: deps layout
	rm -rf build/crossings
	signoff sim $(RECORDS) phases stability startup bblna_char gm_char bblna_powerup --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/nominal || true
	signoff sim $(RECORDS) phases --corner $(SKEWED) --samples 20 -j 4 --out build/crossings/mismatch || true
	$(PYTHON) tools/crossings.py --nominal build/crossings/nominal --mismatch build/crossings/mismatch \
	    --benches phases,stability,startup,bblna_char,gm_char,bblna_powerup --corners $(CROSSINGS) --out records/crossings.md

op_table: deps layout
	$(PYTHON) tools/op_table.py

trim_span: deps layout
	signoff sim records/trim_span.toml codes --corner $(CORNERS) -j 4 --out build/trim_span

sweeps: deps layout
	signoff sim records/sweeps.toml sweeps --corner $(CORNERS) --samples 0 -j 4 --out build/sweeps

waves: deps layout
	signoff sim records/waves.toml gates --corner tt_027C_1v80 --samples 0 --out build/waves

full_wake: deps layout
	signoff sim records/full_wake.toml full_wake --corner tt_027C_1v80 --samples 0 --out build/full_wake

plots: deps
	$(PYTHON) tools/datasheet_plots.py

# ---------------------------------------------------------------- generated tables
tables:
	$(PYTHON) tools/match_fit.py
	$(PYTHON) tools/trim_table.py

clean:
	rm -rf build
