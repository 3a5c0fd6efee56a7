# Decabo

CELLS := ota_main booster_n booster_p bias cmfb tgate bootswitch clkbuf
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
BENCH ?= sine
CORNER ?= tt
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_SCHEMATIC := spice/core.spice build/xschem/ota_main.spice build/xschem/booster_n.spice build/xschem/booster_p.spice

.PHONY: all netlists gds layout layout-image schematic-images test meas-test signoff sim op crossings sfdr-sweep mismatch plots clean

# main function at tt: the stage bench, about two minutes
all: netlists layout
	signoff sim signoff/decabo.toml stage --corner tt

# leaf-cell netlists from xschem
netlists:
	tclsh flow/netlist.tcl build/xschem $(CELLS)

# drawn core from its Magic script, GDS under build/layout
gds: netlists
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > core.log 2>&1 \
	    || { tail -n 30 core.log; exit 1; }
	grep -E '^(ota_main|booster_n|booster_p|core_array|core):' build/layout/core.log
	test -s build/layout/core.gds

# the drawn core and its extraction with merged fingers, which the benches simulate
layout: gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../flow/extract_core.tcl < /dev/null > extract.log 2>&1 \
	    || { tail -n 30 extract.log; exit 1; }
	grep -q 'exttospice finished' build/layout/extract.log
	tclsh flow/merge_fingers.tcl build/layout/core_fingers.spice build/layout/core_magic.spice \
	    build/layout/core_merged.spice $(CORE_SCHEMATIC)

# picture of the drawn core for the datasheet
layout-image: layout
	$(PYTHON_EXE) doc/layout_image.py build/layout/core.gds doc/img/core_layout.png

# pictures of the main leaf schematics for the documents
schematic-images:
	$(PYTHON) doc/schematic_image.py doc/img ota_main booster_n booster_p bootswitch bias:4200

meas-test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole, side by side
# Each run writes its own log, printed once all have ended, so their lines do not mix. The CPU
# time of each run counts every simulation that it waited for.
signoff: netlists layout
	@mkdir -p build; pids=; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config, log build/$$name.signoff.log ($$(date -u +%H:%M:%S))"; \
	    /usr/bin/time -q -f '%U %S' -o build/$$name.cpu signoff run $$config > build/$$name.signoff.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/$$name.signoff.log; \
	    read user system < build/$$name.cpu; \
	    echo "cpu: signoff run $$config, user $$user s, system $$system s"; \
	done; \
	echo "signoff runs ended $$(date -u +%H:%M:%S)"; exit $$status

test: meas-test signoff

# one bench at one corner while designing
sim: netlists layout
	signoff sim signoff/decabo.toml $(BENCH) --corner $(CORNER)

# stack headroom and booster ranges at the corners and crossings
op: netlists layout
	@set -e; mkdir -p build; for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/decabo.toml headroom --corner $$corner > build/headroom_$$corner.log; \
	    head -n 1 build/headroom_$$corner.log; \
	done

# shortest bench of each block at the crossings, outside CI
# CROSSING_BENCHES="pd_current wake_up" runs only those benches
crossings: netlists layout
	tclsh flow/crossings.tcl $(if $(CROSSING_BENCHES),--benches "$(CROSSING_BENCHES)")

# SFDR against input frequency at three corners, outside CI
sfdr-sweep: netlists layout
	tclsh flow/sfdr_sweep.tcl

# 30 fixed mismatch seeds on the drawn core, outside CI
mismatch: netlists layout
	tclsh flow/mismatch.tcl

# datasheet plots from the last full signoff run and the last SFDR sweep
plots:
	$(PYTHON) doc/plots.py build/signoff/decabo build/sfdr_sweep/sweep.csv

clean:
	rm -rf build spec
