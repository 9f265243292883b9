# ---------------------------------------------------------------------------
# Makefile  Yelcap netlists, simulations and sign-off
# ---------------------------------------------------------------------------

CELLS    := yelcap_bias yelcap_supervisor yelcap_ea yelcap_pass yelcap_segment yelcap_div
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN    := yelcap_ea yelcap_pass yelcap_segment yelcap_div yelcap_ctrl
LAYOUTS  := $(DRAWN:%=build/gds/%.gds)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS  := $(wildcard signoff/*.toml)
BENCHES  := function regulation dropout loop nulling loadstep psrr startup quiescent bias trim range_change por_ramp por enable power
XSCHEMRC := xschem/xschemrc
JOBS     ?= $(shell nproc)
CHECKS   := check-measures check-straps check-poles check-gm1 check-trim check-reset check-logic check-rtl

MODEL    := build/model/yelcap.osdi
FIT      := build/model/fit
CORNERS  := tt,slow_cold,slow_hot,fast_cold,fast_hot

.PHONY: all netlists layout model flow plots sim crossings curves model-curves gnuplot poles rejection stability \
        check $(CHECKS) test clean

all: netlists layout model

netlists: $(NETLISTS) build/xschem/yelcap_bias.fixture.spice

layout: $(LAYOUTS)

# Runs started together need their own undo store, and an empty HOME needs
# the .xschem folder before the first run.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# The generator as a plain subcircuit, for the EA block bench, where it is
# a fixture and not a cell of the sign-off
build/xschem/yelcap_bias.fixture.spice: build/xschem/yelcap_bias.spice
	sed 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $< > $@

# Each drawn cell is one Magic script, run from the project root. It writes
# build/gds/CELL.gds and a plot, build/layout/CELL.pnm.
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "$@: not written"; exit 1; }

# Register: the kit's stock OpenROAD flow (sky130hd) on the RTL, to the
# routed layout, gate-level netlist and CDL in build/flow, and OpenSTA at
# the slow and fast corners. The routed layout is then written again by
# Magic with its pin stubs drawn (layout/yelcap_ctrl.tcl).
CTRL_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

flow: build/flow/yelcap_ctrl.spice

build/flow/yelcap_ctrl.spice: rtl/yelcap_ctrl.sv flow/config.mk flow/yelcap_ctrl.sdc flow/flow.tcl
	tclsh flow/flow.tcl build/flow

build/gds/yelcap_ctrl.gds: build/flow/yelcap_ctrl.spice

# Verilog-A model
model: $(MODEL)

$(MODEL): model/yelcap.va
	@mkdir -p build/model
	openvaf $< -o $@

# Layout plots for the README, outside CI: Magic draws PNM in colour only
# with a display, so the scripts run again under a virtual X server
# (Debian's xvfb), and netpbm turns the PNM into PNG.
plots: netlists flow
	@mkdir -p build/gds build/layout
	@for cell in $(DRAWN); do \
	  xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl \
	    </dev/null > build/layout/$$cell.plot.log 2>&1 \
	    || { tail -20 build/layout/$$cell.plot.log; exit 1; }; \
	  pnmtopng build/layout/$$cell.pnm > doc/$${cell}_layout.png || exit 1; \
	  echo "doc/$${cell}_layout.png"; \
	done

# Every bench at the typical corner, without mismatch
sim: netlists layout model
	signoff sim signoff/yelcap.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/sim
	@cat build/sim/spec/table.md

# Transient benches at the crossings, then the loop with no load and at
# 10 uA in both ranges, outside CI. The configuration is the crossings one
# with the register and the three transient benches added.
CROSSINGS := $(shell awk '/^\[\[corner\]\]/ { corner = 1; next } \
                corner && /^name/ { gsub(/.*= *"|"/, ""); print; corner = 0 }' \
                signoff/yelcap_crossings.toml | paste -sd, -)

crossings: netlists layout
	@mkdir -p build/crossings
	{ sed -e 's/"yelcap_div"\]/"yelcap_div", "yelcap_ctrl"]/' \
	      -e '/^\[spice\]/a include = ["$(CTRL_CELLS)"]' signoff/yelcap_crossings.toml; \
	  printf '\n[[cell]]\nname = "yelcap_ctrl"\nschematic = "build/flow/yelcap_ctrl.spice"\nlayout = "build/gds/yelcap_ctrl.gds"\nparasitics = "c"\n'; \
	  for bench in function loadstep startup; do \
	    printf '\n[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\n' $$bench $$bench; \
	  done; } > build/crossings/transient.toml
	signoff validate build/crossings/transient.toml
	signoff sim build/crossings/transient.toml function loadstep --corner $(CROSSINGS) \
	  -j $(JOBS) --out build/crossings/steps > build/crossings/steps.log 2>&1; \
	  status=$$?; cat build/crossings/steps.log; exit $$status
	signoff sim build/crossings/transient.toml startup --corner $(CROSSINGS) --at iload=100u,10m \
	  -j $(JOBS) --out build/crossings/startup > build/crossings/startup.log 2>&1; \
	  status=$$?; cat build/crossings/startup.log; exit $$status
	signoff sim build/crossings/transient.toml loop --corner $(CROSSINGS) --at iload=0,10u --at range=0,1 \
	  -j $(JOBS) --out build/crossings/light > build/crossings/light.log 2>&1; \
	  status=$$?; cat build/crossings/light.log; exit $$status

# Datasheet curves, outside CI. doc/curves.gp makes doc/yelcap_load_regulation.png,
# _line_regulation, _psrr, _startup and _loadstep from the curve files that the
# benches leave in a run folder: a sign-off's, or that of
#   signoff sim signoff/yelcap.toml regulation psrr startup loadstep \
#     --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 2 --out build/curves
# with RUN=build/curves. RUN_NAME, if given, names the run in the captions.
# gnuplot comes from Debian's gnuplot-nox when it is missing.
RUN ?= build/signoff/yelcap

RUN_NAME ?= $(RUN)

curves: gnuplot
	gnuplot -e "run = '$(RUN)'; run_name = '$(RUN_NAME)'" doc/curves.gp

# Model curves: load step beside the transistors, rejection from 1 Hz to
# 1 GHz, and the stability map
model-curves: gnuplot rejection stability
	gnuplot -e "fit = '$(FIT)'; sweeps = 'build/model'" doc/model_curves.gp

gnuplot:
	@command -v gnuplot >/dev/null || { \
	  export DEBIAN_FRONTEND=noninteractive; \
	  apt-get update -q && apt-get install -y -q gnuplot-nox; }

# Model sweeps, outside CI. They take the cards that the model bench fits
# at each corner from the extracted cells.
$(FIT)/fitted: $(MODEL) $(NETLISTS) $(LAYOUTS) benches/model.tcl benches/decks.tcl model/yelcap_cells.spice
	signoff sim signoff/yelcap.toml model --corner $(CORNERS) -j 5 --out $(FIT)
	@touch $@

rejection: $(FIT)/fitted
	tclsh model/sweeps.tcl rejection $(FIT)/spec/model build/model/rejection

stability: $(FIT)/fitted
	tclsh model/sweeps.tcl stability $(FIT)/spec/model build/model/stability

# Pole calculator on the regulator at the typical corner, at the three
# loads of the phase margin row, against the transistors' loop gain at the
# VFB break. The tables also go into doc/poles.rst for the datasheet.
POLES := build/poles/spec/model/tt

poles: $(MODEL) netlists layout
	signoff sim signoff/yelcap.toml model --corner tt --out build/poles
	@for load in 100u 1m 10m; do \
	  tclsh calc/poles.tcl $(POLES)/poles_$$load.op \
	    $(POLES)/transistors_loop_$$load/loop_gain.dat > build/poles/$$load.txt || exit 1; \
	done
	@{ echo ".. Generated by make poles from calc/poles.tcl on the model bench's run"; \
	   echo ".. at tt in build/poles, on $$(date -u +%Y-%m-%d); do not edit."; \
	   for load in 100u 1m 10m; do \
	     echo; echo "Load $$load::"; echo; sed 's/^/   /' build/poles/$$load.txt; \
	   done; } > doc/poles.rst
	@cat doc/poles.rst

# Known-answer tests of the bench measurements, the trim bench, the model
# bench's gm1 fit, the strap calculation, the pole calculator, the
# register's reset test and logic bench, and the register's RTL bench, each
# its own target so that make -j runs them side by side
check: $(CHECKS)

check-measures:
	tclsh tests/measures.tcl

check-straps:
	tclsh tests/straps.test

check-poles:
	tclsh tests/poles.test

check-gm1:
	tclsh tests/gm1.test

check-trim:
	tclsh tests/trim.test

check-reset: build/flow/yelcap_ctrl.spice
	tclsh tests/reset.test

check-logic: $(MODEL)
	tclsh tests/logic.test

check-rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o build/rtl/yelcap_ctrl_tb.vvp rtl/yelcap_ctrl.sv tests/yelcap_ctrl_tb.sv
	vvp -n build/rtl/yelcap_ctrl_tb.vvp

# The tests and the builds side by side, then the sign-off of every
# configuration, one after another since each uses every core, and then
# the open items
test:
	@$(MAKE) --no-print-directory -j$(JOBS) check netlists layout model
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
