# hoist build of the bias core, the device tables and the buffer

PYTHON ?= python3

SIZES = cells/bias_core.sizes.json
NETLIST = cells/bias_core.spice
BUFFER_SIZES = cells/buffer.sizes.json
BUFFER = cells/buffer.spice
PREDICTIONS = build/buffer/predictions.json
TEMPLATES = $(wildcard hoist/templates/*.j2)
GDS = build/gds/bias_core.gds
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all install netlist layout benches check-benches signoff check-bias tables headroom check-headroom bench-tables size check-size predict check-predictions bench-size test clean

TABLES = build/tables/.done

all: install netlist layout signoff check-bias tables check-headroom check-size check-predictions check-benches

# Python packages
# Install once per checkout; the stamp lives in build/ so that a clean clone installs again.
install: build/.installed

build/.installed: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -e '.[test]'
	@touch $@

# Netlist
netlist: $(NETLIST) $(BUFFER)

$(NETLIST): build/.installed $(SIZES) $(TEMPLATES) hoist/netlist.py hoist/sizes.py
	$(PYTHON) -m hoist netlist $(SIZES) -o $@

$(BUFFER): build/.installed $(BUFFER_SIZES) $(SIZES) $(TEMPLATES) hoist/netlist.py hoist/sizes.py
	$(PYTHON) -m hoist netlist $(BUFFER_SIZES) -o $@

# Layout
# Magic can end with status 0 after a script error, so the old GDS is removed first and a missing one fails.
layout: $(GDS)

$(GDS): $(wildcard layout/*.tcl) $(SIZES) $(NETLIST)
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias_core.tcl </dev/null
	@test -s $@ || { echo "make: magic wrote no $@" >&2; exit 1; }

# Benches
# xschem ends with status 0 after a malformed schematic or a missing symbol, so netlist.sh reads its log and the netlist.
BENCH_SCHEMATICS = $(wildcard xschem/*.sch)
BENCH_DECKS = $(BENCH_SCHEMATICS:xschem/%.sch=build/benches/%.spice)

benches: $(BENCH_DECKS)
	@test -n "$(BENCH_DECKS)" || { echo "make: no bench schematics in xschem/" >&2; exit 1; }

build/benches/%.spice: xschem/%.sch xschem/netlist.sh xschem/xschemrc $(wildcard xschem/*.sym)
	xschem/netlist.sh $< $(@D)

# Sign-off
signoff: netlist layout benches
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

# Sizing
# The sizes file is committed; check-size sizes afresh into build/ and fails when the two differ.
size: $(TABLES)
	$(PYTHON) -m hoist size -o $(BUFFER_SIZES) --predictions $(PREDICTIONS)

check-size: $(TABLES)
	$(PYTHON) -m hoist size -o build/buffer/fresh.sizes.json --predictions build/buffer/fresh.predictions.json
	diff -u $(BUFFER_SIZES) build/buffer/fresh.sizes.json

# Predictions of the committed sizes against ngspice
# An engine that can't predict the committed sizes, such as a bias core with no current, fails the check too.
predict: $(TABLES)
	$(PYTHON) -m hoist predict $(BUFFER_SIZES) -o $(PREDICTIONS)

check-predictions: $(TABLES) $(BUFFER)
	@$(PYTHON) -m hoist predict $(BUFFER_SIZES) -o $(PREDICTIONS) || { echo "check-predictions: FAIL the engine made no predictions of $(BUFFER_SIZES)"; exit 1; }
	$(PYTHON) -m hoist.check --predictions $(PREDICTIONS) --netlist $(BUFFER)

# Predictions of the committed sizes against the sign-off benches at tt
check-benches: predict $(BUFFER) benches
	$(PYTHON) -m hoist.benchcheck --predictions $(PREDICTIONS)

# Sizing time against one operating point
bench-size: $(TABLES)
	$(PYTHON) -m hoist.bench --size

# Table time against one operating point
bench-tables: install
	$(PYTHON) -m hoist.bench

# Tests
# The sizing tests read the device tables, so a fresh checkout makes them first.
test: install $(TABLES)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
