# rufous-match

CONFIG := signoff/rufous_match.toml
CORNER := tt_027C_1v80
# One run a core, and one per 3.6 GB of available memory, because a core-level
# ngspice run holds up to 3.5 GB. Keep 4 GB back for signoff, the post scripts and
# the system, which gives five runs on a 24 GB machine.
JOBS := $(shell cores=$$(nproc); runs=$$(awk '/^MemAvailable:/ { print int(($$2 - 4000000) / 3600000) }' /proc/meminfo); \
	[ "$${runs:-0}" -lt "$$cores" ] && cores=$${runs:-0}; [ "$$cores" -lt 1 ] && cores=1; echo $$cores)

.PHONY: all setup rtl layout extract stimulus test unit rtl-smoke signoff demo clean crossings crossing-blocks crossing-rows power-corners power-runs row-energy-sweep clock-timing

all: rtl

# Install and check the tools
setup:
	bash scripts/setup.sh

# Compile the controller for ngspice's d_cosim
rtl: build/rtl/cam_ctrl.vvp

build/rtl/cam_ctrl.vvp: rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s cam_ctrl_cosim -o $@ rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv

# Draw every block from its script into build/layout, or one block with make layout-NAME
# (the core after the blocks that it places)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BLOCKS := $(basename $(notdir $(filter-out layout/draw.tcl,$(wildcard layout/*.tcl))))

layout: $(addprefix layout-,$(LAYOUT_BLOCKS))

layout-%:
	$(MAGIC) layout/$*.tcl </dev/null

# The core reads every other block's GDS
layout-cam_core: $(addprefix layout-,$(filter-out cam_core,$(LAYOUT_BLOCKS)))

# Extract the drawn row, clk_phase and the core for the unit tests that read their nets
extract: layout
	signoff extract signoff/ml_row.toml ml_row
	signoff extract signoff/core.toml clk_phase cam_core

# Regenerate the bench stimulus
stimulus:
	python3 benches/stimulus.py
	python3 benches/row_energy_stimulus.py

# Run the whole-macro write and search at typical
demo: setup rtl layout
	bash scripts/demo.sh $(CONFIG) $(CORNER)

# Unit tests of the project's own measurements and logic
unit:
	python3 -m pytest -q tests

rtl-smoke:
	sh tests/rtl/run_smoke.sh

# Sign off every configuration. The script sets the macro's runs at once from the cores and from the
# memory that the other configurations leave, and a JOBS given on the command line only lowers it.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS := $(if $(filter command line environment,$(origin JOBS)),$(JOBS))

signoff: rtl
	bash scripts/signoff_all.sh "$(SIGNOFF_JOBS)" $(CONFIG) $(CONFIGS)

# Run the shortest benches at the corner crossings, outside CI
CROSSING_CONFIG := scripts/crossings.toml
CROSSING_FOLDER := build/crossings
# scripts/crossings.toml reads the blocks' netlists from here
CROSSING_WIRE := build/crossing_wire
CROSSINGS := slow_cold_high fast_hot_low fs_cold sf_cold ss_passive_low ff_passive_high
crossing_slow_cold_high := --corner ss_n40C_1v62 --at vdd=1.98
crossing_fast_hot_low := --corner ff_085C_1v98 --at vdd=1.62
crossing_fs_cold := --corner fs_085C_1v62 --at temp=-40
crossing_sf_cold := --corner sf_085C_1v98 --at temp=-40
crossing_ss_passive_low := --corner ss_n40C_1v62_rc_low
crossing_ff_passive_high := --corner ff_085C_1v98_rc_high
CROSSING_BLOCKS := $(foreach bench,cell_hold cell_write,$(foreach crossing,$(CROSSINGS),$(CROSSING_FOLDER)/$(bench).$(crossing)/spec/values.csv))
CROSSING_ROWS := $(foreach crossing,$(CROSSINGS),$(CROSSING_FOLDER)/row_search.$(crossing)/spec/values.csv)

# Scale the blocks' wire for the passive crossings, then run row_search last, because its circuit changes most
crossings: rtl layout
	rm -rf $(CROSSING_FOLDER) $(CROSSING_WIRE)
	python3 scripts/crossing_wire.py $(CROSSING_WIRE) --config $(CROSSING_CONFIG)
	-$(MAKE) -j 2 crossing-blocks
	-$(MAKE) -j 2 crossing-rows
	python3 scripts/crossings.py $(CROSSING_FOLDER) --wire $(CROSSING_WIRE)/factors.csv --commit $$(git rev-parse --short HEAD) \
		$$(test -z "$$(git status --porcelain)" || echo --modified)

crossing-blocks: $(CROSSING_BLOCKS)
crossing-rows: $(CROSSING_ROWS)

# A missed row at a crossing is a finding, so the run goes on and the table records it
$(CROSSING_FOLDER)/%/spec/values.csv:
	-signoff sim -j 1 $(CROSSING_CONFIG) $(firstword $(subst ., ,$*)) $(crossing_$(lastword $(subst ., ,$*))) --samples 0 --out $(CROSSING_FOLDER)/$*

# Run the random-search power bench at all five corners, outside CI, as many at
# once as JOBS allows, and write doc/power_corners.rst
POWER_FOLDER := build/power
POWER_CORNERS := tt_027C_1v80 ss_n40C_1v62 ff_085C_1v98 fs_085C_1v62 sf_085C_1v98
POWER_RUNS := $(foreach corner,$(POWER_CORNERS),$(POWER_FOLDER)/$(corner)/spec/values.csv)

power-corners: rtl layout
	rm -rf $(POWER_FOLDER)
	-$(MAKE) -j $(JOBS) power-runs
	python3 scripts/power_corners.py $(POWER_FOLDER) --commit $$(git rev-parse --short HEAD)

power-runs: $(POWER_RUNS)

# A run that misses its limit is still a record, so make goes on and the table says so
$(POWER_FOLDER)/%/spec/values.csv:
	-signoff sim -j 1 $(CONFIG) macro_random_search --corner $* --samples 0 --out $(POWER_FOLDER)/$*

# Sweep row energy against mismatched pairs at typical and time one mismatched bit at ss, outside CI
ROW_ENERGY_FOLDER := build/row_energy

row-energy-sweep: layout
	rm -rf $(ROW_ENERGY_FOLDER)
	signoff sim -j 1 scripts/row_energy.toml row_energy_sweep --corner tt_027C_1v80 --samples 0 --out $(ROW_ENERGY_FOLDER)/tt
	signoff sim -j 1 scripts/row_energy.toml row_energy_sweep --corner ss_n40C_1v62 --samples 0 --out $(ROW_ENERGY_FOLDER)/ss
	python3 benches/plot_row_energy.py $(ROW_ENERGY_FOLDER)/tt/spec/row_energy_sweep/tt_027C_1v80/row_energy_sweep.data doc/row_energy_sweep.png --run "tt_027C_1v80, commit $$(git rev-parse --short HEAD)"

# Time both clock phases at ss, tt and ff, the ports on the routed controller, and the whole macro
# at the shortest search phase at ss, outside CI (doc/clock_timing.rst). The two whole-macro runs
# hold about 3.6 GB each, so they run one after the other.
CLOCK_TIMING_FOLDER := build/clock_timing
TYPICAL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

clock-timing: rtl layout
	rm -rf $(CLOCK_TIMING_FOLDER)
	bash flow/ctrl_flow.sh
	CTRL_CORNER=typical CTRL_LIB=$(TYPICAL_LIB) CTRL_RESULTS=build/flow/results/sky130hd/cam_ctrl/base \
		CTRL_SDC=flow/cam_ctrl.sdc sta -no_splash -exit flow/ctrl_timing.tcl > build/flow/timing/ports_typical.rpt
	for corner in ss_n40C_1v62 tt_027C_1v80 ff_085C_1v98; do \
		for bench in clock_timing_row clock_timing_write wr_driver_alone wl_driver_alone; do \
			signoff sim -j 1 scripts/timing.toml $$bench --corner $$corner --samples 0 \
				--out $(CLOCK_TIMING_FOLDER)/$$corner/$$bench || exit 1; \
		done; \
	done
	# At a shortened clock the unwritten raw-match count reads 0 and misses its row, because macro.py
	# reads it before the latches have opened (doc/clock_timing.rst), so make goes on to the table
	-signoff sim -j 1 scripts/timing.toml macro_write_search --corner ss_n40C_1v62 --samples 0 \
		--at clock_low=3.21n --out $(CLOCK_TIMING_FOLDER)/macro_ss
	signoff sim -j 1 scripts/timing.toml macro_write_search --corner tt_027C_1v80 --samples 0 \
		--out $(CLOCK_TIMING_FOLDER)/macro_tt
	python3 benches/clock_timing.py table \
		--macro ss_n40C_1v62=$(CLOCK_TIMING_FOLDER)/macro_ss/spec/macro_write_search/ss_n40C_1v62_clock_low_3.21n \
		--macro tt_027C_1v80=$(CLOCK_TIMING_FOLDER)/macro_tt/spec/macro_write_search/tt_027C_1v80

test: setup
	$(MAKE) extract unit rtl-smoke signoff

clean:
	rm -rf build
