# hoist

hoist is a Python sizing tool for nanopower analog circuits on SKY130. It measures gm/ID tables of both devices at every corner, sizes a cell against a written specification from those tables, writes the cell's netlist from the sizes file, and the same sizes file drives the cell's Magic layout. It uses only two devices of the PDK, `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, from `$PDK_ROOT/sky130A`. The block it is being proven on is a subthreshold rail-to-rail buffer that runs from a 1.2 V rail at about a microamp.

## The bias core

The first cell is `bias_core`, the self-biased current reference of the buffer. A PMOS delta-VGS pair (mb3 and mb4, ratio 4) sits across a PMOS resistor in triode (mb1, two series units whose gates sit on mb2, a diode of three such units that mb7 feeds with a copy of the reference current), and the b side of the pair sits in its own n-well tied to its source. An NMOS mirror closes the loop. A start-up branch injects current after a supply ramp, after pd falls and after a dip of the supply to about 0.6 V or below, and draws none once the loop conducts. With pd asserted, every branch is cut and the gate nodes are clamped to a rail. `doc/bias_core.md` describes the cell and its results.

| Port | Function |
|---|---|
| vdd | supply, 1.14 V to 1.26 V |
| vss | ground and substrate |
| pd | power-down, asserted high |
| isrc | reference current sourced from vdd (mb8) |
| isnk | reference current sunk to vss (mb9) |
| isnk2 | a second copy of the reference sunk to vss (mb12), for a rail that the boost must not reach |

The device sizes live in `cells/bias_core.sizes.json`. The netlist `cells/bias_core.spice` is generated from it and committed, and a test checks that it matches a fresh render. Edit the sizes file, never the netlist.

## The buffer

`make size` turns `spec/buffer.toml` into `cells/buffer.sizes.json`, the W, L and finger count of every device of the buffer, and `make netlist` writes `cells/buffer.spice` from it through the Jinja2 templates in `hoist/templates/`. The buffer takes the bias core as a subcell. Both files are committed, and CI checks that a fresh sizing and a fresh render give them back. `make check-predictions` holds the engine's predictions against ngspice. `doc/sizing.md` tells you how the engine works and how close its predictions come.

| Port | Function |
|---|---|
| vdd, vss | supply and ground |
| inp, inn | non-inverting and inverting inputs; tie inn to out for the unity-gain buffer |
| out | output |
| pd | power-down, asserted high |
| en | enable, asserted high; low turns the output stage off |
| boost_inh | boost inhibit, asserted high |

## Device tables

`make tables` sweeps `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` at the five corners of the specification, one ngspice process per corner, and writes CSV tables to `build/tables/`. `hoist.tables` looks up any column against any other in the manner of the gm/ID method. `make headroom` writes `doc/headroom.md`, which gives the margins of the input stage at every corner from those tables. `doc/tables.md` tells you how to use them.

## Getting started

Run both commands from the root of the repository.

| Command | What it does |
|---|---|
| `make` | Installs the Python packages, regenerates the netlists, draws the layout with Magic into `build/gds/bias_core.gds`, runs the sign-off and the hand calculation of the bias current, makes the device tables, checks `doc/headroom.md` against them, checks the committed buffer sizes against a fresh sizing and holds the predictions against ngspice and against the sign-off benches |
| `make test` | Installs the Python packages, makes the device tables if they are missing, and runs the pytest tests in `tests/` |

Both commands install the Python packages with `python3 -m pip install -e '.[test]'` the first time, which brings NumPy, SciPy, SymPy, Jinja2 and pytest. The CI script `.ci/run` makes the device tables, then runs the tests, the build, the sizing check, the sign-off, the hand calculation, the headroom check and the predictions check on a fresh machine, and prints `signoff/pending` whatever the verdict.

You also need these tools on your PATH.

| Tool | Used for |
|---|---|
| Python 3.11 with NumPy, SciPy, SymPy and Jinja2 | hoist itself |
| pytest | the tests |
| ngspice | the testbenches |
| Magic | the layout, DRC and extraction |
| netgen | LVS |
| KLayout | DRC |
| `signoff` | the sign-off |

`PDK_ROOT` must point at a folder that holds the sky130A PDK. hoist refuses a sizes file whose kit is not installed there.

## Other targets

| Target | What it does |
|---|---|
| `make netlist` | Writes `cells/bias_core.spice` and `cells/buffer.spice` from their sizes files with `python3 -m hoist netlist` |
| `make layout` | Draws `build/gds/bias_core.gds` from `layout/bias_core.tcl`, again whenever the sizes, the netlist or a layout script changes |
| `make benches` | Netlists the bench schematics in `xschem/` into `build/benches/` with batch xschem, and fails when xschem reports an error or writes no usable netlist |
| `make signoff` | Builds the netlist, layout and benches if needed, then runs `signoff run signoff/buffer.toml` |
| `make check-bias` | Compares the hand calculation of the bias current with the extracted bench at tt |
| `make tables` | Writes the device tables and the pair mismatch samples to `build/tables/` |
| `make headroom` | Writes `doc/headroom.md` from the tables |
| `make check-headroom` | Writes the report to `build/headroom.md` and fails when it differs from `doc/headroom.md` |
| `make bench-tables` | Times the tables against one ngspice operating point and prints the ratio (a benchmark, not a test) |
| `make size` | Sizes the buffer from `spec/buffer.toml` into `cells/buffer.sizes.json` and writes `build/buffer/predictions.json` |
| `make check-size` | Sizes afresh into `build/buffer/` and fails when the result differs from the committed sizes file |
| `make predict` | Writes the predictions of the committed sizes without a new search |
| `make check-predictions` | Compares the predictions with ngspice at tt and at the engine's worst corner |
| `make check-benches` | Compares the predictions at tt, and the settling times also at the worst corner, with the sign-off benches run on the schematic |
| `make bench-size` | Times `make size` against one ngspice operating point and prints the ratio (a benchmark, not a test) |
| `make clean` | Removes `build/` |

You can also run the netlist writer yourself, as `python3 -m hoist netlist SIZES -o OUT`. hoist checks the sizes file first. It stops with a message starting `hoist:` and exit status 1 when the file is missing or not valid JSON, names an unknown model, has a width or length off the 5 nm grid or below the minimum, has a length past the 20 um that the models cover, or names a kit that is not installed.

## Sign-off

The sign-off is the machine's `signoff` command. It is a tool that the project needs, not part of it. `make signoff` runs it on `signoff/buffer.toml`, which takes its limits from the locked specification in `signoff/buffer.limits.toml`. Its last line gives the verdict.

| Last line | Meaning |
|---|---|
| SIGNOFF PASS | Every check passed. Only this is signed off. |
| SIGNOFF OPEN | Everything that failed is listed in `signoff/pending`, and those items are still open. |
| SIGNOFF FAIL | A check failed that is not on the pending list. |
| SIGNOFF ERROR | The configuration can't be read. |

The full report of the last run is in `build/signoff/buffer/report.json`.

## Repository layout

| Folder | Contents |
|---|---|
| `cells/` | Sizes files and the netlists generated from them |
| `hoist/` | The sizing tool and its netlist templates |
| `layout/` | Magic Tcl scripts that draw each cell |
| `benches/` | SPICE testbenches that the sign-off runs |
| `signoff/` | Sign-off configuration, the locked limits and the list of open items |
| `spec/` | The buffer's sizing specification and the list of predictions that miss their tolerance |
| `tests/` | pytest tests and their input files |
| `doc/` | Design notes, the sizing guide and the generated headroom report |
