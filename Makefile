# Decabo

CELLS := ota_main booster_n booster_p bias cmfb tgate bootswitch clkbuf
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
BENCH ?= sine
CORNER ?= tt
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout layout-image schematic-images test meas-test signoff sim op crossings mismatch plots clean

all: netlists
	signoff sim signoff/decabo.toml sine --corner tt

# leaf-cell netlists from xschem
netlists:
	tclsh flow/netlist.tcl build/xschem $(CELLS)

# drawn core from its Magic script, GDS under build/layout
layout: netlists
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > core.log 2>&1 \
	    || { tail -n 30 core.log; exit 1; }
	grep -E '^(ota_main|booster_n|booster_p|core_array|core):' build/layout/core.log
	test -s build/layout/core.gds

# picture of the drawn core for the datasheet
layout-image: layout
	$(PYTHON_EXE) doc/layout_image.py build/layout/core.gds doc/img/core_layout.png

# pictures of the main leaf schematics for the documents
schematic-images:
	$(PYTHON) doc/schematic_image.py doc/img ota_main booster_n booster_p

meas-test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: netlists layout
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    echo "signoff run $$config"; \
	    signoff run $$config; \
	done

test: meas-test signoff

# one bench at one corner while designing
sim: netlists layout
	signoff sim signoff/decabo.toml $(BENCH) --corner $(CORNER)

# stack headroom and booster ranges at the corners and crossings
op: netlists
	@set -e; mkdir -p build; for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/decabo.toml headroom --corner $$corner > build/headroom_$$corner.log; \
	    head -n 1 build/headroom_$$corner.log; \
	done

# shortest bench of each block at the crossings, outside CI
crossings: netlists
	tclsh flow/crossings.tcl

# 30 fixed mismatch seeds on the drawn core, outside CI
mismatch: netlists layout
	tclsh flow/mismatch.tcl

# datasheet plots from the last full signoff run
plots:
	$(PYTHON) doc/plots.py build/signoff/decabo

clean:
	rm -rf build spec
