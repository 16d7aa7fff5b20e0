# Lode-Chain: build every cell and view from source; `make test` runs the checks CI runs.
VENV      ?= .venv
PY        := $(VENV)/bin/python
BUILD     ?= build
NPROC     ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all venv gds views test test-regen test-all clean

all: gds views ls-views

# Two venvs, packages pinned (full freezes): $(VENV) on Python 3.11 (requirements.txt), $(VENV312) for klayout-pex
# (requirements-kpex.txt; it needs >= 3.12, the pins are checked on 3.12 and 3.13). The interpreters are found
# (tools/find-python), not named, unless PYTHON311 / PYTHON312 are given. No pip cache: CI runs with an empty HOME.
PYTHON311 ?=
PYTHON312 ?=
VENV312   ?= .venv312
PIP_INSTALL = bin/python -m pip install --no-input --no-cache-dir -q -r

venv: $(VENV)/.installed $(VENV312)/.installed
$(VENV312)/.installed: requirements-kpex.txt
	py='$(PYTHON312)'; [ -n "$$py" ] || py=$$(tools/find-python 3.12 3.13) || exit 1; \
	  echo "$(VENV312): $$py"; "$$py" -m venv --clear $(VENV312)
	$(VENV312)/$(PIP_INSTALL) requirements-kpex.txt
	touch $@
$(VENV)/.installed: requirements.txt
	py='$(PYTHON311)'; [ -n "$$py" ] || py=$$(tools/find-python 3.11 3.11) || exit 1; \
	  echo "$(VENV): $$py"; "$$py" -m venv --clear $(VENV)
	$(VENV)/$(PIP_INSTALL) requirements.txt
	touch $@

gds: venv
	$(PY) -m lodechain.build $(BUILD)/gds

# Issue 4: extraction (kit LVS + kpex 2.5D RC), ngspice characterization (typ, slow), Liberty, Verilog, datasheets.
CORNERS ?= typ slow
views: gds
	$(PY) -m lodechain.views.lef views/lef/lode.lef
	$(PY) -m lodechain.char.characterize --gds $(BUILD)/gds --out $(BUILD)/char --corners $(CORNERS)
	$(PY) -m lodechain.views.liberty --char $(BUILD)/char --out views/lib --corners $(CORNERS)
	$(PY) -m lodechain.views.verilog --char $(BUILD)/char --out views/verilog/lode.v
	$(PY) -m lodechain.views.datasheet --lib views/lib --gds $(BUILD)/gds --out docs/datasheets --png $(BUILD)/datasheets

.PHONY: kit-compare
kit-compare: gds
	$(PY) -m lodechain.char.kitcompare --gds $(BUILD)/gds --work $(BUILD)/kitcompare --out reports/kit_comparison.md

# CI set: every check the issues name (the block flow, LEF views and the reduced upset sweep included), and the
# limit pairs of issue 12 (tests/test_limits_*.py: one grid step / just past each limit fails, at it passes). The
# re-characterization comparison is last: it runs in the background from the start (tests/conftest.py).
CI_TESTS ?= tests/test_known_gaps.py tests/test_foundation_rules.py tests/test_foundation_xor.py tests/test_foundation_lvs.py \
            tests/test_foundation_drc.py tests/test_run_isolation.py tests/test_latch_schematic_count.py \
            tests/test_latch_schematic_func.py tests/test_latch_layout_build.py \
            tests/test_latch_layout_lvs.py tests/test_latch_layout_func.py tests/test_char_arcs.py tests/test_char_logic.py \
            tests/test_views_sta.py tests/test_ls_layout.py tests/test_ls_liberty.py \
            tests/test_ls_char.py tests/test_ls_verilog.py tests/test_bench_shifters.py tests/test_bench_comb.py tests/test_bench_celem.py \
            tests/test_lef_views.py tests/test_block_netlist.py \
            tests/test_seu_units.py tests/test_seu_sweep.py tests/test_block_flow.py \
            tests/test_limits_rules.py tests/test_limits_drc.py tests/test_limits_lef.py tests/test_limits_liberty.py \
            tests/test_limits_block.py tests/test_limits_xor.py \
            tests/test_views_liberty.py

test: venv
	$(PY) -m pytest -q --durations=20 $(CI_TESTS)

# Only the committed Liberty / Verilog against a full re-characterization (also part of `make test`).
test-regen: venv
	$(PY) -m pytest -q -m regen tests/test_views_liberty.py

test-all: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)

# Issue 3: the OpenROAD block of our cells (platform made under $(BUILD)/block), routed and checked.
.PHONY: block block-netlist
block: venv
	$(MAKE) -f blocks/block.mk block PY=$(abspath $(PY)) BUILD=$(abspath $(BUILD)) NUM_CORES=$(NPROC)

block-netlist: venv
	$(PY) blocks/lode_block.py

# Issue 7: level shifters and isolation cell: extraction, characterization (typ, slow), Liberty with VDD/VDDH,
# Verilog models (from the typ Liberty), their datasheets; the report's tables are printed (reports/level_shifters.md
# takes them).
.PHONY: ls-views
LS_CELLS := lode_lsup_1 lode_lsup_2 lode_lsdn_1 lode_lsdn_2 lode_iso
ls-views: venv
	$(PY) -m lodechain.build $(BUILD)/gds $(LS_CELLS)
	$(PY) -m lodechain.views.ls_char --gds $(BUILD)/gds --out $(BUILD)/ls_char
	$(PY) -m lodechain.views.liberty_ls --char $(BUILD)/ls_char --out views/lib
	$(PY) -m lodechain.views.verilog_ls --out views/verilog/lode_ls.v
	$(PY) -m lodechain.views.datasheet --lib views/lib --gds $(BUILD)/gds --out docs/datasheets --png $(BUILD)/datasheets $(LS_CELLS)
	$(PY) -m lodechain.views.ls_char --report $(BUILD)/ls_char

# Upset sweep (issue 6): extracted latches (kpex RC) -> reports/seu_summary.md; `make seu-cdl` on the hand CDL.
.PHONY: seu seu-cdl
seu: venv
	PYTHONPATH=. $(PY) -m lodechain.seu --source pex --jobs $(NPROC)
seu-cdl: venv
	PYTHONPATH=. $(PY) -m lodechain.seu --source cdl --jobs $(NPROC) --report reports/seu_summary_cdl.md
