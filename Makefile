export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS = lo_balun rf_gm switch_pair if_buffer bias_tree
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPICEINIT = $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
NETGEN_SETUP = $(PDK_ROOT)/$(PDK)/libs.tech/netgen/ihp-sg13g2_setup.tcl
# the commit whose label-grid schematics the drawn ones replace
REPLACED = d63e065
LAYOUTS = lo_balun switch_pair rf_gm

.PHONY: netlist layout extracted sim check-measure test if2mhz crossings redraw clean

netlist: $(NETLISTS)

# xschem writes its cache under HOME, so it gets a folder of its own
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschem/xschemrc \
		--tcl "set top_is_subckt 1" -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (build/xschem/$*.log)"; rm -f $@; exit 1; }

# magic runs each script in build/layout, which writes NAME.mag and NAME.gds there
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/marks.tcl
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

# the extracted cores as signoff simulates them, for plain ngspice runs
extracted: netlist layout
	signoff extract signoff/thuvex.toml $(LAYOUTS)

sim: netlist layout
	signoff sim signoff/thuvex.toml zeroif --corner tt

check-measure:
	tclsh tests/all.tcl

test: netlist layout check-measure check-rules
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# a plain ngspice run at typical, outside signoff, in a folder of its own
build/%/.spiceinit:
	@mkdir -p $(@D)
	cp $(SPICEINIT) $@
	echo 'set num_threads=1' >> $@

if2mhz: extracted build/if2mhz/.spiceinit
	cd build/if2mhz && ngspice -b $(CURDIR)/benches/if2mhz.sp > ngspice.log 2>&1
	tclsh tcl/measure.tcl if2mhz build/if2mhz/if2mhz.raw -settle 20e-9 -fif 2e6 > build/if2mhz/figures.txt
	{ echo "# make if2mhz: benches/if2mhz.sp at tt, extracted lo_balun, switch_pair and rf_gm, schematic bias_tree and if_buffer, then"; \
	  echo "# tclsh tcl/measure.tcl if2mhz build/if2mhz/if2mhz.raw -settle 20e-9 -fif 2e6"; \
	  echo "# source $$(git describe --always --dirty 2>/dev/null || echo unknown), $$(date -u +%Y-%m-%d)"; \
	  cat build/if2mhz/figures.txt; } > build/if2mhz/record.txt
	@mkdir -p runs
	cp build/if2mhz/record.txt runs/if2mhz.txt
	cat runs/if2mhz.txt

# block benches at tt on the extracted cores
block-lo_balun block-switch_pair: netlist layout
	signoff sim signoff/$(@:block-%=%).toml $(@:block-%=%) --corner tt

block-rf_gm: netlist layout
	signoff sim signoff/rf_gm.toml gm --corner tt

# each block's bench once at the crossings of the ranges, recorded with the command
crossings: netlist layout
	@mkdir -p build/crossings runs
	{ echo "# make crossings: signoff sim benches/crossings.toml BENCH --samples 0, for each bench"; \
	  echo "# extracted lo_balun, switch_pair and rf_gm, schematic bias_tree and if_buffer"; \
	  echo "# source $$(git describe --always --dirty 2>/dev/null || echo unknown), $$(date -u +%Y-%m-%d)"; } > build/crossings/record.txt
	for bench in idle zeroif compress lo_balun switch_pair gm; do \
		signoff sim benches/crossings.toml $$bench --samples 0 > build/crossings/$$bench.txt 2>&1; \
		status=$$?; \
		{ echo; echo "## $$bench (exit $$status)"; grep -v '^Not a sign-off' build/crossings/$$bench.txt; } >> build/crossings/record.txt; \
	done
	cp build/crossings/record.txt runs/crossings.txt
	cat runs/crossings.txt

# each drawn schematic against the one it replaces, with the listed changes applied
redraw: netlist
	@mkdir -p build/redraw/home/.xschem runs
	{ echo "# make redraw: netgen lvs of each schematic of $(REPLACED), changed by tcl/redraw.tcl"; \
	  echo "# with tests/cases/redraw/CELL.txt, against build/xschem/CELL.spice"; \
	  echo "# source $$(git describe --always --dirty 2>/dev/null || echo unknown), $$(date -u +%Y-%m-%d)"; } > build/redraw/record.txt
	for cell in $(CELLS); do \
		git show $(REPLACED):xschem/$$cell.sch > build/redraw/$$cell.sch && \
		git show $(REPLACED):xschem/$$cell.sym > build/redraw/$$cell.sym && \
		HOME=$(CURDIR)/build/redraw/home xschem -n -s -q -x --rcfile xschem/xschemrc \
			--tcl "set top_is_subckt 1" -o build/redraw -N $$cell.spice build/redraw/$$cell.sch > build/redraw/$$cell.xschem.log 2>&1 && \
		tclsh tcl/redraw.tcl build/redraw/$$cell.spice tests/cases/redraw/$$cell.txt build/redraw/$${cell}_changed.spice && \
		netgen -batch lvs "build/redraw/$${cell}_changed.spice $$cell" "build/xschem/$$cell.spice $$cell" \
			$(NETGEN_SETUP) build/redraw/$$cell.out > build/redraw/$$cell.log 2>&1; \
		echo "$$cell: $$(grep -h 'Final result' build/redraw/$$cell.out 2>/dev/null || echo 'no netgen result')" >> build/redraw/record.txt; \
	done
	cp build/redraw/record.txt runs/redraw.txt
	cat runs/redraw.txt

clean:
	rm -rf build
