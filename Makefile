# hulref: chopper-stabilised bandgap reference on SKY130

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: demo test pytest signoff trim-cell crossings clean

# whole circuit at tt: chopped VREF at code 16, then the trim routine's code and VREF after trim in both ranges
demo:
	signoff sim signoff/hulref.toml func --corner tt
	signoff sim signoff/hulref.toml trim --corner tt --samples 0 --at range_sel=0,1

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings:
	signoff run crossings/crossings.toml

# regenerate the trim string netlist
trim-cell:
	$(PYTHON) hulref/gen_trim.py

clean:
	rm -rf build
