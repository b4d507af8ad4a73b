# RANSCA build and checks

CORNER ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := comparator bootstrap_switch

include rtl/rtl.mk

.PHONY: all install pending netlist test test-scripts signoff sim model flow comparator-record mc margin crossings blocks layout extract layout-rules plots clean

all: cosim netlist

# Install the Debian packages that the machine lacks and check its tools
install:
	bash scripts/install.sh

# Print the open items
pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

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
test: install pending all test-scripts layout-rules signoff

test-scripts:
	tclsh tests/measure_test.tcl
	tclsh tests/post_test.tcl
	tclsh tests/place_test.tcl
	tclsh tests/spectrum_test.tcl
	tclsh tests/linearity_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/logic_test.tcl
	tclsh tests/comparator_noise_test.tcl
	tclsh tests/kickback_test.tcl
	tclsh tests/flow_test.tcl
	$(PYTHON_EXE) tests/plots_test.py
	tclsh tests/comparator_record_test.tcl
	$(PYTHON_EXE) tests/layout_rules_test.py

# Run the three configurations together
# The six converter and track decks of signoff/ransca.toml take 1100 to 1600
# CPU-seconds each, so that configuration gets a core for each of them and one for its
# comparator run, models, flow, logic and faults, about 1250 CPU-seconds in all. The
# comparator configuration runs its 30 samples at three corners, about 1650 CPU-seconds,
# on two cores, and the switch configuration takes about 900 on one. Ten processes share
# the eight cores for the first 14 minutes only (runs/ci_time.txt).
signoff: all layout
	tclsh scripts/signoff.tcl \
	    "signoff run signoff/ransca.toml -j 7" \
	    "signoff run signoff/comparator.toml -j 2" \
	    "signoff run signoff/bootstrap_switch.toml -j 1"

# Convert the DC steps and a tone at one corner
sim: install all layout
	tclsh scripts/sim.tcl $(CORNER)

# Run the model at one corner with its tone and a long linearity record
model: all layout
	tclsh scripts/model_record.tcl $(CORNER)

# Run the SAR logic through the stock OpenROAD flow
flow: install
	@mkdir -p build
	bash -o pipefail -c 'TIMEFORMAT="cpu_seconds %U %S"; { time tclsh scripts/flow.tcl --run build/flow; } 2>&1 | tee build/flow.log'
	tclsh scripts/flow_record.tcl build/flow.log runs/flow.txt

# Run the converter on 8 mismatch samples
mc: all layout
	tclsh scripts/mc.tcl $(CORNER)

# Delay the logic until a code misses
margin: all layout
	tclsh scripts/margin.tcl $(CORNER)

# Run each block's short bench at the crossings
crossings: all
	tclsh scripts/crossings.tcl

# Run the driver and clock-buffer benches at one corner
blocks: all
	signoff sim bench/crossings.toml drivers clock_buffer --corner $(CORNER) --out build/blocks/$(CORNER)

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

# Measure LU.b and the wide-metal spacing on both drawn cells
layout-rules: layout
	$(PYTHON_EXE) scripts/layout_rules.py $(DRAWN:%=build/layout/%.gds)

# Draw the datasheet's pictures
# The cells come from the GDS, the curves from the records in runs/. matplotlib goes into
# plain python3's user site-packages, which PYTHON_EXE does not see.
SIM_CORNER ?= ss_1v08_m20
plots: layout
	$(PYTHON_EXE) scripts/layout_plot.py build/layout/comparator.gds doc/comparator_layout.png
	$(PYTHON_EXE) scripts/layout_plot.py build/layout/bootstrap_switch.gds doc/bootstrap_switch_layout.png
	python3 -c "import matplotlib" 2> /dev/null || python3 -m pip install --user --quiet matplotlib
	python3 scripts/plots.py --model-corner $(CORNER) --sim-corner $(SIM_CORNER)

# Record the comparator's offset and decision time
# The corner is ss_1v08_m20 unless CORNER is given on the command line.
comparator-record: layout
	tclsh scripts/comparator_record.tcl $(if $(filter command line,$(origin CORNER)),$(CORNER),ss_1v08_m20)

clean:
	rm -rf build
