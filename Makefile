# Trimmed buffer macro build

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl test signoff crossings clean

all: netlists rtl

netlists: $(NETLISTS)

# Netlist one leaf cell. xschem 3.4.7 leaves a top-level subcircuit's
# parameters off its .subckt line, so the symbol's defaults are added here.
build/spice/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $*.sch
	@params=$$(sed -n 's/^template="name=[^ ]* *\(.*\)"$$/\1/p' xschem/$*.sym); \
	  sed -i "s/^\.subckt $* .*/& $$params/" $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Compile the sequencer for ngspice's d_cosim
rtl: build/rtl/fg_check_seq_cosim

build/rtl/fg_check_seq_cosim: rtl/fg_check_seq_cosim.sv rtl/fg_check_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test: all
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Run each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	signoff run crossings/crossings.toml | tee build/crossings.log

clean:
	rm -rf build spec
