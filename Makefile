SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
# a Python with KLayout's module; CI's own environment has none
KPYTHON ?= $(or $(PYTHON_EXE),$(wildcard /opt/eda/bin/python3),python3)

CONFIG := signoff/rieka_duty.toml
CELLS := frontend chopper amplifier mirrors integrator comparator toggle phases bias ready
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := build/xschem-home
SIM := build/signoff/rieka_duty.sim
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist layout picture typical line sweep mismatch crossed r5 record datasheet model model_linearity test
comma := ,
all: netlist layout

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

# LAYOUT
# Magic leaves EXTBlock out of its rppd, so extblock.py adds it to the GDS.
layout: build/layout/frontend.gds build/layout/frontend.sim.spice

build/layout/frontend.gds: layout/frontend.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/frontend.tcl > build/layout/frontend.log 2>&1 \
	  || { tail -20 build/layout/frontend.log; exit 1; }
	@grep -q '^FEEDBACK 0' build/layout/frontend.log || { grep -A5 '^FEEDBACK' build/layout/frontend.log; exit 1; }
	$(KPYTHON) layout/extblock.py build/layout/frontend.magic.gds $@

# The rows simulate this netlist: signoff's extraction less the dummy npns with every pin on VSS,
# which stop ngspice's operating point and carry no current; LVS still sees them in the layout.
build/layout/frontend.sim.spice: build/layout/frontend.gds build/netlist/frontend.spice layout/simnet.py layout/extract.toml
	signoff extract layout/extract.toml frontend
	$(PYTHON) layout/simnet.py build/extracted/frontend.spice $@

picture: doc/frontend.png

doc/frontend.png: build/layout/frontend.gds layout/picture.py
	$(KPYTHON) layout/picture.py $< $@

# MAIN JOB
typical: netlist layout
	signoff sim $(CONFIG) typical --corner tt
	@echo "run: $(SIM).typical/spec/typical/tt (extracted front end, other blocks as schematics, tt, 3.3 V, 27 C, fast mode)"

# READING LINE
line: netlist layout
	signoff sim $(CONFIG) line --corner tt --at temp=-40,-12.5,15,27,42.5,70,97.5,125
	$(PYTHON) tools/fit_line.py $(SIM).line/spec/line 3.3 circuit/reading.inc

# LONG RUNS
sweep: netlist layout
	@mkdir -p runs
	-signoff sim $(CONFIG) linearity speed --corner tt,ss_cold,ff_hot
	$(PYTHON) tools/stamp.py $(SIM).linearity+speed/spec/values.csv runs/sweep.csv
	@echo "written runs/sweep.csv"

mismatch: netlist layout
	@mkdir -p runs
	-signoff sim $(CONFIG) mismatch --corner tt --samples 200
	$(PYTHON) tools/stamp.py $(SIM).mismatch/spec/values.csv runs/mismatch.csv
	$(PYTHON) tools/samples.py $(SIM).mismatch/spec/mismatch runs/mismatch_samples.csv
	@echo "written runs/mismatch.csv and runs/mismatch_samples.csv"

# CROSSED CORNERS
# Each block's shortest bench once at the crossings of process, supply, temperature and passives;
# failures are kept in the table
CROSSED := ss_3v0_hot,ff_3v0_hot,ff_3v6_cold,ss_cold_bcs,ff_hot_wcs
CROSSED_BENCHES := stability mirrors_dc follower edge_charge logic typical
CROSSED_SIM := build/signoff/crossed.sim.$(subst $(eval) ,+,$(CROSSED_BENCHES))
crossed: netlist layout
	@mkdir -p runs
	-signoff sim bench/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) | tee runs/crossed.log
	$(PYTHON) tools/stamp.py $(CROSSED_SIM)/spec/values.csv runs/crossed.csv
	@echo "written runs/crossed.csv and runs/crossed.log"

# REVIEW RUN R5
# The PTAT converter on its own, then on a copy with 1 mV planted in the amplifier's output mirror
r5: netlist layout
	signoff sim $(CONFIG) ptat_pair --corner tt
	rm -rf build/r5 && mkdir -p build/r5
	cp -r Makefile cells circuit bench signoff tools tests layout build/r5/
	cd build/r5 && patch -p1 -s < tests/cases/r5_mirror_offset.patch && $(MAKE) -s netlist layout \
	  && signoff sim $(CONFIG) ptat_pair --corner tt

# RECORD AND DATASHEET
# record reads the folders of the last whole run of rieka_duty.toml (make test or signoff run)
record:
	@mkdir -p runs
	$(PYTHON) tools/figures.py build/signoff/rieka_duty/spec runs/figures.csv

# needs matplotlib; reads only what runs/ holds, so it works on a fresh clone
datasheet:
	$(PYTHON) tools/datasheet.py runs doc

# MODEL
# The block runs of the budget bench feed both targets; make reuses them until a cell, the layout or
# the model's block code changes.
TEMP ?= 27
SPEED ?= fast
MODEL_CORNERS := tt ss_cold ff_hot
BUDGET := $(SIM).budget/spec/budget
MODEL_CODE := model/bench.py model/blocks.py model/timing.py bench/typical.sp circuit/rieka_duty.spice circuit/wires.spice

$(BUDGET)/tt/blocks.json: $(NETLISTS) build/layout/frontend.gds $(MODEL_CODE)
	signoff sim $(CONFIG) budget --corner tt

model: $(BUDGET)/tt/blocks.json
	$(PYTHON) model/report.py point $< $(TEMP) $(SPEED)

model_linearity: netlist layout
	@mkdir -p runs
	signoff sim $(CONFIG) budget --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS))
	$(PYTHON) model/report.py linearity runs/model_linearity.csv $(foreach corner,$(MODEL_CORNERS),$(corner)=$(BUDGET)/$(corner)/blocks.json)

# TESTS
test: netlist layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/frontend.toml; front=$$?; signoff run $(CONFIG); status=$$?; \
	  echo "--- signoff/pending"; cat signoff/pending; exit $$(( status > front ? status : front ))
