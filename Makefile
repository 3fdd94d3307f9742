PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl layout readout flow vcell crossings datasheet run-times test check clean

all: rtl layout

rtl: build/rrm_ctrl.vvp

# the clock gate's own model stands in for the kit's cell
build/rrm_ctrl.vvp: rtl/rrm_ctrl.sv rtl/sim/dlclkp_model.sv
	mkdir -p build
	iverilog -g2012 -o $@ -s rrm_ctrl $^

# DRAWN CORE
# one Magic script a cell, from the kit's device generators
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common/draw.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log

# MAIN JOB
# the whole monitor with its logic calibrating at the typical corner
readout: rtl
	signoff sim signoff/readringmonitor.toml readout --corner tt

# LOGIC FLOW
# the stock OpenROAD flow of rrm_ctrl at the slow and fast corners, into build/flow
flow:
	$(PYTHON) flow/run_flow.py

# CRITICAL VCELL
# the model bench at the five corners, then the long VCELL sweep on each fitted ring
VCELL_RUN ?= build/signoff/readringmonitor.sim.model/spec/model
VCELL_RUN_NAME ?= model bench run of $(shell git rev-parse --short HEAD)

vcell: rtl layout
	signoff sim signoff/readringmonitor.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2
	$(PYTHON) tools/critical_vcell.py $(VCELL_RUN) --run "$(VCELL_RUN_NAME)" > build/critical_vcell.rst
	mv build/critical_vcell.rst doc/critical_vcell.rst

# CROSSINGS
# run by hand, never from check; SCHEMATIC=1 puts every cell at its schematic
CROSSINGS := ss_hot,ss_cold_hi,ff_hot_lo,ff_cold_hi,ff_rc_high,ss_rc_low,sw_cross,ls_cross
CROSSING_BENCHES := sense_dc blsw_ron lvlshift mirror_start cell wldrv leakage trim

crossings: rtl layout
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 -j 3 $(if $(SCHEMATIC),--schematic); \
	done

# DATASHEET
# from the files of a whole signoff run; RUN_NAME names the run in every generated file
RUN ?= build/signoff/readringmonitor
RUN_NAME ?=

datasheet:
	@test -n "$(RUN_NAME)" || { echo 'RUN_NAME must name the run, e.g. RUN_NAME="clean-clone CI run of commit 0123abc"' >&2; exit 1; }
	$(PYTHON) tools/datasheet.py $(RUN) --run "$(RUN_NAME)"

# RUN TIMES
# simulated, CPU and wall time of every ngspice run, from the files of a whole signoff run
run-times:
	@test -n "$(RUN_NAME)" || { echo 'RUN_NAME must name the run, e.g. RUN_NAME="clean-clone CI run of commit 0123abc"' >&2; exit 1; }
	$(PYTHON) tools/run_times.py $(RUN) --run "$(RUN_NAME)" > build/run_times.rst
	mv build/run_times.rst doc/run_times.rst

test: rtl
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
check: test layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
