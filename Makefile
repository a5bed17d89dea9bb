# xschem netlists the kit's symbols only with PDK set to this kit
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := opamp vi_stage trim_mirror bias_gen unit_cell switch_cell
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim clean

all: netlists spice/source_array.spice cosim

netlists: $(NETLISTS)

# leaf cells
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }

# unit array, typed out by its script
spice/source_array.spice: scripts/gen_source_array.py
	$(PYTHON) $< > $@.tmp && mv $@.tmp $@

# decoder for d_cosim, loaded by ngspice through ivlng
cosim: build/cosim/decoder

build/cosim/decoder: benches/decoder_cosim.sv rtl/decoder.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s decoder_cosim $^

clean:
	rm -rf build
