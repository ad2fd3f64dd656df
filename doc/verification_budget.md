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

A run of `.ci/run` on a fresh clone at commit 6112d5f, pinned to 2 cores, took 609 s in all. Its sign-off took 138 s. The spec check took 28 s for 75 bench runs of the bias core: `bias_core_op` at the five corners, at the 20 supply and temperature crossings and for 40 mismatch samples at tt, and `bias_core_line` and `bias_core_startup` at the five corners. The three faults took 109 s.

With the buffer's small-signal benches, a run of `.ci/run` on a fresh clone at commit 6693708, pinned to 2 cores, took 1080 s. The sign-off took 362 s, of which the spec check took 235 s and the five faults 126 s. The benches of the buffer run on its schematic, each small-signal one after a 50 ms power-up transient, and `make check-benches` then took 135 s for its nine runs at tt, which now share the run of each load and take eight.

With the step, step_idle, startup and powerdown benches, a run of `.ci/run` on a fresh clone at commit af5672c, pinned to 2 cores, took 1043 s. The sign-off took 493 s, of which the spec check took 357 s and the six faults 135 s. The 40 mismatch samples of step_idle at tt are the largest new item. In `signoff sim` runs on this machine they took 226 s of core time in all (at commit 116197f, the same bench), and one run of the step bench about 12 s of one core with its 0.5 us time step. The fault boost_ratio_zero runs `make check-predictions` once more. `make check-benches` took 93 s, with the step bench at tt and at ss_cold added to its runs.

With the brown-out dip in `bias_core_startup`, the re-arm branch of the core and the unboosted rail of the buffer, a run of `.ci/run` on a fresh clone at commit 842c19d, pinned to 2 cores, took 1002 s. The sign-off took 459 s, of which the spec check took 343 s and the six faults 115 s. The dip adds 2.12 ms of simulated time to each run of `bias_core_startup`. `make check-predictions` took 62 s and `make check-benches` 100 s.

With the repaired boost stage, a run of `.ci/run` on a fresh clone at commit 38ccec5, pinned to 2 cores, took 1392 s. The sign-off took 692 s, of which the spec check took 515 s and the six faults 177 s. boost_ratio_zero is now judged on the settling row, so its build remakes the benches and signoff judges it on the step bench rather than by `make check-predictions`. The tests took 237 s, `make check-predictions` 81 s and `make check-benches` 141 s. The step bench and step_idle simulate a larger netlist than before, with the decay chain of 15 units and the second pair of replica loads.

The same work runs two to two and a half times as slowly on the AVX-512 host that ran commits adf5b2c and 5e1e58d, which differ from 38ccec5 only in the documents, the engine's BLAS setting and the pinned packages. Two runs of `.ci/run` on fresh clones there, pinned to 2 cores, took 3095 s at adf5b2c and 3475 s at 5e1e58d, which leaves 505 s and 125 s of the 60 minutes. The sign-off took 1610 s and 1848 s, of which the spec check took 1219 s and 1441 s and the six faults 391 s and 406 s. The tests took 508 s and 478 s, `make check-predictions` 131 s and 189 s, and `make check-benches` 320 s and 433 s. A third run, at 6ff152b, was stopped after 51 minutes in `make check-headroom`, with the sign-off at 1879 s and `make check-predictions` and `make check-benches` still to come, so it would have passed the 60 minutes. The pytest case that sized the buffer twice and compared both results with the committed file is therefore gone, since `make check-size` in CI makes the same comparison with one sizing. That case took 234 s in a run of the suite with `--durations` at 6ff152b, pinned to 2 other cores beside that CI run. At this host's rate the budget is spent, so more of the project's own runs have to be cut before a block adds benches.

Each wall time includes signoff's own start, the model load and the deck. The combined model library of the PDK loads in well under the 16 s that the plan assumed for `sky130.lib.spice` of `libs.tech/ngspice`, so a bench run costs seconds and the model load no longer dominates.

## Device tables and sizing

The device tables load the PDK's combined `sky130.lib.spice`, the same models as the sign-off benches. Each of the six table processes loads it once. `make bench-tables` at commit a2c2117 and `make bench-size` at commit 5ce3c52, each pinned to 2 cores, measured the following.

| Run | Cores | Wall time |
|---|---|---|
| One ngspice process that loads the models and solves one operating point | 2 | 3.9 s in each of the two runs |
| `make tables` work: five corner processes and the mismatch run, all started at once | 2 | 121.4 s, 30.9 operating points |
| `make size`: the engine's search over every corner | 2 | 26.5 s, 6.8 operating points |

`make check-headroom` then reads the tables back and writes the report on one core, in about a minute on this machine. `make check-predictions` runs six ngspice decks in turn at each of two corners, a power-up, two open-loop runs, a unity-gain run and two steps, in two to three minutes.

## Where the time goes in CI

`.ci/run` prints the wall time of each step (system tools, install, versions, tables, test, build, sizing check, sign-off, pending, hand check, headroom check, predictions check) and the total. The sign-off's fault eta_one runs `make check-predictions` twice, once on a clean copy and once with the patch. The pytest suite runs two kit decks in `tests/test_handcalc.py`, one model load each, runs ngspice without models against stub cells in the 35 cases of `tests/test_benches.py`, and in `tests/test_tables.py` runs a coarse table at tt beside one fresh deck, one model load each.

## Rules for new benches

You run every ngspice deck single-threaded, in its own folder, with a fixed seed. Your own simulations load the models once and run all their analyses in that process. When the sum of the budget passes 60 minutes, you cut the project's own runs first, never a row of the specification.
