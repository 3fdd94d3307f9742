PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl layout readout test check clean

all: rtl layout

rtl: build/rrm_ctrl.vvp

build/rrm_ctrl.vvp: rtl/rrm_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ -s rrm_ctrl $<

# DRAWN CORE
# one Magic script a cell, from the kit's device generators
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log

# MAIN JOB
# the whole monitor with its logic calibrating at the typical corner
readout: rtl
	signoff sim signoff/readringmonitor.toml readout --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
check: test layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
