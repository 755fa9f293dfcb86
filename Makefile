# ============================================================================
# Makefile  --  build, simulate and sign off the clock macro
# ============================================================================

PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
CONFIG  := signoff/simrot.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCH   ?= osc

.PHONY: all rtl netlists sim plot layout lef layout-plot bench test check crossings crossings-comparator curves clean

all: rtl

# Trim search for the d_cosim benches
rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/trim_sar.sv

# Generated netlists
netlists:
	$(PYTHON) scripts/gen_rref_trim.py
	$(PYTHON) scripts/gen_divider_ref.py

# Free-running oscillator at the typical corner
sim:
	signoff sim $(CONFIG) osc --corner tt --samples 0 --out build/sim | grep -E "^osc tt:" \
	  | tr ',' '\n' | grep -E "freq_khz|duty_pct|idd_ua"

# Datasheet plot of the osc bench at tt (needs matplotlib)
plot:
	signoff sim $(CONFIG) osc --corner tt --samples 0 --out build/plot
	$(PYTHON) scripts/plot_osc.py build/plot/spec/osc/tt/osc.txt doc/osc_tt.png \
	  "osc bench at tt, code 58, every block extracted, make plot at $$(git rev-parse --short HEAD)"

# Drawn cells and their pictures (KLayout's Python)
LAYOUT_SCRIPTS := core divider_ref rref_trim beta_bias nonoverlap_gen simrot_osc
KIT_RULES      := core:lu_b,metal5 divider_ref:lu_b,metal5 rref_trim:lu_b beta_bias:lu_b,metal5 nonoverlap_gen:lu_b simrot_osc:lu_b,metal5

# The macro's LVS netlist is its schematic without the wire estimates,
# which are no devices. The kit's PCell library writes a module of fixed
# name into the temporary folder and deletes it, so two checkouts that draw
# at once (the planted faults run side by side) each get their own.
layout:
	mkdir -p build/tmp
	for script in $(LAYOUT_SCRIPTS); do TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/$$script.py || exit 1; done
	mkdir -p build/lvs
	sed '/^CW_/d' circuits/simrot_osc.sp > build/lvs/simrot_osc.sp

# Abstract of the macro (Magic)
lef: layout
	mkdir -p build/lef
	magic -dnull -noconsole -T $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2 layout/simrot_osc_lef.tcl \
	  > build/lef/simrot_osc.log 2>&1 || { tail -20 build/lef/simrot_osc.log; exit 1; }

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py doc/macro_layout.png build/gds/simrot_osc.gds
	$(PYTHON_EXE) scripts/plot_layout.py doc/core_layout.png build/gds/core.gds
	$(PYTHON_EXE) scripts/plot_layout.py doc/blocks_layout.png build/gds/divider_ref.gds build/gds/rref_trim.gds \
	  build/gds/beta_bias.gds build/gds/nonoverlap_gen.gds

# One bench at one corner, while designing
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0 --out build/bench/$(BENCH)

test:
	$(PYTHON) -m pytest -q tests

# Kit rules on every drawn cell, then every sign-off configuration, each
# run even where another fails
check: rtl layout lef test
	status=0; for rule in $(KIT_RULES); do cell=$${rule%%:*}; \
	  $(PYTHON) layout/kit_rules.py --top $$cell --need $${rule#*:} build/gds/$$cell.gds || status=1; done; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Each block's shortest bench at the crossings of process, supply and
# temperature, outside CI
CROSSINGS := ss_cold_typ ff_hot_low ss_fast_passives ff_slow_passives
crossings: rtl
	status=0; for corner in $(CROSSINGS); do for bench in bias comparator leak nonoverlap kick osc; do \
	  signoff sim crossings/simrot_crossings.toml $$bench --corner $$corner --samples 0 \
	    --out build/crossings/$$bench/$$corner || status=1; done; done; exit $$status

# The comparator alone at every crossing of process, passives, supply and
# temperature in the crossings configuration, outside CI
GRID := $(foreach process,ff ss,$(foreach passives,wcs bcs,$(foreach supply,1v08 1v32, \
          $(foreach temp,m40 27 105,$(process)_$(passives)_$(supply)_$(temp)))))

crossings-comparator:
	status=0; for corner in $(CROSSINGS) $(GRID); do \
	  signoff sim crossings/simrot_crossings.toml comparator --corner $$corner --samples 0 \
	    --out build/crossings/comparator/$$corner || status=1; done; exit $$status

# Datasheet curves from their own runs, outside CI (needs matplotlib); run
# with -j to spread the runs over the cores
CURVES     := build/curves/runs
CURVE_RUNS := $(foreach corner,tt ss_cold ff_hot,$(foreach bench,temp temp_nominal supply,$(CURVES)/$(bench)/$(corner).done)) \
              $(CURVES)/startup/tt.done $(CURVES)/model/tt.done

# A run is made again whenever a circuit, bench, configuration or the
# layout script changed after it.
CURVE_SOURCES := $(wildcard circuits/*.sp benches/*.sp benches/*.py benches/model/*.sp curves/* \
                   signoff/*.toml scripts/model_bench.py layout/core.py rtl/*.sv model/*.sv)

$(CURVES)/%.done: $(CURVE_SOURCES)
	rm -rf $(CURVES)/$*
	mkdir -p $(CURVES)/$*
	signoff sim curves/simrot_curves.toml $(patsubst %/,%,$(dir $*)) --corner $(notdir $*) --samples 0 \
	  --out $(CURVES)/$* > $(CURVES)/$*.log
	touch $@

curves: $(CURVE_RUNS)
	$(PYTHON) scripts/plot_curves.py $(CURVES) doc "make curves at $$(git rev-parse --short HEAD)"

clean:
	rm -rf build
