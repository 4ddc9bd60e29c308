# rufous-match

CONFIG := signoff/rufous_match.toml
CORNER := tt_027C_1v80
# Each whole-macro ngspice run holds about 3.5 GB, so at most five run at once
JOBS := 5

.PHONY: all setup rtl layout stimulus test unit rtl-smoke signoff demo clean

all: rtl

# Install and check the tools
setup:
	bash scripts/setup.sh

# Compile the controller for ngspice's d_cosim
rtl: build/rtl/cam_ctrl.vvp

build/rtl/cam_ctrl.vvp: rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s cam_ctrl_cosim -o $@ rtl/cam_ctrl_cosim.sv rtl/cam_ctrl.sv

# Draw ml_row from its script into build/layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ml_row.tcl </dev/null

# Regenerate the bench stimulus
stimulus:
	python3 benches/stimulus.py

# Run the whole-macro write and search at typical
demo: setup rtl
	signoff sim $(CONFIG) macro_write_search --corner $(CORNER)
	python3 benches/macro.py macro_write_search --table --folder build/signoff/rufous_match.sim.macro_write_search/spec/macro_write_search/$(CORNER)

# Unit tests of the project's own measurements and logic
unit:
	python3 -m pytest -q tests

rtl-smoke:
	sh tests/rtl/run_smoke.sh

# Sign off every configuration
signoff: rtl
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done

test: setup
	$(MAKE) layout unit rtl-smoke signoff

clean:
	rm -rf build
