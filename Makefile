# ---------------------------------------------------------------- Makefile
# akecds build, tests and sign-off

SHELL    := /bin/bash
CELLS    := csload bias ota cds_amp integrator fbdac comparator clkgen
XSCHEMRC := design/xschem/xschemrc
SCHEMS   := $(wildcard design/xschem/*.sch design/xschem/*.sym)
NETLISTS := $(CELLS:%=design/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM    := build/rtl/column_cosim.vvp
RTL      := rtl/column_logic.sv rtl/column_cosim.sv

INPUT_MV ?=
CYCLES   ?= 64

export TMPDIR := /tmp

.PHONY: all netlists rtl layout layout-plot test unit logic flow signoff pending convert review-r1 review-r2 review-r3 review-r7 crossings linearity bench-times plots datasheet-table clean

all: netlists rtl layout

# ---------------------------------------------------------------- netlists
# xschem exits 1 with no netlist where HOME has no .xschem, so it gets a home of its own.

netlists: $(NETLISTS)

design/%.spice: design/xschem/%.sch $(SCHEMS) scripts/stamp_netlist.tcl
	@mkdir -p build/xschem/home/.xschem
	HOME=$(CURDIR)/build/xschem/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1
	tclsh scripts/stamp_netlist.tcl build/xschem/$*.spice design/xschem/$*.sch $@

# ---------------------------------------------------------------- logic for d_cosim

rtl: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# ---------------------------------------------------------------- layout
# Magic paints the OTA and the integrator around it. Both views are removed
# first, so that a script stopped by an error leaves none behind.

PDK_ROOT ?= /opt/pdk
LAYOUTS  := build/layout/ota.gds build/layout/integrator.gds

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/draw.tcl < /dev/null > build/layout/draw.log 2>&1 || true
	@for view in $(LAYOUTS); do \
	  [ -s $$view ] || { tail -20 build/layout/draw.log; echo "layout: no $$view" >&2; exit 1; }; \
	done
	@grep '^wire length' build/layout/draw.log

# The plot in doc/ is committed, and this remakes it from the layout.
layout-plot: $(LAYOUTS)
	klayout -zz -r doc/tools/plot_layout.py -rd gds=build/layout/integrator.gds -rd png=doc/integrator_layout.png

# ---------------------------------------------------------------- tests

# The pending list is printed whether or not the sign-off passes, and the
# sign-off's status is kept.
test: all unit logic
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

unit:
	tclsh tests/all.tcl

# The logic bench around the model and the reset test, which the logic
# bench of the sign-off runs too. Any failed check or unknown output fails.
logic: $(RTL) model/column_model.sv $(wildcard tests/logic/*.sv) tests/logic/logic_bench.tcl
	@mkdir -p build/logic
	@set -o pipefail; tclsh tests/logic/logic_bench.tcl build/logic | tee build/logic/figures.txt
	@grep -qx 'failures = 0' build/logic/figures.txt && grep -qx 'unknown_outputs = 0' build/logic/figures.txt || \
	  { echo "logic: checks failed, see build/logic/logic_tb.log and build/logic/reset_tb.log" >&2; exit 1; }

# The stock OpenROAD flow on the logic, in build/flow, as the flow bench runs it.
flow: rtl/column_logic.sv flow/config.mk flow/column_logic.sdc flow/corners.tcl
	tclsh flow/flow.tcl build/flow

# Every configuration runs, and the target fails if any of them failed.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items in signoff/pending:"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending

# ---------------------------------------------------------------- one conversion
# make convert INPUT_MV=250 [CYCLES=64]: one conversion at the typical corner.

convert: all
	@tclsh scripts/check_convert.tcl "$(INPUT_MV)" "$(CYCLES)"
	signoff sim signoff/akecds.toml convert --corner tt --out build/convert \
	  --at input_mv=$(INPUT_MV) --at cycles=$(CYCLES)

# ---------------------------------------------------------------- review runs
# Outside CI. Each works on a copy of the tree in build/review and writes its
# summary to build/review/RUN.txt; the results are kept in doc/review_runs.rst.

# REVIEW_CORNERS narrows review-r2 to some of the four corners.
review-r1 review-r2 review-r3 review-r7: all
	tclsh scripts/review.tcl $(@:review-%=%) $(if $(REVIEW_CORNERS),"$(REVIEW_CORNERS)")

# Each block's bench at the three crossings of the supply and temperature
# ranges that the sign-off corners leave out. The verdict, failures too, is
# kept in doc/crossings.txt, and make stops with signoff's status.
crossings: all
	@set -o pipefail; { echo "# Written by make crossings from: signoff run review/crossings.toml -v, $$(date -u '+%F %H:%M UTC')"; \
	  signoff run review/crossings.toml -v 2>&1; } | tee doc/crossings.txt

# ---------------------------------------------------------------- linearity run
# Outside CI. Single 64-cycle rows on transistors at each level, and the model
# at the same line steps with the parameters of the same corner, each read as
# a deviation from a straight line. The comparison is written to
# OUT/CORNER.txt. ROWS=FOLDER re-reads FOLDER/CORNER, the --out folder of an
# earlier transistor run, in place of simulating again.

CORNERS ?= tt ss_hot
LEVELS  ?= 0.05 0.125 0.2 0.275 0.35 0.425 0.5 0.575 0.65 0.725 0.8 0.875 0.95
ROWS    ?=
JOBS    ?= 3
OUT     ?= build/linearity

comma := ,
empty :=
space := $(empty) $(empty)

linearity:
	@tclsh model/linearity.tcl check signoff/akecds.toml "$(CORNERS)" "$(LEVELS)" "$(ROWS)"
	@$(MAKE) --no-print-directory all
	@mkdir -p $(OUT)
	@set -o pipefail; for corner in $(CORNERS); do \
	  rows=$(OUT)/$$corner/rows; \
	  if [ -n "$(ROWS)" ]; then \
	    rows=$(ROWS)/$$corner; \
	  else \
	    signoff sim signoff/akecds.toml linearity --corner $$corner --at share=$(subst $(space),$(comma),$(strip $(LEVELS))) \
	      -j $(JOBS) --out $$rows 2>&1 | tee $(OUT)/$$corner.rows.log || exit 1; \
	  fi; \
	  signoff sim signoff/akecds.toml linearity_params --corner $$corner --out $(OUT)/$$corner/params 2>&1 \
	    | tee $(OUT)/$$corner.params.log || exit 1; \
	  tclsh model/linearity.tcl compare signoff/akecds.toml $$corner "$(LEVELS)" $$rows \
	    $(OUT)/$$corner/params $(OUT)/$$corner.txt || exit 1; \
	done

# CPU and elapsed minutes per bench of the last signoff run, for the README.
bench-times:
	tclsh doc/tools/bench_times.tcl build/signoff/akecds/spec

# The datasheet's curves from the run folders of one signoff run of the column,
# named in the plots: make plots RUN="the run's name" [SPEC=folder]. With
# LINEARITY (an OUT folder of make linearity) and LINEARITY_RUN, the INL plot
# carries the transistors' points of that run.
SPEC          ?= build/signoff/akecds/spec
RUN           ?=
LINEARITY     ?=
LINEARITY_RUN ?=

plots:
	@[ -n "$(RUN)" ] || { echo "plots: give RUN, the name of the signoff run that the plots come from" >&2; exit 2; }
	@[ -d "$(SPEC)" ] || { echo "plots: no run folder $(SPEC)" >&2; exit 2; }
	@[ -z "$(LINEARITY)" ] || [ -d "$(LINEARITY)" ] || { echo "plots: no linearity folder $(LINEARITY)" >&2; exit 2; }
	@[ -z "$(LINEARITY)" ] || [ -n "$(LINEARITY_RUN)" ] || { echo "plots: give LINEARITY_RUN, the name of the linearity run" >&2; exit 2; }
	tclsh doc/tools/plots.tcl $(SPEC) "$(RUN)" $(if $(LINEARITY),$(LINEARITY) "$(LINEARITY_RUN)")

# The electrical characteristics table of the datasheet from the same run.
datasheet-table:
	@[ -n "$(RUN)" ] || { echo "datasheet-table: give RUN, the name of the signoff run that the figures come from" >&2; exit 2; }
	@[ -f "$(SPEC)/values.csv" ] || { echo "datasheet-table: no $(SPEC)/values.csv" >&2; exit 2; }
	tclsh doc/tools/datasheet_table.tcl $(SPEC)/values.csv "$(RUN)" doc/characteristics.rst

clean:
	rm -rf build
