# Sizing the buffer

`hoist size` turns the buffer's specification into the width, length and finger count of every device, from the device tables of `make tables`. This guide tells you what the engine sizes, how it searches, what it predicts, and how closely ngspice agrees.

## The circuit it sizes

The buffer is a two-stage amplifier in unity gain, biased from the delta-VGS bias core at about 10.4 nA at tt.

| Stage | Devices | What the engine chooses |
|---|---|---|
| Bias rails and cascode gates, and the unboosted rail vbu | mb10 to mb26 | nothing, unit devices |
| Primary input pair, well held by a self-biased diode | mi2, mi3, mw1, mw2 | length of the pair, fingers of the pair and of mw1 |
| Tail steering and secondary pair behind NMOS followers | mb20, mi4 to mi9, mi20 to mi23 | length and fingers of the secondary pair and of the followers |
| Folded cascode with a cascoded PMOS mirror | mf1 to mf4, mc1 to mc4 | nothing, unit devices at the branch ratio |
| Miller capacitors from out to each gate node | mcc1 to mcc4 | fingers of 5 x 5 um |
| Class-AB output with minimum-current selection | mo1 to mo22 | ratio of the output devices to their sense devices |
| Boost replica, detector with hysteresis, and mirror into both rails | ms2 to ms36 | the boost mirror ratio s |
| Enable, power-down and boost-inhibit logic | ml1 to ml7 | nothing, long-channel gates |

Every current source is a whole number of units of ib. A PMOS unit is eight 1 x 2 um fingers and an NMOS unit two 1 x 8 um fingers, and the engine gives every source 3 VT of saturation voltage. The branch ratios come from the current budget in `spec/buffer.toml`: the largest whole multiple of ib at tt that stays inside each branch's budget, and one ib at least.

The boost runs only while en is high, pd is low and boost_inh is low. The logic holds bstb low only then. A high bstb turns off ms33 in the boost path and clamps vbb and vb to vss through ms34 and ms35.

## Changes from the plan

The buffer differs from the plan in five places. Each one came from a run that the planned form failed.

| Part | Plan | Built | Why |
|---|---|---|---|
| Well bias of the primary pair | a slow loop that moves the well of a replica until its VSG meets a target, clamped at 0.25 V forward | the pfet diode mw1, with gate, drain and well on the pair's well, fed by ib from mw2 | The planned stage left the gap margin negative at ss_cold in `doc/headroom.md`. The diode forward-biases the well by its own VSG less 3 VT where VSG is large (about 0.2 V at ss_cold) and leaves it at vdd where VSG is small. |
| Compensation | cascode compensation | Miller MOS capacitors from out to each gate node, a pair facing both ways on each, mcc1 and mcc2 on vo2, mcc3 and mcc4 on vo1 | With cascode compensation the class-AB loop oscillated in the transient at tt and ss. The Miller capacitors give that loop a dominant pole too. A single capacitor per node swung from depletion to accumulation over the step and left a slow creep after it, so each node takes two that face both ways. |
| Tail steering | not drawn in detail | mb20 takes the primary tail once the pair's common source rises above vsw, one PMOS diode below vdd, and mirrors it into the secondary pair | The engine solves the split at mid-supply. At ss_cold about half the tail flows in the secondary pair there. |
| Boost detector | Ms10' and Ms13' add hysteresis | ms11 adds a small current to the threshold while the boost is on, through ms14 and the inverter ms31 and ms32. The replica loads, the selector and the class-AB sense chain are short 0.5 x 2 um devices | The long unit devices made the detector and the class-AB loop too slow. The step started late, and at ss the class-AB loop rang with the output near 1.0 V. |
| Boost current | r ib into Ms25, mirrored s times | 16 ib from ms23, whose gate sits on the unboosted rail vbu, into the 1 x 8 um diode ms25 through the switch ms24, mirrored by ms26 and ms26p into both rails | The mirror gate must charge to the diode's VGS before the boost flows, so the source is made large enough to do it in a few microseconds. The switch still cuts the source below 16 ib except at ff_hot, as the section on the boost peak gives. |

One reviewer read this change and ran the netlist at every corner. Rows A1 to A10 of `doc/design_review.rst` give the findings. The boost stage is the weak part. Its source now takes its gate from the unboosted rail, but the switch ms24 still sets the peak, its detector stops measuring the input once the boost is on, its current decays slowly after a step, and at ss_cold it starts late. Those rows are still open.

## Running it

| Command | What it does |
|---|---|
| `make size` | Searches, then writes `cells/buffer.sizes.json` and `build/buffer/predictions.json` |
| `make netlist` | Writes `cells/buffer.spice` from the sizes file, with the bias core from its own sizes file |
| `make check-size` | Sizes afresh into `build/buffer/` and fails when the result differs from the committed file |
| `make predict` | Writes the predictions of the committed sizes, without a search |
| `make check-predictions` | Runs ngspice at tt and at the engine's worst corner and compares every predicted figure |

Both the sizes file and the netlist are committed. Edit `spec/buffer.toml` and run `make size netlist`, never the generated files. A test holds the targets of `spec/buffer.toml` equal to the locked rows of `signoff/buffer.limits.toml`.

## How the engine works

The engine loads the tables of all five corners and solves the bias current of the core at each one, from the rows that the tables hold of the core's own devices (see `doc/tables.md`). ib, the current of mb4 and of the mirror diode mb6, is delta-VGS over R(mb1). mb5 and mb7 copy mb6 at their own drain voltages, vdd - VSG(mb3) and vdd - VSG(mb2), read from the mirror rows, so that mb3 carries r5 ib and mb2 carries r7 ib. At ss_cold those drains sit some 140 mV and 80 mV above vss, and the copies fall to 0.95 and 0.92. Delta-VGS is VSG(mb3) less VSG(mb4) at the currents they carry, from the pair rows. It is eta VT ln(b r5), with eta the VSG that the density ratio b r5 moves at the drain voltage of mb3, divided by VT ln(b r5), plus the shift of VSG(mb4) to its own drain voltage. The gates of mb1, two 0.42 x 10 um units in series, sit on the diode mb2, three such units. Both chains read the narrow triode rows at the middle of their 10 mV step. Where the channel sits v below vdd, a unit has gate drive VSG - v and body bias v, and a chain of N units in triode carries 1/N of the integral of its conductance over v. The bottom unit of mb2 is saturated and takes its current from the saturated rows instead, since across a saturated channel the integral overshoots the kit's current by some 20%. R(mb1) is delta-VGS over the current of mb1 with its gates VSG(mb2) below vdd.

Since ib appears on both sides, the engine bisects for it on a log scale between 0.1 nA and 1 uA, and stops with an error when there is no root there. The conductance of mb1 grows almost in proportion to ib, so an error of 1% in delta-VGS, in either chain or in either copy moves ib by 2% to 6%. Against the bias core alone in ngspice (`signoff sim signoff/buffer.toml bias_core_op --schematic`), the engine's ib lies 3.8% low at tt, 1.3% low at ss_cold, 5.1% low at ff_hot, 4.0% low at sf and 3.7% low at fs. The bench measures the copy of mb9 into vdd/2, which lies up to 2% above the current of mb6.

At each corner it then predicts every figure from the tables.

| Figure | How it is predicted |
|---|---|
| Quiescent current | the sum of every branch in units of ib |
| Tail split at mid-supply | the common source of the primary pair solved so that the pair and the steering device mb20 share the tail |
| gm1 | gm/ID of each pair at its share, the secondary pair's through the follower gain gm/(gm + gmb + gds of the sink) |
| Open-loop gain | gm1 times the cascoded gain-node resistance, from gds/ID with the folding nodes placed under the cascode gate diodes, times the output stage gain into 1 Mohm |
| Unity-gain frequency and phase margin | the crossing of the loop gain with its dominant pole, the output pole at each load, the folding-node pole and the Miller zero |
| Slew rate | half the tail into each gain node, over the larger Miller capacitor averaged across the step |
| Unboosted and boosted step time | slewing, then linear settling from 60 mV into the 8 mV band, helped by the boost while it decays |
| Boost source and peak | the current that the switch ms24 lets through, and the supply current with both rails at s times that current, described below |
| Offset sigma | the fitted mismatch coefficient of every matched pair, the pair, the folding sinks, the mirror and both feedback devices, referred to the input by their gm ratio |
| Offset shift | the output swing over the open-loop gain |
| Noise at 1 kHz | thermal and flicker current noise of the pairs, sinks, mirror and feedback devices from the tables, over gm1 |
| Headroom | the bottom, gap and top margins of the input stage, as in `doc/headroom.md`, with the well at the generator's forward bias |

The search first checks that some input stage of the length grid opens all three headroom margins at every corner, and stops with the margin and the corner when none does. It then takes each length choice of the grid, raises the least margin over every row and corner with COBYLA on the logarithm of the finger counts, and trims current and area while a cushion remains. Counts snap to whole fingers. The same tables give the same sizes, and `make check-size` in CI holds the committed file to a fresh run.

The engine holds margins of its own beyond the rows, given in `[margins]` of `spec/buffer.toml`. They never change a row. When no size meets every row with them, `make size` stops and names each row, corner and shortfall.

## Boost source and peak

The boost source ms23 is r = 16 units of the unboosted rail vbu, which the core's second sink feeds with ib alone, so r ib is a fixed multiple of ib. It reaches the diode ms25 through the switch ms24, an NMOS whose gate vb rises at most to vdd and whose source sits on vbb, the gate of ms25. The source current is therefore the lesser of r ib and the current at which VGS(ms24), with its body effect, and VGS(ms25) add up to vdd. The engine bisects for that current in the tables. ms26 and ms26p copy it s times into vbp and vbq, so the cap of the boost is s r ib only where the switch passes r ib.

The predicted peak supply current of the rising step takes both rails at that boost. Every branch on vbp and vbn then carries 1 + s I/ib times its idle current, where I is the source current. The core and the unboosted rail keep theirs, the vbq diode and its copy mb14 carry the boost alone, ms23 carries I, and the output charges the 100 pF load at the boosted slew rate. `tests/test_boost.py` holds the peak against a hand calculation of a network of round ratios, and the source against a bisection of its own and against ngspice's current through the two devices at ss_cold, 3.89 nA against the engine's 3.75 nA.

The table gives the engine's figures for the committed sizes (`make predict` at commit 7a03412, s = 22 and r = 16) beside the peak that the step bench measured on the schematic, which the stretch row boost_peak_current prints (`signoff run` in `.ci/run` on a fresh clone at commit 842c19d).

| Corner | ib (nA) | s r ib (uA) | Source through ms24 (nA) | r ib (nA) | Predicted peak (uA) | Step bench peak (uA) |
|---|---|---|---|---|---|---|
| tt | 10.40 | 3.66 | 62.7 | 166.4 | 116.5 | 74.7 |
| ss_cold | 6.84 | 2.41 | 3.8 | 109.4 | 7.0 | 7.9 |
| ff_hot | 10.22 | 3.60 | 163.5 | 163.5 | 313.5 | 95.2 |
| sf | 10.07 | 3.54 | 125.0 | 161.1 | 225.5 | 90.5 |
| fs | 10.53 | 3.71 | 29.3 | 168.5 | 56.5 | 42.0 |

The switch passes r ib only at ff_hot. Elsewhere the stack of two NMOS gate voltages does not fit under vdd, and at ss_cold it passes 3.4% of r ib, so the peak there is set by the switch, not by the cap, and does not follow ib from corner to corner. A PMOS switch driven from vbi passes r ib at every corner. It was tried with the step bench on the schematic, in a scratch copy of the buffer with the sizes from before this resize (s = 25). At ss_cold the boosted vbp rail then needs more current than its 8 um diode carries within 1.14 V, which the pfet tables put at about 58 ib with 3 VT left for ms26. The rail fell to 18 mV, the output latched at vdd with the boost held on, and the rising step did not settle at ss_cold or at sf. With s cut to 3, so that the cap fits that rail, the steps took 96 us to 302 us at every corner. The committed buffer keeps the NMOS switch. The peak at fast corners lies below the prediction, because the detector lets go before vbb reaches the cap (A5), and at tt the miss is listed in `spec/prediction_misses.toml`.

## Predictions against ngspice

`make check-predictions` runs the committed netlist at tt and at the corner that the engine names as worst. It powers the buffer up in unity gain to find the operating point, then measures the open loop at both loads, the output noise and supply rejection in unity gain, and the 0.2 V to 1.0 V step with and without boost. The step window is three times the predicted unboosted step time at the slowest corner, so that a step which misses its prediction is still measured. Each figure must lie within its tolerance, and a figure outside it fails the check unless `spec/prediction_misses.toml` lists it with its reason.

The table gives the run of `make check-predictions` in `.ci/run` on a fresh clone at commit 842c19d, at tt and at ss_cold, the corner that the engine names as worst. Relative tolerances compare the ratio, absolute ones the difference. The peak supply current of the boosted step takes 35%, which a factor of 2 either way leaves.

| Figure | Tolerance | tt predicted | tt ngspice | ss_cold predicted | ss_cold ngspice | Verdict |
|---|---|---|---|---|---|---|
| ib (nA) | 30% | 10.40 | 10.67 | 6.84 | 6.65 | within |
| Quiescent current (uA) | 30% | 0.564 | 0.593 | 0.371 | 0.455 | within |
| Open-loop gain (dB) | 4 dB | 86.61 | 87.61 | 79.45 | 80.54 | within |
| Unity-gain frequency at 100 pF (kHz) | 30% | 7.03 | 6.28 | 3.35 | 2.67 | within |
| Phase margin at 100 pF (degrees) | 10 | 63.78 | 69.01 | 73.39 | 79.32 | within |
| Phase margin at 10 pF (degrees) | 10 | 83.05 | 83.92 | 85.59 | 86.62 | within |
| Slew rate without boost (V/us) | 35% | 0.00328 | 0.00257 | 0.00178 | 0.00130 | within |
| Unboosted step (us) | 35% | 271.9 | 408.9 | 513.0 | 764.2 | listed miss |
| Boosted step (us) | 35% | 14.33 | 15.24 | 31.88 | 76.91 | within at tt, listed miss at ss_cold |
| Boost release (mV) | 35% | 57.2 | 144.9 | 50.6 | 73.5 | listed miss |
| Peak supply current of the boosted step (uA) | 35% | 116.5 | 74.4 | 7.02 | 8.29 | listed miss at tt, within at ss_cold |
| Output noise at 1 kHz (uV per root Hz) | 40% | 0.550 | 0.638 | 0.706 | 0.887 | within |
| Supply rejection at 1 Hz (dB) | 5 dB | 86.61 | 50.03 | 79.45 | 56.92 | listed miss |

The engine's weak points are the ones listed in `spec/prediction_misses.toml`, each with its reason. The engine models neither the detector's delay nor the overshoot of the boosted step, and at ss_cold the boost builds far more slowly than it assumes. In that run the slew lay 22% to 27% below the prediction, and the unboosted step approached its end more slowly than linear settling. The detector lets go at a larger input difference than the engine's rule gives, and at fs it lets go once before the output moves and again on the way up. The engine has no model of the path that sets the supply rejection. These rows of the specification are not signed off by this check. The boosted step at ss_cold misses the 40 us row itself, and the settling rows stay open in `signoff/pending` until the step bench of the buffer measures them.

`tests/test_check.py` holds the measurements themselves against stub amplifiers whose figures the test works out in closed form. A two-pole stub gives the gain, the crossing and the phase margin at both loads, a one-pole stub the slew rate and the step time, and a resistor stub the output noise and the supply rejection.

## Speed

`make bench-size` times `make size` against one ngspice operating point of the same models. At commit 5ce3c52, pinned to 2 cores, the search took 26.5 s, 6.8 operating points. The engine caches the table curves that it reads, since the search asks for the same curves many times.
