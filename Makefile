# ==============================================================================
# Makefile          build, cells and tests of avid-pcell
# ==============================================================================

CELLS    := $(sort $(basename $(notdir $(wildcard cells/*.cell))))
VENV     := build/venv
DEPS     := build/.deps
AVID     := build/cmake/avid
UNIT     := build/cmake/unit_tests
JOBS     ?= $(shell nproc)
PYTHON   := $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CORNERS  := tt_025C_3v30 ss_100C_3v00
BLOCK    := build/block

# ---- inputs -------------------------------------------------------------------

TOOL_SOURCES := $(shell find src -name '*.cpp' -o -name '*.h') CMakeLists.txt
TEST_SOURCES := $(wildcard tests/unit/*.cpp tests/unit/*.h)
TECH         := $(filter-out tech/cut_exceptions.toml,$(wildcard tech/*.toml))
SITE_LEF     := tech/avid_hv_site.lef
CELL_SOURCES := $(wildcard cells/*.cell cells/*.cdl)
CELL_GDS     := $(CELLS:%=build/cells/%.gds)
CELL_LEF     := $(CELLS:%=build/cells/%.lef)
CASE_FILES   := $(shell find tests/cases -type f)
LIMITS       := signoff/avid_hv.limits.toml

KIT          := $(PDK_ROOT)/sky130A
TECH_LEF     := $(KIT)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
KIT_MODELS   := $(KIT)/libs.tech/combined/sky130.lib.spice
KIT_FETS     := $(KIT)/libs.tech/combined/continuous/models_fet.spice
RCX_RULES    := $(KIT)/libs.tech/openlane/rules.openrcx.sky130A

# stamps of steps that write a folder of files
EXTRACTED := build/extracted/.done
VERILOG   := build/verilog/.done

# every corner's Liberty, written together by one run of avid lib
TT_LIB    := build/lib/avid_hv__tt_025C_3v30.lib
SS_LIB    := build/lib/avid_hv__ss_100C_3v00.lib
LIB       := $(TT_LIB) $(SS_LIB)

ROUTED    := $(BLOCK)/adder4.odb $(BLOCK)/adder4.def $(BLOCK)/adder4_routed.v \
             $(BLOCK)/adder4_nom.spef $(BLOCK)/adder4_max.spef $(BLOCK)/adder4.log
REPORTS   := $(CORNERS:%=$(BLOCK)/timing_%.rpt)

# A timed recipe begins with TIMED and ends with $(call TIME,step), which
# prints the step's wall time and keeps its exit status.
TIMED = @start=$$(date +%s);
TIME  = status=$$?; echo "==== time $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all deps tool cells cases extract lib verilog views block test unit block-test checks signoff \
        signoff-cases cutcheck relaxed-drc damaged signoff-damaged model-bench fa1-scaling table-points clean

all: cells

# ---- set-up and build ---------------------------------------------------------

deps: $(DEPS)

$(DEPS): scripts/install_deps.sh
	$(TIMED) bash scripts/install_deps.sh; \
	  $(call TIME,dependencies)
	@mkdir -p build && touch $@

$(AVID): $(DEPS) $(TOOL_SOURCES)
	$(TIMED) cmake -S . -B build/cmake \
	    -DZ3_ROOT="$$($(PYTHON) -c 'import os, z3; print(os.path.dirname(z3.__file__))')" > build/cmake.out && \
	  cmake --build build/cmake --target avid -j$(JOBS); \
	  $(call TIME,compile avid)

$(UNIT): $(AVID) $(TEST_SOURCES)
	$(TIMED) cmake --build build/cmake --target unit_tests -j$(JOBS); \
	  $(call TIME,compile unit tests)

tool: $(AVID)

# ---- cells --------------------------------------------------------------------

cells: $(CELL_GDS)

# one run of avid writes every view of a cell
build/cells/%.gds build/cells/%.lef build/cells/%.cdl build/cells/%.report: cells/%.cell cells/%.cdl $(TECH) $(AVID)
	@start=$$(date +%s%N); $(AVID) cell cells/$*.cell; \
	  status=$$?; echo "==== time avid cell $*: $$(( ($$(date +%s%N) - start) / 1000000 )) ms"; exit $$status

# layout test cases, drawn beside a tap of their own
CASES    := widest/inv_widest mixed/inv_mixed route/buf_chain route/nand3_stack route/nor3_join
CASE_GDS := $(foreach c,$(CASES),build/cases/$(notdir $(c)).gds) build/cases/tap.gds
CASE_LEF := $(CASE_GDS:.gds=.lef)

# row pairs of the library's cells
ROW_PAIRS    := rowpairs_vgnd rowpairs_vpwr rowpairs_table
ROW_PAIR_GDS := $(ROW_PAIRS:%=build/cases/%.gds)
ROW_PAIR_CDL := $(ROW_PAIRS:%=build/cases/%.cdl)

cases: $(CASE_GDS) $(ROW_PAIR_GDS)

define case_rule
build/cases/$(notdir $(2)).gds build/cases/$(notdir $(2)).lef &: $(1)/$(2).cell $(1)/$(2).cdl $(TECH) $(AVID)
	@start=$$$$(date +%s%N); $(AVID) cell $(1)/$(2).cell --out build/cases; \
	  status=$$$$?; echo "==== time avid case $(notdir $(2)): $$$$(( ($$$$(date +%s%N) - start) / 1000000 )) ms"; \
	  exit $$$$status
endef
$(foreach c,$(CASES),$(eval $(call case_rule,tests/cases,$(c))))
$(eval $(call case_rule,cells,tap))

# the library's cells in rows facing across each rail, at every offset
$(ROW_PAIR_GDS) $(ROW_PAIR_CDL) build/cases/rowpairs.txt &: tests/cases/rowpairs/rowpairs.py $(CELL_GDS) \
                                                             $(CELLS:%=build/cells/%.cdl)
	$(TIMED) $(KLAYOUT_PYTHON) tests/cases/rowpairs/rowpairs.py --cells build/cells --tap tap \
	    --logic $(filter-out tap,$(CELLS)) --out build/cases; \
	  $(call TIME,row pairs)

# ---- own checks ------------------------------------------------------------------
# The cut count and the relaxed deck read every built cell, every layout case
# and the row pairs, in which every logic cell stands between taps in rows
# flipped about both rails.

OWN_LAYOUTS := $(CELL_GDS) $(CASE_GDS) $(ROW_PAIR_GDS)

cutcheck: $(OWN_LAYOUTS) scripts/cutcount.py scripts/rule_table.py tech/cut_exceptions.toml $(TECH)
	@mkdir -p build/reports
	$(TIMED) $(KLAYOUT_PYTHON) scripts/cutcount.py --report build/reports/cutcount.txt $(OWN_LAYOUTS); \
	  $(call TIME,cutcheck)

# The deck is committed, so a deck older than the table is refused first.
relaxed-drc: $(OWN_LAYOUTS) decks/relaxed.drc decks/make_relaxed.py scripts/relaxed_drc.py scripts/rule_table.py \
             $(TECH)
	@mkdir -p build/reports
	$(TIMED) $(KLAYOUT_PYTHON) decks/make_relaxed.py --check && \
	  $(KLAYOUT_PYTHON) scripts/relaxed_drc.py --report build/reports/relaxed.txt --work build/relaxed \
	    $(OWN_LAYOUTS); \
	  $(call TIME,relaxed-drc)

# copies of two cells, each with one deliberate fault that only an own check sees
DAMAGED := build/damaged/inv_1.gds build/damaged/nand2_1.gds

damaged: $(DAMAGED)

build/damaged/inv_1.gds: build/cells/inv_1.gds tests/faults/remove_cut.py
	@mkdir -p build/damaged
	$(KLAYOUT_PYTHON) tests/faults/remove_cut.py $< --out $@

build/damaged/nand2_1.gds: build/cells/nand2_1.gds tests/faults/kit_spacing.py scripts/rule_table.py tech/rules.toml
	@mkdir -p build/damaged
	$(KLAYOUT_PYTHON) tests/faults/kit_spacing.py $< --out $@

# ---- characterisation and Verilog ----------------------------------------------

extract: $(EXTRACTED)

$(EXTRACTED): $(CELL_GDS) $(CELL_LEF) $(CELL_SOURCES) signoff/avid_hv.toml $(LIMITS)
	$(TIMED) signoff extract signoff/avid_hv.toml; \
	  $(call TIME,signoff extract)
	@touch $@

lib: $(LIB)

# The Liberty files are the targets, without a stamp, because a failed run
# of avid lib keeps the earlier files and make must run it again.
$(LIB) &: $(EXTRACTED) $(AVID) $(CELL_SOURCES) $(CELL_LEF) $(LIMITS) $(KIT_MODELS)
	$(TIMED) $(AVID) lib tt ss; \
	  $(call TIME,avid lib tt ss)

verilog: $(VERILOG)

$(VERILOG): $(LIB) $(CELL_SOURCES) scripts/liberty_to_verilog.py $(DEPS)
	rm -rf build/verilog
	$(TIMED) $(PYTHON) scripts/liberty_to_verilog.py --cells cells --out build/verilog $(TT_LIB); \
	  $(call TIME,verilog)
	@touch $@

# committed copies that signoff's rebuilt check holds equal
views: $(CELL_LEF) $(CELL_GDS) $(LIB) $(VERILOG)
	mkdir -p views/lef views/cdl views/lib views/verilog
	cp $(CELL_LEF) views/lef/
	cp $(CELLS:%=build/cells/%.cdl) views/cdl/
	cp $(CORNERS:%=build/lib/avid_hv__%.lib) views/lib/
	cp $(CELLS:%=build/verilog/%.v) views/verilog/

# ---- routed block ----------------------------------------------------------------
# Yosys maps the flags onto the tt Liberty, OpenROAD packs and routes the rows,
# KLayout streams the GDS, and OpenSTA times the routed wires at tt and ss.

block: $(BLOCK)/adder4.gds $(REPORTS) $(BLOCK)/figures.txt

$(BLOCK)/adder4_synth.v $(BLOCK)/adder4_synth.stat &: flow/adder4/adder4.v flow/adder4/synth.ys $(LIB)
	@mkdir -p $(BLOCK)
	$(TIMED) TMPDIR=/tmp yosys -q -l $(BLOCK)/synth.log -s flow/adder4/synth.ys; \
	  $(call TIME,yosys adder4)
	@cat $(BLOCK)/adder4_synth.stat

$(ROUTED) &: $(BLOCK)/adder4_synth.v flow/adder4/adder4.tcl flow/adder4/rows.tcl $(TECH) \
             $(SITE_LEF) $(CELL_LEF) $(LIB) $(TECH_LEF) $(RCX_RULES).nom.calibre $(RCX_RULES).max.calibre
	@start=$$(date +%s); openroad -exit -no_init flow/adder4/adder4.tcl > $(BLOCK)/adder4.log 2>&1; \
	  status=$$?; grep -E '^(====|rows|  row|router violations|\[ERROR)|Error|DRT-0164' $(BLOCK)/adder4.log; \
	  grep -A1 'Complete pin access' $(BLOCK)/adder4.log | sed -n 's/.*elapsed time = \([0-9:]*\).*/pin access: \1/p'; \
	  echo "==== time openroad adder4: $$(( $$(date +%s) - start )) s"; \
	  if [ $$status -ne 0 ]; then rm -f $(BLOCK)/adder4.odb; tail -20 $(BLOCK)/adder4.log; exit $$status; fi

$(BLOCK)/adder4.gds: $(BLOCK)/adder4.def flow/adder4/stream.py tech/layers.toml $(TECH_LEF) $(SITE_LEF) \
                     $(CELL_LEF) $(CELL_GDS)
	$(TIMED) $(KLAYOUT_PYTHON) flow/adder4/stream.py --def $(BLOCK)/adder4.def \
	  --lef $(TECH_LEF) $(SITE_LEF) $(CELL_LEF) --gds $(CELL_GDS) --layers tech/layers.toml \
	  --map $(BLOCK)/adder4.map --out $@; \
	  $(call TIME,klayout stream adder4)

# nominal RC at tt, maximum RC at ss
RC_tt_025C_3v30 := nom
RC_ss_100C_3v00 := max

$(BLOCK)/timing_%.rpt: $(BLOCK)/adder4_routed.v $(BLOCK)/adder4_nom.spef $(BLOCK)/adder4_max.spef $(LIB) \
                       flow/adder4/timing.tcl flow/adder4/adder4.sdc
	$(TIMED) CORNER=$* RC=$(RC_$*) sta -exit flow/adder4/timing.tcl > $@.partial 2>&1 || \
	  { cat $@.partial; false; }; \
	  $(call TIME,opensta $*)
	@mv $@.partial $@

$(BLOCK)/figures.txt: $(BLOCK)/adder4.def $(BLOCK)/adder4.log scripts/block_figures.py $(TECH_LEF) $(SITE_LEF) \
                      $(CELL_LEF)
	$(TIMED) python3 scripts/block_figures.py --def $(BLOCK)/adder4.def --tech-lef $(TECH_LEF) \
	  --lef $(SITE_LEF) $(CELL_LEF) --router-log $(BLOCK)/adder4.log > $@.partial || \
	  { cat $@.partial; false; }; \
	  $(call TIME,block figures)
	@mv $@.partial $@
	@cat $@

# ---- model measurements --------------------------------------------------------
# Benchmarks and a study outside CI; none gates anything.

model-bench: $(AVID) scripts/model_bench.sh $(CELL_SOURCES) $(CASE_FILES)
	AVID=$(AVID) bash scripts/model_bench.sh cells/*.cell $(foreach c,$(CASES),tests/cases/$(c).cell)

# the full model on the draft full adder, once
fa1-scaling: $(AVID) scripts/model_bench.sh $(CASE_FILES)
	AVID=$(AVID) bash scripts/model_bench.sh tests/cases/fa1_draft/fa_1_draft.cell
	cat build/bench/fa_1_draft.report

# every point of every delay and transition table at both corners, printing
# the figures that fail and the one closest to its bound
table-points: $(LIB) $(EXTRACTED) $(DEPS) scripts/check_table_points.py scripts/check_figures.py \
              scripts/liberty_to_verilog.py $(KIT_MODELS)
	$(TIMED) $(PYTHON) scripts/check_table_points.py --liberty $(TT_LIB) --netlists build/extracted --all \
	    --failures-only --jobs $(JOBS) --work build/figures/table_points_all_tt; \
	  tt=$$?; \
	  $(PYTHON) scripts/check_table_points.py --liberty $(SS_LIB) --netlists build/extracted --all \
	    --failures-only --jobs $(JOBS) --work build/figures/table_points_all_ss; \
	  ss=$$?; [ $$tt -eq 0 ] && [ $$ss -eq 0 ]; \
	  $(call TIME,table points)

# ---- tests --------------------------------------------------------------------
# Each test names every file that it reads, so that make -j and a fresh
# clone build them first.

# figures.txt holds the DEF's wire and vias to the router's own summary
test: unit block-test checks cutcheck relaxed-drc signoff-cases signoff-damaged signoff $(BLOCK)/figures.txt

UNIT_INPUTS := $(UNIT) $(AVID) $(DEPS) $(wildcard tests/unit/*.py) $(wildcard scripts/*.py) flow/adder4/stream.py \
               $(CASE_FILES) $(CELL_SOURCES) $(TECH) $(LIMITS) build/cells/tap.gds $(TECH_LEF) \
               build/cells/inv_1.gds tech/cut_exceptions.toml $(wildcard decks/*)

unit: $(UNIT_INPUTS)
	$(TIMED) ctest --test-dir build/cmake --output-on-failure -j$(JOBS) && \
	  $(PYTHON) tests/unit/test_liberty_to_verilog.py && \
	  $(PYTHON) tests/unit/test_check_figures.py && \
	  $(KLAYOUT_PYTHON) tests/unit/test_tap_tie.py && \
	  $(PYTHON) tests/unit/test_check_sta_arc.py && \
	  $(PYTHON) tests/unit/test_check_table_points.py && \
	  python3 tests/unit/test_block_figures.py && \
	  $(KLAYOUT_PYTHON) tests/unit/test_stream.py && \
	  $(KLAYOUT_PYTHON) tests/unit/test_rowpairs.py && \
	  python3 tests/unit/test_rule_table.py && \
	  $(KLAYOUT_PYTHON) tests/unit/test_cutcount.py && \
	  $(KLAYOUT_PYTHON) tests/unit/test_make_relaxed.py && \
	  $(KLAYOUT_PYTHON) tests/unit/test_relaxed_deck.py && \
	  bash tests/unit/test_make_lib.sh; \
	  $(call TIME,unit tests)

# the bench on both netlists, the overflow faults, the row check and the limits of timing.tcl
BLOCK_TEST_INPUTS := $(BLOCK)/adder4_synth.v $(ROUTED) $(VERILOG) $(LIB) $(wildcard flow/adder4/*) \
                     $(wildcard tests/block/*) $(wildcard tests/faults/adder4_*.patch) $(CASE_FILES) \
                     $(TECH_LEF) $(SITE_LEF) $(CELL_LEF) $(TECH)

block-test: $(BLOCK_TEST_INPUTS)
	$(TIMED) bash tests/block/run_tb.sh $(BLOCK)/adder4_synth.v && \
	  bash tests/block/run_tb.sh $(BLOCK)/adder4_routed.v && \
	  bash tests/block/test_fault.sh && \
	  bash tests/block/test_synth_cells.sh && \
	  bash tests/block/test_limits.sh && \
	  { openroad -exit -no_init tests/block/test_rows.tcl > $(BLOCK)/test_rows.log 2>&1; \
	    rows=$$?; grep -E '^(ok|FAIL|test_rows)' $(BLOCK)/test_rows.log; [ $$rows -eq 0 ]; }; \
	  $(call TIME,block tests)

# the project's own figures against a second calculation
CHECK_INPUTS := $(VERILOG) $(LIB) $(EXTRACTED) $(REPORTS) $(DEPS) build/cells/tap.gds cells/inv_1.cdl \
                $(wildcard scripts/*.py) $(KIT_MODELS) $(KIT_FETS)

# table points at the sharpest edges, at a slow input into a light load and
# where aoi21_1's pull-up node keeps charge from an earlier edge
TABLE_POINTS := --point inv_1 A Y 0.03 0.001 --point inv_1 A Y 0.03 0.002 \
                --point inv_1 A Y 0.06 0.001 --point inv_1 A Y 0.06 0.002 \
                --point aoi21_1 B1 Y 2 0.001 --point aoi21_1 A1 Y 0.25 0.001

checks: $(CHECK_INPUTS)
	$(TIMED) $(PYTHON) scripts/check_specify.py --verilog build/verilog $(TT_LIB) && \
	  $(PYTHON) scripts/check_figures.py capacitance --liberty $(TT_LIB) --cell inv_1 --pin A \
	    --cdl cells/inv_1.cdl && \
	  $(PYTHON) scripts/check_figures.py leakage --liberty $(TT_LIB) --cell inv_1 --when '!A' \
	    --netlist build/extracted/inv_1.spice --work build/figures && \
	  $(KLAYOUT_PYTHON) scripts/tap_tie.py build/cells/tap.gds && \
	  $(PYTHON) scripts/check_figures.py max-capacitance --liberty $(TT_LIB) && \
	  $(PYTHON) scripts/check_figures.py max-capacitance --liberty $(SS_LIB) && \
	  $(PYTHON) scripts/check_table_points.py --liberty $(TT_LIB) --netlists build/extracted $(TABLE_POINTS) \
	    --jobs $(JOBS) --work build/figures/table_points_tt && \
	  $(PYTHON) scripts/check_table_points.py --liberty $(SS_LIB) --netlists build/extracted $(TABLE_POINTS) \
	    --jobs $(JOBS) --work build/figures/table_points_ss && \
	  $(PYTHON) scripts/check_sta_arc.py --report $(BLOCK)/timing_tt_025C_3v30.rpt \
	    --section "cin to cout at tt_025C_3v30, nom RC" --instance bit1 --from CIN --to COUT \
	    --liberty $(TT_LIB) --netlist build/extracted/fa_1.spice --work build/figures/sta_arc_tt && \
	  $(PYTHON) scripts/check_sta_arc.py --report $(BLOCK)/timing_ss_100C_3v00.rpt \
	    --section "cin to cout at ss_100C_3v00, max RC" --instance bit1 --from CIN --to COUT \
	    --liberty $(SS_LIB) --netlist build/extracted/fa_1.spice --work build/figures/sta_arc_ss; \
	  $(call TIME,checks)

# every file that signoff/avid_hv.toml names
SIGNOFF_INPUTS := signoff/avid_hv.toml $(LIMITS) signoff/pending $(CELL_GDS) $(CELL_LEF) $(CELL_SOURCES) \
                  $(SITE_LEF) $(VERILOG) $(LIB) $(EXTRACTED) $(wildcard views/*/*) tests/faults/aoi21_pin_swap.py \
                  tests/faults/fa1_select_cut.py benches/tap.sp $(BLOCK)/adder4.odb $(BLOCK)/adder4.gds $(KIT_MODELS) \
                  tests/faults/remove_cut.py tests/faults/kit_spacing.py $(OWN_LAYOUTS) scripts/cutcount.py \
                  tech/cut_exceptions.toml decks/relaxed.drc decks/make_relaxed.py scripts/relaxed_drc.py \
                  scripts/rule_table.py

signoff: $(SIGNOFF_INPUTS)
	$(TIMED) signoff run signoff/avid_hv.toml; \
	  $(call TIME,signoff run)

# every file that signoff/cases.toml names; its fault reruns avid on the tech files
SIGNOFF_CASE_INPUTS := signoff/cases.toml $(LIMITS) signoff/pending $(CASE_GDS) $(CASE_LEF) $(CASE_FILES) \
                       $(ROW_PAIR_GDS) $(ROW_PAIR_CDL) \
                       cells/tap.cdl $(SITE_LEF) tests/faults/gate_edge_at_band.patch $(AVID) $(TECH)

signoff-cases: $(SIGNOFF_CASE_INPUTS)
	$(TIMED) signoff run signoff/cases.toml --only drc,lvs,abutment,faults; \
	  $(call TIME,signoff cases)

# the damaged copies through the kit's checks, which must still pass them
SIGNOFF_DAMAGED_INPUTS := signoff/damaged.toml $(LIMITS) signoff/pending $(DAMAGED) build/cells/tap.gds \
                          cells/inv_1.cdl cells/nand2_1.cdl cells/tap.cdl $(CELL_LEF) $(SITE_LEF)

signoff-damaged: $(SIGNOFF_DAMAGED_INPUTS)
	$(TIMED) signoff run signoff/damaged.toml --only drc,lvs; \
	  $(call TIME,signoff damaged)

clean:
	rm -rf build/cmake build/cells build/cases build/signoff build/extracted build/lib build/verilog build/figures \
	  build/block build/block_tb build/reports build/relaxed build/damaged
