SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

CONFIG := signoff/rieka_duty.toml
CELLS := frontend chopper amplifier mirrors integrator comparator toggle phases bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := build/xschem-home
SIM := build/signoff/rieka_duty.sim

.PHONY: all netlist typical line sweep mismatch r5 model datasheet test
all: netlist

# NETLISTS
netlist: $(NETLISTS)

build/netlist/mirrors.spice: cells/dump_follower.sch cells/dump_follower.sym
build/netlist/amplifier.spice: cells/amplifier.sym

# xschem needs a writable HOME with a .xschem folder, even in CI
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# MAIN JOB
typical: netlist
	signoff sim $(CONFIG) typical --corner tt
	@echo "run: $(SIM).typical/spec/typical/tt (schematic, tt, 3.3 V, 27 C, fast mode)"

# READING LINE
line: netlist
	signoff sim $(CONFIG) line --corner tt --at temp=-40,-12.5,15,27,42.5,70,97.5,125
	$(PYTHON) tools/fit_line.py $(SIM).line/spec/line 3.3 circuit/reading.inc

# LONG RUNS
sweep: netlist
	@mkdir -p runs
	-signoff sim $(CONFIG) linearity speed --corner tt ss_cold ff_hot
	cp $(SIM).linearity+speed/spec/values.csv runs/sweep.csv
	@echo "written runs/sweep.csv"

mismatch: netlist
	@mkdir -p runs
	-signoff sim $(CONFIG) mismatch --corner tt --samples 200
	cp $(SIM).mismatch/spec/values.csv runs/mismatch.csv
	@echo "written runs/mismatch.csv"

# REVIEW RUN R5
# The PTAT converter on its own, then on a copy with 1 mV planted in the amplifier's output mirror
r5: netlist
	signoff sim $(CONFIG) ptat_pair --corner tt
	rm -rf build/r5 && mkdir -p build/r5
	cp -r Makefile cells circuit bench signoff tools tests build/r5/
	cd build/r5 && patch -p1 -s < tests/cases/r5_mirror_offset.patch && $(MAKE) -s netlist \
	  && signoff sim $(CONFIG) ptat_pair --corner tt

# NOT BUILT YET
model datasheet:
	@echo "make $@: the Python model and the datasheet are not built yet (listed in signoff/pending)"; exit 1

# TESTS
test: netlist
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG); status=$$?; echo "--- signoff/pending"; cat signoff/pending; exit $$status
