# Trimmed buffer macro build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice) build/spice/window_cmp_cal.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl layout model plots test signoff crossings record-retention record-injection record-lifetime clean

all: netlists rtl layout model

netlists: $(NETLISTS) build/spice/trimbuf_analog.spice

# Netlist one leaf cell. xschem 3.4.7 leaves a top-level subcircuit's
# parameters off its .subckt line, so the symbol's defaults are added here.
build/spice/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $*.sch
	@params=$$(sed -n 's/^template="name=[^ ]* *\(.*\)"$$/\1/p' xschem/$*.sym); \
	  sed -i "s/^\.subckt $* .*/& $$params/" $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# The recalibration comparator is window_cmp at its narrow pair, drawn as a cell of its own,
# so its netlist is window_cmp's renamed with that width as the default
build/spice/window_cmp_cal.spice: build/spice/window_cmp.spice
	sed 's/^\.subckt window_cmp \(.*\) pair_width=10u$$/.subckt window_cmp_cal \1 pair_width=2.5u/' $< > $@
	@grep -q '^\.subckt window_cmp_cal .* pair_width=2.5u$$' $@ || { echo "no .subckt window_cmp_cal in $@"; rm -f $@; exit 1; }

# The analog macro for LVS: its subcircuit with the blocks' instances written in, and the
# netlists of the drawn blocks (fg_store is a bench model, whose nets stay open here)
LEAVES := $(filter-out fg_store,$(CELLS)) window_cmp_cal
build/spice/trimbuf_analog.spice: spice/trimbuf.spice spice/trimbuf_blocks.inc $(LEAVES:%=build/spice/%.spice)
	sed -n '/^\.subckt trimbuf_analog /,/^\.ends/p' spice/trimbuf.spice | \
	  sed -e '/^\.include trimbuf_blocks.inc/{r spice/trimbuf_blocks.inc' -e 'd;}' > $@
	cat $(LEAVES:%=build/spice/%.spice) >> $@

# Compile the sequencer for ngspice's d_cosim
rtl: build/rtl/fg_check_seq_cosim

build/rtl/fg_check_seq_cosim: rtl/fg_check_seq_cosim.sv rtl/fg_check_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Compile the Verilog-A model for ngspice
model: build/model/trimbuf.osdi

build/model/trimbuf.osdi: model/trimbuf.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Draw each block with Magic and the kit's PCells: one script a block in layout/,
# each sourcing the shared helpers of layout/draw.tcl
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DRAWN := $(basename $(notdir $(filter-out layout/draw.tcl,$(wildcard layout/*.tcl))))
layout: $(DRAWN:%=build/layout/%.gds)

# window_cmp_cal sets its pair width and draws with window_cmp's script
build/layout/window_cmp_cal.gds: layout/window_cmp.tcl

# The macro places the drawn blocks as they are built
MACRO := trimbuf_analog
build/layout/$(MACRO).gds: $(filter-out build/layout/$(MACRO).gds,$(DRAWN:%=build/layout/%.gds))

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@rm -rf build/layout/$*.run && mkdir -p build/layout/$*.run && rm -f $@
	cd build/layout/$*.run && LAYOUT_OUT=.. magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 </dev/null
	@if grep -q -i "error\|can.t\|invalid command\|couldn.t" build/layout/$*.run/magic.log; then tail -30 build/layout/$*.run/magic.log; rm -f $@; exit 1; fi
	@test -s $@ || { tail -30 build/layout/$*.run/magic.log; exit 1; }

# Figures for the documentation (KLayout's Python module: $(PYTHON_EXE))
PYTHON_EXE ?= python3
plots: $(DRAWN:%=doc/%_layout.png)
	python3 doc/plots.py build/signoff/trimbuf/spec doc

doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

test: all
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Run each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	signoff run crossings/crossings.toml | tee build/crossings.log

# Records too long for CI, on the model: results go to doc/records. Each run keeps its
# logs in its own folder under build/records, so that two records can run at once.
LIFETIME_CORNERS ?= tt slow fast

record-retention: all
	signoff sim signoff/trimbuf.toml record_retention --corner tt --out build/records/retention_tt

record-injection: all
	signoff sim signoff/trimbuf.toml record_injection --corner tt --out build/records/injection_tt

# The lifetime record at the model bench's corners; a corner that fails does not stop the others
record-lifetime: all
	@status=0; for corner in $(LIFETIME_CORNERS); do \
	  signoff sim signoff/trimbuf.toml record_lifetime --corner $$corner --out build/records/lifetime_$$corner || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
