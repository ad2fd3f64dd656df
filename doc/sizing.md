# Sizing the buffer

`hoist size` turns the buffer's specification into the width, length and finger count of every device, from the device tables of `make tables`. This guide tells you what the engine sizes, how it searches, what it predicts, and how closely ngspice agrees.

## The circuit it sizes

The buffer is a two-stage amplifier in unity gain, biased from the delta-VGS bias core at about 10.4 nA at tt.

| Stage | Devices | What the engine chooses |
|---|---|---|
| Bias rails and cascode gates | mb10 to mb25 | nothing, unit devices |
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
| Boost current | r ib into Ms25, mirrored s times | 16 ib from ms23 into the 1 x 8 um diode ms25, mirrored by ms26 and ms26p into both rails | The mirror gate must charge to the diode's VGS before the boost flows, so the source is made large enough to do it in a few microseconds. |

One reviewer read this change and ran the netlist at every corner. Rows A1 to A10 of `doc/design_review.rst` give the findings. The boost stage is the weak part. Its source hangs on the rail it boosts, its detector stops measuring the input once the boost is on, its current decays slowly after a step, and at ss_cold it starts late. Those rows are still open.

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
| Offset sigma | the fitted mismatch coefficient of every matched pair, the pair, the folding sinks, the mirror and both feedback devices, referred to the input by their gm ratio |
| Offset shift | the output swing over the open-loop gain |
| Noise at 1 kHz | thermal and flicker current noise of the pairs, sinks, mirror and feedback devices from the tables, over gm1 |
| Headroom | the bottom, gap and top margins of the input stage, as in `doc/headroom.md`, with the well at the generator's forward bias |

The search first checks that some input stage of the length grid opens all three headroom margins at every corner, and stops with the margin and the corner when none does. It then takes each length choice of the grid, raises the least margin over every row and corner with COBYLA on the logarithm of the finger counts, and trims current and area while a cushion remains. Counts snap to whole fingers. The same tables give the same sizes, and `make check-size` in CI holds the committed file to a fresh run.

The engine holds margins of its own beyond the rows, given in `[margins]` of `spec/buffer.toml`. They never change a row. When no size meets every row with them, `make size` stops and names each row, corner and shortfall.

## Predictions against ngspice

`make check-predictions` runs the committed netlist at tt and at the corner that the engine names as worst. It powers the buffer up in unity gain to find the operating point, then measures the open loop at both loads, the output noise and supply rejection in unity gain, and the 0.2 V to 1.0 V step with and without boost. The step window is three times the predicted unboosted step time at the slowest corner, so that a step which misses its prediction is still measured. Each figure must lie within its tolerance, and a figure outside it fails the check unless `spec/prediction_misses.toml` lists it with its reason.

The table gives the run of `make check-predictions` in `.ci/run` on a fresh clone at commit 2f763b8, at tt and at ss_cold, the corner that the engine names as worst. Relative tolerances compare the ratio, absolute ones the difference.

| Figure | Tolerance | tt predicted | tt ngspice | ss_cold predicted | ss_cold ngspice | Verdict |
|---|---|---|---|---|---|---|
| ib (nA) | 30% | 10.40 | 10.68 | 6.84 | 6.65 | within |
| Quiescent current (uA) | 30% | 0.533 | 0.559 | 0.350 | 0.430 | within |
| Open-loop gain (dB) | 4 dB | 85.96 | 87.18 | 78.97 | 80.18 | within |
| Unity-gain frequency at 100 pF (kHz) | 30% | 6.44 | 5.74 | 3.13 | 2.46 | within |
| Phase margin at 100 pF (degrees) | 10 | 63.69 | 69.18 | 72.98 | 79.33 | within |
| Phase margin at 10 pF (degrees) | 10 | 82.87 | 83.86 | 85.35 | 86.57 | within |
| Slew rate without boost (V/us) | 35% | 0.00300 | 0.00234 | 0.00163 | 0.00118 | within |
| Unboosted step (us) | 35% | 297.3 | 445.3 | 558.4 | 836.0 | listed miss |
| Boosted step (us) | 35% | 14.91 | 17.54 | 31.89 | 73.83 | within at tt, listed miss at ss_cold |
| Boost release (mV) | 35% | 57.2 | 115.9 | 50.5 | 73.6 | listed miss |
| Output noise at 1 kHz (uV per root Hz) | 40% | 0.548 | 0.638 | 0.689 | 0.873 | within |
| Supply rejection at 1 Hz (dB) | 5 dB | 85.96 | 50.04 | 78.97 | 56.72 | listed miss |

The engine's weak points are the ones listed in `spec/prediction_misses.toml`, each with its reason. The engine models neither the detector's delay nor the overshoot of the boosted step, and at ss_cold the boost builds far more slowly than it assumes. In that run the slew lay 22% to 28% below the prediction, and the unboosted step approached its end more slowly than linear settling. The detector lets go at a larger input difference than the engine's rule gives, and at fs it lets go once before the output moves and again on the way up. The engine has no model of the path that sets the supply rejection. These rows of the specification are not signed off by this check. The boosted step at ss_cold misses the 40 us row itself, and the settling rows stay open in `signoff/pending` until the step bench of the buffer measures them.

`tests/test_check.py` holds the measurements themselves against stub amplifiers whose figures the test works out in closed form. A two-pole stub gives the gain, the crossing and the phase margin at both loads, a one-pole stub the slew rate and the step time, and a resistor stub the output noise and the supply rejection.

## Speed

`make bench-size` times `make size` against one ngspice operating point of the same models. At commit 5ce3c52, pinned to 2 cores, the search took 26.5 s, 6.8 operating points. The engine caches the table curves that it reads, since the search asks for the same curves many times.
