PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(wildcard cells/*.spice)

.PHONY: all rtl tables typ test pytest signoff stress-save clean

all: rtl

# LOGIC
rtl: build/rtl/cal_logic.vvp

build/rtl/cal_logic.vvp: rtl/cal_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# DESIGN TABLES
tables:
	$(PYTHON) scripts/make_tables.py

# STRESS PROBES
stress-save: benches/stress_save.inc

benches/stress_save.inc: benches/converter.inc $(CELLS) leirapump/stress.py
	$(PYTHON) -m leirapump.stress --save benches/converter.inc $(CELLS) > $@.tmp
	mv $@.tmp $@

# WHOLE CONVERTER AT TYPICAL
typ: rtl
	$(SIGNOFF) sim signoff/leira_pump.toml typ --corner tt

# CHECKS
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
