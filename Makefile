# Trimmed buffer macro build

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlists test signoff clean

all: netlists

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

test: netlists
	python3 -m pytest -q tests

signoff: netlists
	signoff run signoff/trimbuf.toml

clean:
	rm -rf build spec
