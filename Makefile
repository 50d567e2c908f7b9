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
SS_LIB  := build/lib/avid_hv__ss_100C_3v00.lib
TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK   := build/block

.PHONY: all deps tool cells cases extract lib verilog views block test unit block-test checks signoff \
        signoff-cases model-bench fa1-scaling clean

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

# ---- routed block ----------------------------------------------------------------
# Yosys maps the flags onto the tt Liberty, OpenROAD packs and routes the rows,
# KLayout streams the GDS, and OpenSTA times the routed wires at tt and ss.

block: $(BLOCK)/adder4.gds $(BLOCK)/timing_tt_025C_3v30.rpt $(BLOCK)/timing_ss_100C_3v00.rpt \
       $(BLOCK)/figures.txt

$(BLOCK)/adder4_synth.v: flow/adder4/adder4.v flow/adder4/synth.ys build/lib/.done
	@mkdir -p $(BLOCK)
	TMPDIR=/tmp yosys -q -l $(BLOCK)/synth.log -s flow/adder4/synth.ys
	@cat $(BLOCK)/adder4_synth.stat

$(BLOCK)/adder4.odb: $(BLOCK)/adder4_synth.v flow/adder4/adder4.tcl flow/adder4/rows.tcl tech/template.toml \
                     tech/avid_hv_site.lef $(foreach c,$(CELLS),build/cells/$(c).gds)
	@start=$$(date +%s); openroad -exit -no_init flow/adder4/adder4.tcl > $(BLOCK)/adder4.log 2>&1; \
	  status=$$?; grep -E '^(====|rows|  row|router violations|\[ERROR)|Error|DRT-0164' $(BLOCK)/adder4.log; \
	  grep -A1 'Complete pin access' $(BLOCK)/adder4.log | sed -n 's/.*elapsed time = \([0-9:]*\).*/pin access: \1/p'; \
	  echo "==== time openroad adder4: $$(( $$(date +%s) - start )) s"; \
	  if [ $$status -ne 0 ]; then rm -f $@; tail -20 $(BLOCK)/adder4.log; exit $$status; fi

$(BLOCK)/adder4.gds: $(BLOCK)/adder4.odb flow/adder4/stream.py tech/layers.toml
	$(KLAYOUT_PYTHON) flow/adder4/stream.py --def $(BLOCK)/adder4.def \
	  --lef $(TECH_LEF) tech/avid_hv_site.lef $(foreach c,$(CELLS),build/cells/$(c).lef) \
	  --gds $(foreach c,$(CELLS),build/cells/$(c).gds) --layers tech/layers.toml \
	  --map $(BLOCK)/adder4.map --out $@

$(BLOCK)/timing_tt_025C_3v30.rpt: $(BLOCK)/adder4.odb flow/adder4/timing.tcl flow/adder4/adder4.sdc
	CORNER=tt_025C_3v30 RC=nom sta -exit flow/adder4/timing.tcl > $@.partial 2>&1 || (cat $@.partial; exit 1)
	@mv $@.partial $@

$(BLOCK)/timing_ss_100C_3v00.rpt: $(BLOCK)/adder4.odb flow/adder4/timing.tcl flow/adder4/adder4.sdc
	CORNER=ss_100C_3v00 RC=max sta -exit flow/adder4/timing.tcl > $@.partial 2>&1 || (cat $@.partial; exit 1)
	@mv $@.partial $@

$(BLOCK)/figures.txt: $(BLOCK)/adder4.odb scripts/block_figures.py
	python3 scripts/block_figures.py --def $(BLOCK)/adder4.def --tech-lef $(TECH_LEF) \
	  --lef tech/avid_hv_site.lef $(foreach c,$(CELLS),build/cells/$(c).lef) \
	  --router-log $(BLOCK)/adder4.log > $@.partial || (cat $@.partial; exit 1)
	@mv $@.partial $@
	@cat $@

# ---- model measurements --------------------------------------------------------
# Benchmarks outside CI; neither gates anything.

model-bench: tool
	AVID=$(AVID) bash scripts/model_bench.sh cells/*.cell $(foreach c,$(CASES),tests/cases/$(c).cell)

# the full model on the draft full adder, once
fa1-scaling: tool
	AVID=$(AVID) bash scripts/model_bench.sh tests/cases/fa1_draft/fa_1_draft.cell
	cat build/bench/fa_1_draft.report

# ---- tests --------------------------------------------------------------------

test: unit block-test checks signoff-cases signoff

unit: cells
	@start=$$(date +%s); ctest --test-dir build/cmake --output-on-failure -j$(JOBS) && \
	  $(PYTHON) tests/unit/test_liberty_to_verilog.py && \
	  $(PYTHON) tests/unit/test_check_figures.py && \
	  $(KLAYOUT_PYTHON) tests/unit/test_tap_tie.py && \
	  $(PYTHON) tests/unit/test_check_sta_arc.py && \
	  python3 tests/unit/test_block_figures.py; \
	  status=$$?; echo "==== time unit tests: $$(( $$(date +%s) - start )) s"; exit $$status

# the bench on both netlists, the overflow fault, and the row check
block-test: block
	@start=$$(date +%s); bash tests/block/run_tb.sh $(BLOCK)/adder4_synth.v && \
	  bash tests/block/run_tb.sh $(BLOCK)/adder4_routed.v && \
	  bash tests/block/test_fault.sh && \
	  bash tests/block/test_synth_cells.sh && \
	  openroad -exit -no_init tests/block/test_rows.tcl > $(BLOCK)/test_rows.log 2>&1; \
	  status=$$?; grep -E '^(ok|FAIL|test_rows)' $(BLOCK)/test_rows.log; \
	  echo "==== time block tests: $$(( $$(date +%s) - start )) s"; exit $$status

# the project's own figures against a second calculation
checks: verilog block
	$(PYTHON) scripts/check_specify.py --verilog build/verilog $(TT_LIB)
	$(PYTHON) scripts/check_figures.py capacitance --liberty $(TT_LIB) --cell inv_1 --pin A \
	  --cdl cells/inv_1.cdl
	$(PYTHON) scripts/check_figures.py leakage --liberty $(TT_LIB) --cell inv_1 --when '!A' \
	  --netlist build/extracted/inv_1.spice --work build/figures
	$(KLAYOUT_PYTHON) scripts/tap_tie.py build/cells/tap.gds
	$(PYTHON) scripts/check_figures.py max-capacitance --liberty $(TT_LIB)
	$(PYTHON) scripts/check_figures.py max-capacitance --liberty $(SS_LIB)
	$(PYTHON) scripts/check_sta_arc.py --report $(BLOCK)/timing_tt_025C_3v30.rpt \
	  --section "cin to cout at tt_025C_3v30, nom RC" --instance bit1 --from CIN --to COUT \
	  --liberty $(TT_LIB) --netlist build/extracted/fa_1.spice --work build/figures/sta_arc_tt
	$(PYTHON) scripts/check_sta_arc.py --report $(BLOCK)/timing_ss_100C_3v00.rpt \
	  --section "cin to cout at ss_100C_3v00, max RC" --instance bit1 --from CIN --to COUT \
	  --liberty $(SS_LIB) --netlist build/extracted/fa_1.spice --work build/figures/sta_arc_ss

signoff: cells lib verilog block
	@start=$$(date +%s); signoff run signoff/avid_hv.toml; \
	  status=$$?; echo "==== time signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

signoff-cases: cases
	@start=$$(date +%s); signoff run signoff/cases.toml --only drc,lvs,abutment,faults; \
	  status=$$?; echo "==== time signoff cases: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build/cmake build/cells build/cases build/signoff build/extracted build/lib build/verilog build/figures \
	  build/block build/block_tb
