# Kaidet brown-out and power-on reset macro

SIGNOFF ?= signoff
CONFIG := signoff/kaidet.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := kaidet_reference kaidet_preamp kaidet_divider kaidet_stage2 kaidet_driver
LEAVES := $(CORE_LEAVES) kaidet_divider_io
LAYOUTS := $(LEAVES) kaidet kaidet_dual

.PHONY: all build layout model records datasheet-plots main bench test decks signoff pending validate clean lag ratio crossings crossings-dual cascode layout-plots xor model-dual

all: build validate

# generated netlists, compared with the committed ones by the sign-off
build: layout model
	tclsh circuit/kaidet_divider.tcl kaidet_divider build/circuit/kaidet_divider.spice
	tclsh circuit/kaidet_divider.tcl kaidet_divider_io build/circuit/kaidet_divider_io.spice

# drawn blocks, each script run in its own folder, where it writes CELL.gds;
# the two top cells read the blocks' GDS, share the core's placement and
# wiring, and also write their LEF
layout: $(LAYOUTS:%=build/layout/%.gds) build/layout/kaidet.lef build/layout/kaidet_dual.lef

build/layout/kaidet.gds: $(CORE_LEAVES:%=build/layout/%.gds) layout/kaidet_core.tcl
build/layout/kaidet_dual.gds: $(LEAVES:%=build/layout/%.gds) layout/kaidet_core.tcl

build/layout/%.lef: build/layout/%.gds
	test -s build/layout/$*/$*.lef || { echo "layout/$*.tcl wrote no $*.lef"; exit 1; }
	cp build/layout/$*/$*.lef $@

build/layout/%.gds: layout/%.tcl layout/paint.tcl layout/devices.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	test -s build/layout/$*/$*.gds || { tail -n 30 build/layout/$*/magic.log; echo "layout/$*.tcl wrote no $*.gds"; exit 1; }
	cp build/layout/$*/$*.gds $@

# Verilog-A models of the macro and the dual-domain variant
model: build/model/kaidet.osdi build/model/kaidet_dual.osdi

build/model/kaidet.osdi: model/kaidet.va model/kaidet_channel.vams
	mkdir -p build/model
	openvaf model/kaidet.va -o $@

build/model/kaidet_dual.osdi: model/kaidet_dual.va model/kaidet_channel.vams
	mkdir -p build/model
	openvaf model/kaidet_dual.va -o $@

validate:
	$(SIGNOFF) validate $(CONFIG)
	$(SIGNOFF) lock

# whole circuit at the typical corner in both modes (lp_function has lp high and a 0.2 V/us dip),
# with the rst_n levels it saw
main:
	$(SIGNOFF) sim $(CONFIG) function lp_function --corner $(CORNER)
	@for bench in function lp_function; do \
	  echo "$$bench:"; \
	  grep -h "end of holds\|level_error" build/signoff/kaidet.sim.function+lp_function/spec/$$bench/$(CORNER)*/run.log; \
	done

# one bench at one corner: make bench BENCH=trim CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

decks:
	tclsh tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: build validate
	tclsh tests/run.tcl

clean:
	rm -rf build

# ramp lag law of the threshold benches, outside CI
lag:
	tclsh tests/laglaw.tcl $(CORNER)

# divider thresholds from its ratio alone, outside CI
ratio:
	tclsh tests/ratio.tcl

# every drawn cell against the GDS in BEFORE (a folder of an earlier build/layout), outside CI
PYTHON_EXE ?= python3
xor: layout
	test -n "$(BEFORE)" || { echo "name the earlier build: make xor BEFORE=folder"; exit 1; }
	$(PYTHON_EXE) layout/xor.py $(BEFORE) build/layout $(LAYOUTS)

# pictures of the drawn blocks, outside CI
layout-plots: layout
	klayout -zz -r doc/layouts.py

# square-law fit of the unit mirror devices for the cascode derivation, outside CI
cascode:
	tclsh tests/cascode.tcl

# trip delay of the model against fall rate and trim code, with transistor points, outside CI
records: model
	tclsh tests/records.tcl

# the variant's model: io channel fitted at tt and its io trip delay against the transistors, outside CI
model-dual: layout model
	tclsh tests/model_dual.tcl $(if $(REUSE),-reuse)

# curves of the datasheet, outside CI; RUNS=build/signoff/kaidet takes them from that sign-off run
datasheet-plots:
	tclsh doc/datasheet_plots.tcl $(if $(RUNS),-runs $(RUNS))


# each block's shortest bench at the crossings of the specification's ranges, outside CI, and
# the dual-domain variant's with vddio at 3.0 V on slow and 3.6 V on fast silicon.
# The reference's fixed-supply benches run at 1.5 V, and in low-power mode at 1.95 V too, where the
# start-up branch is nearest to turning on. The trim search stands for the threshold: run
# without samples, the sign-off leaves out the threshold bench's only row (a mismatch row) and
# then stops on that bench, and the trim search reads the trimmed thresholds and hysteresis of
# both modes. Each run's log and table go to build/crossings.
CROSSINGS := ss_cold_rc_high ss_hot_rc_high ff_cold_rc_low ff_hot_rc_low \
	ss_cold_rc_low ss_hot_rc_low ff_cold_rc_high ff_hot_rc_high
CROSSING_BENCHES ?= startup stability headroom trim delay por function vref_ok_level \
	lp_startup lp_por mode_change_high mode_change_low power_cycle lp_power_cycle
DUAL_CROSSING_BENCHES ?= io_delay io_absent io_current io_device_voltage io_power_orders io_brown_powerup \
	io_follows_core dual_delay

crossings: crossings-dual
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    case $$bench in startup|stability) at="--at vdd=1.5";; lp_startup) at="--at vdd=1.5,1.95";; *) at="";; esac; \
	    log=build/crossings/$$bench.$$corner.log; \
	    $(SIGNOFF) sim crossings/kaidet_crossings.toml $$bench --corner $$corner --samples 0 $$at >$$log 2>&1; \
	    echo "exit status $$?" >>$$log; \
	    cp build/signoff/kaidet_crossings.sim.$$bench/spec/table.md build/crossings/$$bench.$$corner.md 2>/dev/null; \
	    grep -h "^row \|exit status" $$log; \
	  done; \
	done

crossings-dual:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in $(DUAL_CROSSING_BENCHES); do \
	    log=build/crossings/dual.$$bench.$$corner.log; \
	    $(SIGNOFF) sim crossings/kaidet_dual_crossings.toml $$bench --corner $$corner --samples 0 >$$log 2>&1; \
	    echo "exit status $$?" >>$$log; \
	    cp build/signoff/kaidet_dual_crossings.sim.$$bench/spec/table.md build/crossings/dual.$$bench.$$corner.md 2>/dev/null; \
	    grep -h "^row \|exit status" $$log; \
	  done; \
	done
