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

# CELLS
SOURCES := th22 th23w2 th34w2 thand0
GENERATORS := $(foreach c,$(SOURCES),cells/$(c)/gen_$(c).py) cells/tap/gen_tap.py
LAYS := $(foreach c,$(SOURCES),cells/$(c)/$(c).lay) cells/tap/tap.lay
SITES := tech/templates/dh1.tmpl
# retargeted cells: NAME:TEMPLATE:SOURCE.lay:SOURCE.cdl
RETARGETS := $(foreach c,$(SOURCES),vr_dh__$(c)_1:dh1:cells/$(c)/$(c).lay:cells/$(c)/$(c).cdl)
TABLE := sizing/table.tsv
CELLS := $(foreach c,$(SOURCES),vr_sh/vr_sh__$(c)_1) vr_dh/vr_dh__tap_1 $(foreach r,$(RETARGETS),vr_dh/$(word 1,$(subst :, ,$(r))))
GDS := $(foreach c,$(CELLS),build/$(dir $(c))gds/$(notdir $(c)).gds)

STAGE = start=$$(date +%s); trap 'echo "stage $(1): $$(( $$(date +%s) - start )) s"' EXIT;

.PHONY: all install tool cells retarget extract pictures test test-unit test-python check-template check-sizes signoff-vr_sh signoff-vr_dh lay clean
.DELETE_ON_ERROR:

all: install tool cells retarget

install:
	@scripts/install.sh

# A build folder configured under another path (signoff's copy of the project
# for a fault) is removed on every run: its timestamps say nothing about it.
tool:
	@if [ -f $(BUILD)/CMakeCache.txt ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(ROOT)" $(BUILD)/CMakeCache.txt; then \
	  echo "build: $(BUILD) was configured for another path; removing it"; rm -rf $(BUILD); fi
	@[ -f $(BUILD)/CMakeCache.txt ] || cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	@$(call STAGE,build) cmake --build $(BUILD) -j $(JOBS) >/dev/null

cells: tool
	@$(call STAGE,cells) for lay in $(LAYS); do $(TOOL) write $$lay || exit 2; done; \
	  for t in $(SITES); do $(TOOL) site $$t --out build/vr_dh/lef/$$(sed -n 's/^site \([^ ]*\) .*/\1/p' $$t).lef || exit 2; done; \
	  echo "cells: wrote $(words $(LAYS)) cell(s)"

lay:
	for g in $(GENERATORS); do python3 $$g || exit 2; done

retarget: tool
	@$(call STAGE,retarget) for r in $(RETARGETS); do set -- $$(echo $$r | tr : ' '); \
	  $(TOOL) retarget $$3 $$4 --name $$1 --template $$2 --table $(TABLE) || exit 2; done

# the netlists that signoff simulates, for the own benches (char/)
extract: retarget
	@$(call STAGE,extract) signoff extract signoff/vr_dh.toml $(foreach r,$(RETARGETS),$(word 1,$(subst :, ,$(r)))) >/dev/null

pictures: cells retarget
	@$(call STAGE,pictures) $(PYTHON) scripts/pictures.py $(GDS)

check-template: cells retarget
	@$(call STAGE,check-template) $(PYTHON) checks/template.py $(GDS)

check-sizes: cells retarget
	@$(call STAGE,check-sizes) $(PYTHON) checks/sizes.py --table $(TABLE) $(GDS)

test: test-unit test-python check-template check-sizes signoff-vr_sh signoff-vr_dh

test-unit: tool
	@$(call STAGE,unit) ctest --test-dir $(BUILD) --output-on-failure

test-python: all extract
	@$(call STAGE,python) $(PYTHON) -m pytest -q tests/python

signoff-vr_sh: all
	@$(call STAGE,signoff vr_sh) signoff run signoff/vr_sh.toml -j $(JOBS)

signoff-vr_dh: all
	@$(call STAGE,signoff vr_dh) signoff run signoff/vr_dh.toml -j $(JOBS)

clean:
	rm -rf build
