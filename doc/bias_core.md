# Bias core

`bias_core` is the self-biased current reference of the buffer. It follows the bias stage of "Low Noise Rail-To-Rail Amplifier Runs Fast At Ultra Low Currents And Targets Energy Harvesting" (Section III): a PMOS delta-VGS of about eta*VT*ln(b) sits across a PMOS resistor in triode, Mb1, and an NMOS mirror forces equal currents in the branches. The gate of Mb1 sits on a diode of the same PMOS units that carries the reference current, so the threshold drops out of ib, which then follows mobility and VT. The cell needs no resistor layer.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.14 V to 1.26 V |
| vss | ground | ground and substrate |
| pd | input | power-down, asserted high |
| isrc | output | reference current sourced from vdd by mb8 |
| isnk | output | reference current sunk to vss by mb9 |
| isnk2 | output | a second copy of the reference sunk to vss by mb12 |

## Circuit

The pair is mb3 (one unit) and mb4 (four units, b = 4) of the same 8/4 PMOS. mb4 sits in its own n-well tied to its source ns, so its body effect does not cut delta-VGS. mb1 is two 0.42/10 PMOS units in series from vdd to ns. Its gates sit on pr, the gate and drain of mb2, three more 0.42/10 units in series from vdd. mb7 copies the reference into mb2, so pr sits one diode drop of mb2 below vdd and the overdrive of mb1 follows that of mb2 rather than the supply. mb5, mb6 and mb7 form the NMOS mirror, and mb8, mb9 and mb12 copy the reference out. The buffer feeds its unboosted PMOS rail from mb12, so that rail carries ib alone while the boost raises the others.

In weak inversion the conductance of mb1 grows in proportion to the current of mb2, so the loop alone does not fix ib there. Its gain at low current is (S1/S2)(1 - b^-eta), about 1.25 for these sizes, which makes the zero-current state unstable. The current settles where mb2 enters moderate inversion. A larger S1/S2 or b pushes that point deeper, which the 1.14 V supply at ss_cold does not leave room for, since pr then falls to within 80 mV of vss and mb7 leaves saturation. The loop gain that the headroom allows also amplifies errors in the mirror. That is why the mirror devices are long (4/16) and the pair is large (8/4), and why ib still moves with the supply and over mismatch more than the threshold alone would make it.

The start-up branch injects current into ng through the PMOS ms2 while its gate st is low, and ms1 cuts that path while pd is asserted. The capacitor ms5 holds st near vss while the supply ramps, and ms4 discharges st while pd is asserted. Once the loop conducts, ms3, a weak PMOS copy of the reference, charges st towards vdd and turns the injector off. The ratio of ms5 to ms3 sets how far the core has risen when the injector lets go. With half the ratio (ms3 of two 0.42/16 units and an 8/8 capacitor) the injector let go during the ramp with the core at about 0.3 nA, and at ss_cold taking 20 fF of wiring off st on the extracted netlist delayed the start by 5.6 ms. With the sizes below the start stays at 0 us at ss_cold and at sf, -40 C, 1.14 V after 1 ms, 10 ms and 100 ms ramps on the extracted netlist (`signoff sim signoff/buffer.toml bias_core_startup --corner C --at ramp=1m,10m,100m --at temp=-40 --at vdd=1.14` at commit 73dced7), and on the schematic it stays below 140 us with the capacitor halved. A dip of the supply leaves the core in a state that the injector alone does not end. At 0.6 V the PMOS side turns off, while the mirror gate ng holds its charge, and when the supply returns the loop climbs back from some 0.4 nA with the time constant of its large gates. ms5 holds st near vdd through the dip, so the injector stays off, and on the extracted netlist at ss_cold ib took about 1.7 ms to come back into band. The re-arm branch ends that. It fires only when the supply has fallen to about 0.6 V or below. After a shallower dip, to 0.8 V or 0.9 V, or a supply that pauses there on its way up, the step on sk stays below the threshold of ms7 and the core climbs back on its own, which at ss_cold fails to bring ib back into band within 1000 us. ms8 is a PMOS in accumulation in its own n-well, a capacitor from vdd to the node sk. When the supply rises by the depth of the dip, it lifts sk by most of that step, and ms7 then pulls st towards vss, so the injector ms2 starts the core as it does after pd. ms9, a weak copy of the reference, discharges sk once the loop conducts, and the branch then carries no current, since sk and st both sit on a rail. During the fall of the supply the channel of ms9 clamps sk near vss, so the next rise starts from there. The slow 10 ms ramp lifts sk too, which only holds st low a little longer while the core starts.

With pd asserted, mp3 clamps pg to vdd, mp6 and mp7 clamp ng and sk to vss, mp4 and mp5 clamp pr and ns to vdd, and ms6 clamps the inner node of ms3. The bench bias_core_op prints how far the inner nodes lie from their nearer rail in that state.

The sizes live in `cells/bias_core.sizes.json`, and hoist writes `cells/bias_core.spice` from it through the template `hoist/templates/bias_core.spice.j2`.

| Device | Type | W (um) | L (um) | Units | Role |
|---|---|---|---|---|---|
| mb1 | pfet_01v8 | 0.42 | 10 | 2 in series | triode resistor, gates on pr |
| mb2 | pfet_01v8 | 0.42 | 10 | 3 in series | diode that sets the gate of mb1 |
| mb3 | pfet_01v8 | 8 | 4 | 1 | delta-VGS pair, unit side |
| mb4 | pfet_01v8 | 8 | 4 | 4 in parallel | delta-VGS pair, b side, own n-well |
| mb5, mb6, mb7 | nfet_01v8 | 4 | 16 | 1 each | NMOS mirror |
| mb8 | pfet_01v8 | 8 | 4 | 1 | source output |
| mb9 | nfet_01v8 | 4 | 16 | 1 | sink output |
| mb12 | nfet_01v8 | 4 | 16 | 1 | second sink output |
| ms1, ms2 | pfet_01v8 | 0.42 | 1 | 1 each | start-up switch and injector |
| ms3 | pfet_01v8 | 0.42 | 20 | 2 in series | start-up release |
| ms4 | nfet_01v8 | 0.42 | 2 | 1 | discharge of st under pd |
| ms5 | nfet_01v8 | 16 | 8 | 1 | start-up capacitor |
| ms6 | pfet_01v8 | 0.42 | 2 | 1 | clamp of the inner node of ms3 under pd |
| ms7 | nfet_01v8 | 4 | 1 | 1 | discharge of st while sk is high |
| ms8 | pfet_01v8 | 8 | 8 | 1 | capacitor from vdd to sk, in accumulation, own n-well |
| ms9 | nfet_01v8 | 0.42 | 8 | 1 | release of sk, a weak copy of the reference |
| mp1, mp2 | pfet_01v8, nfet_01v8 | 0.42 | 1 | 1 each | power-down inverter |
| mp3, mp4, mp5 | pfet_01v8 | 0.42 | 2 | 1 each | clamps of pg, pr and ns |
| mp6, mp7 | nfet_01v8 | 0.42 | 2 | 1 each | clamps of ng and sk |

## Layout

`layout/bias_core.tcl` draws the cell in Magic from the generated netlist, with Magic's own SKY130 device generators. Four rows stack from the south. The start-up and power-down devices share the first: ms3, ms6, ms2, ms1 and mp1 in a vdd well, with ms6 between the two ms3 units whose inner node it clamps, then ms4, mp2, mp6 and the capacitor ms5 in a vss ring. The mirror row is D mb5 mb6 mb7 mb9 mb12 D, with the diode mb6 between the two devices that copy it inside the loop, and the re-arm devices ms9, mp7 and ms7 follow it in the same vss ring. The mb1 and mb2 units alternate in one vdd well (D mb2 mb1 mb2 mb1 mb2 D), so that the triode resistor and the diode that sets its gate share a centroid, and the clamps mp4 and mp5 of pr and ns sit at the east end of that row. The pair is common-centroid (D mb4 mb4 mb3 mb4 mb4 D), with the mb4 groups in ns wells and mb3 in a vdd well, and mb8 and the clamp mp3 of pg follow it in a vdd well of their own, then the capacitor ms8 in its sk well. Devices wider than 14 um are split into fingers of 7 um or more, since the kit bins its models by width and narrower fingers would not simulate as the device of the netlist. PMOS groups sit in N+ tap rings and NMOS groups in a P+ ring on vss. The ports are metal3 pins on the south edge, and pg, ng, ns, pr, st and sk carry plain labels for probing. The cell is 148.4 um wide and 53.4 um high, 7921 um², and the mirror row sets its width. Run `make layout` to write `build/gds/bias_core.gds`.

## Results

The table gives the extracted netlist at the five corners of the specification, from `signoff sim signoff/buffer.toml` with each bench at commit fb30aee. The mismatch figures are 40 samples at tt. The brown-out figure is the time after the supply returns from a 100 us dip to 0.6 V, with 10 us edges, until ib is back in band and the supply current above half its settled value. Row bias_brownout holds it to 1000 us.

| Corner | ib (nA) | ib at 1.14 V (nA) | ib at 1.26 V (nA) | Line (%) | Core supply (nA) | Start (us) | Restart (us) | Brown-out (us) | pd current (pA) | Float under pd (uV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.82 | 9.93 | 11.49 | 14.3 | 31.6 | 0 | 63.4 | 61.1 | 11.6 | 1.1 |
| ss_cold | 6.93 | 6.93 | 8.42 | 21.5 | 19.8 | 0 | 17.4 | 94.3 | 10.8 | 1.9 |
| ff_hot | 10.79 | 9.65 | 10.79 | 10.6 | 31.8 | 0 | 139.3 | 135.5 | 32.8 | 10.0 |
| sf | 10.49 | 8.88 | 11.36 | 23.7 | 30.4 | 0 | 60.1 | 57.0 | 11.7 | 1.3 |
| fs | 10.94 | 10.27 | 11.53 | 11.5 | 32.0 | 0 | 57.9 | 58.5 | 11.5 | 0.9 |

Over the five corners ib lies between 0.64 and 1.01 times its tt value. The 40 mismatch samples at tt give ib from 7.06 nA to 16.20 nA with a sigma of 2.19 nA, and every sample started. Without the re-arm branch the same dip took about 1.7 ms at ss_cold, and between 1 ms and 2 ms at tt, to bring ib back into band (a scratch bench with the same dip on the extracted netlist of commit 98a5d9f). The sink copies draw from their own outputs, so the core supply current is the same as before the second output.

The line figure is the spread of ib over 1.14 V, 1.2 V and the corner's own supply, as a share of its value at that supply. It misses the 10% of row bias_line at every corner. The supply moves the drains of mb5 and mb7, and the loop amplifies the small change of the mirror's ratio that follows. In a scratch copy of the netlist with ideal current copies in place of mb5 and mb7, the line figure fell to 1.0% at tt and 1.1% at ss_cold, and with mb7 alone replaced to 4.5% and 6.1% (`signoff sim signoff/buffer.toml bias_core_line --schematic`). mb7 is the main cause, since its drain pr sits only 83 mV above vss at ss_cold, where a weak-inversion drain is not yet fully saturated. A cascode would hold the drain, but pr leaves it no room, and pg, at 137 mV, not much more.

The start-up figures hold after a 1 ms and a 100 ms ramp too (`signoff sim signoff/buffer.toml bias_core_startup --corner ss_cold --at ramp=1m,100m`, and the same at ff_hot, at commit fb30aee), with 39 us after the 1 ms ramp at ff_hot and 0 us elsewhere, and the restart and brown-out figures of the table. Three pd pulses in a row at ss_cold (`--at pulses=3`) give a restart of 17.2 us after the last.

## Supply and temperature crossings

The specification allows every process at -40 C and 85 C and at 1.14 V and 1.26 V. The table gives ib in nA at those 20 points for the landed cell, the two earlier attempts and the kept cell, from `signoff sim signoff/buffer.toml bias_core_op --corner C --at temp=-40,85 --at vdd=1.14,1.26` for each corner C. The landed cell ran on its extracted netlist at commit 6ce718e, the two attempts on their schematics, and the kept cell on its extracted netlist at commit 73dced7. Row bias_crossings holds the kept cell to the reference band at all 20 points in CI.

| Process | Temperature (C) | Supply (V) | Landed cell | Attempt 1 | Attempt 2 | Attempt 3, kept |
|---|---|---|---|---|---|---|
| tt | -40 | 1.14 | 5.62 | 5.34 | 1.18 | 7.92 |
| tt | -40 | 1.26 | 11.73 | 7.08 | 2.61 | 10.33 |
| tt | 85 | 1.14 | 11.26 | 6.69 | 17.74 | 8.47 |
| tt | 85 | 1.26 | 17.21 | 8.42 | 22.93 | 9.49 |
| ss | -40 | 1.14 | 5.38 | 4.40 | 0.02 | 6.93 |
| ss | -40 | 1.26 | 10.58 | 5.78 | 0.05 | 8.42 |
| ss | 85 | 1.14 | 9.67 | 6.00 | 15.93 | 7.44 |
| ss | 85 | 1.26 | 14.94 | 7.49 | 20.99 | 8.33 |
| ff | -40 | 1.14 | 5.93 | 6.36 | 6.23 | 8.66 |
| ff | -40 | 1.26 | 13.02 | 8.50 | 9.67 | 12.30 |
| ff | 85 | 1.14 | 12.99 | 7.70 | 20.86 | 9.65 |
| ff | 85 | 1.26 | 19.63 | 9.66 | 26.32 | 10.79 |
| sf | -40 | 1.14 | 3.47 | 4.69 | 0.71 | 5.43 |
| sf | -40 | 1.26 | 9.13 | 6.92 | 1.93 | 10.09 |
| sf | 85 | 1.14 | 8.96 | 6.44 | 15.82 | 8.23 |
| sf | 85 | 1.26 | 14.66 | 8.22 | 21.16 | 9.39 |
| fs | -40 | 1.14 | 7.99 | 5.61 | 1.74 | 8.99 |
| fs | -40 | 1.26 | 14.31 | 7.18 | 3.35 | 10.40 |
| fs | 85 | 1.14 | 13.66 | 6.89 | 19.46 | 8.59 |
| fs | 85 | 1.26 | 19.80 | 8.59 | 24.60 | 9.55 |

The kept cell stays between 5.43 nA (sf, -40 C, 1.14 V) and 12.30 nA (ff, -40 C, 1.26 V). The landed cell fell to 3.47 nA at sf, -40 C, 1.14 V, below the 4.5 nA minimum of the band.

## Attempts at a threshold-free reference

The review of the plan asked for the gate of Mb1 to track the threshold (finding R9 of `doc/design_review.rst`). Three circuits were tried, each judged on the same figures as the kept cell. The figures of attempts 1 and 2 come from their schematics, run with today's benches at the commit that holds this file.

| Figure | Landed cell (6ce718e) | Attempt 1 (54fdaae) | Attempt 2 | Attempt 3, kept |
|---|---|---|---|---|
| Gate of mb1 | vss | diode mb2, b = 2 | pg, a self-cascode with mb4 | diode mb2, b = 4 |
| ib at tt, ss_cold, ff_hot, sf, fs (nA) | 11.99, 5.38, 19.63, 9.42, 14.62 | 8.54, 4.40, 9.66, 8.31, 8.71 | 10.28, 0.02, 26.32, 8.93, 11.59 | 10.82, 6.93, 10.79, 10.49, 10.94 |
| ib at 1.14 V and 1.26 V, tt (nA) | 8.92, 15.25 | 7.52, 9.51 | 8.50, 12.14 | 9.93, 11.49 |
| ib at 1.14 V and 1.26 V, ss_cold (nA) | 5.38, 10.58 | 4.40, 5.78 | 0.02, 0.004 | 6.93, 8.42 |
| Worst line figure (%) | 96.8 (ss_cold) | 31.5 (ss_cold) | 81.3 (ss_cold) | 23.7 (sf) |
| 40 mismatch samples at tt (nA) | 9.64 to 14.25, sigma 1.30 | 0.02 to 28.7, sigma 7.76 | 0.02 to 81.0, sigma 21.6 | 5.06 to 14.35, sigma 2.0 |
| Crossings (nA) | 3.47 to 19.80 | 4.40 to 9.66 | 0.02 to 26.32 | 5.43 to 12.30 |
| Start and restart, worst (us) | 0, 108.8 | 1999, 2000 (ss_cold) | 1999, 2000 (ss_cold, ff_hot) | 0, 134.8 |
| Float under pd, worst (uV) | 41 | 19,601 | 2.0 | 2.2 |

Attempt 1 put a diode of two 0.42/8 units on the gate of a single 0.42/8 mb1, with a b = 2 pair. Its loop gain at low current is (S1/S2)(1 - b^-eta), about 1.2, so mismatch turns some samples off, and at ss_cold it did not start. It had no clamp of the inner node of its start-up release, which the float figure shows.

Attempt 2 moved the gate of mb1 to pg, so that mb1 and mb4 form a self-cascode (mb3 and mb4 0.42/8, mb1 one 0.42/7 unit, the landed mirror, and mp5 clamping ns under pd). Its current is set where the pair enters moderate inversion, at a VSG of about 1 V at ss_cold, which leaves the mirror under pg no headroom at 1.14 V, and the core stays off there. The run shown has the landed 1/4 mirror. With the 4/16 mirror of the kept cell it gave 12.15 nA at tt and 0.13 nA at ss_cold, and with mb1 shortened to 6.5 um 38.1 nA at tt and 0.19 nA at ss_cold, so no length of mb1 serves both corners.

Attempt 3 is the kept cell. A search with the same benches over the unit counts and lengths of mb1 and mb2, b and the mirror size settled on the sizes above. A larger loop gain (b = 8 with six and nine 0.42/8 units) cut the mismatch sigma to 7% but left the core at 3.0 nA at sf, -40 C, 1.14 V and took 767 us to start at ss_cold. Shorter units (0.42/2 or 0.42/5) gave a worse line figure and lost samples to mismatch. The line row stays open after these three attempts, with 23.7% at sf as the best worst-corner figure.

## Hand calculation

`make check-bias` compares a hand calculation of ib with the extracted `bias_core_op` bench at tt. It takes eta from the kit's model of the pair device (the slope of VSG over a factor of 9 in current at ib) and forms delta-VGS = eta*VT*ln(b). It finds the gate voltage of mb1 from the kit's model of the mb2 diode at the bench's ib, and divides delta-VGS by the resistance of the two mb1 units at that gate voltage with delta-VGS across them. It fails when ib or delta-VGS lies more than 15% from the bench. At commit 73dced7 it printed the following.

| Figure | Hand calculation | Extracted bench | Difference |
|---|---|---|---|
| eta | 2.136 | | |
| delta-VGS | 76.58 mV | 72.36 mV | +5.8% |
| VSG(mb2) | 1031.3 mV | | |
| R(mb1) | 6.671 Mohm | | |
| ib | 11.479 nA | 10.819 nA | +6.1% |

With eta set to 1 the same calculation gives 6.45 nA, 40% below the bench, and `tests/test_handcalc.py` checks that it lands outside the tolerance. The calculation takes the gate voltage at the bench's current, so it checks the relation at the operating point and does not solve the loop. The loop amplifies a small error in delta-VGS several times, which the sizing engine has to allow for when it solves ib.
