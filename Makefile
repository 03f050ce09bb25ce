PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export TMPDIR := /tmp

GENERATED = cells/array.spice cells/hayret.spice benches/stim/rw.sp benches/stim/standby.sp \
            benches/stim/energy.sp benches/stim/power.sp benches/stim/startup.sp \
            benches/stim/same_address.sp

.PHONY: all netlists sequencer layout plots test rw signoff blocks records clean

all: netlists sequencer layout

netlists: $(GENERATED)

cells/array.spice cells/hayret.spice: scripts/gen_netlists.py cells/bitcell.spice
	$(PYTHON) scripts/gen_netlists.py cells

benches/stim/%.sp: scripts/gen_stimulus.py hayret/stimulus.py
	$(PYTHON) scripts/gen_stimulus.py benches/stim

sequencer: build/rtl/sequencer.spice

build/rtl/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -c scripts/synth_sequencer.tcl

build/rtl/sequencer.spice: build/rtl/sequencer.v scripts/netlist_sequencer.py
	$(PYTHON) scripts/netlist_sequencer.py build/rtl/sequencer.v -o $@

layout: build/gds/array.gds

build/gds/array.gds: layout/array.py
	$(LAYOUT_PYTHON) layout/array.py -o $@

# datasheet curves, from runs made outside ci
plots: doc/array_layout.png doc/hold_butterfly.png doc/power_temperature.png \
       doc/read_waveform.png doc/drv_distribution.png

build/plots/snm/spec/table.md: | all
	signoff sim signoff/hayret.toml snm --samples 2 --corner tt,ss,ff,sf,fs --out build/plots/snm

build/plots/power/spec/table.md: | all
	signoff sim signoff/hayret.toml power --corner tt --at temp=27,85,125 -j 2 --out build/plots/power

build/plots/rw/spec/table.md: | all
	signoff sim signoff/hayret.toml rw --corner tt --out build/plots/rw

build/plots/drv/spec/table.md: | all
	signoff sim signoff/hayret.toml drv --corner ss,tt,ff --out build/plots/drv

doc/hold_butterfly.png: build/plots/snm/spec/table.md scripts/plot_datasheet.py
	$(PYTHON) scripts/plot_datasheet.py butterfly build/plots/snm -o $@

doc/power_temperature.png: build/plots/power/spec/table.md scripts/plot_datasheet.py
	$(PYTHON) scripts/plot_datasheet.py power build/plots/power -o $@

doc/read_waveform.png: build/plots/rw/spec/table.md scripts/plot_datasheet.py
	$(PYTHON) scripts/plot_datasheet.py read build/plots/rw -o $@

doc/drv_distribution.png: build/plots/drv/spec/table.md scripts/plot_datasheet.py
	$(PYTHON) scripts/plot_datasheet.py drv build/plots/drv -o $@

# lower left corner: two by two cells, the pocket's edge and the supply straps

doc/array_layout.png: build/gds/array.gds scripts/plot_layout.py
	$(LAYOUT_PYTHON) scripts/plot_layout.py $< -o $@ --window -3.8 -3.8 7.6 8.6 --width 1000

test:
	$(PYTHON) -m pytest -q tests

rw: all
	signoff sim signoff/hayret.toml rw --corner tt

signoff: all
	signoff run signoff/hayret.toml

records: all build/records/power_gmin16.sp build/records/snm_gmin16.sp
	signoff sim benches/records/records.toml same_address --corner tt --out build/records/same_address
	signoff sim benches/records/records.toml power_gmin16 --corner tt --at temp=27,125 --out build/records/power_gmin16
	signoff sim benches/records/records.toml snm snm_gmin16 --corner sf --at temp=-40 --at vret=0.54,0.6 \
	    --samples 300 -j 2 --out build/records/snm_gmin16

build/records/power_gmin16.sp: benches/power.sp
	@mkdir -p build/records
	sed 's/^\.option gmin=1e-15/.option gmin=1e-16/' $< > $@
	grep -q '^\.option gmin=1e-16' $@

build/records/snm_gmin16.sp: benches/snm.sp
	@mkdir -p build/records
	sed 's/^\.option gmin=1e-15/.option gmin=1e-16/' $< > $@
	grep -q '^\.option gmin=1e-16' $@

blocks: all
	for bench in benches/blocks/*.sp; do ngspice -b $$bench; done

clean:
	rm -rf build
