# xschem netlists the kit's symbols only with PDK set to this kit
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := opamp vi_stage trim_mirror range_divider bias_gen bias_amp unit_cell switch_cell switch_bias dump_cascode
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout layout-png cosim stimuli test pytest signoff function times trim-samples crossings \
  model-records clean

STIMULI := $(foreach name,settle supply function startup steps electrode_steps,benches/stimulus_$(name).inc) \
  benches/code_drive.inc benches/decoder_drive.inc benches/stimulus_wake.inc

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: netlists spice/source_array.spice layout cosim stimuli build/model/baysteer.osdi decoder-cells

netlists: $(NETLISTS)

# leaf cells
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }

# unit array and its drawn map, typed out by one script
spice/source_array.spice layout/source_array.map &: scripts/gen_source_array.py
	$(PYTHON) $< spice/source_array.spice layout/source_array.map

# drawn array, from the map
layout: build/gds/source_array.gds

build/gds/source_array.gds: layout/source_array.tcl layout/source_array.map
	@mkdir -p $(@D)
	cd build && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/source_array.tcl > gds/source_array.log 2>&1 \
	  || { tail -20 gds/source_array.log; rm -f $(CURDIR)/$@; exit 1; }
	@test -s $@

# picture of the drawn array for the documents, kept in the tree
layout-png: build/gds/source_array.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< doc/source_array_layout.png

# decoder for d_cosim, loaded by ngspice through ivlng
cosim: build/cosim/decoder

build/cosim/decoder: benches/decoder_cosim.sv rtl/decoder.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s decoder_cosim $^

# decoder in kit cells for the power-down bench, whose leakage it carries
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
.PHONY: decoder-cells
decoder-cells: build/decoder/decoder_cells.spice

build/decoder/decoder_cells.spice: rtl/decoder.sv scripts/gen_decoder_spice.py
	@mkdir -p $(@D)
	yosys -q -l build/decoder/yosys.log -p "read_slang rtl/decoder.sv; synth -top decoder -flatten; \
	  dfflibmap -liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  abc -liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; opt_clean -purge; \
	  splitnets -ports; write_verilog -noattr -noexpr build/decoder/decoder.v"
	$(PYTHON) scripts/gen_decoder_spice.py build/decoder/decoder.v $(STDCELL)/spice/sg13g2_stdcell.spice $@

# bench stimuli, typed out by their script
stimuli: $(STIMULI)

benches/stimulus_%.inc: scripts/gen_stimulus.py
	$(PYTHON) $< $* > $@.tmp && mv $@.tmp $@

benches/stimulus_wake.inc: scripts/gen_stimulus.py
	$(PYTHON) $< wake > $@.tmp && mv $@.tmp $@

benches/code_drive.inc benches/decoder_drive.inc: benches/%.inc: scripts/gen_stimulus.py
	$(PYTHON) $< $* > $@.tmp && mv $@.tmp $@

# tests: the Python product code, then every sign-off configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: pytest signoff

pytest: build/model/baysteer.osdi
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each printing its own log once done
signoff: all
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# the main job: the clocked code sequence at the typical corner
function: all
	signoff sim signoff/baysteer.toml function --corner tt

# records kept outside CI: CPU time of every bench, and the trim step over 30 mismatch samples
times: all
	rm -f build/bench_times.jsonl
	$(PYTHON) scripts/bench_times.py record signoff/baysteer.toml build/bench_times.jsonl --cpus 0-7
	$(PYTHON) scripts/bench_times.py record signoff/baysteer.toml build/bench_times.jsonl --cpus 0-1
	$(PYTHON) scripts/bench_times.py table build/bench_times.jsonl doc/bench_times_table.rst

trim-samples: all
	for corner in tt slow fast; do \
	  signoff sim signoff/baysteer.toml trim --corner $$corner --samples 30 --out build/trim-samples-$$corner \
	    > build/trim-samples-$$corner.txt || exit 1; \
	  cat build/trim-samples-$$corner.txt; \
	done

# the short block benches once at each crossing of the ranges, three runs at a time
crossings: all
	signoff validate benches/crossings.toml
	$(PYTHON) scripts/crossings.py benches/crossings.toml doc/crossings_table.rst --runs 3

# Verilog-A model, compiled for ngspice
build/model/baysteer.osdi: model/baysteer.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# model records: the block runs of each corner first, then the model alone
MODEL_CORNERS := tt slow fast

model-records: all
	$(PYTHON) -m baysteer.model_records --corners $(MODEL_CORNERS) --out build/model/records

build/model/records/records.json:
	$(MAKE) model-records

clean:
	rm -rf build

# decoder: the self-checking testbench, the kit's OpenROAD flow, and the testbench
# once more on the routed netlist (zero delay, outside CI)
.PHONY: logic flow logic-routed

ROUTED := build/flow/results/ihp-sg13g2/decoder/base/6_final.v

logic:
	signoff sim signoff/baysteer.toml logic --corner tt

flow:
	signoff sim signoff/baysteer.toml flow --corner tt

logic-routed: flow
	@mkdir -p build/logic-routed
	iverilog -g2012 -Wno-timescale -o build/logic-routed/decoder_tb.vvp benches/decoder_tb.sv $(ROUTED) \
	  $(FLOW_HOME)/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v 2> build/logic-routed/compile.log
	vvp -n build/logic-routed/decoder_tb.vvp > build/logic-routed/decoder_tb.log
	cat build/logic-routed/decoder_tb.log

# datasheet plots: one signoff sim call a bench, kept in build/plots, then the pictures in doc/
.PHONY: plots

PLOT_VENV := build/plots/venv
PLOT_PYTHON := $(PLOT_VENV)/bin/python
PLOT_BENCHES := linearity trim compliance steps startup wake
PLOT_linearity := --corner slow --samples 2
PLOT_wake := --corner tt --at gap=20u --at range=0,1
PLOT_trim := --corner tt,slow,fast --samples 0
PLOT_compliance := --corner tt,slow,fast
PLOT_steps := --corner slow
PLOT_startup := --corner slow
PLOT_CIRCUIT := $(NETLISTS) spice/source_array.spice build/gds/source_array.gds build/cosim/decoder $(STIMULI) \
  benches/macro.inc benches/load.inc

plots: $(PLOT_BENCHES:%=build/plots/%.txt) build/plots/linearity_electrode.txt build/model/records/records.json \
  build/gds/source_array.gds \
  scripts/plots.py | $(PLOT_PYTHON)
	PYTHONPATH=$(CURDIR) $(PLOT_PYTHON) scripts/plots.py build/plots doc

# matplotlib is in neither python3 nor $PYTHON_EXE, and KLayout is only in the latter
$(PLOT_PYTHON):
	$(PYTHON_EXE) -m venv --system-site-packages $(PLOT_VENV)
	$@ -m pip install --quiet matplotlib

# the first two lines of each record name the run for the plot's caption; the electrode range's
# linearity is the linearity bench with RANGE high
build/plots/linearity_electrode.txt: benches/linearity.sp $(PLOT_CIRCUIT)
	@mkdir -p $(@D)
	{ echo "command: signoff sim signoff/baysteer.toml linearity --corner slow --samples 2 --at range=1 -j 1 --out build/plots/linearity_electrode"; \
	  date -u +"date: %F"; \
	  signoff sim signoff/baysteer.toml linearity --corner slow --samples 2 --at range=1 -j 1 --out build/plots/linearity_electrode; } > $@.tmp
	mv $@.tmp $@

# the first two lines of each record name the run for the plot's caption. signoff sim exits with 1
# for a missed row as for a failed run, so 1 is let through here (the wake bench has rows in
# signoff/pending) and the plot script refuses a run that left no data
build/plots/%.txt: benches/%.sp $(PLOT_CIRCUIT)
	@mkdir -p $(@D)
	{ echo "command: signoff sim signoff/baysteer.toml $* $(PLOT_$*) -j 1 --out build/plots/$*"; \
	  date -u +"date: %F"; \
	  signoff sim signoff/baysteer.toml $* $(PLOT_$*) -j 1 --out build/plots/$*; \
	  status=$$?; test $$status -le 1; } > $@.tmp
	mv $@.tmp $@
