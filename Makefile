# hulref: chopper-stabilised bandgap reference on SKY130

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
LAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES := $(basename $(notdir $(wildcard layout/hulref_*.tcl)))

.PHONY: demo test pytest signoff layout layout-plot trim-cell crossings chopduty model-sweep plots characterise clean

# whole circuit at tt: chopped VREF at code 16, then the trim routine's code and VREF after trim in both ranges
demo: layout
	signoff sim signoff/hulref.toml func --corner tt
	signoff sim signoff/hulref.toml trim --corner tt --samples 0 --at range_sel=0,1

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# every drawn leaf, then the macro and its LEF, written to build/layout
layout:
	@mkdir -p build/layout
	@for leaf in $(LEAVES); do \
		echo "layout $$leaf"; rm -f build/layout/$$leaf.gds; \
		$(MAGIC) layout/$$leaf.tcl </dev/null >build/layout/$$leaf.log 2>&1; \
		test -s build/layout/$$leaf.gds || { tail -n 20 build/layout/$$leaf.log; exit 1; }; \
	done
	@echo "layout hulref"; rm -f build/layout/hulref.gds build/layout/hulref.lef
	@$(MAGIC) layout/hulref.tcl </dev/null >build/layout/hulref.log 2>&1; \
		test -s build/layout/hulref.gds -a -s build/layout/hulref.lef || { tail -n 20 build/layout/hulref.log; exit 1; }

layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/layout/hulref_core.gds doc/hulref_core_layout.png
	$(LAYOUT_PYTHON) layout/plot.py build/layout/hulref_ota.gds doc/hulref_ota_layout.png
	$(LAYOUT_PYTHON) layout/plot.py build/layout/hulref.gds doc/hulref_layout.png 1000

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: layout
	signoff run sweeps/crossings.toml

# residual offset at both ends of the stated clock duty, over mismatch, outside CI
chopduty: layout
	signoff run sweeps/chopduty.toml -j 2

# the real-number model over every code, temperature and supply at each corner, tables in doc/
model-sweep: layout
	signoff run sweeps/model_sweep.toml -j 2
	$(PYTHON) -m hulref.model_sweep

# datasheet curves: the sweeps of sweeps/plots.toml, then the PNGs in doc/, outside CI
plots: layout
	signoff run -j 2 sweeps/plots.toml
	$(PYTHON) -m hulref.plots

# clock stop, DC load, load step and supply-dip restart for the datasheet, outside CI
characterise: layout
	signoff run sweeps/characterise.toml -j 3

# regenerate the trim string netlist
trim-cell:
	$(PYTHON) hulref/gen_trim.py

clean:
	rm -rf build
