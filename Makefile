# Kaidet brown-out and power-on reset macro

SIGNOFF ?= signoff
CONFIG := signoff/kaidet.toml
CORNER ?= tt

.PHONY: all build main bench test decks signoff pending validate clean lag ratio plots

all: build validate

# generated netlists, compared with the committed ones by the sign-off
build:
	tclsh circuit/kaidet_divider.tcl build/circuit/kaidet_divider.spice

validate:
	$(SIGNOFF) validate $(CONFIG)
	$(SIGNOFF) lock

# whole circuit at the typical corner, with the rst_n levels it saw
main:
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)
	@grep -h "end of holds\|level_error" build/signoff/kaidet.sim.function/spec/function/$(CORNER)/run.log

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

# plots for the documents, outside CI
plots:
	tclsh doc/plots.tcl
