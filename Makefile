# plugrid: placed-and-routed SG13G2 primitives and the buck_phase block.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :[file normalize cells]'

CELLS := hs_switch ls_switch driver_hs driver_ls deadtime bridge
# Cells held on their schematics until they are laid out.
SCHEMATIC_CELLS := pwm erramp compnet levelup
# The cells signed off on the project's extracted netlist (doc/extraction.rst).
SWITCHES := hs_switch ls_switch
MERGED := $(SWITCHES) bridge
EXAMPLE := switch_nmos_4000u_200
# What a layout is drawn from: the primitives, the kit's facts and the sizing, not the benches.
SOURCES := $(shell find plugrid/prims plugrid/tech plugrid/sizing -name '*.py') plugrid/__init__.py plugrid/sim/ngspice.py \
  plugrid/tech/sg13g2_templates.yaml plugrid/tech/sg13g2_grids.yaml plugrid/sizing/device_table.csv
TEMPLATE_GDS := build/templates/sg13g2_templates.gds

CELL_GDS := $(CELLS:%=build/gds/%.gds)
CELL_NETLISTS := $(CELLS:%=build/netlists/%.spice) $(SCHEMATIC_CELLS:%=build/netlists/%.spice)
CELL_MAGIC := $(MERGED:%=build/extracted/%.spice) $(MERGED:%=build/extracted_rc/%.spice)
CELL_EXTRACTED := $(MERGED:%=build/merged/%.spice)
EXAMPLE_FILES := build/prims/$(EXAMPLE).gds build/prims/$(EXAMPLE).spice

.PHONY: all templates build buck_phase test budget bridge_bench window_sweep converter_start converter_cost converter_stress pwm_cost pwm_check devices inductor sizing clean

all: build

# PYTHON ENVIRONMENT
$(INSTALLED): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -e ".[test]"
	touch $@

# TEMPLATES
templates: $(INSTALLED)
	$(PYTHON) -m plugrid templates

$(TEMPLATE_GDS): plugrid/tech/pcells.py $(INSTALLED)
	$(PYTHON) -c 'from plugrid.tech.templates import draw_pcells; draw_pcells()'

# LAYOUTS AND NETLISTS
build: $(CELL_GDS) $(CELL_NETLISTS) $(CELL_MAGIC) $(CELL_EXTRACTED) $(EXAMPLE_FILES)

build/gds/%.gds: cells/%/layout.py $(SOURCES) $(TEMPLATE_GDS) $(INSTALLED)
	$(PYTHON) cells/$*/layout.py $@

# The bridge draws the dead-time cell with that cell's own script, and its drivers and switches
# from the library in SOURCES.
build/gds/bridge.gds: cells/deadtime/layout.py

# EXTRACTED NETLISTS
# Magic's netlists with parasitics "c" and "rc", each cell with its own log folder so that
# parallel jobs keep apart, then the project's netlist that buck_phase.toml signs off.
build/extracted/%.spice: build/gds/%.gds build/netlists/%.spice
	signoff extract signoff/extract_magic.toml --out build/extract/$*/c $*

build/extracted_rc/%.spice: build/gds/%.gds build/netlists/%.spice
	signoff extract signoff/extract_magic.toml -D parasitics=rc --to build/extracted_rc --out build/extract/$*/rc $*

build/merged/%.spice: build/extracted/%.spice build/extracted_rc/%.spice plugrid/sim/extracted.py $(INSTALLED)
	$(PYTHON) -m plugrid.sim.extracted build/extracted/$*.spice --rc build/extracted_rc/$*.spice -o $@

# The bridge's netlist holds the subcircuits of every cell it places.
build/netlists/bridge.spice: $(foreach cell,$(CELLS),$(wildcard cells/$(cell)/*.sch cells/$(cell)/*.sym))

.SECONDEXPANSION:
build/netlists/%.spice: cells/$$*/$$*.sch
	mkdir -p $(@D) "$$HOME/.xschem"
	$(XSCHEM) -o $(@D) -N $*.spice $<
	test -s $@

$(EXAMPLE_FILES) &: $(SOURCES) plugrid/cli.py plugrid/__main__.py $(TEMPLATE_GDS) $(INSTALLED)
	$(PYTHON) -m plugrid prim switch --dev sg13_lv_nmos --wtotal 4000 --fingers 200 --straps M3,M4 -o build/prims/$(EXAMPLE).gds

# SIGN-OFF
buck_phase: build
	signoff run signoff/buck_phase.toml

test: build
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	signoff run signoff/prims.toml || status=1; \
	signoff run signoff/buck_phase.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# MEASUREMENTS
budget: build
	for cell in $(SWITCHES); do \
	  $(PYTHON) -m plugrid.sim.extracted build/extracted/$$cell.spice -o build/budget/fingers_merged/$$cell.spice || exit 1; \
	done
	$(PYTHON) -m plugrid.sim.cost --report build/budget/cost.txt --netlists unmerged=build/extracted \
	  fingers_merged=build/budget/fingers_merged merged=build/merged schematic=build/netlists
	$(PYTHON) -m plugrid.sim.switch_bench $(SWITCHES) --report build/budget/switch_bench.txt

# The bridge benches on the project's extracted bridge at the five corners, and its dead time at the
# skewed sf and fs corners, which the limits file leaves out.
bridge_bench: build
	$(PYTHON) -m plugrid.sim.bridge_bench --netlist build/merged/bridge.spice \
	  --corners tt,ss_cold,ss_hot,ff_cold,ff_hot --skewed --cost --folder build/bridge_bench --report build/bridge_bench/report.txt

# The bridge's dead-time windows, its two driver inputs fed apart, at the five corners and sf and fs.
window_sweep: build
	$(PYTHON) -m plugrid.sim.window_sweep --netlist build/merged/bridge.spice --report build/window_sweep/report.txt

# The converter benches' start table, from 2 us settled runs of the closed loop at the five corners
# and three loads, and the bridge's stress pairs in their decks. Both are committed; these remake them.
converter_start: build
	$(PYTHON) -m plugrid.sim.converter start --table benches/converter_start.inc --folder build/converter_start --jobs 8

converter_cost: build
	$(PYTHON) -m plugrid.sim.converter cost --table benches/converter_start.inc --folder build/converter_cost \
	  --report build/converter_cost/report.txt

converter_stress: build
	$(PYTHON) -m plugrid.sim.converter stress --bridge build/merged/bridge.spice benches/steady.sp benches/load_step.sp

# SIZING
# The device table, the inductor ladder and the sizing report are committed; these remake them.
devices: $(INSTALLED)
	$(PYTHON) -m plugrid.sizing.devices --jobs 5 --folder build/devices -o plugrid/sizing/device_table.csv

inductor: $(INSTALLED)
	$(PYTHON) -m plugrid.sizing.inductor --inductance 20n --rdc 0.15 --q 10 --frequency 100meg \
	  --name inductor_20n -o models/inductor_20n.spice

sizing: $(INSTALLED)
	$(PYTHON) -m plugrid size buck_phase --report doc/sizing_report.rst

clean:
	rm -rf build $(VENV)

# The PWM modulator's device count, and its cost in front of the extracted bridge at the budget step.
pwm_cost: build
	$(PYTHON) -m plugrid.sim.pwm_cost --bridge build/merged/bridge.spice --pwm build/netlists/pwm.spice \
	  --folder build/pwm_cost --report build/pwm_cost/report.txt

# The second computations of the PWM modulator at tt: the gain against the drawn capacitors, the duty
# against the ramp's valley and peak, and the comparator delay against a run at a 10 ps maximum step.
PWM_CHECK := build/pwm_check
pwm_check: build
	signoff sim signoff/buck_phase.toml pwm_transfer pwm_delay --corner tt --schematic --out $(PWM_CHECK)/sim
	mkdir -p $(PWM_CHECK)/fine
	cp benches/.spiceinit $(PWM_CHECK)/fine/.spiceinit
	cp $(PWM_CHECK)/sim/spec/pwm_delay/tt/cells.spice $(PWM_CHECK)/fine/cells.spice
	sed 's/^tran 10p 1.25u 0 100p uic$$/tran 10p 1.25u 0 10p uic/' $(PWM_CHECK)/sim/spec/pwm_delay/tt/run.sp > $(PWM_CHECK)/fine/run.sp
	grep -q '^tran 10p 1.25u 0 10p uic$$' $(PWM_CHECK)/fine/run.sp
	cd $(PWM_CHECK)/fine && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
	$(PYTHON) -m plugrid.sim.pwm_check --netlist build/netlists/pwm.spice \
	  --transfer $(PWM_CHECK)/sim/spec/pwm_transfer/tt/run.log --delay $(PWM_CHECK)/sim/spec/pwm_delay/tt/run.log \
	  --fine-delay $(PWM_CHECK)/fine/run.log --report $(PWM_CHECK)/report.txt

# The second computations of the error amp at tt: the DC gain and GBW against the sizing's hand figures
# for the drawn devices, and the sigma of 40 offset samples against the plan's probe of the pair alone.
.PHONY: erramp_check
ERRAMP_CHECK := build/erramp_check
erramp_check: build/netlists/erramp.spice build/netlists/compnet.spice $(INSTALLED)
	signoff sim signoff/buck_phase.toml erramp_ac --corner tt --schematic --samples 0 -j 1 --out $(ERRAMP_CHECK)/ac
	signoff sim signoff/buck_phase.toml erramp_dc --corner tt --schematic --samples 40 -j 4 --out $(ERRAMP_CHECK)/mismatch
	$(PYTHON) -m plugrid.sim.erramp_check --ac $(ERRAMP_CHECK)/ac/spec/erramp_ac/tt/run.log \
	  --offset $(ERRAMP_CHECK)/mismatch/spec/erramp_dc/tt_sample_*/run.log --report $(ERRAMP_CHECK)/report.txt

# The second computations of the converter benches at tt: steady at 60 mA and load_step against copies of
# their run.sp at a 10 ps maximum step, run with plain ngspice on one thread; droop and recovery against
# the loop model with the drawn Type III network and the measured error amp; the efficiency against the
# sizing's loss table. The fine copies read a copy of the start table, and the check stops if the table
# changed while the benches ran.
.PHONY: converter_check
CONVERTER_CHECK := build/converter_check
CONVERTER_STEADY := $(CONVERTER_CHECK)/steady/spec/steady/tt_iload_60m
CONVERTER_STEP := $(CONVERTER_CHECK)/load_step/spec/load_step/tt
CONVERTER_FINE := s/^tran 10p \([^ ]*\) 0 100p$$/tran 10p \1 0 10p/
CONVERTER_TABLE := s|^\.include ".*/benches/converter_start\.inc"$$|.include "$(abspath $(CONVERTER_CHECK))/converter_start.inc"|
converter_check: build/merged/bridge.spice $(SCHEMATIC_CELLS:%=build/netlists/%.spice) $(INSTALLED)
	rm -rf $(CONVERTER_CHECK)
	mkdir -p $(CONVERTER_CHECK)/fine_steady $(CONVERTER_CHECK)/fine_load_step
	cp benches/converter_start.inc $(CONVERTER_CHECK)/converter_start.inc
	signoff sim signoff/buck_phase.toml steady --corner tt --at iload=60m --samples 0 -j 1 --out $(CONVERTER_CHECK)/steady
	signoff sim signoff/buck_phase.toml load_step --corner tt --samples 0 -j 1 --out $(CONVERTER_CHECK)/load_step
	signoff sim signoff/buck_phase.toml erramp_ac --corner tt --schematic --samples 0 -j 1 --out $(CONVERTER_CHECK)/erramp_ac
	cmp benches/converter_start.inc $(CONVERTER_CHECK)/converter_start.inc
	for run in $(CONVERTER_STEADY):fine_steady $(CONVERTER_STEP):fine_load_step; do \
	  from=$${run%%:*}; to=$(CONVERTER_CHECK)/$${run##*:}; \
	  { cat benches/.spiceinit; echo 'set num_threads=1'; echo 'set norefvalue'; } > $$to/.spiceinit; \
	  cp $$from/cells.spice $$to/cells.spice; \
	  sed -e '$(CONVERTER_FINE)' -e '$(CONVERTER_TABLE)' $$from/run.sp > $$to/run.sp; \
	  test "$$(grep -c '^tran ' $$to/run.sp)" = 1 && grep -q '^tran 10p [^ ]* 0 10p$$' $$to/run.sp && \
	  grep -q '^\.include "$(abspath $(CONVERTER_CHECK))/converter_start\.inc"$$' $$to/run.sp || exit 1; \
	done
	(cd $(CONVERTER_CHECK)/fine_steady && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1) & steady=$$!; \
	(cd $(CONVERTER_CHECK)/fine_load_step && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1); step=$$?; \
	wait $$steady && test $$step = 0
	$(PYTHON) -m plugrid.sim.converter_check --steady $(CONVERTER_STEADY)/run.log \
	  --fine-steady $(CONVERTER_CHECK)/fine_steady/run.log --load-step $(CONVERTER_STEP)/run.log \
	  --fine-load-step $(CONVERTER_CHECK)/fine_load_step/run.log \
	  --erramp-ac $(CONVERTER_CHECK)/erramp_ac/spec/erramp_ac/tt/run.log --compnet build/netlists/compnet.spice \
	  --probe $(CONVERTER_CHECK)/network --report $(CONVERTER_CHECK)/report.txt

# The long settled run that tests/test_converter_start.py holds the start table's tt, 60 mA entry to: the
# steady deck's circuit for 3 us from a rough start, its state at the last clock edge. It takes several
# minutes on one core, so its result is kept in tests/cases.
.PHONY: converter_settled
converter_settled: build/merged/bridge.spice $(SCHEMATIC_CELLS:%=build/netlists/%.spice) $(INSTALLED)
	$(PYTHON) -m plugrid.sim.converter_settled --corner tt --load 0.06 --folder build/converter_settled \
	  --out tests/cases/converter_settled_tt_60ma.txt
