# The Lode-Chain test block: make -f blocks/block.mk [block|block-flow|block-checks]  (see `make block`)
# Everything is written under $(BLOCK_DIR); the platform is made there at build time.
LODE_REPO    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PY           ?= $(LODE_REPO)/.venv/bin/python
BUILD        ?= $(LODE_REPO)/build
BLOCK_DIR    ?= $(abspath $(BUILD))/block
NUM_CORES    ?= $(shell nproc)
FLOW_HOME    ?= /opt/orfs/flow
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
LIB_DIR      ?= $(LODE_REPO)/views/lib
# Liberty per corner: the library's, plus the level shifters' (two supplies) when they exist
LODE_TYP_LIB ?= $(LIB_DIR)/lode_typ_1p20V_25C.lib $(sort $(wildcard $(LIB_DIR)/lode_ls_typ_*.lib))
LODE_SLOW_LIB ?= $(LIB_DIR)/lode_slow_1p08V_125C.lib $(sort $(wildcard $(LIB_DIR)/lode_ls_slow_*.lib))
PLATFORM_OUT := $(BLOCK_DIR)/platform
WORK         := $(BLOCK_DIR)/orfs
RESULTS      := $(WORK)/results/ihp-sg13g2/lode_block/base
LOGS         := $(WORK)/logs/ihp-sg13g2/lode_block/base
ORFS_VARS    := DESIGN_CONFIG=$(LODE_REPO)/blocks/config.mk WORK_HOME=$(WORK) NUM_CORES=$(NUM_CORES) \
                LODE_REPO=$(LODE_REPO) LODE_PLATFORM=$(PLATFORM_OUT) \
                LODE_TYP_LIB="$(LODE_TYP_LIB)" LODE_SLOW_LIB="$(LODE_SLOW_LIB)"

.PHONY: block block-platform block-flow block-checks block-clean

block: block-checks

block-platform:
	@for f in $(LODE_TYP_LIB) $(LODE_SLOW_LIB); do test -f $$f || { echo "block: missing Liberty $$f" >&2; exit 1; }; done
	cd $(LODE_REPO) && $(PY) -m lodechain.views.lef $(BLOCK_DIR)/lode.lef
	cmp $(BLOCK_DIR)/lode.lef $(LODE_REPO)/views/lef/lode.lef || { echo "block: views/lef/lode.lef is stale" >&2; exit 1; }
	$(PY) $(LODE_REPO)/blocks/make_platform.py $(PLATFORM_OUT)

block-flow: block-platform
	rm -rf $(WORK)
	$(MAKE) -C $(FLOW_HOME) $(ORFS_VARS)

block-checks: block-flow
	$(PY) $(LODE_REPO)/blocks/check_block.py --results $(RESULTS) --logs $(LOGS) --out $(BLOCK_DIR)/checks \
	  --typ-lib $(LODE_TYP_LIB) --slow-lib $(LODE_SLOW_LIB)

block-clean:
	rm -rf $(BLOCK_DIR)
