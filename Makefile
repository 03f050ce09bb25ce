PYTHON ?= python3
export TMPDIR := /tmp

GENERATED = cells/array.spice cells/hayret.spice benches/stim/rw.sp benches/stim/standby.sp \
            benches/stim/energy.sp benches/stim/power.sp benches/stim/startup.sp

.PHONY: all netlists sequencer test rw signoff blocks clean

all: netlists sequencer

netlists: $(GENERATED)

cells/array.spice cells/hayret.spice: scripts/gen_netlists.py
	$(PYTHON) scripts/gen_netlists.py cells

benches/stim/%.sp: scripts/gen_stimulus.py hayret/stimulus.py
	$(PYTHON) scripts/gen_stimulus.py benches/stim

sequencer: build/rtl/sequencer.spice

build/rtl/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -c scripts/synth_sequencer.tcl

build/rtl/sequencer.spice: build/rtl/sequencer.v scripts/netlist_sequencer.py
	$(PYTHON) scripts/netlist_sequencer.py build/rtl/sequencer.v -o $@

test:
	$(PYTHON) -m pytest -q tests

rw: all
	signoff sim signoff/hayret.toml rw --corner tt

signoff: all
	signoff run signoff/hayret.toml

blocks: all
	for bench in benches/blocks/*.sp; do ngspice -b $$bench; done

clean:
	rm -rf build
