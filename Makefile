# Papwake build and run targets

SHELL := /bin/bash
CORNER ?= tt
TEMP ?=
PYTHON ?= python3
CONFIG := signoff/papwake.toml
CELLS := papwake_core papwake_latch papwake_startup papwake_header papwake_lvlshift
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist rtl test sim-typ wake clean

all: netlist rtl

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

clean:
	rm -rf build

-include rtl/rules.mk
