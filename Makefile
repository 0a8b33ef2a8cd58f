# pierelay build and sign-off

CELLS := iref qc_core gamp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/pierelay.toml
CORE := signoff/qc_core.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BENCH ?= function
CORNER ?= tt

.PHONY: all netlists layout extract layout-png test sim tb unit plots crossings clean

all: netlists
	signoff sim $(CONFIG) function --corner tt

netlists: $(NETLISTS)

# the kit's xschemrc finds npn13G2 only with PDK set to ihp-sg13g2
build/xschem/%.spice: xschem/%.sch xschem/coil.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		-o $(CURDIR)/build/xschem --tcl 'set undo_type memory' $< > build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@: a device symbol was not found"; exit 1; }

# the circulator core: kit PCells, then the Magic script that places and wires them
layout: build/layout/qc_core.gds

build/layout/devices/done: layout/devices.py
	@mkdir -p build/layout/devices
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/devices.py -rd out=build/layout/devices
	touch $@

build/layout/qc_core.gds: layout/qc_core.tcl build/layout/devices/done
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/qc_core.tcl > build/layout/magic.log 2>&1
	@! grep -E 'has no wiring|Error|error' build/layout/magic.log || { echo "magic: see build/layout/magic.log"; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# capacitance-only extraction; its MOS fingers merged for the benches (Magic's wiring capacitance kept whole)
extract: build/layout/qc_core.pex.spice

build/layout/qc_core.pex.spice: build/layout/qc_core.gds build/xschem/qc_core.spice layout/merge_fingers.py
	signoff extract $(CORE) qc_core
	python3 layout/merge_fingers.py build/extracted/qc_core.spice $@

# the same netlist with its top subcircuit restored, for the cells' own decks
build/xschem/%.sub.spice: build/xschem/%.spice
	sed 's/^\*\*\.subckt/.subckt/; s/^\*+/+/; s/^\*\*\.ends/.ends/' $< > $@

# a cell's own deck, outside the sign-off: make tb CELL=iref
tb: build/xschem/$(CELL).sub.spice
	@mkdir -p build/tb/$(CELL)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/tb/$(CELL)/
	cd build/tb/$(CELL) && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/xschem/tb/$(CELL)_tb.sp

unit:
	python3 -m pytest -q tests

# the core's own run (layout checks and its row) goes beside the amplifier's, whose benches keep the cores busy longer
test: netlists extract unit
	signoff run $(CORE) > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG) | tee build/signoff.log; \
	wait $$core; cat build/signoff_core.log
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@tail -n 1 build/signoff_core.log | grep -Eq '^SIGNOFF (PASS|OPEN) '
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN) '

sim: netlists extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the specification's ranges, outside CI: make -j4 crossings
# one bench a job, because a bench's run folder is emptied by each of its runs
CROSSINGS := slow_cold fast_hot_low slow_bcs_passives fast_wcs_passives
CROSS_BENCHES := startup isolation stability function

crossings: $(CROSS_BENCHES:%=build/crossings/%.log)
	@grep -h -E '^(startup|isolation|stability|function) [a-z_]+: ' $^ | tee build/crossings/summary.txt

build/crossings/%.log: $(NETLISTS)
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do signoff sim benches/crossings.toml $* --corner $$corner || exit 1; done > $@ 2>&1

# the datasheet's S-parameter plot, doc/sparam_tt.png
plots: build/xschem/iref.sub.spice build/xschem/qc_core.sub.spice build/xschem/gamp.sub.spice
	@mkdir -p build/plots
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/plots/
	cd build/plots && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/doc/plots/sparam_wide.sp > sparam_wide.log
	python3 doc/plots/plot_sparam.py build/plots/sparam_wide.txt doc/sparam_tt.png

# the drawn core's picture, doc/qc_core_layout.png
layout-png: build/layout/qc_core.gds
	klayout -zz -r doc/plots/layout_png.py -rd gds=build/layout/qc_core.gds \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=doc/qc_core_layout.png

clean:
	rm -rf build spec
