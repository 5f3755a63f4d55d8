export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS = lo_balun rf_gm switch_pair if_buffer bias_tree
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPICEINIT = $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS = lo_balun switch_pair rf_gm

.PHONY: netlist layout schematics sim check-measure test if2mhz clean

netlist: $(NETLISTS)

# xschem writes its cache under HOME, so it gets a folder of its own
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschem/xschemrc \
		--tcl "set top_is_subckt 1" -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (build/xschem/$*.log)"; rm -f $@; exit 1; }

# magic runs each script in build/layout, which writes NAME.mag and NAME.gds there
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (build/layout/$*.log)"; exit 1; }

# flat copies of the drawn cores, measured for LU.b and the wide-metal spacing
.PHONY: check-rules

check-rules: $(LAYOUTS:%=build/rules/%_flat.mag)
	@for core in $(LAYOUTS); do \
		echo "rules $$core"; \
		tclsh tcl/rules.tcl build/rules/$${core}_flat.mag || exit 1; \
	done

build/rules/%_flat.mag: build/layout/%.gds tcl/flatten.tcl
	@mkdir -p build/rules
	FLATTEN_SOURCE=build/layout/$*.mag FLATTEN_TARGET=$@ \
		magic -dnull -noconsole -rcfile $(MAGICRC) tcl/flatten.tcl < /dev/null > build/rules/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (build/rules/$*.log)"; exit 1; }

schematics:
	for cell in $(CELLS); do tclsh xschem/draw.tcl xschem/$$cell.tcl || exit 1; done

sim: netlist
	signoff sim signoff/thuvex.toml zeroif --corner tt

check-measure:
	tclsh tests/all.tcl

test: netlist check-measure
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# a plain ngspice run at typical, outside signoff, in a folder of its own
build/%/.spiceinit:
	@mkdir -p $(@D)
	cp $(SPICEINIT) $@
	echo 'set num_threads=1' >> $@

if2mhz: netlist build/if2mhz/.spiceinit
	cd build/if2mhz && ngspice -b $(CURDIR)/benches/if2mhz.sp > ngspice.log 2>&1
	tclsh tcl/measure.tcl if2mhz build/if2mhz/if2mhz.raw -settle 20e-9 -fif 2e6 > build/if2mhz/figures.txt
	{ echo "# make if2mhz: benches/if2mhz.sp at tt, schematic netlists, then"; \
	  echo "# tclsh tcl/measure.tcl if2mhz build/if2mhz/if2mhz.raw -settle 20e-9 -fif 2e6"; \
	  echo "# source $$(git describe --always --dirty 2>/dev/null || echo unknown), $$(date -u +%Y-%m-%d)"; \
	  cat build/if2mhz/figures.txt; } > build/if2mhz/record.txt
	@mkdir -p runs
	cp build/if2mhz/record.txt runs/if2mhz.txt
	cat runs/if2mhz.txt

block-%: netlist build/block-%/.spiceinit
	cd build/block-$* && ngspice -b $(CURDIR)/benches/blocks/$*_tb.sp

clean:
	rm -rf build
