PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(wildcard cells/*.spice)
GATE_CELLS := $(wildcard cells/gate_*.spice)

.PHONY: all rtl tables typ test pytest signoff stress-save ops review blocks loadstep sweep-load pumplag crossings layout drc lvs pex layout-png clean

all: rtl

# LOGIC
rtl: build/rtl/cal_logic.vvp

build/rtl/cal_logic.vvp: rtl/cal_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# LAYOUT
# The drawn power stage and gate drivers. Magic draws the kit's devices at build time; gdstk places and wires them.
DRIVERS := shifter and or up up_hold down_vb down_hold
GDSTK := $(PYTHON) -c "import gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check gdstk
MATPLOTLIB := $(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

layout: build/layout/dsdo_stage.gds $(DRIVERS:%=build/layout/gate_drivers_%.gds)

build/layout/dsdo_stage.gds: layout/power_stage.py layout/devices.tcl cells/dsdo_stage.spice
	$(GDSTK)
	$(PYTHON) layout/power_stage.py

build/layout/gate_drivers_%.gds: cells/gate_drivers_%.spice layout/gate_drivers.py layout/power_stage.py layout/devices.tcl
	$(GDSTK)
	$(PYTHON) layout/gate_drivers.py gate_drivers_$*

drc lvs pex: layout
	$(SIGNOFF) run signoff/power_stage.toml --only $@

layout-png: layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/dsdo_stage.gds -rd png=doc/layout.png
	klayout -zz -r layout/picture.py -rd gds=build/layout/gate_drivers_up.gds -rd png=doc/layout_driver.png -rd size=640x800

# DESIGN TABLES
tables:
	$(PYTHON) scripts/make_tables.py

# STRESS PROBES
stress-save: benches/stress_save.inc benches/blocks/park_save.inc

benches/stress_save.inc: benches/converter.inc $(CELLS) leirapump/stress.py
	$(PYTHON) -m leirapump.stress --save benches/converter.inc $(CELLS) > $@.tmp
	mv $@.tmp $@

benches/blocks/park_save.inc: benches/blocks/park_sequence.sp cells/dsdo_stage.spice $(GATE_CELLS) leirapump/stress.py
	$(PYTHON) -m leirapump.stress --save benches/blocks/park_sequence.sp cells/dsdo_stage.spice $(GATE_CELLS) --blocks gate_drivers,dsdo_stage > $@.tmp
	mv $@.tmp $@

# STORED OPERATING POINTS
# The load and line-step benches start from these; remake them after any change to a cell.
ops: rtl layout
	$(PYTHON) -m leirapump.ops

# REVIEW RUNS
# The whole converter in the design review's cases, one run at a time, outside CI. Their
# figures are recorded in doc/design_review.rst.
review: rtl layout
	$(SIGNOFF) sim benches/review/review.toml disable --corner ff_hot --out build/review/disable -j 1
	$(SIGNOFF) sim benches/review/review.toml unload --corner ff_hot --out build/review/unload -j 1
	$(SIGNOFF) sim benches/review/review.toml short --corner ff_hot --out build/review/short -j 1
	$(SIGNOFF) sim benches/review/review.toml powerup --corner ff_hot --out build/review/powerup_ff_hot -j 1
	$(SIGNOFF) sim benches/review/review.toml powerup --corner ss_cold --out build/review/powerup_ss_cold -j 1

# BLOCK BENCHES
# Each block's own configuration at every corner, outside CI; the figures are recorded in doc/.
BLOCK_CONFIGS := $(wildcard benches/blocks/*.toml)

blocks: rtl layout
	@status=0; for config in $(BLOCK_CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# CROSSINGS
# Each block's shortest bench where the specification's ranges cross, outside CI.
crossings: rtl layout
	$(SIGNOFF) run benches/crossings.toml

# VCL LOAD STEP
# From the light-load stored points, at every corner, outside CI.
loadstep: rtl layout
	$(SIGNOFF) run benches/loadstep.toml

# LOAD SWEEP
# VCL at 0 to 50 uA with DDVDH at full load, at every corner and at 2.8, 3.0 and 3.3 V, outside
# CI; each run starts from the nearest stored point. The table and plot in doc/ are made from it.
SWEEP_JOBS ?= 7

sweep-load: rtl layout
	$(SIGNOFF) sim benches/sweep_load.toml sweep_load --corner tt,ss_cold,ss_hot,ff_hot --out build/sweep_load -j $(SWEEP_JOBS)
	$(MATPLOTLIB)
	$(PYTHON) -m leirapump.sweep doc/load_sweep.md doc/load_sweep.png build/sweep_load

# PUMP LAG
# The pump's own lag from VB to VCL at every corner, from the full-load stored points, outside CI.
pumplag: rtl layout
	$(SIGNOFF) run benches/pumplag.toml

# WHOLE CONVERTER AT TYPICAL
typ: rtl layout
	$(SIGNOFF) sim signoff/leira_pump.toml typ --corner tt

# CHECKS
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
