# ==============================================================================
# Makefile          build, cells and tests of avid-pcell
# ==============================================================================

CELLS   := $(sort $(basename $(notdir $(wildcard cells/*.cell))))
VENV    := build/venv
AVID    := build/cmake/avid
JOBS    ?= $(shell nproc)
SOURCES := $(shell find src -name '*.cpp' -o -name '*.h') CMakeLists.txt $(wildcard tests/unit/*.cpp)
TECH    := $(wildcard tech/*.toml)

.PHONY: all deps tool cells cases views test unit signoff signoff-cases model-bench fa1-scaling clean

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

# committed copies that signoff's rebuilt check holds equal
views: cells
	mkdir -p views/lef views/cdl
	cp $(foreach c,$(CELLS),build/cells/$(c).lef) views/lef/
	cp $(foreach c,$(CELLS),build/cells/$(c).cdl) views/cdl/

# ---- model measurements --------------------------------------------------------
# Benchmarks outside CI; neither gates anything.

model-bench: tool
	AVID=$(AVID) bash scripts/model_bench.sh cells/*.cell $(foreach c,$(CASES),tests/cases/$(c).cell)

# the full model on the draft full adder, once
fa1-scaling: tool
	AVID=$(AVID) bash scripts/model_bench.sh tests/cases/fa1_draft/fa_1_draft.cell
	cat build/bench/fa_1_draft.report

# ---- tests --------------------------------------------------------------------

test: unit signoff-cases signoff

unit: cells
	@start=$$(date +%s); ctest --test-dir build/cmake --output-on-failure -j$(JOBS); \
	  status=$$?; echo "==== time unit tests: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: cells
	@start=$$(date +%s); signoff run signoff/avid_hv.toml; \
	  status=$$?; echo "==== time signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

signoff-cases: cases
	@start=$$(date +%s); signoff run signoff/cases.toml --only drc,lvs,abutment,faults; \
	  status=$$?; echo "==== time signoff cases: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build/cmake build/cells build/cases build/signoff
