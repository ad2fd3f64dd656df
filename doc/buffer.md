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
