PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(wildcard cells/*.spice)
GATE_CELLS := $(wildcard cells/gate_*.spice)

.PHONY: all rtl logic-flow tables typ test pytest signoff stress-save ops review blocks loadstep sweep-load pumplag crossings model model-sweep calibration noise startup-png layout drc lvs pex layout-png clean

all: rtl

# LOGIC
rtl: build/rtl/cal_logic.vvp

build/rtl/cal_logic.vvp: rtl/cal_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# CALIBRATION LOGIC FLOW
# The stock OpenROAD flow on sky130hd at the slow and fast corners, rebuilt in build/flow.
logic-flow:
	$(PYTHON) -m leirapump.flow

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
SWEEP_RUNS ?= build/sweep_load

sweep-load: rtl layout
	$(SIGNOFF) sim benches/sweep_load.toml sweep_load --corner tt,ss_cold,ss_hot,ff_hot --out build/sweep_load -j $(SWEEP_JOBS)
	$(MATPLOTLIB)
	$(PYTHON) -m leirapump.sweep doc/load_sweep.md doc/load_sweep.png build/sweep_load

# PUMP LAG
# The pump's own lag from VB to VCL at every corner, from the full-load stored points, outside CI.
pumplag: rtl layout
	$(SIGNOFF) run benches/pumplag.toml

# MODEL
# The real-number model fitted from block runs and compared with the transistor converter at
# full load from its stored point, at every corner (the model bench of CI).
model: rtl layout
	$(SIGNOFF) sim signoff/leira_pump.toml model --corner tt,ss_cold,ss_hot,ff_hot --out build/model -j 4

# The model over DDVDH and VCL loads from 0 to 100 uA at every corner, outside CI, with the table
# in doc/ and the plot of VCL and efficiency beside the transistor load sweep's points.
model-sweep: rtl layout
	$(SIGNOFF) sim benches/model_sweep.toml model_sweep --corner tt,ss_cold,ss_hot,ff_hot --out build/model_sweep -j 4
	$(PYTHON) -m leirapump.model_sweep --table build/model_sweep doc/model_efficiency.md
	$(MATPLOTLIB)
	$(PYTHON) -m leirapump.plots loads doc/loads.png build/model_sweep $(SWEEP_RUNS)

# CALIBRATION OVER MISMATCH
# The offset bench's 30 mismatch samples at tt give the untrimmed spread and the trim step; 1,000
# drawn offsets then run through the logic and the model, and the same samples of trim_sweep put
# the sweep's best code beside the found one. Outside CI; the table and plot are in doc/.
calibration: rtl
	$(SIGNOFF) sim signoff/leira_pump.toml offset --corner tt --samples 30 --out build/calibration/offset -j 2
	$(SIGNOFF) sim signoff/leira_pump.toml trim_sweep --corner tt --samples 30 --out build/calibration/trim_sweep -j 2
	$(MATPLOTLIB)
	$(PYTHON) -m leirapump.calibration build/calibration/offset build/calibration/trim_sweep doc/calibration.md doc/calibration.png

# VCL NOISE
# An estimate from .noise of the amplifier, the VB driver and the divider around the averaged
# stage, at every corner, outside CI.
noise:
	$(SIGNOFF) sim benches/noise/noise.toml vcl_noise --corner tt,ss_cold,ss_hot,ff_hot --out build/noise -j 4

# START-UP PLOT
# Both rails through start-up at every corner, from the startup runs of the last make signoff.
startup-png:
	$(MATPLOTLIB)
	$(PYTHON) -m leirapump.plots startup doc/startup.png build/signoff/leira_pump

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
