XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := wardref_startup wardref_core wardref_vgen wardref_range
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/wardref.toml
CORNER ?= tt
SAMPLES ?= 300

.PHONY: all netlists test signoff function bench sweep-temp montecarlo clean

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

# the main job on a fresh machine: the function bench at typical
function: netlists
	signoff sim $(CONFIG) function --corner $(CORNER)

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
