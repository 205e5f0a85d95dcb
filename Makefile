XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := wardref_startup wardref_core wardref_vgen wardref_range
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/wardref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SAMPLES ?= 300

.PHONY: all netlists test check signoff function bench sweep-temp montecarlo record clean

all: netlists

netlists: $(NETLISTS)

# xschem can exit 1 with no netlist where HOME has no .xschem, so make it first
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

test: netlists
	python3 -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

# the test command: pytest, then every configuration whole, then what is still open
check: test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the main job on a fresh machine: the function bench at typical
function: netlists
	signoff sim $(CONFIG) function --corner $(CORNER)

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# longer sweeps, recorded in runs/ whatever their verdict
sweep-temp: netlists
	@mkdir -p runs
	@status=0; for corner in tt ss_cold ff_hot; do \
		signoff sim $(CONFIG) drift --corner $$corner --at vdd=1.5,1.8,1.95 || status=1; \
	done > runs/sweep_temp.txt 2>&1; cat runs/sweep_temp.txt; exit $$status

montecarlo: netlists
	@mkdir -p runs
	@signoff sim $(CONFIG) mismatch --corner tt --samples $(SAMPLES) > runs/montecarlo_tt.txt 2>&1; \
	status=$$?; cat runs/montecarlo_tt.txt; exit $$status

# the corner table that README.md quotes, from a whole run
record: netlists
	@mkdir -p runs
	@signoff run $(CONFIG) > runs/signoff_run.txt 2>&1; status=$$?; \
	{ echo "Written by make record from signoff run $(CONFIG), $$(date -u +%F)."; echo; \
	  cat build/signoff/wardref/spec/table.md; } > runs/corners.md; cat runs/signoff_run.txt; exit $$status

clean:
	rm -rf build
