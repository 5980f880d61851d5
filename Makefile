# saulna: 915 MHz low-current cascode LNA IP on SKY130.
#   make netlists   leaf netlists from the xschem schematics (build/netlists, never committed)
#   make typical    the whole amplifier at the typical corner, every bench, and its table
#   make test       the rf/ tests, then the sign-off run (only SIGNOFF PASS is signed off)
#   make signoff    the sign-off run alone, every configuration in signoff/
#   make layout     the core's layout (Magic, batch) into build/layout/
#   make package-sweep  the ac bench at tt over the bond wires (1-3 nH VDD, 0.2-1 nH VSS),
#                   written to doc/package.md; outside CI
#   make crossings  outside CI: the blocks' shortest benches at the crossings of the ranges,
#                   recorded in doc/crossings.md
#   make datasheet  outside CI: the curves' runs and the trim record, then the generated parts
#                   of doc/datasheet.md and its curves (doc/curve_*.png)
#   make touchstone outside CI: the two-port at the five corners, build/touchstone/*.s2p
#   make two-tone   outside CI: a two-tone transient at tt, ss_cold and ff_hot, extracted core,
#                   IIP3 fitted beside the model's, recorded in doc/two-tone.md

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := lna_core lna_bias lna_load
NETLISTS := $(CELLS:%=build/netlists/%.spice)
BENCHES  := ac noise startup idd tran model
# The port order of each leaf, as spice/saulna.spice instantiates it (xschem takes it from
# the symbol): a netlist with other ports is refused.
PORTS_lna_core := VDD VSS RFG SRC OUT IREF
PORTS_lna_bias := VDD VSS IREF BTRIM2 BTRIM1 BTRIM0
PORTS_lna_load := OUT VDD VSS
CONFIG   := signoff/saulna.toml

.PHONY: all netlists typical test pytest signoff package-sweep clean

all: netlists

netlists: $(NETLISTS)

# xschem keeps its state under $HOME/.xschem: give it one inside build/, so that the
# netlists come out the same with an empty HOME.
build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlists build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlists -N $*.spice $< > build/netlists/$*.log 2>&1
	@grep -qx '\.subckt $* $(PORTS_$*)' $@ || { echo "netlist of $* not built with ports $(PORTS_$*): see $@ and build/netlists/$*.log"; rm -f $@; exit 1; }

# Every bench at tt, each row's verdict printed; a missed row does not stop the others.
typical: netlists layout
	@rc=0; for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt || rc=1; done; \
	echo; echo "Typical corner (tt, 1.8 V, 27 C), lna_core extracted, lna_bias and lna_load schematics; runs in build/signoff/saulna.sim.*"; \
	first=1; for b in $(BENCHES); do t=build/signoff/saulna.sim.$$b/spec/table.md; \
	  if [ $$first = 1 ]; then head -n 2 $$t; first=0; fi; tail -n +3 $$t; done; \
	exit $$rc

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration in signoff/ (the IP, and the drawn core on its own); each one runs, and
# the target fails if any of them fails.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

test: netlists pytest signoff

# Not part of CI: a record of Rollett K and gain against the package's bond wires.
package-sweep: netlists layout
	$(PYTHON) -m rf.package_sweep

clean:
	rm -rf build

# The crossings of the specification's ranges, outside CI: each block's shortest bench at the
# five locked corners and at the crossings that sweeps/crossings.toml adds, one signoff run a
# corner (each row judged at that corner alone), two simulations at once. A corner whose run
# fails is recorded and the others still run; sweeps/crossings.py then writes the record
# doc/crossings.md, and fails when a figure is missing or a binding row is not met.
XCONFIG := sweeps/crossings.toml
XRUNS   := build/crossings

.PHONY: crossings
crossings: netlists layout
	@rm -rf $(XRUNS) && mkdir -p $(XRUNS)
	@$(PYTHON) sweeps/crossings.py plan $(XCONFIG) --runs $(XRUNS) > $(XRUNS)/plan
	@start=$$(date +%s); \
	while read -r c cmd; do \
	  echo "$$cmd"; $$cmd < /dev/null > $(XRUNS)/$$c.log 2>&1; echo $$? > $(XRUNS)/$$c.rc; \
	  grep -v '^row ' $(XRUNS)/$$c.log; \
	done < $(XRUNS)/plan; \
	$(PYTHON) sweeps/crossings.py doc $(XCONFIG) --runs $(XRUNS) --out doc/crossings.md \
	  --made-by "make crossings" --seconds $$(( $$(date +%s) - start ))

# The drawn core: layout/lna_core.tcl draws lna_core in Magic (in batch, with the kit's device
# generators) and writes build/layout/lna_core.gds; Magic exits 0 even when the script stops on
# an error, so the log is read and the GDS must be new. layout/png.py draws doc/lna_core.png.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: layout layout-png
layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.tcl
	@rm -f $@ && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl < /dev/null > build/layout.log 2>&1
	@if grep -q '^Error' build/layout.log || [ ! -s $@ ]; then tail -20 build/layout.log; rm -f $@; \
	  echo "layout of lna_core not written: see build/layout.log"; exit 1; fi

layout-png: build/layout/lna_core.gds
	$(PYTHON_EXE) layout/png.py build/layout/lna_core.gds doc/lna_core.png

# Outside CI. The datasheet reads the sign-off run (make signoff), the crossings' runs (make
# crossings) and the two-tone record (make two-tone) as they stand in build/, and runs its own:
# ac, noise and startup at the five corners and the trim record at tt, two simulations at once
# (rf/datasheet.py, rf/trim.py). A missing input is written as not made, and the target fails.
.PHONY: datasheet touchstone
datasheet: netlists layout
	$(PYTHON) -m rf.datasheet

# Outside CI: the two-port at the five corners as Touchstone files in build/touchstone/ (not
# committed), from the ac bench's Z-matrix (rf/touchstone.py).
touchstone: netlists layout
	$(PYTHON) -m rf.touchstone

# The two-tone record, outside CI: benches/two_tone.sp through sweeps/two_tone.toml at tt,
# ss_cold and ff_hot, five levels a corner, the lowest level again at half the step, the idd
# bench at each corner (the bias check) and the model bench's iip3_dbm at each corner.
# rf/two_tone.py runs them, three simulations at once, and writes doc/two-tone.md and
# build/two-tone/results.json; it fails when a run, a check or the model's figure is missing.
.PHONY: two-tone
two-tone: netlists layout
	@rm -rf build/two-tone && mkdir -p build/two-tone
	$(PYTHON) -m rf.two_tone record --made-by "make two-tone"
