# saulna: 915 MHz low-current cascode LNA IP on SKY130.
#   make netlists   leaf netlists from the xschem schematics (build/netlists, never committed)
#   make typical    the whole amplifier at the typical corner, every bench, and its table
#   make test       the rf/ tests, then the sign-off run (only SIGNOFF PASS is signed off)
#   make signoff    the sign-off run alone

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := lna_core lna_bias lna_load
NETLISTS := $(CELLS:%=build/netlists/%.spice)
BENCHES  := ac noise startup idd tran
# The port order of each leaf, as spice/saulna.spice instantiates it (xschem takes it from
# the symbol): a netlist with other ports is refused.
PORTS_lna_core := VDD VSS RFG SRC OUT IREF
PORTS_lna_bias := VDD VSS IREF BTRIM2 BTRIM1 BTRIM0
PORTS_lna_load := OUT VDD VSS
CONFIG   := signoff/saulna.toml

.PHONY: all netlists typical test pytest signoff clean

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
typical: netlists
	@rc=0; for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt || rc=1; done; \
	echo; echo "Typical corner (tt, 1.8 V, 27 C), schematic; runs in build/signoff/saulna.sim.*"; \
	first=1; for b in $(BENCHES); do t=build/signoff/saulna.sim.$$b/spec/table.md; \
	  if [ $$first = 1 ]; then head -n 2 $$t; first=0; fi; tail -n +3 $$t; done; \
	exit $$rc

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: netlists
	signoff run $(CONFIG)

test: netlists pytest signoff

clean:
	rm -rf build
