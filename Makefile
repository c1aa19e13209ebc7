# Papwake build and run targets

SHELL := /bin/bash
CORNER ?= tt
TEMP ?=
PYTHON ?= python3
CONFIG := signoff/papwake.toml
CORE_CONFIG := signoff/papwake_core.toml
CELLS := papwake_core papwake_latch papwake_refsample papwake_startup papwake_header papwake_lvlshift
CORNERS := tt ss ff
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout layout-png lvs pex test unit-test signoff sim-typ wake check-wake-args clean

all: netlist rtl layout

# NETLISTS
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

# LAYOUT
# The core is drawn by layout/papwake_core.tcl, which places the bias, amplifier
# and trim cells that their own scripts draw.
layout: build/layout/papwake_core.gds

build/layout/papwake_core.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	CELL=papwake_core $(MAGIC) layout/build.tcl > build/layout/papwake_core.log 2>&1 || \
	  { tail -20 build/layout/papwake_core.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for papwake_core" >&2; exit 1; }

# The layout's picture in doc/ is made from the GDS by KLayout.
layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/papwake_core.gds doc/papwake_core_layout.png 1200x900

# The match and the capacitance-only extraction, then the extracted core alone.
lvs: layout netlist
	signoff extract $(CORE_CONFIG) papwake_core

pex: lvs
	signoff sim $(CORE_CONFIG) core --corner $(CORNER)

# TESTS
test: unit-test signoff

unit-test:
	$(PYTHON) -m pytest -q tests

# Both configurations run, and either failing fails the target.
signoff: all
	@status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run $(CORE_CONFIG) || status=1; \
	exit $$status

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
