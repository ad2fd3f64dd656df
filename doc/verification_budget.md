# Verification budget

This note gives the measured cost of the bias core's simulations and of the whole sign-off, so that you can price the benches that later blocks add. CI must finish within 60 minutes on a 2-core machine.

## Measured runs

All figures were measured on 2026-12-24 at commit 36d0004, on the extracted netlist at tt, with the run pinned to the cores given.

| Run | Cores | Wall time |
|---|---|---|
| One operating point of the bias core under `signoff sim` (a one-line `.op` deck) | 1 | 1.6 s to 2.1 s over three runs |
| One transient of the bias core under `signoff sim` (bench `bias_core_startup`, 14.5 ms of simulated time) | 1 | 2.7 s to 3.7 s over three runs |
| Bench `bias_core_op` under `signoff sim` (an operating point and a 5 ms transient) | all 8 | 2.6 s to 3.0 s over three runs |
| Whole `signoff run signoff/buffer.toml` (lock, DRC, LVS, extraction, 10 bench runs, 2 faults) | 2 | 22.9 s |

Each wall time includes signoff's own start, the model load and the deck. The combined model library of the PDK loads in well under the 16 s that the plan assumed for `sky130.lib.spice` of `libs.tech/ngspice`, so a bench run costs seconds and the model load no longer dominates.

## Device tables

The device tables load `sky130.lib.spice` of the PDK's ngspice folder, which still costs about 16 s per process. Each of the six table processes loads it once. `make bench-tables` at commit 83da348, pinned to 2 cores, measured the following.

| Run | Cores | Wall time |
|---|---|---|
| One ngspice process that loads the models and solves one operating point | 2 | 17.4 s |
| `make tables` work: five corner processes and the mismatch run, all started at once | 2 | 188.3 s |
| Ratio of the two | | 10.8 |

`make check-headroom` then reads the tables back and writes the report on one core, in about a minute on this machine.

## Where the time goes in CI

`.ci/run` prints the wall time of each step (system tools, install, versions, test, build, sign-off, pending, hand check, tables, headroom check) and the total. The pytest suite runs two kit decks in `tests/test_handcalc.py`, one model load each, runs ngspice without models against stub cells in the 18 cases of `tests/test_benches.py`, and in `tests/test_tables.py` runs a coarse table at tt beside one fresh deck, one model load each.

## Rules for new benches

You run every ngspice deck single-threaded, in its own folder, with a fixed seed. Your own simulations load the models once and run all their analyses in that process. When the sum of the budget passes 60 minutes, you cut the project's own runs first, never a row of the specification.
