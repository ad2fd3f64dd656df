# Device tables

The device tables are the measured ground of every size that hoist chooses. They hold the gm/ID data of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` at the five corners of `signoff/buffer.limits.toml`, each corner at its own temperature, and they are read through `hoist.tables`.

## Making the tables

Run `make tables`. It starts one ngspice process per corner and one mismatch process at tt, all at once, each single-threaded in its own folder under `build/tables/run/`. Each process loads `sky130.lib.spice` from the PDK's combined folder once, the same models that the sign-off benches load, and runs all its sweeps. The CSV files go to `build/tables/` and are never committed.

| File | Contents |
|---|---|
| `nfet_01v8_CORNER.csv`, `pfet_01v8_CORNER.csv` | One row per bias point of one 1 um finger |
| `pfet_capacitor_CORNER.csv` | Gate capacitance per um2 of a 5 x 5 um pfet_01v8 against its gate-to-well voltage |
| `pfet_01v8_narrow_CORNER.csv` | Triode current of one 0.42 x 10 um pfet_01v8 unit against its gate and body voltages |
| `pfet_01v8_saturated_CORNER.csv` | Current of the same unit at six drain voltages from 0.2 V to 1.26 V, against its gate and body voltages |
| `pfet_01v8_pair_CORNER.csv` | Current of one 8 x 4 um pfet_01v8, the pair device of the bias core, against its gate and drain voltages |
| `nfet_01v8_mirror_CORNER.csv` | Current of one 4 x 16 um nfet_01v8, the mirror device of the bias core, against its gate and drain voltages |
| `mismatch.csv` | Offsets of 40 diode-connected pairs at each of four sizes per device, tt mismatch models, seed 1 |

The grid is set by `sweep.FULL` in `hoist/sweep.py`. It covers VGS from 0 V to 1.26 V in 10 mV steps, nine lengths from 0.15 um to 8 um, drain voltages from 10 mV up to the corner's supply, and body voltages from 0.4 V forward to 1.26 V reverse. The smallest drain voltage holds the triode rows of the bias resistor. The decks lower ngspice's junction conductance floor to 1e-15 S, because the default of 1e-12 S would pass 1 pA per um at vdd and hide the off-state current of a cold device.

All voltages in the tables are magnitudes, so a pfet row reads like an nfet row. A positive vsb is reverse body bias and a negative one is forward bias.

| Column | Meaning | Unit |
|---|---|---|
| l, vds, vsb, vgs | Bias point | um, V |
| id_w | Channel current per width | A/um |
| idrain_w | Current at the drain terminal per width, junction leakage included | A/um |
| gm_id, gds_id, gmb_id | Conductances over the channel current | 1/V |
| vth, vdsat | Threshold and saturation voltage of the model | V |
| cgg_w | Total gate capacitance per width, overlap included | F/um |
| cgs_w, cgd_w | Gate-source and gate-drain capacitance per width, overlap included | F/um |
| cdb_w, csb_w | Drain and source junction capacitance per width, with 0.29 um of diffusion | F/um |
| iwell_w | Current drawn from the body terminal per width, positive under forward bias | A/um |
| sth_w | Channel thermal noise of the drain current per width | A2/Hz/um |
| sfl_w | Flicker noise of the drain current at 1 Hz per width | A2/Hz/um |

## Looking up a value

You load one device at one corner and ask for any column at a length, a drain voltage and a body voltage, giving either vgs or one other column.

```python
from hoist import tables

pfet = tables.load("pfet_01v8", "ss_cold")
vsg = pfet.lookup("vgs", l=0.15, vds=0.9, vsb=-0.25, id_w=0.33e-9)
gm_id = pfet.lookup("gm_id", l=0.15, vds=0.9, vsb=0.0, id_w=2.5e-9)
current = pfet.lookup("id_w", l=0.5, vds=0.6, vsb=0.0, vgs=0.4)
corner, margin = tables.worst({"tt": 0.12, "ss_cold": -0.04}, "least")
```

Between grid points the lookup interpolates linearly, on a log scale for id_w and the noise columns and for the length. When you give a column other than vgs, the lookup inverts it along the stretch of the gate sweep that is monotonic up to 1.26 V. A short pfet has a hump in gm/ID in weak inversion, so a gm/ID value below the hump is refused with a message that says so. A point outside the grid, an unknown column or a value that the curve never reaches raises `TablesError` with the device, the corner and the range. `tables.worst` gives the corner of the least or the greatest figure and refuses an empty or non-finite set.

## Errors

`make tables` stops with a message starting `hoist:` and exit status 1 when the kit is not installed under `$PDK_ROOT` (the tests use the made-up kit `nokit`), when a corner is unknown, when an ngspice process fails or ends without its closing line, or when an output file is missing or has the wrong shape. Loading a table fails on a missing file, a row with the wrong number of values, a value that is not a number, a missing column, and a grid with a point missing or repeated.

## How the tables are checked

`tests/test_tables.py` regenerates tt on a coarse grid and runs a separate deck that sets each bias point with its own ideal sources. It compares ID, gm and gds at four grid points, two off-grid points, the well current under forward bias, the gate capacitance from an AC current, the noise of one device, the VSG of a pair device with its source driven at the bottom of the input range, the current of two narrow units in series with their gates 1.04 V below vdd and 72 mV across them, a diode of three narrow units fed with 10 nA, the VSG of the pair device as a diode at 10 nA, and the copy of the mirror device at 83 mV of its drain against one at 460 mV. The tolerances are written in that file. Two cases are listed misses that do not fail CI. A deep-subthreshold pfet at L = 0.7 um lies 18% off in current between the 0.5 um and 1 um rows, which is about 6 mV in VSG. The gate voltage found at the simulated current of the same point is checked separately and passes. The diode of three narrow units, integrated over its whole drop as one triode chain, comes out some 6% high, and passes with its bottom unit from the saturated rows, as the engine takes it. `tests/test_lookup.py` checks the lookup and its errors on a synthetic device whose interpolated values are known exactly.

## Limits of the tables

The tables hold one finger width. A device drawn with another finger width is not described by them, because the kit bins its models by width and the threshold differs from bin to bin. The exceptions are the devices of the bias core, whose current the loop amplifies, so that an error of a few millivolts in any of them moves ib by several percent. Each corner process also sweeps them as drawn, each on its own sources:

- The 0.42 x 10 um unit of mb1 and mb2, in triode with 10 mV from drain to source, over its gate voltage and over its body voltage in 20 mV steps, into `pfet_01v8_narrow_<corner>.csv`. `tables.load_narrow` reads it. The chains of mb1 and of the upper units of mb2 integrate these rows over their channel potential.
- The same unit at six drain voltages that saturate it, into `pfet_01v8_saturated_<corner>.csv`. The bottom unit of the diode mb2 takes its current from these rows, since across a saturated channel the integral of the triode rows gives some 20% more than the kit.
- The 8 x 4 um pair device of mb3 and mb4, over its gate and drain voltages with its source and body together, into `pfet_01v8_pair_<corner>.csv`. Scaled from a 1 um finger at the same length and density, its VSG comes out 80 mV to 93 mV low.
- The 4 x 16 um mirror device of mb5, mb6 and mb7, likewise, into `nfet_01v8_mirror_<corner>.csv`. The 1 um rows stop at L = 8 um, and the copies of mb5 and mb7 need the drain voltage in 10 mV steps up to 0.2 V, where a weak-inversion copy still leaves saturation.

`headroom.load_rows` reads all four and refuses a file of another length. The bias current of `doc/headroom.md` and of the sizing engine comes from them, and the engine refuses a core whose mb1 to mb7 have other sizes. Draw any other device from whole 1 um fingers when you want the tables to predict it.

The core rows add about 13 s to each corner process, and `make tables` takes about a minute on six processes.

`make bench-tables` prints the time of all six table processes as a ratio to one ngspice process that loads the same models and solves one operating point.
