CELLS := rx_term ctle thr_adder thr_dac thr_dac_cell slicer_ff cml_latch cml_latch_bare clk_rx cml2cmos ck4_drv bias lvl_up
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all netlist header venv lane lane-standin trim-nodesets ctle-start drift-start slice-start test clean drift-corners drift-lane
.PHONY: crossed-config dac-crossed dac-slow-mismatch clock-corners energy sweep-wide sweep-bound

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
	tclsh scripts/thermal_nodesets.tcl bench/trim.sp bench/parts/trim_thermal.sp
	tclsh scripts/trim_nodesets.tcl bench/parts/trim_nodesets.sp bench/parts/trim_off.sp bench/parts/trim_start_check.sp

# the ctle bench's nodeset parts, after a change of its deck or of a cell it places
ctle-start: netlist
	tclsh scripts/settled_start.tcl bench/ctle.sp bench/parts/ctle_start.sp

# the drift bench's settled start, after a change of its deck or of a cell it places
drift-start: netlist
	tclsh scripts/settled_start.tcl --brackets bench/drift.sp bench/parts/drift_start.sp

# the lane's operating point at every corner, the start of the lane and the hot headroom
# bench, after a change of a cell or level that the slice places (make -j4 runs the
# corners side by side)
SLICE_CORNERS := typical slow slow_cold fast

slice-start: $(SLICE_CORNERS:%=slice-start-%)

slice-start-%: header netlist venv
	tclsh scripts/slice_start.tcl $*

test: netlist venv
	tclsh tests/run.tcl $(PYTHON) $(CONFIGS)

clean:
	rm -rf build

# DRIFT LANES
# The typical process at 0 C and 100 C: the model's corner files at both ends, then a
# lane at each end on the codes trained at the other. Outside signoff, about an hour of
# CPU each.
DRIFT_LANE := build/signoff/drift_lane

drift-corners: netlist venv
	signoff sim bench/drift_lane.toml fit --corner typical_cold --out $(DRIFT_LANE)/fit_cold
	tclsh scripts/save_corner.tcl $(DRIFT_LANE)/fit_cold/spec/fit/typical_cold bench/drift_lane.toml
	signoff sim bench/drift_lane.toml fit --corner typical_hot --out $(DRIFT_LANE)/fit_hot
	tclsh scripts/save_corner.tcl $(DRIFT_LANE)/fit_hot/spec/fit/typical_hot bench/drift_lane.toml

drift-lane: netlist venv
	signoff sim bench/drift_lane.toml lane_trained_cold --corner typical_hot --out $(DRIFT_LANE)/cold_to_hot
	signoff sim bench/drift_lane.toml lane_trained_hot --corner typical_cold --out $(DRIFT_LANE)/hot_to_cold

# WIDE CLOCK-PHASE SWEEPS
# The sweep bench over 0.7 UI about the model's set instant at slow and slow_cold, in two
# halves a corner (bench/sweep_wide.toml), outside CI; make -j4 runs them side by side.
SWEEP_WIDE := build/signoff/sweep_wide
SWEEP_WIDE_RUNS := slow.early slow.late slow_cold.early slow_cold.late

sweep-wide: $(SWEEP_WIDE_RUNS:%=sweep-wide-%)

sweep-wide-%: netlist header venv
	signoff sim bench/sweep_wide.toml sweep_$(subst .,,$(suffix $*)) --corner $(basename $*) --schematic \
		--out $(SWEEP_WIDE)/$*

# CLOCK-PHASE WINDOW AT SLOW
# The six parts of bench/sweep_bound.toml at slow, then the window that their first erring
# phases bound at a 1e-12 estimate for each reading of the transmitter's edges (project row
# phase_bound, at least 0.2 UI; the script exits 1 on a miss), outside CI; make -j6 runs the
# parts side by side.
SWEEP_BOUND := build/signoff/sweep_bound
SWEEP_BOUND_PARTS := early_0_100 centre_0_100 late_0_100 early_20_80 centre_20_80 late_20_80

sweep-bound: $(SWEEP_BOUND_PARTS:%=sweep-bound-%)
	tclsh scripts/phase_bound.tcl $(SWEEP_BOUND_PARTS:%=$(SWEEP_BOUND)/%) > $(SWEEP_BOUND)/bound.txt; \
	status=$$?; cat $(SWEEP_BOUND)/bound.txt; exit $$status

sweep-bound-%: netlist header venv
	signoff sim bench/sweep_bound.toml $* --corner slow --schematic --out $(SWEEP_BOUND)/$*

# CROSSED CORNERS, DAC SWEEPS AND ENERGY
# Outside signoff, recorded in doc/crossed_corners.md, two ngspice processes at a time. The
# configuration includes signoff/islenta.toml and adds the clock-path and energy benches and
# the 24 crossings of MOS process, passives, temperature and supplies. A dac run costs about
# 300 CPU s, so dac-crossed is about two CPU hours and dac-slow-mismatch one and a half.
CROSSED := build/crossed/crossed.toml

crossed-config:
	@mkdir -p $(dir $(CROSSED))
	tclsh scripts/crossed_corners.tcl $(CROSSED) > build/crossed/corners.txt

dac-crossed: netlist crossed-config
	signoff sim $(CROSSED) dac --corner $$(cat build/crossed/corners.txt) --samples 0 -j 2 --out build/signoff/dac_crossed

dac-slow-mismatch: netlist
	signoff sim signoff/islenta.toml dac --corner slow --samples 20 -j 2 --out build/signoff/dac_slow_mismatch

clock-corners: netlist crossed-config
	signoff sim $(CROSSED) clock_path --corner typical,slow,slow_cold,fast -j 2 --out build/signoff/clock_path

# supply current of every block of the slice at rest, at typical
energy: netlist crossed-config
	signoff sim $(CROSSED) energy --corner typical --out build/signoff/energy
