# ==============================================================================
# Makefile          build, cells and tests of avid-pcell
# ==============================================================================

CELLS   := $(sort $(basename $(notdir $(wildcard cells/*.cell))))
VENV    := build/venv
AVID    := build/cmake/avid
JOBS    ?= $(shell nproc)
SOURCES := $(shell find src -name '*.cpp' -o -name '*.h') CMakeLists.txt $(wildcard tests/unit/*.cpp)
TECH    := $(wildcard tech/*.toml)
PYTHON  := $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CORNERS := tt_025C_3v30 ss_100C_3v00
TT_LIB  := build/lib/avid_hv__tt_025C_3v30.lib

.PHONY: all deps tool cells cases extract lib verilog views test unit checks signoff signoff-cases model-bench \
        fa1-scaling clean

all: cells

# ---- set-up and build ---------------------------------------------------------

deps: build/.deps

build/.deps: scripts/install_deps.sh
	bash scripts/install_deps.sh
	@mkdir -p build && touch $@

$(AVID): build/.deps $(SOURCES)
	cmake -S . -B build/cmake -DZ3_ROOT="$$($(VENV)/bin/python -c 'import os, z3; print(os.path.dirname(z3.__file__))')" > build/cmake.out
	cmake --build build/cmake -j$(JOBS)

tool: $(AVID)

# ---- cells --------------------------------------------------------------------

cells: $(foreach c,$(CELLS),build/cells/$(c).gds)

build/cells/%.gds: cells/%.cell cells/%.cdl $(TECH) $(AVID)
	@start=$$(date +%s%N); $(AVID) cell cells/$*.cell; \
	  status=$$?; echo "==== time avid cell $*: $$(( ($$(date +%s%N) - start) / 1000000 )) ms"; exit $$status

# layout test cases, drawn beside a tap of their own
CASES := widest/inv_widest mixed/inv_mixed route/buf_chain route/nand3_stack route/nor3_join

cases: $(foreach c,$(CASES),build/cases/$(notdir $(c)).gds) build/cases/tap.gds

define case_rule
build/cases/$(notdir $(1)).gds: tests/cases/$(1).cell tests/cases/$(1).cdl $(TECH) $(AVID)
	$(AVID) cell tests/cases/$(1).cell --out build/cases
endef
$(foreach c,$(CASES),$(eval $(call case_rule,$(c))))

build/cases/tap.gds: cells/tap.cell cells/tap.cdl $(TECH) $(AVID)
	$(AVID) cell cells/tap.cell --out build/cases

# ---- characterisation and Verilog ----------------------------------------------

extract: build/extracted/.done

build/extracted/.done: $(foreach c,$(CELLS),build/cells/$(c).gds) signoff/avid_hv.toml
	signoff extract signoff/avid_hv.toml
	@touch $@

lib: build/lib/.done

build/lib/.done: build/extracted/.done $(AVID) $(wildcard cells/*.cell) signoff/avid_hv.limits.toml
	@start=$$(date +%s); $(AVID) lib tt ss; \
	  status=$$?; echo "==== time avid lib tt ss: $$(( $$(date +%s) - start )) s"; exit $$status
	@touch $@

verilog: build/verilog/.done

build/verilog/.done: build/lib/.done scripts/liberty_to_verilog.py
	rm -rf build/verilog
	$(PYTHON) scripts/liberty_to_verilog.py --cells cells --out build/verilog $(TT_LIB)
	@touch $@

# committed copies that signoff's rebuilt check holds equal
views: cells lib verilog
	mkdir -p views/lef views/cdl views/lib views/verilog
	cp $(foreach c,$(CELLS),build/cells/$(c).lef) views/lef/
	cp $(foreach c,$(CELLS),build/cells/$(c).cdl) views/cdl/
	cp $(foreach c,$(CORNERS),build/lib/avid_hv__$(c).lib) views/lib/
	cp $(foreach c,$(CELLS),build/verilog/$(c).v) views/verilog/

# ---- model measurements --------------------------------------------------------
# Benchmarks outside CI; neither gates anything.

model-bench: tool
	AVID=$(AVID) bash scripts/model_bench.sh cells/*.cell $(foreach c,$(CASES),tests/cases/$(c).cell)

# the full model on the draft full adder, once
fa1-scaling: tool
	AVID=$(AVID) bash scripts/model_bench.sh tests/cases/fa1_draft/fa_1_draft.cell
	cat build/bench/fa_1_draft.report

# ---- tests --------------------------------------------------------------------

test: unit checks signoff-cases signoff

unit: cells
	@start=$$(date +%s); ctest --test-dir build/cmake --output-on-failure -j$(JOBS) && \
	  $(PYTHON) tests/unit/test_liberty_to_verilog.py && \
	  $(PYTHON) tests/unit/test_check_figures.py && \
	  $(KLAYOUT_PYTHON) tests/unit/test_tap_tie.py; \
	  status=$$?; echo "==== time unit tests: $$(( $$(date +%s) - start )) s"; exit $$status

# the project's own figures against a second calculation
checks: verilog
	$(PYTHON) scripts/check_specify.py --verilog build/verilog $(TT_LIB)
	$(PYTHON) scripts/check_figures.py capacitance --liberty $(TT_LIB) --cell inv_1 --pin A \
	  --cdl cells/inv_1.cdl
	$(PYTHON) scripts/check_figures.py leakage --liberty $(TT_LIB) --cell inv_1 --when '!A' \
	  --netlist build/extracted/inv_1.spice --work build/figures
	$(KLAYOUT_PYTHON) scripts/tap_tie.py build/cells/tap.gds

signoff: cells lib verilog
	@start=$$(date +%s); signoff run signoff/avid_hv.toml; \
	  status=$$?; echo "==== time signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

signoff-cases: cases
	@start=$$(date +%s); signoff run signoff/cases.toml --only drc,lvs,abutment,faults; \
	  status=$$?; echo "==== time signoff cases: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build/cmake build/cells build/cases build/signoff build/extracted build/lib build/verilog build/figures
