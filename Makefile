SHELL := /bin/bash
ROOT := $(CURDIR)
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
JOBS ?= $(shell nproc)

# ccache under build/ with paths relative to the root, so that signoff's copy
# of the project for a fault reuses the cache
export CCACHE_DIR := $(ROOT)/build/ccache
export CCACHE_BASEDIR := $(ROOT)
export CCACHE_NOHASHDIR := 1

BUILD := build/cmake
TOOL := $(BUILD)/viaretarget
RULES := tech/sky130A.rules
TEMPLATES := $(wildcard tech/templates/*.tmpl)
TABLE := sizing/table.tsv

# CELLS
SOURCES := th22 th23w2 th34w2 thand0 inv
GENERATORS := $(foreach c,$(SOURCES),cells/$(c)/gen_$(c).py) cells/tap/gen_tap.py
SITE_TEMPLATE := tech/templates/dh1.tmpl
SITE_LEF := build/vr_dh/lef/$(shell sed -n 's/^site \([^ ]*\) .*/\1/p' $(SITE_TEMPLATE)).lef
WRITTEN := $(foreach c,$(SOURCES),vr_sh/vr_sh__$(c)_1) vr_dh/vr_dh__tap_1
RETARGETED := $(foreach c,$(SOURCES),vr_dh/vr_dh__$(c)_1)
gds = $(foreach c,$(1),build/$(dir $(c))gds/$(notdir $(c)).gds)
GDS := $(call gds,$(WRITTEN) $(RETARGETED))

STAGE = start=$$(date +%s); trap 'echo "stage $(1): $$(( $$(date +%s) - start )) s"' EXIT;

.PHONY: all install tool cells retarget extract sizing sizing-quick pictures test test-unit test-python check-template check-sizes signoff-vr_sh signoff-vr_dh lay clean FORCE
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: install tool cells retarget

install:
	@scripts/install.sh

# TOOL
# cmake --build runs every time. It relinks the tool only when a source
# changed, and the cells depend on the tool's time stamp. A build folder
# configured under another path (signoff's copy of the project for a fault) is
# removed first, because its time stamps say nothing about this copy.
tool: $(TOOL)

$(TOOL): FORCE
	@if [ -f $(BUILD)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(ROOT)" $(BUILD)/CMakeCache.txt; then \
	  echo "build: $(BUILD) was configured for another path; removing it"; rm -rf $(BUILD); fi
	@[ -f $(BUILD)/CMakeCache.txt ] || cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	@$(call STAGE,build) cmake --build $(BUILD) -j $(JOBS) --target viaretarget >/dev/null

# WRITTEN CELLS
# The GDS stands for every view of a cell. The tool writes all views under
# temporary names and renames them only when all are written.
cells: $(call gds,$(WRITTEN)) $(SITE_LEF)

build/vr_sh/gds/vr_sh__%_1.gds: cells/$$*/$$*.lay $(TOOL) $(RULES) $(TEMPLATES)
	@$(call STAGE,cells vr_sh__$*_1) $(TOOL) write $<

build/vr_dh/gds/vr_dh__tap_1.gds: cells/tap/tap.lay $(TOOL) $(RULES) $(TEMPLATES)
	@$(call STAGE,cells vr_dh__tap_1) $(TOOL) write $<

$(SITE_LEF): $(SITE_TEMPLATE) $(TOOL)
	@$(call STAGE,cells $(notdir $@)) $(TOOL) site $< --out $@

lay:
	for g in $(GENERATORS); do python3 $$g || exit 2; done

# RETARGETED CELLS
# vr_dh__GATE_1 from cells/GATE/: its .lay, schematic CDL and Verilog model
retarget: $(call gds,$(RETARGETED))

build/vr_dh/gds/vr_dh__%_1.gds: cells/$$*/$$*.lay cells/$$*/$$*.cdl cells/$$*/vr_sh__$$*_1.v $(TOOL) $(TABLE) $(RULES) $(TEMPLATES)
	@$(call STAGE,retarget vr_dh__$*_1) $(TOOL) retarget $< cells/$*/$*.cdl --name vr_dh__$*_1 --template dh1 --table $(TABLE)

# the netlists that signoff simulates, for the own benches (char/)
extract: retarget
	@$(call STAGE,extract) signoff extract signoff/vr_dh.toml $(notdir $(RETARGETED)) >/dev/null

# SIZING
# The inverter study at 1.8 V, the 0.5 V grids, sizing/table.tsv and both reports,
# on extracted grid points (retargeted, then signoff extract). Run on a clean tree.
sizing: tool
	@$(call STAGE,sizing) $(PYTHON) sizing/loop.py all -j $(JOBS)

# CI's short form: two points of the 1.8 V study and one the folder cannot build,
# and the second simulation (tests/cases/sizing/inv_1v8_plain.sp)
sizing-quick: tool
	@$(call STAGE,sizing quick) $(PYTHON) sizing/loop.py quick -j $(JOBS)

pictures: cells retarget
	@$(call STAGE,pictures) $(PYTHON) scripts/pictures.py $(GDS)

# CHECKS
check-template: cells retarget
	@$(call STAGE,check-template) $(PYTHON) checks/template.py $(GDS)

check-sizes: cells retarget
	@$(call STAGE,check-sizes) $(PYTHON) checks/sizes.py --table $(TABLE) $(GDS)

test: test-unit test-python sizing-quick check-template check-sizes signoff-vr_sh signoff-vr_dh

# the unit tests and the library they link, built with _GLIBCXX_ASSERTIONS
test-unit: tool
	@$(call STAGE,build unit tests) cmake --build $(BUILD) -j $(JOBS) >/dev/null
	@$(call STAGE,unit) ctest --test-dir $(BUILD) --output-on-failure

test-python: all extract
	@$(call STAGE,python) $(PYTHON) -m pytest -q tests/python

signoff-vr_sh: all
	@$(call STAGE,signoff vr_sh) signoff run signoff/vr_sh.toml -j $(JOBS)

signoff-vr_dh: all
	@$(call STAGE,signoff vr_dh) signoff run signoff/vr_dh.toml -j $(JOBS)

clean:
	rm -rf build
