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

The step bench times each edge against the output's final value, the mean of out over the last 50 us of the window, and reports the last time out crossed into the 8 mV band around it. Each window lasts 2 ms, more than three times the slowest unboosted step that the engine predicts (513 us at ss_cold), so an edge that gets no boost is still timed. A window that ends outside the band, or whose final value lies more than 50 mV from the input's level, prints its length, 2000 us, so the row fails and the run goes on.

The startup bench counts the buffer as started once out stays within 12 mV of the input, and then checks that out follows a 0.2 V move of the input to within 12 mV. start_us is counted from the end of the ramp and clamped at 0, and restart_us from the fall of pd. A buffer that never follows prints the 2000 us window.

The powerdown bench reads ipd_na and the clamped nodes over the last part of the pd pulse. pd_float_uv is the largest distance of a bias rail, cascode gate, gain node, boost node or core node from its nearer rail. idis_ua is the supply current with en low, read 2.5 ms to 3 ms after pd falls.

The step_idle bench and the after-figures of startup and powerdown catch a boost that stays on. step_idle waits 100 us after each edge, a hundred of the boost decay time constants that the engine predicts (0.90 us at most, at ss_cold), before it reads the current.

## Dead samples

The load returns out to vdd/2, the input, so a buffer that does not run reads almost no offset and a few nA of supply current. The quiescent and offset benches therefore move the input to vdd/2 + 0.1 V in the same run, and print 1000 when out does not follow within 10 mV. step_idle prints 1000 when out misses any of its edges by more than 10 mV, and powerdown prints 1000 for iq_after_enable_ua when out ends more than 12 mV from the input. The powerdown bench also prints 1000 for idis_ua unless the supply current after pd is back to at least half its value before the pulse, because a bias that has not restarted draws little. The small-signal benches first check that out follows the input at 1 Hz, and print a figure past every limit when it does not. The openloop and loopgain benches print a gain of -180 dB and a phase margin of 0 for a loop that never crosses 0 dB.

## Checks

The tests in `tests/test_xschem_benches.py`, `tests/test_xschem_loop.py`, `tests/test_xschem_range.py` and `tests/test_xschem_large.py` run each netlisted bench against behavioural stub buffers whose figures they work out in closed form, including dead stubs and stubs just past each limit. One test compares the loop-gain probe's phase margin on the real buffer at tt and 100 pF with the open-loop response through a DC-only feedback path, and fails beyond 3 degrees. `make check-benches` compares each bench figure at tt with the engine's prediction, and the settling times also at the worst corner, with the tolerances of `make check-predictions` and the listed misses of `spec/prediction_misses.toml`.

## Results

The table is copied from `build/signoff/buffer/spec/table.md` of the `signoff run signoff/buffer.toml` in `.ci/run` on a fresh clone at commit 842c19d, the buffer as sized for the unboosted rail. The buffer is not laid out yet, so every figure comes from the schematic netlist, and each row's layout item stays open in `signoff/pending`. The rows of the bias core are in `doc/bias_core.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, unity gain, input at vdd/2, enabled, boost idle | at most 1.5 | 0.61398 | uA | sf | 0.46525 | 0.61398 | met on the schematic |
| DC open-loop gain into 1 Mohm, input common mode at vdd/2 | at least 70 | 80.581 | dB | ss_cold | 80.581 | 87.96 | met on the schematic |
| Phase margin of the unity-gain loop, by a loop-gain probe, at each load | at least 55 | 64.379 | deg | ff_hot cload=100p | 64.379 | 86.301 | met on the schematic |
| Input offset at vdd/2, sigma of 40 fixed-seed mismatch samples | at most 5 | 2.3358 | mV | tt, sigma of 40 samples | 2.3358 | 2.3358 | met on the schematic |
| Peak-to-peak offset change for input from 50 mV to vdd - 50 mV | at most 10 | 3.0083 | mV | ff_hot | 0.66892 | 3.0083 | met on the schematic |
| 0.2 V to 1.0 V input step, time to stay within 1% (8 mV) of the final output | at most 40 | 75.169 | us | ss_cold cload=100p | 13.674 | 75.169 | missed on the schematic |
| 1.0 V to 0.2 V input step, time to stay within 1% (8 mV) of the final output | at most 40 | 86.163 | us | ss_cold cload=100p | 16.497 | 86.163 | missed on the schematic |
| Supply ramped from 0 V over 10 ms, input at vdd/2, time after the ramp until the output stays within 12 mV of the input | at most 1000 | 0 | us | tt | 0 | 0 | met on the schematic |
| Output noise density at 1 kHz, unity gain, 100 pF | at most 10 | 0.88635 | uV/rtHz | ss_cold | 0.62136 | 0.88635 | met on the schematic (stretch) |
| DC rejection of the supply, unity gain | at least 60 | 48.33 | dB | fs | 48.33 | 56.896 | missed on the schematic (stretch) |
| DC rejection of the input common mode, measured for the datasheet | no limit | 70.013 | dB | tt | 47.404 | 81.635 | measured on the schematic (stretch) |
| width | at most 200 |  | um |  |  |  | not measured (stretch) |
| height | at most 200 |  | um |  |  |  | not measured (stretch) |
| Operation at 0.9 V: open-loop gain | at least 70 | 44.332 | dB | ss_cold vdd=0.9 | 44.332 | 72.911 | missed on the schematic (stretch) |
| Operation at 0.9 V: offset change for input from 50 mV to vdd - 50 mV | at most 10 | 189.4 | mV | ss_cold vdd=0.9 | 0.17106 | 189.4 | missed on the schematic (stretch) |
| settling_rise_15us | at most 15 | 75.169 | us | ss_cold cload=100p | 13.674 | 75.169 | missed on the schematic (stretch) |
| settling_fall_15us | at most 15 | 86.163 | us | ss_cold cload=100p | 16.497 | 86.163 | missed on the schematic (stretch) |
| Supply current with the buffer powered down | at most 10 | 0.19694 | nA | ff_hot | 0.057959 | 0.19694 | met on the schematic (stretch) |
| The rising step with the boost inhibited, for comparison | no limit | 388.69 | us | tt cload=100p | 321.32 | 745.72 | measured on the schematic (stretch) |
| Peak supply current during the rising step | no limit | 74.663 | uA | tt cload=100p | 7.888 | 95.238 | measured on the schematic (stretch) |
| Time after a 0.5 ms pd pulse until the output stays within 12 mV of the input and follows a 0.2 V move | at most 1000 | 135.59 | us | ss_cold | 5.3362 | 135.59 | met on the schematic |
| Supply current with en low and the input 0.4 V below vdd/2, read once the bias is back after pd | at most 1.5 | 0.2447 | uA | ff_hot | 0.14246 | 0.2447 | met on the schematic |
| Mean supply current 1.5 ms to 2 ms after a 10 ms supply ramp, input at vdd/2 | at most 1.5 | 0.60542 | uA | sf | 0.46608 | 0.60542 | met on the schematic |
| Mean supply current 1.5 ms to 2 ms after pd falls, input at vdd/2 | at most 1.5 | 0.6276 | uA | sf | 0.4818 | 0.6276 | met on the schematic |
| Mean supply current 100 us to 150 us after en rises with the input 0.4 V below the output | at most 1.5 | 1.017 | uA | sf | 0.40078 | 1.017 | met on the schematic |
| Mean supply current 100 us to 150 us after a step to vdd/2 from 0.2 V and from 1.0 V, the larger, every one of 40 mismatch samples at tt | at most 1.5 | 1.5576 | uA | tt sample 1 | 0.79565 | 1.5576 | missed on the schematic |

signoff notes that the operating points of the small-signal benches converged only by ngspice's transient fallback. That is the 50 ms power-up that these benches ask for on purpose, not a failed solve.

The supply rejection misses its stretch row at every corner, and the engine has no model of the path that sets it. At 0.9 V the open-loop gain falls short of 70 dB at tt, ss_cold and sf, and at ss_cold the output tops out near 0.64 V.

Both steps miss 40 us at ss_cold only, where the detector fires late and lets go early (findings A5 and A6 of `doc/design_review.rst`). The boost source now takes its gate from the unboosted rail vbu, but the switch ms24 still sets the peak rather than the boost ratio (A3 and B2), and the peak runs from 7.9 uA at ss_cold to 95.2 uA at ff_hot. After a step to vdd/2, one of the 40 samples at tt still draws more than 1.5 uA 100 us later, 1.56 uA, where the boost decays roughly as 1/t (A4). No mode change left the boost on, and the disabled current stays at or below 0.24 uA.

In the same run all six faults were caught. compensation_tenth and bias_width_triple_buffer fail the phase-margin and quiescent rows on the schematic, and boost_ratio_zero fails `make check-predictions`, whose boosted step at tt takes the unboosted time without Ms26 and Ms26'. The settling rows can't judge that fault yet, since they miss at ss_cold without it.
