# Buffer benches

The buffer is a two-stage rail-to-rail amplifier in unity gain, biased from `bias_core` at about 10 nA. `doc/sizing.md` describes its stages and how the engine sizes them, and the README gives its ports. This guide tells you how its sign-off benches are drawn and run, and what they measured.

## Normal operation

Each bench is an xschem schematic in `xschem/`, drawn with xschem's own source, resistor and capacitor symbols around the symbol `xschem/buffer.sym`. `xschem/draw.py` types the schematics out from a short description of each bench, so you change a bench there and run `python3 xschem/draw.py`, never the `.sch` file. `make benches` netlists every schematic in batch into `build/benches/<bench>.spice`, and `signoff run signoff/buffer.toml` runs those decks at every corner. The netlists carry the schematic's absolute path, so they are built, not committed.

Every bench holds the buffer in unity gain, with en high and pd and boost_inh low on plain sources, a 1 Mohm load from out to a vdd/2 source and the load capacitor `{cload}`, 100 pF unless a row sets it. The buffer powers up from zero first. The transient benches ramp the supply over 1 ms and settle for 4 ms. The small-signal benches take their operating point from a 50 ms power-up transient (ngspice's `optran`), because a plain operating point can land on a state that the buffer never reaches from power-up.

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

## Dead samples

The load returns out to vdd/2, the input, so a buffer that does not run reads almost no offset and a few nA of supply current. The quiescent and offset benches therefore move the input to vdd/2 + 0.1 V in the same run, and print 1000 when out does not follow within 10 mV. The small-signal benches first check that out follows the input at 1 Hz, and print a figure past every limit when it does not. The openloop and loopgain benches print a gain of -180 dB and a phase margin of 0 for a loop that never crosses 0 dB.

## Checks

The tests in `tests/test_xschem_benches.py`, `tests/test_xschem_loop.py` and `tests/test_xschem_range.py` run each netlisted bench against behavioural stub buffers whose figures they work out in closed form, including dead stubs and stubs just past each limit. One test compares the loop-gain probe's phase margin on the real buffer at tt and 100 pF with the open-loop response through a DC-only feedback path, and fails beyond 3 degrees. `make check-benches` compares each bench figure at tt with the engine's prediction, with the tolerances of `make check-predictions` and the listed misses of `spec/prediction_misses.toml`.

## Results

The table is copied from `build/signoff/buffer/spec/table.md` of the `signoff run signoff/buffer.toml` in `.ci/run` on a fresh clone at commit 6693708. The buffer is not laid out yet, so every figure comes from the schematic netlist, and each row's layout item stays open in `signoff/pending`. The step, start-up and power-down benches are not drawn yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, unity gain, input at vdd/2, enabled, boost idle | at most 1.5 | 0.58122 | uA | sf | 0.44339 | 0.58122 | met on the schematic |
| DC open-loop gain into 1 Mohm, input common mode at vdd/2 | at least 70 | 80.017 | dB | ss_cold | 80.017 | 87.314 | met on the schematic |
| Phase margin of the unity-gain loop, by a loop-gain probe, at each load | at least 55 | 64.681 | deg | ff_hot cload=100p | 64.681 | 86.249 | met on the schematic |
| Input offset at vdd/2, sigma of 40 fixed-seed mismatch samples | at most 5 | 2.3881 | mV | tt, sigma of 40 samples | 2.3881 | 2.3881 | met on the schematic |
| Peak-to-peak offset change for input from 50 mV to vdd - 50 mV | at most 10 | 3.6307 | mV | ff_hot | 0.64454 | 3.6307 | met on the schematic |
| Output noise density at 1 kHz, unity gain, 100 pF | at most 10 | 0.87264 | uV/rtHz | ss_cold | 0.62279 | 0.87264 | met on the schematic (stretch) |
| DC rejection of the supply, unity gain | at least 60 | 48.34 | dB | fs | 48.34 | 56.326 | missed on the schematic (stretch) |
| DC rejection of the input common mode, measured for the datasheet | no limit | 70.267 | dB | tt | 47.745 | 81.709 | measured on the schematic (stretch) |
| Operation at 0.9 V: open-loop gain | at least 70 | 43.798 | dB | ss_cold vdd=0.9 | 43.798 | 72.168 | missed on the schematic (stretch) |
| Operation at 0.9 V: offset change for input from 50 mV to vdd - 50 mV | at most 10 | 205.69 | mV | ss_cold vdd=0.9 | 0.20939 | 205.69 | missed on the schematic (stretch) |

signoff notes that the operating points of the small-signal benches converged only by ngspice's transient fallback. That is the 50 ms power-up that these benches ask for on purpose, not a failed solve.

The supply rejection misses its stretch row at every corner, and the engine has no model of the path that sets it. At 0.9 V the open-loop gain falls short of 70 dB at tt, ss_cold and sf, and at ss_cold the output tops out near 0.64 V. The faults compensation_tenth and bias_width_triple_buffer fail the phase-margin and quiescent rows on the schematic in the same run.
