export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS = lo_balun lo_limiter rf_gm switch_pair if_buffer bias_tree
NETLISTS = $(CELLS:%=build/xschem/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPICEINIT = $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
NETGEN_SETUP = $(PDK_ROOT)/$(PDK)/libs.tech/netgen/ihp-sg13g2_setup.tcl
# the commit whose label-grid schematics the drawn ones replace
REPLACED = d63e065
# the cells drawn over those label grids; lo_limiter was drawn new
REDRAWN = lo_balun rf_gm switch_pair if_buffer bias_tree
# the drawn cells, which signoff/thuvex.toml simulates from their layouts, and the whole mixer
EXTRACTED = lo_balun lo_limiter switch_pair rf_gm if_buffer bias_tree
LAYOUTS = $(EXTRACTED) thuvex
# the netlists that the records run, named in each record's header
VIEWS = every cell extracted from its layout
CORES = transistors, $(VIEWS)
# the commit a record was made from, dirty when a source differs from it; the
# records in runs/ are left out, since each record writes one of them
SOURCE = $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- . ':(exclude)runs' 2>/dev/null || echo -dirty)

.PHONY: netlist layout model extracted lo-drive iip3-model sim check-measure test if2mhz wake standby-long crossings redraw clean

netlist: $(NETLISTS) build/netlist/thuvex.spice

# the whole mixer's schematic for LVS: the top level and the leaf netlists
build/netlist/thuvex.spice: netlist/thuvex.spice $(NETLISTS)
	@mkdir -p build/netlist
	cat $^ > $@

# xschem writes its cache under HOME, so it gets a folder of its own
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschem/xschemrc \
		--tcl "set top_is_subckt 1" -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (build/xschem/$*.log)"; rm -f $@; exit 1; }

# the behavioural model, compiled by OpenVAF
model: build/model/thuvex.osdi

build/model/thuvex.osdi: model/thuvex.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "openvaf wrote no $@ (build/model/openvaf.log)"; exit 1; }

# magic runs each script in build/layout, which writes NAME.mag and NAME.gds there;
# the whole mixer reads the cells' GDS written beside it
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/thuvex.gds: $(EXTRACTED:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/marks.tcl layout/draw.tcl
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
	signoff extract signoff/thuvex.toml $(EXTRACTED)

sim: netlist layout
	signoff sim signoff/thuvex.toml zeroif --corner tt

check-measure:
	tclsh tests/all.tcl

# the configurations run side by side, so that the small ones fill the cores
# that the whole mixer's fault runs leave idle; each log is printed whole
test: netlist layout model example-netlist check-measure check-rules
	@rm -rf build/test && mkdir -p build/test
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		{ signoff run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.exit; } & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat build/test/$$name.log; \
		test "$$(cat build/test/$$name.exit 2>/dev/null)" = 0 || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	exit $$status

# a plain ngspice run at typical, outside signoff, in a folder of its own
build/%/.spiceinit:
	@mkdir -p $(@D)
	cp $(SPICEINIT) $@
	echo 'set num_threads=1' >> $@

if2mhz: extracted build/if2mhz/.spiceinit
	cd build/if2mhz && ngspice -b $(CURDIR)/benches/if2mhz.sp > ngspice.log 2>&1
	tclsh tcl/measure.tcl if2mhz build/if2mhz/if2mhz.raw -settle 20e-9 -fif 2e6 > build/if2mhz/figures.txt
	{ echo "# make if2mhz: benches/if2mhz.sp at tt, $(VIEWS), then"; \
	  echo "# tclsh tcl/measure.tcl if2mhz build/if2mhz/if2mhz.raw -settle 20e-9 -fif 2e6"; \
	  echo "# source $(SOURCE), $$(date -u +%Y-%m-%d)"; \
	  cat build/if2mhz/figures.txt; } > build/if2mhz/record.txt
	@mkdir -p runs
	cp build/if2mhz/record.txt runs/if2mhz.txt
	cat runs/if2mhz.txt

# the IF during an LO-on wake-up at typical, averaged over whole LO periods
wake: extracted build/wake/.spiceinit
	rm -f build/wake/wake_table.txt
	cd build/wake && ngspice -b $(CURDIR)/benches/wake_lo.sp > ngspice.log 2>&1
	@if grep -qi error build/wake/ngspice.log || [ ! -s build/wake/wake_table.txt ]; then \
		echo "wake run failed: $$(grep -i -m1 error build/wake/ngspice.log || echo 'no table') (build/wake/ngspice.log)"; exit 1; \
	fi
	{ echo "# make wake: benches/wake_lo.sp at tt, $(VIEWS),"; \
	  echo "# LO at 0 dBm from 0 ns, enable and iref raised together at 100 ns, high-gain range"; \
	  echo "# source $(SOURCE), $$(date -u +%Y-%m-%d)"; \
	  echo "# wake SOURCE CORNER RANGE time_ns offset_mv common_v, each the mean of 10 LO periods"; \
	  cat build/wake/wake_table.txt; } > build/wake/record.txt
	@mkdir -p runs
	cp build/wake/record.txt runs/wake.txt
	tail -3 runs/wake.txt

# the standby bench at ff_cold with the LO left on for 500 ns, to show that
# the peak device voltage read in its 30 ns does not creep
standby-long: extracted build/standby_long/.spiceinit
	rm -f build/standby_long/ngspice.log
	{ sed 's|^\.include \.\./|.include $(CURDIR)/|' benches/standby_long.sp; \
	  sed -e 1d -e 's|^\.include \.\./|.include $(CURDIR)/|' benches/standby.sp; } > build/standby_long/standby_long.cir
	cd build/standby_long && ngspice -b -D stop=530n standby_long.cir > ngspice.log 2>&1
	@if grep -qi error build/standby_long/ngspice.log \
			|| ! grep -q '^stress_last' build/standby_long/ngspice.log; then \
		echo "standby-long run failed: $$(grep -i -m1 error build/standby_long/ngspice.log || echo 'no stress_last') (build/standby_long/ngspice.log)"; exit 1; \
	fi
	{ echo "# make standby-long: benches/standby_long.sp ahead of benches/standby.sp, ngspice -b -D stop=530n,"; \
	  echo "# ff_cold, $(VIEWS), enable low, LO off to 30 ns and on at 0 dBm to 530 ns"; \
	  echo "# source $(SOURCE), $$(date -u +%Y-%m-%d)"; \
	  echo "# stress_first is the widest device voltage over 30 to 60 ns, stress_last over 500 to 530 ns"; \
	  grep -E '^(standby_ua|standby_stress_v|stress_first|stress_last) ' build/standby_long/ngspice.log; } > build/standby_long/record.txt
	@mkdir -p runs
	cp build/standby_long/record.txt runs/standby_long.txt
	cat runs/standby_long.txt

# the drawn testbench around the thuvex symbol, schematic cores at tt
.PHONY: example example-netlist

example-netlist: build/example/thuvex_tb.spice

# A netlist is removed when the instance or the include of netlist/thuvex.spice
# is missing, because xschem leaves only a comment for a symbol it cannot find.
build/example/thuvex_tb.spice: benches/example/thuvex_tb.sch xschem/thuvex.sym xschem/xschemrc netlist/thuvex.spice
	@mkdir -p build/example/home/.xschem
	@rm -f $@
	HOME=$(CURDIR)/build/example/home xschem -n -s -q -x --rcfile xschem/xschemrc \
		-o build/example -N thuvex_tb.spice $< > build/example/xschem.log 2>&1
	@grep -q '^xdut rf lo ifp ifn hilin enable iref vdd vss thuvex$$' $@ \
		&& grep -q '^\.include .*/netlist/thuvex\.spice$$' $@ \
		|| { echo "no thuvex instance or include in $@ (build/example/xschem.log)"; rm -f $@; exit 1; }

example: build/example/thuvex_tb.spice $(NETLISTS) build/example/.spiceinit
	rm -f build/example/thuvex_tb.raw
	cd build/example && ngspice -b thuvex_tb.spice > ngspice.log 2>&1
	@awk '/^Fourier analysis for if_diff/ { table = 1 } table && $$1 == 1 { print "if_amplitude_v = " $$3; found = 1; exit } \
		END { exit !found }' build/example/ngspice.log || { echo "no IF amplitude (build/example/ngspice.log)"; exit 1; }
	tclsh tcl/measure.tcl if2mhz build/example/thuvex_tb.raw -settle 16e-9 -fif 20e6 -freq 2.46e9

# datasheet plots from the last signoff run, runs/ and the flat cores
.PHONY: plots

plots: $(LAYOUTS:%=build/rules/%_flat.mag)
	tclsh tcl/plots.tcl

# two-tone intercept of the model fitted at each corner
iip3-model: netlist layout model
	@mkdir -p build/iip3_model runs
	signoff sim benches/iip3_model.toml iip3 --samples 0 > build/iip3_model/signoff.txt 2>&1; \
	status=$$?; \
	{ echo "# make iip3-model: signoff sim benches/iip3_model.toml iip3 --samples 0, which runs"; \
	  echo "# tclsh tcl/model.tcl iip3 at each corner: the block fit with $(VIEWS),"; \
	  echo "# then benches/iip3.sp on the Verilog-A model"; \
	  echo "# source $(SOURCE), $$(date -u +%Y-%m-%d), signoff exit $$status"; \
	  for corner in tt ss_hot ss_cold ff_cold; do \
		cat build/signoff/iip3_model.sim.iip3/spec/iip3/$$corner/iip3.txt 2>/dev/null \
			|| echo "# $$corner failed (build/signoff/iip3_model.sim.iip3/spec/iip3/$$corner)"; \
	  done; } > build/iip3_model/record.txt; \
	cp build/iip3_model/record.txt runs/iip3_model.txt; cat runs/iip3_model.txt; exit $$status

# zero-IF gain at tt against the available LO power, one folder a level
LO_LEVELS = -6 -3 0 3

lo-drive: extracted
	@mkdir -p build/lo_drive runs
	for level in $(LO_LEVELS); do \
		mkdir -p build/lo_drive/dbm$$level && \
		cp $(SPICEINIT) build/lo_drive/dbm$$level/.spiceinit && \
		echo 'set num_threads=1' >> build/lo_drive/dbm$$level/.spiceinit && \
		{ cd build/lo_drive/dbm$$level && ngspice -b -D lodbm=$$level $(CURDIR)/benches/lo_drive.sp > ngspice.log 2>&1; \
		  echo $$? > exit.txt; } & \
	done; wait
	{ echo "# make lo-drive: benches/lo_drive.sp at tt with ngspice -b -D lodbm=LEVEL, then"; \
	  echo "# tclsh tcl/measure.tcl zeroif build/lo_drive/dbmLEVEL -settle 16e-9"; \
	  echo "# $(CORES)"; \
	  echo "# source $(SOURCE), $$(date -u +%Y-%m-%d)"; } > build/lo_drive/record.txt
	status=0; for level in $(LO_LEVELS); do \
		if [ "$$(cat build/lo_drive/dbm$$level/exit.txt)" = 0 ] \
				&& tclsh tcl/measure.tcl zeroif build/lo_drive/dbm$$level -settle 16e-9 > build/lo_drive/dbm$$level/figures.txt 2>&1; then \
			echo "lo_dbm $$level $$(grep -E '^(gain_hg_db|gain_hl_db|step_db) ' build/lo_drive/dbm$$level/figures.txt | awk '{printf "%s %s ", $$1, $$3}')" >> build/lo_drive/record.txt; \
		else \
			echo "# lo_dbm $$level failed (build/lo_drive/dbm$$level)" >> build/lo_drive/record.txt; status=1; \
		fi; \
	done; cp build/lo_drive/record.txt runs/lo_drive.txt; cat runs/lo_drive.txt; exit $$status

# block benches at tt on the extracted cores
block-lo_balun block-lo_limiter block-switch_pair block-if_buffer block-bias_tree: netlist layout
	signoff sim signoff/$(@:block-%=%).toml $(@:block-%=%) --corner tt

block-rf_gm: netlist layout
	signoff sim signoff/rf_gm.toml gm --corner tt

# each block's bench once at the crossings of the ranges, recorded with the command;
# ff_hot_high is the leakage corner and runs the standby bench alone
CROSSINGS = ss_cold_bcs,ff_hot_low,ff_cold_wcs,sf,fs
STANDBY_CROSSINGS = $(CROSSINGS),ff_hot_high

crossings: netlist layout
	@mkdir -p build/crossings runs
	{ echo "# make crossings: signoff sim benches/crossings.toml BENCH --corner CORNERS --samples 0, for each bench,"; \
	  echo "# at $(CROSSINGS), and standby also at ff_hot_high"; \
	  echo "# $(VIEWS)"; \
	  echo "# source $(SOURCE), $$(date -u +%Y-%m-%d)"; } > build/crossings/record.txt
	for bench in idle zeroif compress lo_balun switch_pair gm standby; do \
		if [ $$bench = standby ]; then corners=$(STANDBY_CROSSINGS); else corners=$(CROSSINGS); fi; \
		signoff sim benches/crossings.toml $$bench --corner $$corners --samples 0 > build/crossings/$$bench.txt 2>&1; \
		status=$$?; \
		{ echo; echo "## $$bench (exit $$status)"; grep -v '^Not a sign-off' build/crossings/$$bench.txt; } >> build/crossings/record.txt; \
	done
	cp build/crossings/record.txt runs/crossings.txt
	cat runs/crossings.txt

# two-tone IIP3 and gain against input power at tt on the extracted cores, one
# ngspice run a range with both ranges at once, and a failed run is recorded
.PHONY: iip3 gain-power

RANGES = hg hl
GAIN_SWEEP = -t0 32.7869e-9 -dwell 4.91803e-9 -steps 21 -hold 3.3e-9

# $(call run_ranges,FOLDER,DECK)
define run_ranges
rm -f $(1)/*.raw $(1)/*.log $(1)/*.exit $(1)/*.err $(1)/*.txt
cd $(1) && for range in $(RANGES); do \
	{ ngspice -b -D range=$$range $(CURDIR)/$(2) > $$range.log 2>&1; echo $$? > $$range.exit; } & \
done; wait
endef

# $(call record_ranges,FOLDER,RECORD,MEASUREMENT), the measurement naming $$range
define record_ranges
@echo "# source $(SOURCE), $$(date -u +%Y-%m-%d)" >> $(1)/record.txt
@status=0; for range in $(RANGES); do \
	code=$$(cat $(1)/$$range.exit); \
	if [ "$$code" != 0 ] || grep -qi error $(1)/$$range.log; then \
		echo "# $$range run failed: ngspice exit $$code, $$(grep -i -m1 error $(1)/$$range.log || echo 'no error line') ($(1)/$$range.log)" >> $(1)/record.txt; \
		status=1; \
	elif $(3) -label "transistors tt $$range" > $(1)/$$range.txt 2> $(1)/$$range.err; then \
		cat $(1)/$$range.txt >> $(1)/record.txt; \
	else \
		echo "# $$range run failed: $$(head -1 $(1)/$$range.err)" >> $(1)/record.txt; \
		status=1; \
	fi; \
done; \
mkdir -p runs; cp $(1)/record.txt runs/$(2).txt; cat runs/$(2).txt; exit $$status
endef

iip3: extracted build/iip3/.spiceinit
	$(call run_ranges,build/iip3,benches/iip3.sp)
	@{ echo "# make iip3: benches/iip3.sp at tt with ngspice -b -D range=RANGE, for RANGE hg and hl, then"; \
	  echo "# tclsh tcl/twotone.tcl iip3 build/iip3/RANGE_*.raw -label \"transistors tt RANGE\""; \
	  echo "# $(CORES)"; } > build/iip3/record.txt
	$(call record_ranges,build/iip3,iip3,tclsh tcl/twotone.tcl iip3 build/iip3/$${range}_*.raw)

gain-power: extracted build/gain_power/.spiceinit
	$(call run_ranges,build/gain_power,benches/gain_power.sp)
	@{ echo "# make gain-power: benches/gain_power.sp at tt with ngspice -b -D range=RANGE, for RANGE hg and hl, then"; \
	  echo "# tclsh tcl/twotone.tcl gain build/gain_power/RANGE_0.raw RANGE_90.raw RANGE_off.raw"; \
	  echo "#     $(GAIN_SWEEP) -label \"transistors tt RANGE\""; \
	  echo "# $(CORES)"; } > build/gain_power/record.txt
	$(call record_ranges,build/gain_power,gain_power,tclsh tcl/twotone.tcl gain \
		build/gain_power/$${range}_0.raw build/gain_power/$${range}_90.raw build/gain_power/$${range}_off.raw $(GAIN_SWEEP))

# each drawn schematic against the one it replaces, with the listed changes applied
redraw: netlist
	@mkdir -p build/redraw/home/.xschem runs
	{ echo "# make redraw: netgen lvs of each schematic of $(REPLACED), changed by tcl/redraw.tcl"; \
	  echo "# with tests/cases/redraw/CELL.txt, against build/xschem/CELL.spice"; \
	  echo "# source $(SOURCE), $$(date -u +%Y-%m-%d)"; } > build/redraw/record.txt
	for cell in $(REDRAWN); do \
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
