# Bias core

`bias_core` is the self-biased current reference of the buffer. It follows the bias stage of "Low Noise Rail-To-Rail Amplifier Runs Fast At Ultra Low Currents And Targets Energy Harvesting" (Section III): a PMOS delta-VGS of about eta*VT*ln(b) sits across a PMOS resistor in triode, Mb1, and an NMOS mirror forces equal currents in the two branches. The reference then follows mobility and VT, and it needs no resistor layer.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.14 V to 1.26 V |
| vss | ground | ground and substrate |
| pd | input | power-down, asserted high |
| isrc | output | reference current sourced from vdd by mb8 |
| isnk | output | reference current sunk to vss by mb9 |

## Circuit

The pair is mb3 (one unit) and mb4 (four units, b = 4) of the same 4/2 PMOS. mb4 sits in its own n-well tied to its source ns, so its body effect does not cut delta-VGS. mb1 is six 0.42/8 PMOS units in series from vdd to ns with their gates on vss. mb5 and mb6 close the loop as an NMOS mirror, and mb8 and mb9 copy the reference out.

The start-up branch injects current into ng through ms2 while its gate st is high. A capacitor ms5 from vdd holds st near vdd during a supply ramp, and ms4 charges st while pd is asserted. Once the loop conducts, ms3 mirrors the reference and pulls st to vss, so ms2 turns off and the branch draws no current. The injector stays on for as long as the loop current is too small to pull st down against the ramp, so a start at too low a supply repeats itself until the loop holds. With pd asserted, mp3 clamps pg to vdd and mp6 clamps ng to vss, which cuts every branch, ms1 opens the injector path, and ms6 clamps the inner node of ms3. mb1 stays on, so ns and the inner nodes of mb1 sit at vdd. The bench bias_core_op prints how far the inner nodes lie from their nearer rail in that state.

The sizes live in `cells/bias_core.sizes.json`, and hoist writes `cells/bias_core.spice` from it through the template `hoist/templates/bias_core.spice.j2`.

| Device | Type | W (um) | L (um) | Units | Role |
|---|---|---|---|---|---|
| mb1 | pfet_01v8 | 0.42 | 8 | 6 in series | triode resistor, gates at vss |
| mb3 | pfet_01v8 | 4 | 2 | 1 | delta-VGS pair, unit side |
| mb4 | pfet_01v8 | 4 | 2 | 4 in parallel | delta-VGS pair, b side, own n-well |
| mb5, mb6 | nfet_01v8 | 1 | 4 | 1 each | NMOS mirror |
| mb8 | pfet_01v8 | 4 | 2 | 1 | source output |
| mb9 | nfet_01v8 | 1 | 4 | 1 | sink output |
| ms1, ms2 | nfet_01v8 | 0.42 | 1 | 1 each | start-up switch and injector |
| ms3 | nfet_01v8 | 0.42 | 8 | 2 in series | start-up release |
| ms4 | pfet_01v8 | 0.42 | 2 | 1 | start-up precharge under pd |
| ms5 | pfet_01v8 | 15 | 8 | 1 | start-up coupling capacitor |
| ms6 | nfet_01v8 | 0.42 | 2 | 1 | clamp of the inner node of ms3 under pd |
| mp1, mp2 | pfet_01v8, nfet_01v8 | 0.42 | 1 | 1 each | power-down inverter |
| mp3, mp6 | pfet_01v8, nfet_01v8 | 0.42 | 2 | 1 each | clamps of pg and ng |

## Layout

`layout/bias_core.tcl` draws the cell in Magic from the generated netlist, with Magic's own SKY130 device generators. Four rows stack from the south. The start-up and power-down devices share the first: ms3, ms6, ms2, ms1 and mp1 in a vdd well, with ms6 between the two ms3 units whose inner node it clamps, then ms4, mp2, mp6 and the capacitor ms5 in a vss ring. The mirror row is D mb5 mb6 mb7 mb9 D, with the diode mb6 between the two devices that copy it inside the loop. The mb1 and mb2 units alternate in one vdd well (D mb2 mb1 mb2 mb1 mb2 D), so that the triode resistor and the diode that sets its gate share a centroid, and the clamps mp4 and mp5 of pr and ns sit at the east end of that row. The pair is common-centroid (D mb4 mb4 mb3 mb4 mb4 D), with the mb4 groups in ns wells and mb3 in a vdd well, and mb8 and the clamp mp3 of pg follow it in a vdd well of their own. Devices wider than 14 um are split into fingers of 7 um or more, since the kit bins its models by width and narrower fingers would not simulate as the device of the netlist. PMOS groups sit in N+ tap rings and NMOS groups in a P+ ring on vss. The ports are metal3 pins on the south edge, and pg, ng, ns, pr and st carry plain labels for probing. The cell is 114.3 um wide and 49.9 um high, 5701 um², and the mirror row of 4/16 devices sets its width. Run `make layout` to write `build/gds/bias_core.gds`.

## Results

The table is copied from `build/signoff/buffer/spec/table.md` of `signoff run signoff/buffer.toml` at commit 7df2b37, on the extracted netlist at the five corners of the specification.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sink reference current into vdd/2 | at least 4.5, at most 23.7 | 5.3751 | nA | ss_cold | 5.3751 | 19.627 | met |
| Core supply current, the source output excluded | at most 92 | 38.682 | nA | ff_hot | 10.377 | 38.682 | met |
| Supply current with pd asserted | at most 0.62 | 0.024056 | nA | ff_hot | 0.0096918 | 0.024056 | met |
| Largest distance of an inner node from its nearer rail with pd asserted | at most 1000 | 41.137 | uV | ss_cold | 21.148 | 41.137 | met |
| Time after a 10 ms supply ramp until the reference is in band and the supply current above half its settled value | at most 1000 | 0 | us | tt | 0 | 0 | met |
| Time after pd falls until the reference is in band and the supply current above half its settled value | at most 1000 | 108.77 | us | ss_cold | 0 | 108.77 | met |

The same run gives the reference current at each corner (`build/signoff/buffer/spec/values.csv`).

| Corner | ib (nA) | Core supply (nA) | Restart (us) |
|---|---|---|---|
| tt | 11.99 | 23.48 | 9.8 |
| ss_cold | 5.38 | 10.38 | 108.8 |
| ff_hot | 19.63 | 38.68 | 11.4 |
| sf | 9.42 | 18.35 | 9.8 |
| fs | 14.62 | 28.76 | 0 |

The spread is 0.45 to 1.64 times the tt value. The core starts during the supply ramp at every corner, so the start-up figure is 0.

A 20-sample mismatch run at tt (`signoff sim signoff/buffer.toml bias_core_op --corner tt --samples 20`, extracted netlist, commit 7df2b37) gave ib from 9.64 nA to 14.19 nA with a sigma of 1.34 nA, and every sample started.

## Hand calculation

`make check-bias` compares a hand calculation of ib with the extracted `bias_core_op` bench at tt. It takes eta from the kit's model of the pair device (the slope of VSG over a factor of 9 in current at ib), forms delta-VGS = eta*VT*ln(b), and divides it by the triode resistance of mb1 that the kit's model gives with that delta-VGS across the six units. It fails when ib or delta-VGS lies more than 15% from the bench. At commit 7df2b37 it printed the following.

| Figure | Hand calculation | Extracted bench | Difference |
|---|---|---|---|
| eta | 2.138 | | |
| delta-VGS | 76.67 mV | 72.40 mV | +5.9% |
| R(mb1) | 6.179 Mohm | | |
| ib | 12.408 nA | 11.993 nA | +3.5% |

With eta set to 1 the same calculation gives 6.39 nA, 47% below the bench, and `tests/test_handcalc.py` checks that it lands outside the tolerance.

## Why the gate of Mb1 sits at vss

The review of the plan asked for the gate of Mb1 to follow the gate of a mirror, so that the threshold drops out of ib. An earlier revision of this cell (commit 54fdaae) did that: mb2, a diode of two series 0.42/8 units, set the gate of mb1, which was its triode output, with a b = 2 pair. Its corner spread was small, from 4.4 nA (ss_cold) to 9.7 nA (ff_hot) in `signoff sim signoff/buffer.toml bias_core_op --schematic` at each corner of that commit. At 1.14 V, though, the diode can only run in weak to moderate inversion, and that leaves the loop little gain margin at low current. The 20-sample mismatch run of that revision (`signoff sim signoff/buffer.toml bias_core_op --corner tt --schematic --samples 20` at commit 54fdaae) gave ib from 0.02 nA to 26.8 nA, so some samples never started. A larger loop gain needs the diode deeper in inversion, which needs more than the 1.2 V supply at tt. The cell therefore keeps the gate of Mb1 at vss with a b = 4 pair, which has ample loop gain, and builds mb1 from 0.42/8 units, which spread less over the corners in simulation than units of 2 um or 4 um. The spread stays open as review finding R9.
