XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := wardref_startup wardref_core wardref_vgen wardref_range
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SCHEMATICS := build/spice/wardref.bare.spice build/spice/wardref.wired.spice
LAYOUT := build/layout/wardref.gds
CONFIG := signoff/wardref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SAMPLES ?= 300

.PHONY: all netlists layout test antenna matching check signoff function bench sweep-temp montecarlo record record-layout record-schematic crossings \
	charge off-budget design-failures model-fault release datasheet clean verilog

all: netlists layout

netlists: $(SCHEMATICS)

# xschem can exit 1 with no netlist where HOME has no .xschem, so make it first
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@

# the full hierarchy: bare for LVS and the extracted runs, wired with the estimated wire loads for schematic runs
build/spice/wardref.bare.spice: $(NETLISTS) spice/wardref.spice
	@mkdir -p $(@D)
	cat $(NETLISTS) spice/wardref.spice | grep -v '^\.end$$' > $@

build/spice/wardref.wired.spice: build/spice/wardref.bare.spice spice/wireload.spice
	awk '/^\.subckt wardref /{top=1} top && /^\.ends/{while ((getline line < "spice/wireload.spice") > 0) print line; top=0} {print}' $< > $@

# the drawn reference; a Tcl error leaves batch Magic at its prompt, so stdin is closed and the size line checked
layout: $(LAYOUT)

$(LAYOUT): $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) layout/wardref.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	@grep -q '^wardref .* um$$' build/layout/magic.log || { cat build/layout/magic.log; rm -f $@; exit 1; }
	@grep '^wardref .* um$$' build/layout/magic.log
	@test -s $@

test: netlists layout
	python3 -m pytest -q tests

# signoff runs no antenna rules, so Magic's check with the kit's rules stands in; a violation or a log without the
# check's last line fails
antenna: layout
	@timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) layout/antenna.tcl < /dev/null > build/layout/antenna.log 2>&1 || true
	@grep -q '^antennacheck finished' build/layout/antenna.log || { tail -20 build/layout/antenna.log; echo "antenna check did not finish"; exit 1; }
	@grep -q '^antenna check of wardref finished' build/layout/antenna.log || { echo "antenna check did not finish"; exit 1; }
	@if grep -q 'Antenna violation' build/layout/antenna.log; then grep -A3 'Antenna violation' build/layout/antenna.log; \
		echo "antenna violations: $$(grep -c 'Antenna violation' build/layout/antenna.log)"; exit 1; fi
	@echo "antenna: no violation"

# the blackbox for a chip's top level, read with and without the power pins
verilog: build/verilog/wardref.vvp build/verilog/wardref.power.vvp

build/verilog/wardref.vvp: verilog/wardref.v
	@mkdir -p $(@D)
	iverilog -Wall -s wardref -o $@ $<

build/verilog/wardref.power.vvp: verilog/wardref.v
	@mkdir -p $(@D)
	iverilog -Wall -DUSE_POWER_PINS -s wardref -o $@ $<

# matching and device list of the drawn reference, from Magic's extraction
matching: netlists layout
	python3 -m wardref.matching $(LAYOUT) wardref --all --schematic build/spice/wardref.bare.spice

signoff: netlists layout
	signoff run $(CONFIG)

# the test command: pytest, then every configuration whole, then what is still open
check: test antenna verilog
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the main job on a fresh machine: the function bench at typical
function: netlists layout
	signoff sim $(CONFIG) function --corner $(CORNER)

bench: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# longer sweeps, recorded in runs/ whatever their verdict
sweep-temp: netlists layout
	@mkdir -p runs
	@status=0; { echo "Written by make sweep-temp, $$(date -u +%F), from signoff sim $(CONFIG) drift at vdd=1.5,1.8,1.95."; \
	  echo "Extracted layout."; echo; \
	  for corner in tt ss_cold ff_hot ss_cold_low_rc; do \
		signoff sim $(CONFIG) drift --corner $$corner --at vdd=1.5,1.8,1.95 || status=1; \
	  done; } > runs/sweep_temp.txt 2>&1; cat runs/sweep_temp.txt; exit $$status

# the mismatch run, and each sample's outputs and range differences in runs/montecarlo_samples.csv
MISMATCH_RUNS := build/signoff/wardref.sim.mismatch/spec/mismatch

montecarlo: netlists layout
	@mkdir -p runs
	@{ echo "Written by make montecarlo, $$(date -u +%F), from signoff sim $(CONFIG) mismatch --samples $(SAMPLES)."; \
	  echo "Extracted layout."; echo; \
	  signoff sim $(CONFIG) mismatch --corner tt --samples $(SAMPLES) 2>&1; } > runs/montecarlo_tt.txt; \
	status=$$?; python3 -m wardref.samples $(MISMATCH_RUNS) runs/montecarlo_samples.csv >> runs/montecarlo_tt.txt \
	  || status=1; cat runs/montecarlo_tt.txt; exit $$status

# the corner tables that README.md quotes: a whole run on the extracted layout, and every bench on the schematic
# with its estimated wire loads
BENCHES := function startup drift psrr noise idd mismatch loop kickback model enable
VALUES := awk -F, 'NR == 1 {print "| Row | Where | Value | Unit |"; print "|---|---|---|---|"; next} {print "| " $$1 " | " $$2 " | " $$3 " | " $$4 " |"}'

record: netlists layout
	@mkdir -p runs
	@signoff run $(CONFIG) > runs/signoff_run.txt 2>&1; status=$$?; \
	{ echo "Written by make record from signoff run $(CONFIG), $$(date -u +%F). Extracted layout."; echo; \
	  cat build/signoff/wardref/spec/table.md; echo; echo "Each value behind the rows:"; echo; \
	  $(VALUES) build/signoff/wardref/spec/values.csv; echo; echo "The function bench's own figures, by corner:"; \
	  for log in build/signoff/wardref/spec/function/*/post.log; do echo; echo "$$(basename $$(dirname $$log)):"; \
	    echo; sed 's/^/    /' $$log; done; echo; echo "The enable bench's own measures (K, and the supply current on the ramp"; \
	  echo "with EN low at ngspice's own gmin, at 1e-15 S and at 1e-16 S, and the outputs' peaks after EN's second rise), by corner:"; \
	  for log in build/signoff/wardref/spec/enable/*/run.log; do echo; echo "$$(basename $$(dirname $$log)):"; \
	    echo; grep -E '^(gmin_ramp|k_low|k_kick|peak_vref1|peak_vref2|off_ramp|off_sleep|off_active|low_ramp) ' $$log | sed 's/^/    /'; done; \
	  echo; echo "The model bench's own figures, by corner and range:"; \
	  for log in build/signoff/wardref/spec/model/*/command.log; do echo; echo "$$(basename $$(dirname $$log)):"; \
	    echo; grep -E '^[a-z0-9_]+ = ' $$log | grep -v '^op_' | sed 's/^/    /'; done; echo; \
	  echo "The planted faults, each with the row that caught it:"; echo; \
	  python3 -c "import json; [print('-', item['name'] + ':', item['text'].split('; see ')[0]) for item in \
	    json.load(open('build/signoff/wardref/report.json'))['checks']['faults']['items']]"; } > runs/corners.md; \
	cat runs/signoff_run.txt; exit $$status

# the drawn cell's own run: DRC, LVS, the LEF, the area goal and the drawn function row
record-layout: netlists layout
	@mkdir -p runs
	@signoff run signoff/wardref_layout.toml > runs/signoff_layout_run.txt 2>&1; status=$$?; \
	cat runs/signoff_layout_run.txt; exit $$status

record-schematic: netlists layout
	@mkdir -p runs
	@signoff sim $(CONFIG) $(BENCHES) --schematic -D wires=wired --out build/signoff/schematic > runs/schematic_run.txt 2>&1; \
	status=$$?; { echo "Written by make record-schematic from signoff sim $(CONFIG) $(BENCHES) --schematic -D wires=wired,"; \
	  echo "$$(date -u +%F). Schematic with the estimated wire loads."; echo; \
	  cat build/signoff/schematic/spec/table.md; echo; echo "Each value behind the rows:"; echo; \
	  $(VALUES) build/signoff/schematic/spec/values.csv; } > runs/schematic.md; cat runs/schematic_run.txt; exit $$status

# each bench once at the crossings that the locked corners leave out, on the schematic and on the extracted layout
CROSSINGS := ff_hot_low_supply,ss_cold_low_rc,ff_hot_high_rc

crossings: netlists layout
	@mkdir -p runs
	@{ echo "Written by make crossings, $$(date -u +%F), from sweeps/crossings.toml at $(CROSSINGS)."; echo; \
	  echo "## schematic with the estimated wire loads"; \
	  signoff sim sweeps/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 --schematic -D wires=wired \
	    --out build/signoff/crossings_schematic 2>&1; s1=$$?; echo; \
	  echo "## extracted layout"; \
	  signoff sim sweeps/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings 2>&1; \
	  s2=$$?; echo; echo "exit status: schematic $$s1, extracted $$s2"; } > runs/crossings.txt; cat runs/crossings.txt; \
	grep -q "exit status: schematic 0, extracted 0" runs/crossings.txt

# the charge that each range switch moves at a MODE edge, on the schematic with its estimated wire loads, with each
# corner's table of terminals; recorded whatever the verdict
CHARGE := signoff sim sweeps/charge.toml charge --corner tt,ss_cold,ff_hot --schematic -D wires=wired \
	--out build/signoff/charge

charge: netlists
	@mkdir -p runs
	@( echo "Written by make charge from $(CHARGE), $$(date -u +%F). Schematic with the estimated wire loads."; echo; \
	  $(CHARGE) 2>&1; status=$$?; \
	  for log in build/signoff/charge/spec/charge/*/post.log; do [ -f $$log ] || continue; \
	    echo; echo "$$(basename $$(dirname $$log)):"; echo; sed 's/^/    /' $$log; done; exit $$status ) \
	  > runs/charge_schematic.txt; status=$$?; cat runs/charge_schematic.txt; exit $$status

# each device's current with EN low at ff_hot, the corner of the largest off current
off-budget: netlists
	@mkdir -p runs
	@( echo "Written by make off-budget, $$(date -u +%F), from signoff sim sweeps/off_budget.toml off_budget at ff_hot, 1.95 V."; \
	  echo "Schematic with the estimated wire loads; EN low, the drain current of each device at the operating point."; echo; \
	  signoff sim sweeps/off_budget.toml off_budget --corner ff_hot --at vdd=1.95 --schematic -D wires=wired \
	    --out build/signoff/off_budget 2>&1; status=$$?; \
	  for log in build/signoff/off_budget/spec/off_budget/*/post.log; do [ -f $$log ] || continue; \
	    echo; sed 's/^/    /' $$log; done; exit $$status ) > runs/off_budget.txt; status=$$?; cat runs/off_budget.txt; exit $$status

design-failures: netlists
	bash runs/design_failures.sh

# err_mv of the clean design and of the planted follower slip at every corner
model-fault: netlists layout
	bash runs/model_fault.sh

# the datasheet's plots in doc/, drawn from the runs that make record and make montecarlo leave
# the release bars of every configuration, recorded whatever they say
release: netlists layout
	@mkdir -p runs
	@status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		signoff run $$config --release > runs/release_$$name.txt 2>&1 || status=1; \
		echo "$$config: $$(tail -1 runs/release_$$name.txt)"; \
	done; exit $$status

# the datasheet's table and plots, from the runs of make record, make record-schematic and make montecarlo
datasheet:
	python3 doc/datasheet_table.py
	python3 doc/datasheet_plots.py

clean:
	rm -rf build
