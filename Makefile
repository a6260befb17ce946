# ---------------------------------------------------------------------------
# Makefile : arago-quad build, simulation, trim and test
# ---------------------------------------------------------------------------

CORNER ?= tt
TEMP   ?=
VDD    ?=
BENCH  ?= osc
PYTHON ?= python3
LABEL  ?=
RUN    ?=

LEAVES  := aq_core aq_ddta aq_rc aq_bias aq_dac aq_buf
SOURCES := $(wildcard cells/src/*.cir)
SCHEMS  := $(patsubst cells/src/%.cir,cells/%.sch,$(SOURCES))
NETLIST := $(patsubst %,build/netlist/%.spice,$(LEAVES))
HEADERS := build/corners/tt.spice build/corners/ss_cold.spice build/corners/ff_hot.spice

.PHONY: all netlist schematics sim trim test pytest signoff plots clean
.PHONY: model crossings layout drc lvs pex layout-plot datasheet sweep

all: netlist

# ---- schematics and netlists ----------------------------------------------

schematics: $(SCHEMS)

cells/%.sch cells/%.sym: cells/src/%.cir cells/schgen.tcl
	tclsh cells/schgen.tcl $<

netlist: $(NETLIST) $(HEADERS)

build/netlist/%.spice: cells/%.sch $(SCHEMS) cells/netlist.tcl cells/spice.tcl
	tclsh cells/netlist.tcl $* build/netlist

build/corners/%.spice: sim/corners.tcl
	tclsh sim/corners.tcl $@ $*

# ---- simulation -----------------------------------------------------------

sim: netlist pex
	tclsh sim/run.tcl $(BENCH) $(CORNER) $(if $(TEMP),-temp $(TEMP)) $(if $(VDD),-vdd $(VDD))

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	@mkdir -p build && touch $@

build/plots.stamp: requirements-plots.txt build/requirements.stamp
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements-plots.txt
	@mkdir -p build && touch $@

trim: netlist pex build/requirements.stamp
	$(PYTHON) -m aq.trim --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

model: netlist pex build/requirements.stamp
	$(PYTHON) -m aq.model --corner $(CORNER)

# ---- tests and sign-off ---------------------------------------------------

test: pytest signoff

pytest: build/plots.stamp
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration runs whole, even after one fails, and its wall time
# goes into the log.
signoff: netlist pex
	@status=0; for config in aq_ddta aq_core arago_quad; do \
	    start=$$(date +%s); \
	    signoff run signoff/$$config.toml || status=1; \
	    echo "signoff: $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

# ---- crossings, outside CI (make -j8 crossings) ---------------------------

CROSSINGS := slow_hot_high_rc fast_cold_low_rc fast_hot_low_vdd slow_dev_low_rc fast_dev_high_rc
CROSSING_BENCHES := bias dac noise adder osc reach
CROSSING_RUNS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSINGS),build/crossings/$(b)__$(c).out))

crossings: $(CROSSING_RUNS)
	tclsh sim/collect.tcl doc/crossings.csv $(CROSSING_RUNS)

build/crossings/%.out: netlist pex
	@mkdir -p build/crossings
	tclsh sim/run.tcl $(firstword $(subst __, ,$*)) $(lastword $(subst __, ,$*)) > $@ 2>&1 || echo "run failed" >> $@

# ---- datasheet curves, from the last sign-off run ----------------------

plots: build/plots.stamp
	$(PYTHON) doc/plots.py build/signoff/arago_quad/spec

# The sweep's outputs are committed files, so the datasheet reads them as they are.
datasheet: plots
	$(PYTHON) doc/datasheet.py --run build/signoff $(if $(LABEL),--label "$(LABEL)")

# ---- drawn core ------------------------------------------------------------

MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The script takes 3 s, so the layout and its extraction are always redrawn.
layout: netlist
	@mkdir -p build/layout
	$(MAGIC) layout/core.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	@grep -q "core.tcl: done" build/layout/magic.log || (tail -20 build/layout/magic.log; exit 1)

drc: layout
	signoff run signoff/aq_ddta.toml --only drc
	signoff run signoff/aq_core.toml --only drc

lvs: layout
	signoff run signoff/aq_ddta.toml --only lvs
	signoff run signoff/aq_core.toml --only lvs

# Magic's netlists (build/magic), then the same with parallel unit
# transistors merged (layout/merge.py, build/merged), which the sign-off
# configurations list as their extraction; signoff extract checks each
# against its schematic and Magic's capacitance.
pex: layout
	signoff extract signoff/extract.toml aq_ddta aq_rc aq_core --to build/magic
	@mkdir -p build/merged
	$(PYTHON) layout/merge.py build/magic/aq_ddta.spice build/merged/aq_ddta.spice
	$(PYTHON) layout/merge.py build/magic/aq_core.spice build/merged/aq_core.spice
	signoff extract signoff/aq_ddta.toml aq_ddta
	signoff extract signoff/aq_core.toml aq_core

layout-plot: pex
	$(PYTHON_EXE) layout/plot.py build/magic/aq_core.gds doc/plots/core_layout.png

# ---- the model at every code, from the last sign-off run -------------------

sweep: build/plots.stamp
	$(PYTHON) -m aq.sweep $(if $(RUN),--run $(RUN)) $(if $(LABEL),--label "$(LABEL)")

clean:
	rm -rf build
