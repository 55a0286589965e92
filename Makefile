CELLS := bias clkgen integrator1 integrator2 comparator
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all netlists rtl venv test convert crossings comparator-mismatch signoff lock clean

all: netlists rtl venv

netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -e '.[test]'
	touch $@

test: all
	$(PY) -m pytest -q tests

convert: all
	$(PY) -m monitor_adc.follow 'build/convert/spec/convert/*/run.log' \
		signoff sim signoff/monitor_adc.toml convert --corner tt --at vin=0.55 --out build/convert; \
	status=$$?; grep -h '^code = ' build/convert/spec/convert/*/post.log 2>/dev/null; exit $$status

CROSSINGS := ss_cold_high,ss_hot,ff_hot_low,ss_cold_fast_passives,ff_hot_slow_passives

crossings: all
	signoff sim sweeps/crossings.toml bias_start clock_comparator switch ota_loop ota2_loop \
		--corner $(CROSSINGS) -j 2 --out build/crossings | tee build/crossings.log

comparator-mismatch: all
	signoff sim sweeps/comparator_mismatch.toml clock_comparator -j 2 --out build/comparator_mismatch

signoff: all
	signoff run signoff/monitor_adc.toml

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
