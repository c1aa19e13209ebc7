# Papwake build and run targets

SHELL := /bin/bash
CORNER ?= tt
TEMP ?=
PYTHON ?= python3
CONFIG := signoff/papwake.toml
CELLS := papwake_core papwake_latch papwake_startup papwake_header papwake_lvlshift
CORNERS := tt ss ff
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist test unit-test signoff sim-typ wake check-wake-args clean

all: netlist rtl

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

# TESTS
test: unit-test signoff

unit-test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# RUNS
sim-typ: all
	signoff sim $(CONFIG) wake --corner tt --samples 0

# Argument checks run before anything is built, so a bad corner or
# temperature stops at once with its reason.
check-wake-args:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make wake: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac
	@if [ -n "$(TEMP)" ]; then \
	  $(PYTHON) -c 'import sys; t = float(sys.argv[1]); sys.exit(0 if -40 <= t <= 125 else 1)' "$(TEMP)" 2>/dev/null || \
	  { echo "make wake: temperature '$(TEMP)' is not a number from -40 to 125 C" >&2; exit 2; }; fi

wake: check-wake-args all
	signoff sim $(CONFIG) wake --corner $(CORNER) --samples 0 $(if $(TEMP),--at temp=$(TEMP))

clean:
	rm -rf build

-include rtl/rules.mk
