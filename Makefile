# Celhys: build and check targets. Run from the project's root.
#   make sim-typ                  regulate at tt, VIN 3.3 V, 1 mA: mean VOUT, ripple, efficiency
#   make trim CORNER=ss TEMP=-20 SEED=3    production trim on transistors: code and residual error
#   make corners                  every bench at every corner (signoff run, whole)
#   make mc                       the trim bench on 5 fixed mismatch seeds at each corner
#   make blocks                   each leaf's own short bench at tt
#   make crossings                the leaf benches at the corner crossings, into doc/crossings.md
#   make test                     what CI runs: netlists, the logic, measurement tests, signoff run on each
#                                 configuration in signoff/
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := xschem/xschemrc
LEAVES     := bias comparator divider oneshot zcd powerstage sequencer
SUBCELLS   := inv5 nand2_5 nor2_5 schmitt5 dlyf rx
CONFIG     := signoff/celhys.toml
CORNER     ?= tt
TEMP       ?=
SEED       ?= 1

NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CELLS      := $(addprefix build/cells/,$(addsuffix .spice,$(LEAVES)))

.PHONY: netlists rtl blocks sim-typ trim corners mc test unit clean
.DELETE_ON_ERROR:

netlists: $(NETLISTS) $(CELLS) build/models_tt.spice

# xschem writes a leaf with its .subckt line commented (**.subckt), the form that signoff reads as the cell.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(addprefix xschem/,$(addsuffix .sch,$(SUBCELLS))) $(XSCHEMRC)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*: see build/xschem/$*.log"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$*: a symbol is missing"; exit 1; }

# The same netlist as a plain subcircuit, for decks run by hand (benches/blocks).
build/cells/%.spice: build/xschem/%.spice
	@mkdir -p build/cells
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' $< > $@

build/models_tt.spice:
	@mkdir -p build
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > $@

# The trim logic, compiled for d_cosim (Icarus through ivlng).
rtl: build/rtl/trim_fsm.vvp
build/rtl/trim_fsm.vvp: rtl/trim_fsm.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The production trim on transistors at one corner, temperature and seed: code and residual error.
# CORNER is the kit's process corner (tt, ss, ff); TEMP defaults to the project's corner for it.
trim: netlists rtl
	python3 benches/trim.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) --seed $(SEED)

blocks: netlists
	@set -e; for b in benches/blocks/*.sp; do echo "== $$b"; ngspice -b $$b 2>&1 | grep -E '^[a-z_0-9]+ = |bench: ' ; done

# One ngspice at a time, on one thread.
.PHONY: crossings
crossings: netlists
	PDK_ROOT=$(PDK_ROOT) python3 benches/crossings.py

# The regulate bench at tt and VIN 3.3 V through signoff (its models and cells), then its three main figures.
SIMTYP_LOG := build/signoff/celhys.sim.regulate/spec/regulate/tt_vdd_3.3/run.log
sim-typ: netlists
	signoff sim $(CONFIG) regulate --corner tt --at vdd=3.3 > build/sim-typ.log 2>&1 || { cat build/sim-typ.log; exit 1; }
	@test -f $(SIMTYP_LOG) || { echo "sim-typ: no run log at $(SIMTYP_LOG)"; exit 1; }
	@awk '/^(vout_mean|ripple_mv|efficiency_pct) = [-+0-9.eE]+$$/ {print; n++} END {if (n != 3) {print "sim-typ: " 3-n " of vout_mean, ripple_mv, efficiency_pct missing in $(SIMTYP_LOG)"; exit 1}}' $(SIMTYP_LOG)

corners: netlists rtl
	signoff run $(CONFIG)

mc: netlists rtl
	@set -e; for c in tt ss_cold ff_hot; do signoff sim $(CONFIG) trim --corner $$c --samples 5; done

unit:
	python3 -m unittest discover -s tests -v

# What CI runs: everything built from source, the measurement tests, then signoff run, whole, on each
# configuration in signoff/ (the limits files are included by them, not run).
test: netlists rtl unit
	@set -e; for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do echo "== signoff run $$c"; signoff run $$c; done

clean:
	rm -rf build
