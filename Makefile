# Layouts, netlists, checks and sign-off of the idac6 and r2r6 libraries.

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout

PYTHON ?= python3
CELLS := idac6_unit idac6_array guard_ring_ptap guard_ring_ntap current_mirror_1x4 cascoded_mirror_1x4 \
	matched_pair_n idac6_bias idac6_switches idac6_drivers idac6 r2r6_buffer
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard santile/*.py santile/*/*.py)

.PHONY: all setup layout netlist rings rules signoff test sizing clean

all: layout netlist

# the Python package and its modules (klayout, numpy), and pytest for the tests, each installed
# only where this Python lacks it
PIP := $(PYTHON) -m pip install -q --disable-pip-version-check
setup:
	@$(PYTHON) -c 'import importlib.metadata as m, klayout.db, numpy; m.version("santile")' \
	  2>/dev/null || $(PIP) .
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PIP) pytest

layout: $(GDS)

# one KLayout run draws every cell. The kit's PCell library writes and deletes fixed-name
# files in the temporary folder, so runs that overlap (planted-fault builds) each get their own.
$(GDS) &: $(SOURCES)
	@mkdir -p build/tmp
	tmp=$$(mktemp -d build/tmp/klayout.XXXXXX) && \
	  TMPDIR=$$PWD/$$tmp klayout -zz -r santile/build.py -rd out=build/gds; \
	  status=$$?; rm -rf $$tmp; exit $$status

netlist: $(NETLISTS)

# xschem's exit code is not a verdict; the netlist file and its .subckt line are
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	-xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc \
	  --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/netlist $<
	@grep -qi '^\.subckt $* ' $@ || (echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1)

build/netlist/idac6.spice: $(filter-out xschem/idac6.sch,$(wildcard xschem/idac6_*.sch xschem/idac6_*.sym))

# own stand-in for lvs on the ring cells, which hold no device
rings: $(GDS) | setup
	$(PYTHON) -m santile.rules.ring build/gds/guard_ring_ptap.gds guard_ring_ptap ptap VSS
	$(PYTHON) -m santile.rules.ring build/gds/guard_ring_ntap.gds guard_ring_ntap ntap VDD

# own latch-up and wide-metal spacing measurements on every built cell; every cell is
# measured, and any failure fails the target
rules: $(GDS) | setup
	@status=0; for cell in $(CELLS); do \
	  echo "--- $$cell"; \
	  $(PYTHON) -m santile.rules.latchup build/gds/$$cell.gds $$cell || status=1; \
	  $(PYTHON) -m santile.rules.wide_space build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

# every configuration in signoff/ whole, one after the other; any failure fails the target
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: setup layout netlist rings rules
	@status=0; for config in $(CONFIGS); do \
	  echo "--- signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: setup netlist
	$(PYTHON) -m pytest -q tests

# the unit-cell sizing study; not part of CI
WORKERS ?= 2
sizing:
	$(PYTHON) doc/sizing_study.py --workers $(WORKERS)

clean:
	rm -rf build
