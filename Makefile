# RANSCA build and checks

CORNER ?= tt
CONFIG := signoff/ransca.toml

include rtl/rtl.mk

.PHONY: all netlist test test-scripts signoff sim clean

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

clean:
	rm -rf build
