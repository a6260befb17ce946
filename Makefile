# ---------------------------------------------------------------------------
# Makefile : arago-quad build, simulation, trim and test
# ---------------------------------------------------------------------------

CORNER ?= tt
TEMP   ?=
VDD    ?=
BENCH  ?= osc
PYTHON ?= python3

LEAVES  := aq_ddta aq_rc aq_bias aq_dac aq_buf
SOURCES := $(wildcard cells/src/*.cir)
SCHEMS  := $(patsubst cells/src/%.cir,cells/%.sch,$(SOURCES))
NETLIST := $(patsubst %,build/netlist/%.spice,$(LEAVES))
HEADERS := build/corners/tt.spice build/corners/ss_cold.spice build/corners/ff_hot.spice

.PHONY: all netlist schematics sim trim test pytest signoff plots clean
.PHONY: model crossings layout drc lvs pex datasheet sweep

all: netlist

# ---- schematics and netlists ----------------------------------------------

schematics: $(SCHEMS)

cells/%.sch cells/%.sym: cells/src/%.cir cells/schgen.tcl
	tclsh cells/schgen.tcl $<

netlist: $(NETLIST) $(HEADERS)

build/netlist/%.spice: cells/%.sch $(SCHEMS) cells/netlist.tcl
	tclsh cells/netlist.tcl $* build/netlist

build/corners/%.spice: sim/corners.tcl
	tclsh sim/corners.tcl $@ $*

# ---- simulation -----------------------------------------------------------

sim: netlist
	tclsh sim/run.tcl $(BENCH) $(CORNER) $(TEMP) $(VDD)

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	@mkdir -p build && touch $@

trim: netlist build/requirements.stamp
	$(PYTHON) -m aq.trim --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD))

model: netlist build/requirements.stamp
	$(PYTHON) -m aq.model --corner $(CORNER)

# ---- tests and sign-off ---------------------------------------------------

test: pytest signoff

pytest: build/requirements.stamp
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: netlist
	signoff run signoff/arago_quad.toml

# ---- crossings, outside CI (make -j8 crossings) ---------------------------

CROSSINGS := slow_hot_high_rc fast_cold_low_rc fast_hot_low_vdd slow_dev_low_rc fast_dev_high_rc
CROSSING_BENCHES := bias dac noise adder osc
CROSSING_RUNS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSINGS),build/crossings/$(b)__$(c).out))

crossings: $(CROSSING_RUNS)
	tclsh sim/collect.tcl doc/crossings.csv $(CROSSING_RUNS)

build/crossings/%.out: netlist
	@mkdir -p build/crossings
	tclsh sim/run.tcl $(firstword $(subst __, ,$*)) $(lastword $(subst __, ,$*)) > $@ 2>&1 || echo "run failed" >> $@

# ---- datasheet curves, from the last sign-off run ----------------------

plots:
	$(PYTHON) doc/plots.py build/signoff/arago_quad/spec

# ---- not built yet --------------------------------------------------------

layout drc lvs pex datasheet sweep:
	@echo "make $@: not built yet"
	@exit 1

clean:
	rm -rf build
