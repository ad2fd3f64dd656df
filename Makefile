# hoist build of the bias core and the device tables

PYTHON ?= python3

SIZES = cells/bias_core.sizes.json
NETLIST = cells/bias_core.spice
GDS = build/gds/bias_core.gds
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all install netlist layout signoff check-bias tables headroom check-headroom bench-tables test clean

TABLES = build/tables/.done

all: install netlist layout signoff check-bias tables check-headroom

# Python packages
# Install once per checkout; the stamp lives in build/ so that a clean clone installs again.
install: build/.installed

build/.installed: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -e '.[test]'
	@touch $@

# Netlist
netlist: $(NETLIST)

$(NETLIST): build/.installed $(SIZES) hoist/templates/bias_core.spice.j2 hoist/netlist.py hoist/sizes.py
	$(PYTHON) -m hoist netlist $(SIZES) -o $@

# Layout
# Magic can end with status 0 after a script error, so the old GDS is removed first and a missing one fails.
layout: $(GDS)

$(GDS): $(wildcard layout/*.tcl) $(SIZES) $(NETLIST)
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias_core.tcl </dev/null
	@test -s $@ || { echo "make: magic wrote no $@" >&2; exit 1; }

# Sign-off
signoff: netlist layout
	signoff run signoff/buffer.toml

# Hand calculation of the bias current against the extracted bench
check-bias: install netlist layout
	$(PYTHON) -m hoist.handcalc

# Device tables
# The stamp is written only once every corner and the mismatch run have been read back.
tables: $(TABLES)

$(TABLES): build/.installed hoist/sweep.py hoist/mismatch.py hoist/corners.py signoff/buffer.limits.toml
	$(PYTHON) -m hoist tables --out build/tables
	@touch $@

# Headroom report
headroom: $(TABLES)
	$(PYTHON) -m hoist headroom --tables build/tables -o doc/headroom.md

check-headroom: $(TABLES)
	$(PYTHON) -m hoist headroom --tables build/tables -o build/headroom.md
	diff -u doc/headroom.md build/headroom.md

# Table time against one operating point
bench-tables: install
	$(PYTHON) -m hoist.bench

# Tests
test: install
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
