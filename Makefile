# viaretarget: build the tool, write every cell, test, sign off.
#   make          build the tool and write every cell (the main job)
#   make test     unit tests, Python tests, then signoff run signoff/vr_sh.toml
#   make lay      regenerate the source layouts from their generators
# Stage times are printed as "stage NAME: N s".

SHELL := /bin/bash
ROOT := $(CURDIR)
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
JOBS ?= $(shell nproc)

# ccache under build/, paths relative to the project's root, so that a copy of
# the project (signoff's fault runs) reuses the cache.
export CCACHE_DIR := $(ROOT)/build/ccache
export CCACHE_BASEDIR := $(ROOT)
export CCACHE_NOHASHDIR := 1

BUILD := build/cmake
TOOL := $(BUILD)/viaretarget

# The source cells: CELL.lay -> build/vr_sh/gds/CELL.gds and build/vr_sh/lef/CELL.lef
LAYS := cells/th22/th22.lay
VR_SH_CELLS := vr_sh__th22_1
GDS := $(VR_SH_CELLS:%=build/vr_sh/gds/%.gds)

STAGE = start=$$(date +%s); trap 'echo "stage $(1): $$(( $$(date +%s) - start )) s"' EXIT;

.PHONY: all tool cells test test-unit test-python signoff-vr_sh lay clean
.DELETE_ON_ERROR:

all: tool cells

# A CMake cache made under another path (a copy of the project) is deleted,
# so the build folder is made afresh there.
$(BUILD)/CMakeCache.txt: CMakeLists.txt
	@if [ -f $@ ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(ROOT)" $@; then \
	  echo "build: $(BUILD) was configured for another path; removing it"; rm -rf $(BUILD); fi
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null

tool: $(BUILD)/CMakeCache.txt
	@$(call STAGE,build) cmake --build $(BUILD) -j $(JOBS) >/dev/null

cells: tool
	@$(call STAGE,cells) for lay in $(LAYS); do $(TOOL) write $$lay || exit 2; done; echo "cells: wrote $(words $(LAYS)) cell(s)"

lay:
	python3 cells/th22/gen_th22.py

test: test-unit test-python signoff-vr_sh

test-unit: tool
	@$(call STAGE,unit) ctest --test-dir $(BUILD) --output-on-failure

test-python: all
	@$(call STAGE,python) $(PYTHON) -m pytest -q tests/python

signoff-vr_sh: all
	@$(call STAGE,signoff vr_sh) signoff run signoff/vr_sh.toml -j $(JOBS)

clean:
	rm -rf build
