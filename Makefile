# RANSCA build and checks

CORNER ?= tt
CONFIG := signoff/ransca.toml
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := comparator bootstrap_switch

include rtl/rtl.mk

.PHONY: all netlist test test-scripts signoff sim layout extract clean

all: cosim netlist

# Regenerate the written files
# They are committed, and signoff's rebuilt check compares them with these copies.
netlist: build/netlist/cdac.sp build/cases/dc_steps.txt

build/netlist/cdac.sp: netlist/cdac.tcl
	@mkdir -p $(dir $@)
	tclsh netlist/cdac.tcl $@

build/cases/dc_steps.txt: scripts/dc_steps.tcl tests/cases/dc_levels.txt
	@mkdir -p $(dir $@)
	tclsh scripts/dc_steps.tcl $@

# Run the script tests, then sign-off
test: all test-scripts signoff

test-scripts:
	tclsh tests/measure_test.tcl
	tclsh tests/post_test.tcl

signoff: all
	signoff run $(CONFIG)

# Convert the DC steps and a tone at one corner
sim: all
	tclsh scripts/sim.tcl $(CORNER)

# Draw the comparator and the switch
# Each script runs from the project root and writes build/layout/CELL.gds.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null

# Extract both drawn cells
extract: layout
	signoff extract signoff/comparator.toml comparator
	signoff extract signoff/bootstrap_switch.toml bootstrap_switch

clean:
	rm -rf build
