# Decabo

CELLS := ota_main booster_n booster_p bias cmfb tgate clkbuf
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
BENCH ?= sine
CORNER ?= tt
PYTHON ?= python3

.PHONY: all netlists drawn test meas-test signoff sim op crossings plots clean

all: netlists
	signoff sim signoff/decabo.toml sine --corner tt

# leaf-cell netlists from xschem
netlists:
	tclsh flow/netlist.tcl build/xschem $(CELLS)

# schematics typed by their generator, for the rebuilt check
drawn:
	mkdir -p build/drawn
	$(PYTHON) xschem/draw_cells.py build/drawn
	$(PYTHON) xschem/draw_bias.py build/drawn
	$(PYTHON) xschem/draw_clkbuf.py build/drawn

meas-test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: netlists drawn
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    echo "signoff run $$config"; \
	    signoff run $$config; \
	done

test: meas-test signoff

# one bench at one corner while designing
sim: netlists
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

# datasheet plots from the last full signoff run
plots:
	$(PYTHON) doc/plots.py build/signoff/decabo

clean:
	rm -rf build spec
