PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

cells := cascode_cell spiral_cell bias_chain
# the driver is written by the tool and netlisted, not laid out or signed off with the cells
netlists := $(cells:%=build/netlist/%.spice) build/netlist/vsat_driver.spice
layouts := $(cells:%=build/gds/%.gds)
# cells with spirals, which sign off on the project's own extraction
spiral_cells := spiral_cell
extracted := $(spiral_cells:%=build/rc/%.spice)

.PHONY: all write schematic netlist layout extracted vias signoff-cells signoff-driver prove power-long driver-power-long driver-power-hold yield mismatch characterise characterise-band characterise-band-check characterise-check fixtures tcltest test pending clean

JOBS ?= 4

all: netlist layout signoff-cells signoff-driver

netlist: $(netlists)

layout: $(layouts)

extracted: $(extracted)

# the schematics are committed; this rewrites them from their parameter files
schematic:
	for cell in $(cells); do \
	    tclsh cells/$${cell}_sch.tcl cells/$$cell.params > cells/$$cell.sch.new && mv cells/$$cell.sch.new cells/$$cell.sch || exit 1; \
	done

# the writer rewrites cells/vsat_driver.* only where their text changes
write:
	tclsh bin/viocomb write specs/vsat_driver.tcl

# xschem needs its own ~/.xschem, which an empty HOME lacks
build/netlist/%.spice: cells/%.sch cells/%.sym | write
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o ../$(@D) $*.sch
	@test -s $@

# the kit's PCell library writes its preprocessed modules into TMPDIR, so every
# KLayout run gets a folder of its own
build/gds/%.gds: layout/%.py cells/%.params
	@mkdir -p $(@D) build/tmp/gds-$*
	TMPDIR=$(CURDIR)/build/tmp/gds-$* klayout -zz -r layout/$*.py -rd params=cells/$*.params -rd out=$@
	@test -s $@

# widths and cuts of the cascode cell's dc paths against their average currents at the top of the power sweep,
# fast_high, on the bias chain with CM, short form (24.60, 24.65 and 0.094 mA before the strip rows), rounded up.
# vss ends on the whole ring, which joins the driver's ground.
out_current_ma := 24.7
vss_current_ma := 24.7
bias_current_ma := 0.1
cell_check := TMPDIR=$(CURDIR)/build/tmp/vias klayout -zz -r layout/via_check.py -rd gds=build/gds/cascode_cell.gds

vias: layout
	@mkdir -p build/tmp/vias
	@status=0; \
	$(cell_check) -rd label=out -rd current_ma=$(out_current_ma) || status=1; \
	$(cell_check) -rd label=vss -rd end=shape -rd current_ma=$(vss_current_ma) || status=1; \
	$(cell_check) -rd label=bias -rd device=rppd -rd current_ma=$(bias_current_ma) || status=1; \
	exit $$status

build/rc/%.spice: build/gds/%.gds build/netlist/%.spice layout/extract.tcl layout/extract_cut.py layout/extract_magic.tcl
	tclsh layout/extract.tcl build/gds/$*.gds build/netlist/$*.spice $* $@

signoff-cells: netlist layout extracted
	signoff run signoff/cells.toml

signoff-driver: netlist
	signoff run signoff/vsat_driver.toml

# the tool's predictions for the driver against its benches at the rating corner, into build/prove
prove: netlist
	tclsh bin/viocomb prove specs/vsat_driver.tcl

# the cell's power bench in its long form, 0.25 ps and 30 periods a step, at slow_low
power-long: netlist layout extracted
	@mkdir -p build/power_long
	sed 's/ tstep=0.5p periods=25 / tstep=0.25p periods=30 /' benches/cascode_cell/power.sp > build/power_long/power.sp
	grep -q ' tstep=0.25p periods=30 ' build/power_long/power.sp
	signoff sim signoff/cells.toml power --corner slow_low -D power_deck=build/power_long/power.sp

# the driver's power bench at a corner through signoff sim, its log kept as $(1)/$(3).log; a run that
# misses a row still prints its figures, which the comparison reads
driver_power_run = signoff sim signoff/vsat_driver.toml power --corner $(2) $(4) > $(1)/$(3).txt || \
	    echo "signoff sim: a row is missed at $(2), see $(1)/$(3).txt"; \
	cp build/signoff/vsat_driver.sim.power/spec/power/$(2)/run.log $(1)/$(3).log

# the driver's power bench in its long form, 0.25 ps and 80 periods at every step, against the short form at slow_low
driver-power-long: netlist
	@mkdir -p build/driver_power_long
	sed 's/ tstep=0.5p periods=20 / tstep=0.25p periods=80 /; s/ held=3 hold=20 / held=3 hold=0 /' benches/vsat_driver/power.sp > build/driver_power_long/power.sp
	grep -q ' tstep=0.25p periods=80 .* held=3 hold=0 ' build/driver_power_long/power.sp
	$(call driver_power_run,build/driver_power_long,slow_low,short)
	$(call driver_power_run,build/driver_power_long,slow_low,long,-D power_deck=build/driver_power_long/power.sp)
	tclsh benches/vsat_driver/power_compare.tcl build/driver_power_long/short.log build/driver_power_long/long.log

# the top three steps held 500 periods more (520 in all, 17.5 ns, over three thermal time constants)
# against the short form, at slow_low and fast_high
driver-power-hold: netlist
	@mkdir -p build/driver_power_hold
	sed 's/ held=3 hold=20 / held=3 hold=500 /' benches/vsat_driver/power.sp > build/driver_power_hold/power.sp
	grep -q ' held=3 hold=500 ' build/driver_power_hold/power.sp
	@status=0; for corner in slow_low fast_high; do \
	    $(call driver_power_run,build/driver_power_hold,$$corner,short_$$corner); \
	    $(call driver_power_run,build/driver_power_hold,$$corner,hold_$$corner,-D power_deck=build/driver_power_hold/power.sp); \
	    echo "$$corner:"; \
	    tclsh benches/vsat_driver/power_compare.tcl build/driver_power_hold/short_$$corner.log build/driver_power_hold/hold_$$corner.log || status=1; \
	done; exit $$status

# 300 mismatch samples of the driver's schematic at typical_low, seeds 1 to 300, into the committed report
driver_netlists := build/netlist/cascode_cell.spice build/netlist/bias_chain.spice build/netlist/vsat_driver.spice models/tm2_line.lib

yield: netlist
	tclsh benches/vsat_driver/yield.tcl "$(driver_netlists)" 1 300 $(JOBS) doc/vsat_driver_yield.txt

# spread of the extracted cell on the extracted bias chain, from the netlists of the last cells sign-off
mismatch:
	tclsh benches/cascode_cell/mismatch.tcl "build/signoff/cells/netlists/cascode_cell.spice build/signoff/cells/netlists/bias_chain.spice" 7301 40 20 $(JOBS)

signoff_netlists := build/signoff/cells/netlists/cascode_cell.spice build/signoff/cells/netlists/bias_chain.spice

# load-pull of the reference cell into the committed technology data, on the netlists of the cells sign-off
characterise: signoff-cells
	tclsh benches/characterise/characterise.tcl "$(signoff_netlists)" tech/sg13g2_cascode.tcl $(JOBS)

# load-pull of one cell over the band at slow_low and typical, into the tool's band data
characterise-band: signoff-cells
	tclsh benches/characterise/band.tcl "$(signoff_netlists)" tech/sg13g2_cascode_band.tcl $(JOBS)

# load-pull at 31.5 GHz, between two frequencies of the band data, against the data's interpolation
characterise-band-check: signoff-cells
	@mkdir -p build/band_check
	tclsh benches/characterise/band.tcl "$(signoff_netlists)" build/band_check/sg13g2_cascode_band.tcl $(JOBS) 31.5
	tclsh benches/characterise/band_check.tcl tech/sg13g2_cascode_band.tcl build/band_check/sg13g2_cascode_band.tcl

# load-pull on the bias chain itself about the stand-in's optimum at slow_low, against the committed data
characterise-check: signoff-cells
	tclsh benches/characterise/chain_check.tcl "$(signoff_netlists)" tech/sg13g2_cascode.tcl $(JOBS)

# the classifier's Touchstone fixtures are committed; this rewrites them with scikit-rf
fixtures:
	test -x build/venv/bin/python || python3 -m venv build/venv
	build/venv/bin/pip install -q scikit-rf
	build/venv/bin/python tests/fixtures/make_combiners.py

tcltest:
	tclsh tests/all.tcl

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

# every step runs and prints its time, the open items are printed, and any failure fails the target
test:
	@status=0; \
	for step in tcltest vias signoff-cells signoff-driver; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || status=1; \
	    echo "step $$step: $$(( $$(date +%s) - start )) s"; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
