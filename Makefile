CELLS := quosam_det quosam_bias quosam_preamp quosam_ladder quosam_cmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl "set top_is_subckt 1; set undo_type memory"
VENV := build/venv
CORNER ?= typical

export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlist layout test signoff check bench whole records dr2 design crossings clean

all: netlist logic layout $(VENV)/bin/python

include mk/logic.mk

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@

# LAYOUTS
# Each script draws its block from nothing with the kit's device generators.
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	@test -s $@ || (tail -20 build/layout/$*.log; exit 1)

# TESTS
# The benches run in this environment too, so it holds every package the project imports.
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest numpy

test: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q

# SIGN-OFF
signoff: all
	signoff run signoff/quosam.toml

check: all test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

bench: all
	signoff sim signoff/quosam.toml $(BENCH) --corner $(CORNER)

whole: all
	signoff sim signoff/quosam.toml whole --corner typical
	@grep -h -E '^(range|sine|prbs7|code|function)' build/signoff/quosam.sim.whole/spec/whole/typical/command.log

# RECORDS
records: dr2 design

dr2: all
	signoff sim benches/records.toml dr2 --corner typical --at temp=-40,27,85
	@mkdir -p runs/dr2
	$(VENV)/bin/python -m benches.dr2 build/signoff/quosam_records.sim.dr2/spec/dr2/typical_temp_*/command.log \
	  > runs/dr2/table.md

# Operating points, staircases and a step, kept in runs/design/ for the detector's design note.
design: all
	@mkdir -p runs/design
	for corner in typical slow_cold; do \
	  echo "# signoff sim benches/records.toml levels --corner $$corner --at amplitude=0,0.04,0.4" > runs/design/levels_$$corner.txt; \
	  signoff sim benches/records.toml levels --corner $$corner --at amplitude=0,0.04,0.4 | grep '^levels' | sed 's/, /\n    /g' >> runs/design/levels_$$corner.txt; \
	done
	for corner in slow_cold fast_hot; do \
	  echo "# signoff sim benches/records.toml staircase --corner $$corner" > runs/design/staircase_$$corner.txt; \
	  signoff sim benches/records.toml staircase --corner $$corner > /dev/null; \
	  grep -E 'mV in|=' build/signoff/quosam_records.sim.staircase/spec/staircase/$$corner/command.log >> runs/design/staircase_$$corner.txt; \
	done
	echo "# signoff sim benches/records.toml node_step --corner slow_cold" > runs/design/node_step_slow_cold.txt
	signoff sim benches/records.toml node_step --corner slow_cold | grep '^node_step' | sed 's/, /\n    /g' >> runs/design/node_step_slow_cold.txt

# Each block's shortest bench and the short rows at the crossings outside the locked corners, failures too.
CROSSING_BENCHES := levels preamp_gain ladder comparator cin noise settle thresholds

crossings: all
	@mkdir -p runs/crossings
	for bench in $(CROSSING_BENCHES); do \
	  echo "# signoff sim benches/crossings.toml $$bench" > runs/crossings/$$bench.txt; \
	  signoff sim benches/crossings.toml $$bench >> runs/crossings/$$bench.txt 2>&1 || echo "exit $$?" >> runs/crossings/$$bench.txt; \
	done

clean:
	rm -rf build
