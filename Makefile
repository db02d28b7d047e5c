SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := lecbiquad_core lecbiquad_dac lecbiquad_replica lecbiquad_buffer lecbiquad_injector \
         lecbiquad_comparator lecbiquad4_a lecbiquad4_b lecbiquad4_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist logic caltable cutoff test calibration crossings sweeps datasheet layout extract layout-png clean

all: netlist logic cutoff

# Cutoff at codes 0 and 63 of both ranges, tt, whole filter as schematic
cutoff: netlist extract
	signoff sim signoff/lecbiquad.toml ac --corner tt --out build/cutoff | grep '^ac tt'

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit line
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'symbol not found\|IS MISSING' $@ || { echo "missing symbol in $@"; rm -f $@; exit 1; }

# The calibration logic for d_cosim: Icarus, with the wrapper that gives it one input and one
# output vector
LOGIC := build/logic/lecbiquad_cal.vvp

logic: $(LOGIC)

$(LOGIC): rtl/lecbiquad_cal.sv benches/logic/lecbiquad_cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The logic testbench's table of cutoff against code, from the model at each corner, outside CI
caltable: netlist extract
	@mkdir -p build/caltable
	for corner in tt slow_cold fast_hot; do \
	  signoff sim signoff/lecbiquad.toml model --corner $$corner --out build/caltable/$$corner \
	    > build/caltable/$$corner.log || exit 1; done
	python3 benches/logic/fc_table.py build/caltable > benches/logic/fc_table.txt

# Layout of the core, drawn by Magic with the netlist's sizes. Magic exits 0 after a script
# error, so the GDS is removed first and must be there afterwards.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/lecbiquad_core.gds

build/layout/lecbiquad_core.gds: layout/lecbiquad_core.tcl build/netlist/lecbiquad_core.spice
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lecbiquad_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -n 20 build/layout/magic.log; echo "no layout in $@"; exit 1; }

# Magic's extraction of the core with its fingers merged, which every run of lecbiquad.toml
# simulates: one device per finger made the runs six times as heavy.
EXTRACTED := build/extracted/lecbiquad_core.merged.spice

extract: $(EXTRACTED)

$(EXTRACTED): build/layout/lecbiquad_core.gds layout/merge_fingers.py signoff/lecbiquad_core.toml
	signoff extract signoff/lecbiquad_core.toml lecbiquad_core
	python3 layout/merge_fingers.py build/extracted/lecbiquad_core.spice $@

layout-png: build/layout/lecbiquad_core.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/lecbiquad_core_layout.png

# Every configuration is run whole; the pending list is printed first, so that what is
# open is read beside the verdict. Each configuration's time is printed after its verdict.
test: netlist logic layout extract
	python3 -m pytest -q
	@echo "---- signoff/pending ----"; cat signoff/pending; echo "-------------------------"
	@for config in $(CONFIGS); do begin=$$(date +%s); signoff run $$config || exit 1; \
	  echo "$$config took $$(( $$(date +%s) - begin )) s"; done

# The whole filter calibrating, outside CI: the high range at every corner, the low range at its
# target and the high range under mismatch (see doc/design_notes.rst, "Start-up calibration")
calibration: netlist logic extract
	signoff run calibration/lecbiquad_cal.toml -j 3 -v --out build/calibration

# Crossings of supply, temperature and passives, outside CI; results go to doc/design_notes.rst
crossings: netlist extract
	signoff run crossings/lecbiquad_crossings.toml -v --out build/crossings

# Sweeps over the codes at the three sign-off corners, outside CI; tables go to doc/sweeps/.
# The tables are written whatever the verdict, since a failed point is a row of its own, and
# the verdict's exit status is kept. Three runs at a time, as the machine is shared.
sweeps: netlist extract
	signoff run sweeps/lecbiquad_sweeps.toml -j 3 -v --out build/sweeps; verdict=$$?; \
	python3 sweeps/tables.py build/sweeps doc/sweeps || exit 1; exit $$verdict

# doc/datasheet.rst and its plots from a whole run of every configuration (make test leaves it in
# build/signoff) and the tables of make sweeps; RUN names that run in the datasheet's words.
SIGNOFF_RUN ?= build/signoff
RUN ?= the run in $(SIGNOFF_RUN)
SWEEPS_RUN ?= make sweeps

datasheet:
	python3 doc/datasheet.py --signoff $(SIGNOFF_RUN) --run "$(RUN)" --sweeps-run "$(SWEEPS_RUN)"

clean:
	rm -rf build
