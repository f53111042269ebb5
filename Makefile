KIT_XSCHEM := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
KIT_MAGIC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic
PYTHON_EXE ?= python3
CELLS := oravel_ref oravel_in oravel_den oravel_core oravel_sub oravel_tia oravel_servo
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists schematics rtl layout rules picture clean setup

include rtl/rtl.mk
all: setup netlists rtl layout

# tclsh and patch come from Debian where they are missing; the EDA tools must be installed
setup:
	@command -v tclsh >/dev/null && command -v patch >/dev/null || \
		{ apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q tcl patch; }
	@for tool in signoff ngspice xschem magic iverilog vvp yosys openroad klayout; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "setup: PDK_ROOT has no ihp-sg13g2" >&2; exit 1; }
	@test -f "$${FLOW_HOME:-/opt/orfs/flow}/Makefile" || { echo "setup: OpenROAD-flow-scripts not found" >&2; exit 1; }

schematics: $(CELLS:%=xschem/%.sch)
netlists: $(NETLISTS)

xschem/%.sch: xschem/%.tcl xschem/schematic.tcl
	tclsh $<

# xschem comments out the top level's .subckt lines, so they are restored here
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/xschem $(XSCHEM_HOME)/.xschem
	xschem -n -s -q -x --rcfile $(KIT_XSCHEM)/xschemrc --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $< >/dev/null
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@
	grep -q '^\.subckt $* ' $@

# Magic reads commands from stdin after an error in the script, so stdin is closed and the
# GDS is removed first to leave no stale layout behind a failure
layout: build/layout/oravel_core.gds
build/layout/oravel_core.gds: layout/oravel_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(KIT_MAGIC)/ihp-sg13g2.magicrc $< </dev/null >build/layout/magic.log 2>&1
	test -s $@

rules: build/layout/oravel_core.gds
	$(PYTHON_EXE) layout/rules.py $<

picture: build/layout/oravel_core.gds
	$(PYTHON_EXE) layout/picture.py $< $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/oravel_core_layout.png

clean:
	rm -rf build

# TESTS
.PHONY: test typical
test: setup rules
	tclsh tests/run_tests.tcl
	$(PYTHON_EXE) tests/rules_tests.py

# The typical-corner benches, side by side on the machine's cores, and one table of their rows.
# A missed row does not stop the others; only a bench that could not run fails the target.
TYPICAL := function static thd bw divider power startup stability noise
CORES ?= $(shell nproc)
typical: all
	@rm -rf build/typical build/typical.*.log
	@printf '%s\n' $(TYPICAL) | xargs -P $(CORES) -I BENCH sh -c \
		'echo "typical: BENCH running"; \
		signoff sim signoff/oravel.toml BENCH --corner tt --out build/typical/BENCH >build/typical.BENCH.log 2>&1; \
		echo "typical: BENCH done"'
	@for bench in $(TYPICAL); do \
		test -f build/typical/$$bench/spec/table.md || { echo "typical: $$bench left no table, see build/typical.$$bench.log" >&2; exit 1; }; \
	done
	@head -n 2 build/typical/function/spec/table.md
	@for bench in $(TYPICAL); do tail -n +3 build/typical/$$bench/spec/table.md; done
	@! grep -l "not measured" $(TYPICAL:%=build/typical/%/spec/table.md)

# RECORDS OUTSIDE CI
# Each runs its simulations JOBS at a time (make JOBS=4 ...).
JOBS ?= 2

# FEEDTHROUGH BREAKDOWN
# The feedthrough row at ss_cold with mismatch in one group of blocks at a time, printed as a
# table. Four runs of 30 samples, so it is not part of CI.
.PHONY: feedthrough-breakdown
feedthrough-breakdown: all
	tclsh benches/breakdown.tcl $(JOBS)

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges, the corners
# of signoff/crossings.toml: startup (reference, sequencer, servo), stability (every loop),
# function (receivers, core, subtractor, TIA), divider (denominator receiver) and the core's own
# bench on the drawn core. A missed row is printed; only a bench that could not run fails.
CROSSINGS := ss_cold_high,ff_hot_low,ss_cold_passives_bcs,ff_hot_passives_wcs
.PHONY: crossings
crossings: all
	@rm -rf build/crossings
	@for bench in startup stability function divider; do \
		signoff sim signoff/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) \
			--out build/crossings/$$bench >build/crossings.$$bench.log 2>&1; \
		test -f build/crossings/$$bench/spec/table.md || { echo "crossings: $$bench left no table, see build/crossings.$$bench.log" >&2; exit 1; }; \
	done
	@signoff sim signoff/crossings_core.toml core --corner $(CROSSINGS) -j $(JOBS) \
		--out build/crossings/core >build/crossings.core.log 2>&1; \
		test -f build/crossings/core/spec/table.md || { echo "crossings: core left no table, see build/crossings.core.log" >&2; exit 1; }
	@for bench in startup stability function divider core; do cat build/crossings/$$bench/spec/table.md; echo; done

# GAIN SIGMA
# The function bench at ss_cold with 30 mismatch samples, and the mean and sigma of its gain
# error. Thirty runs of the longest bench, so not part of CI.
.PHONY: gain-sigma
gain-sigma: all
	tclsh benches/gain_sigma.tcl run $(JOBS)

# BANDWIDTH AGAINST THE OPERATING POINT
# The bandwidth bench with the driven input about -0.85 to +0.85 Ib, at the three corners. The
# trough's pole falls with its current, so the row's origin is not the worst point.
OPERATING_POINTS := -0.85,-0.5,0,0.5,0.85
.PHONY: bw-operating-point
bw-operating-point: all
	signoff sim signoff/oravel.toml bw --corner tt,ss_cold,ff_hot --at operating_point=$(OPERATING_POINTS) \
		-j $(JOBS) --out build/bw_operating_point >build/bw_operating_point.log 2>&1; \
		test -f build/bw_operating_point/spec/table.md || { echo "bw-operating-point: no table, see build/bw_operating_point.log" >&2; exit 1; }
	@cat build/bw_operating_point/spec/table.md

# SUPPLY STEPS
# The supply bench at several steps after the reset, both ways, at the slow and fast corners:
# the largest step that still meets 5% FS and 1% FS.
SUPPLY_STEPS := 0.02,0.05,0.1,0.15,0.24
.PHONY: supply-steps
supply-steps: all
	signoff sim signoff/oravel.toml supply --corner ss_cold,ff_hot --at supply_step=$(SUPPLY_STEPS) \
		-j $(JOBS) --out build/supply_steps >build/supply_steps.log 2>&1; \
		test -f build/supply_steps/spec/table.md || { echo "supply-steps: no table, see build/supply_steps.log" >&2; exit 1; }
	@cat build/supply_steps/spec/table.md
