# Buffer benches

The buffer is a two-stage rail-to-rail amplifier in unity gain, biased from `bias_core` at about 10 nA. `doc/sizing.md` describes its stages and how the engine sizes them, and the README gives its ports. This guide tells you how its sign-off benches are drawn and run, and what they measured.

## Normal operation

Each bench is an xschem schematic in `xschem/`, drawn with xschem's own source, resistor and capacitor symbols around the symbol `xschem/buffer.sym`. `xschem/draw.py` types the schematics out from a short description of each bench, so you change a bench there and run `python3 xschem/draw.py`, never the `.sch` file. `make benches` netlists every schematic in batch into `build/benches/<bench>.spice`, and `signoff run signoff/buffer.toml` runs those decks at every corner. The netlists carry the schematic's absolute path, so they are built, not committed.

Every bench holds the buffer in unity gain, with en high and pd and boost_inh low on plain sources unless the bench drives them, a 1 Mohm load from out to a vdd/2 source and the load capacitor `{cload}`, 100 pF unless a row sets it. The buffer powers up from zero first, with no initial state. The transient benches ramp the supply over 1 ms and settle for 4 ms, except startup, which ramps it over 10 ms. The small-signal benches take their operating point from a 50 ms power-up transient (ngspice's `optran`), because a plain operating point can land on a state that the buffer never reaches from power-up.

| Bench | Prints | Method |
|---|---|---|
| quiescent | iq_ua | supply current averaged over the last 0.5 ms at vdd/2 |
| offset | vos_mv | out - inp averaged at vdd/2, one mismatch sample per run |
| openloop | gain_db, ugf_khz | open loop at 1 mHz into the load, the loop closed at DC through a zero-volt probe that also injects the AC |
| loopgain | pm_deg, ugf_khz | Tian's double injection in the path from out to inn, at each load |
| offset_range | shift_mv, follow_gain_min | the input ramped from 50 mV to vdd - 50 mV over 1 s, the peak-to-peak of out - inp and the least small-signal gain along the way |
| psrr | psrr_db | 1 V of AC on vdd at 1 Hz |
| cmrr | cmrr_db | both inputs moved together at 1 Hz in the open-loop frame |
| noise | onoise_1k_uv | output noise density at 1 kHz into 100 pF |
| step | settle_rise_us, settle_fall_us, settle_rise_noboost_us, iboost_peak_ua | input stepped from 0.2 V to 1.0 V, back, and up again with boost_inh high, each edge followed by a 2 ms window, and the peak supply current of the first rise |
| step_idle | iq_after_step_ua | mean supply current 100 us to 150 us after a step to vdd/2 from 0.2 V and from 1.0 V, the larger of the two |
| startup | start_us, restart_us, iq_after_start_ua, iq_after_restart_ua | supply ramped over 10 ms with the input at vdd/2, a 2 ms window, a 0.5 ms pd pulse and another window, with the mean supply current over each window's last 0.5 ms |
| powerdown | ipd_na, pd_float_uv, idis_ua, iq_after_enable_ua | power-up with en low and the input 0.4 V below vdd/2, pd high for 5 ms, then en high after 3 ms |

## Large-signal timing

The step bench times each edge against the output's final value, the mean of out over the last 50 us of the window, and reports the last time out crossed into the 8 mV band around it. Each window lasts 2 ms, more than three times the slowest unboosted step that the engine predicts, so an edge that gets no boost is still timed. A window that ends outside the band, or whose final value lies more than 50 mV from the input's level, prints its length, 2000 us, so the row fails and the run goes on.

The startup bench counts the buffer as started once out stays within 12 mV of the input, and then checks that out follows a 0.2 V move of the input to within 12 mV. start_us is counted from the end of the ramp and clamped at 0, and restart_us from the fall of pd. A buffer that never follows prints the 2000 us window.

The powerdown bench reads ipd_na and the clamped nodes over the last part of the pd pulse. pd_float_uv is the largest distance of a bias rail, cascode gate, gain node, boost node or core node from its nearer rail. idis_ua is the supply current with en low, read 2.5 ms to 3 ms after pd falls.

The step_idle bench and the after-figures of startup and powerdown catch a boost that stays on. step_idle reads the current 100 us after each edge. The boost falls roughly as 1/t from the release, and the engine sizes its decay for a time constant of 60 us at tt at the instant the boost has fallen to ib, so at the wait the boost is below ib. Every input step of that bench, 0.4 V, fires the boost, so the row reads a real decay. A stub whose boost decays with a known time constant in `tests/test_xschem_large.py` reads within a few percent of its window mean, low by up to 3.4% of the boost at a 10 us decay, because ngspice's average takes only the points inside the window. That case is a listed miss of the tests.

## Dead samples

The load returns out to vdd/2, the input, so a buffer that does not run reads almost no offset and a few nA of supply current. The quiescent and offset benches therefore move the input to vdd/2 + 0.1 V in the same run, and print 1000 when out does not follow within 10 mV. step_idle prints 1000 when out misses any of its edges by more than 10 mV, and powerdown prints 1000 for iq_after_enable_ua when out ends more than 12 mV from the input. The powerdown bench also prints 1000 for idis_ua unless the supply current after pd is back to at least half its value before the pulse, because a bias that has not restarted draws little. The small-signal benches first check that out follows the input at 1 Hz, and print a figure past every limit when it does not. The openloop and loopgain benches print a gain of -180 dB and a phase margin of 0 for a loop that never crosses 0 dB.

## Checks

The tests in `tests/test_xschem_benches.py`, `tests/test_xschem_loop.py`, `tests/test_xschem_range.py` and `tests/test_xschem_large.py` run each netlisted bench against behavioural stub buffers whose figures they work out in closed form, including dead stubs and stubs just past each limit. One test compares the loop-gain probe's phase margin on the real buffer at tt and 100 pF with the open-loop response through a DC-only feedback path, and fails beyond 3 degrees. `make check-benches` compares each bench figure at tt with the engine's prediction, and the settling times also at the worst corner, with the tolerances of `make check-predictions` and the listed misses of `spec/prediction_misses.toml`.

## Results

The table is copied from `build/signoff/buffer/spec/table.md` of `signoff run signoff/buffer.toml` at commit 95de46f, the buffer as sized for the repaired boost stage. The buffer is not laid out yet, so every figure comes from the schematic netlist, and each row's layout item stays open in `signoff/pending`. The rows of the bias core are in `doc/bias_core.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, unity gain, input at vdd/2, enabled, boost idle | at most 1.5 | 0.75031 | uA | sf | 0.54652 | 0.75031 | met on the schematic |
| DC open-loop gain into 1 Mohm, input common mode at vdd/2 | at least 70 | 73.961 | dB | ss_cold | 73.961 | 85.429 | met on the schematic |
| Phase margin of the unity-gain loop, by a loop-gain probe, at each load | at least 55 | 63.518 | deg | ff_hot cload=100p | 63.518 | 87.403 | met on the schematic |
| Input offset at vdd/2, sigma of 40 fixed-seed mismatch samples | at most 5 | 2.8512 | mV | tt, sigma of 40 samples | 2.8512 | 2.8512 | met on the schematic |
| Peak-to-peak offset change for input from 50 mV to vdd - 50 mV | at most 10 | 2.837 | mV | ff_hot | 0.65612 | 2.837 | met on the schematic |
| 0.2 V to 1.0 V input step, time to stay within 1% (8 mV) of the final output | at most 40 | 24.768 | us | ss_cold cload=100p | 11.675 | 24.768 | met on the schematic |
| 1.0 V to 0.2 V input step, time to stay within 1% (8 mV) of the final output | at most 40 | 36.427 | us | ss_cold cload=100p | 10.612 | 36.427 | met on the schematic |
| Supply ramped from 0 V over 10 ms, input at vdd/2, time after the ramp until the output stays within 12 mV of the input | at most 1000 | 0 | us | tt | 0 | 0 | met on the schematic |
| Output noise density at 1 kHz, unity gain, 100 pF | at most 10 | 1.3301 | uV/rtHz | ss_cold | 0.72628 | 1.3301 | met on the schematic (stretch) |
| DC rejection of the supply, unity gain | at least 60 | 43.548 | dB | ss_cold | 43.548 | 69.838 | missed on the schematic (stretch) |
| DC rejection of the input common mode, measured for the datasheet | no limit | 46.727 | dB | tt | 39.376 | 67.414 | measured on the schematic (stretch) |
| width | at most 200 |  | um |  |  |  | not measured (stretch) |
| height | at most 200 |  | um |  |  |  | not measured (stretch) |
| Operation at 0.9 V: open-loop gain | at least 70 | 39.089 | dB | ss_cold vdd=0.9 | 39.089 | 69.343 | missed on the schematic (stretch) |
| Operation at 0.9 V: offset change for input from 50 mV to vdd - 50 mV | at most 10 | 234.43 | mV | ss_cold vdd=0.9 | 0.18533 | 234.43 | missed on the schematic (stretch) |
| settling_rise_15us | at most 15 | 24.768 | us | ss_cold cload=100p | 11.675 | 24.768 | missed on the schematic (stretch) |
| settling_fall_15us | at most 15 | 36.427 | us | ss_cold cload=100p | 10.612 | 36.427 | missed on the schematic (stretch) |
| Supply current with the buffer powered down | at most 10 | 0.15406 | nA | ff_hot | 0.061408 | 0.15406 | met on the schematic (stretch) |
| The rising step with the boost inhibited, for comparison | no limit | 431.51 | us | tt cload=100p | 391.81 | 826.06 | measured on the schematic (stretch) |
| Peak supply current during the rising step | no limit | 35.587 | uA | tt cload=100p | 14.391 | 43.913 | measured on the schematic (stretch) |
| Time after a 0.5 ms pd pulse until the output stays within 12 mV of the input and follows a 0.2 V move | at most 1000 | 80.004 | us | ss_cold | 6.307 | 80.004 | met on the schematic |
| Supply current with en low and the input 0.4 V below vdd/2, read once the bias is back after pd | at most 1.5 | 0.32058 | uA | ff_hot | 0.19006 | 0.32058 | met on the schematic |
| Mean supply current 1.5 ms to 2 ms after a 10 ms supply ramp, input at vdd/2 | at most 1.5 | 0.74926 | uA | sf | 0.54722 | 0.74926 | met on the schematic |
| Mean supply current 1.5 ms to 2 ms after pd falls, input at vdd/2 | at most 1.5 | 0.75731 | uA | sf | 0.5577 | 0.75731 | met on the schematic |
| Mean supply current 100 us to 150 us after en rises with the input 0.4 V below the output | at most 1.5 | 0.86258 | uA | fs | 0.71101 | 0.86258 | met on the schematic |
| Mean supply current 100 us to 150 us after a step to vdd/2 from 0.2 V and from 1.0 V, the larger, every one of 40 mismatch samples at tt | at most 1.5 | 1.478 | uA | tt sample 1 | 0.7215 | 1.478 | met on the schematic |

signoff notes that the operating points of the small-signal benches converged only by ngspice's transient fallback. That is the 50 ms power-up that these benches ask for on purpose, not a failed solve.

Every binding row is met on the schematic, the settling rows at every corner with 24.8 us (rising) and 36.4 us (falling) at ss_cold. The supply current after a step to vdd/2 stays within 1.5 uA in every one of the 40 samples, but with 22 nA to spare in sample 1, whose idle current is the highest of the 40. The engine resized the amplifier for the new boost stage, and the stretch rows of noise, supply rejection and 0.9 V operation lie further from their limits than before. No mode change left the boost on.

In the same run all six faults were caught. boost_ratio_zero, which leaves out ms26 and ms26p, now fails the rising-step row on the schematic at every corner. The table gives both designs' step times from that run.

| Corner | Rising, clean (us) | Rising, boost_ratio_zero (us) | Falling, clean (us) | Falling, boost_ratio_zero (us) |
|---|---|---|---|---|
| tt | 12.8 | 431.8 | 11.3 | 362.2 |
| ss_cold | 24.8 | 826.5 | 36.4 | 669.8 |
| ff_hot | 11.7 | 392.2 | 13.5 | 389.7 |
| sf | 14.7 | 487.8 | 13.6 | 431.2 |
| fs | 11.7 | 404.2 | 10.6 | 328.3 |

## Step study

The decay of the boost must be slow enough that the output's gate nodes follow the falling bias at ff_hot, and fast enough that the boosted buffer's offset (B4 of `doc/design_review.rst`) is shed within 40 us at ss_cold and that the supply current is back at the wait. The table gives the worst step time and the worst of the 40 samples of row quiescent_after_step for three chain lengths, with everything else as committed (`signoff sim` of the step and step_idle benches on the schematic).

| Decay units | Decay time constant at tt, engine (us) | Worst step (us) | Where | Worst sample after a step (uA) | Verdict |
|---|---|---|---|---|---|
| 14 | 56.0 | 69.0 | falling, ff_hot | 1.414 | settling missed |
| 15 | 60.8 | 36.4 | falling, ss_cold | 1.478 | met, committed |
| 16 | 65.7 | 36.6 | falling, ss_cold | 1.502 | quiescent after a step missed |

With 20 units a scratch step deck on a copy of the committed netlist gave 44.3 us for the rising step at ss_cold. Before the chain, three decays were tried on scratch copies of the schematic with the sizes of the previous resize: the diode ms25 left on vbb with a constant sink beside it, the held vbb with a constant sink, and the held vbb with a chain. With a sink the output wandered 11 mV to 26 mV from its final level while the boost decayed, past the 8 mV band at tt and ff_hot, and only the chain settled every corner.

## Crossing study

The step bench was run once outside CI at the twenty crossings of each process with -40 C and 85 C and 1.14 V and 1.26 V (`signoff sim signoff/buffer.toml step --schematic --at temp=-40,85 --at vdd=1.14,1.26`, at commit 95de46f). The process column names the corner whose process the run took.

| Process | Temperature (C) | vdd (V) | Rising step (us) | Falling step (us) | Peak supply current (uA) |
|---|---|---|---|---|---|
| tt | -40 | 1.14 | 22.2 | 31.7 | 16.4 |
| tt | -40 | 1.26 | 14.6 | 14.5 | 28.5 |
| tt | 85 | 1.14 | 14.6 | 14.6 | 32.6 |
| tt | 85 | 1.26 | 12.5 | 12.5 | 38.1 |
| ss | -40 | 1.14 | 24.8 | 36.4 | 14.4 |
| ss | -40 | 1.26 | 17.0 | 17.4 | 24.8 |
| ss | 85 | 1.14 | 15.8 | 15.1 | 30.6 |
| ss | 85 | 1.26 | 13.6 | 13.0 | 35.5 |
| ff | -40 | 1.14 | 20.9 | 27.7 | 18.5 |
| ff | -40 | 1.26 | 12.7 | 12.6 | 31.4 |
| ff | 85 | 1.14 | 14.1 | 15.9 | 34.9 |
| ff | 85 | 1.26 | 11.7 | 13.5 | 39.7 |
| sf | -40 | 1.14 | 53.2 | 53.5 | 9.2 |
| sf | -40 | 1.26 | 17.1 | 18.4 | 24.6 |
| sf | 85 | 1.14 | 16.7 | 15.5 | 26.7 |
| sf | 85 | 1.26 | 14.2 | 12.8 | 31.6 |
| fs | -40 | 1.14 | 24.1 | 22.0 | 23.8 |
| fs | -40 | 1.26 | 12.9 | 12.7 | 34.1 |
| fs | 85 | 1.14 | 13.7 | 17.0 | 39.4 |
| fs | 85 | 1.26 | 11.2 | 14.7 | 44.3 |

Nineteen crossings settle within 40 us. At sf, -40 C and 1.14 V both steps take some 53 us, where the boost peaks at only 9.2 uA. That crossing misses the settling rows, and `signoff/pending` lists it. A cushion on settling in the engine must reach it.
