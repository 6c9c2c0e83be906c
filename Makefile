CELLS := rx_term ctle thr_adder thr_dac thr_dac_cell slicer_ff cml_latch clk_rx cml2cmos ck4_drv bias lvl_up
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all netlist header venv lane lane-standin trim-nodesets test clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym scripts/netlist.tcl
	@mkdir -p $(@D)
	tclsh scripts/netlist.tcl $* $@

# a parent's netlist follows the port order of the cells that it places
build/netlist/thr_dac.spice: cells/thr_dac_cell.sym

# model headers for design runs outside signoff
header: build/spice/typical.sp

build/spice/typical.sp: scripts/header.tcl
	tclsh scripts/header.tcl build/spice

venv: $(VENV)/.installed

$(VENV)/.installed: channel/requirements.txt logic/bench/requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r channel/requirements.txt -r logic/bench/requirements.txt
	touch $@

lane: netlist
	signoff sim signoff/islenta.toml lane --corner typical

# the lane on the behavioural stand-ins of bench/standin, outside signoff
lane-standin: header
	tclsh bench/lane.tcl lane --standin --inputs bench/parts/lane_inputs.txt

# the trim bench's start at typical, after a change of its circuit
trim-nodesets: header netlist
	tclsh scripts/trim_nodesets.tcl bench/parts/trim_nodesets.sp

test: netlist venv
	tclsh tests/run.tcl $(PYTHON) $(CONFIGS)

clean:
	rm -rf build
