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
| Boost replica, detector with hysteresis, held boost diode, decay chain and mirror into both rails | ms2 to ms42 | the boost mirror ratio s, from the rails' room, and the units of the decay chain |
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
| Boost detector | Ms10' and Ms13' add hysteresis | ms11 adds a small current to the threshold while the boost is on, through ms14 and the inverter ms31 and ms32. Each replica pair has its own loads, ms10 and ms13 for the primary and ms16 and ms17 for the secondary, and the selector adds them through ms21 and ms22. The replica tail, the threshold and the hysteresis hang on the unboosted rail vbu. The loads, the selector and the class-AB sense chain are short 0.5 x 2 um devices | The long unit devices made the detector and the class-AB loop too slow. On a shared load the secondary replica, its tail off, passed current from one side to the other (B5), and on the boosted rail the detector stopped measuring the input (A5). |
| Boost current | r ib into Ms25, mirrored s times | 20 ib from ms23 on vbu, through the PMOS switch ms24 into the 1 x 8 um diode ms25, mirrored by ms26 and ms26p into both rails. ms40 closes the diode onto vbb while the boost is on. When the detector lets go, ms24 and ms40 open, and vbb discharges through the chain ms42 alone | The mirror gate must charge to the diode's VGS before the boost flows, so the source is large enough to do it in about a microsecond. The chain then sets a slow decay, which the output can follow, apart from the fast charge. |

One reviewer read this change and ran the netlist at every corner. Rows A1 to A10 of `doc/design_review.rst` give the findings, and rows B1 to B5 the cases that the repair of the boost stage turned up. The boost rows are now closed on the schematic, but the decay that settles every corner lies in a narrow window (B4).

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
| Boost source and peak | r ib, cut where the diode's VGS leaves ms23 no room, and the supply current with both rails at s times that current, described below |
| Decay time constant | the capacitance on vbb over the conductance of the decay chain, at the instant ms26 has fallen to ib, described below |
| Supply current at the wait of row quiescent_after_step | the quiescent current with the boost at decay time constant over the time since release, 100 us after the edge |
| Offset sigma | the fitted mismatch coefficient of every matched pair, the pair, the folding sinks, the mirror and both feedback devices, referred to the input by their gm ratio |
| Offset shift | the output swing over the open-loop gain |
| Noise at 1 kHz | thermal and flicker current noise of the pairs, sinks, mirror and feedback devices from the tables, over gm1 |
| Headroom | the bottom, gap and top margins of the input stage, as in `doc/headroom.md`, with the well at the generator's forward bias |

Before the search the engine takes the boost mirror s as the largest whole number for which a rail diode carrying (1 + s r) ib leaves ms26 its 3 VT at every corner. The search first checks that some input stage of the length grid opens all three headroom margins at every corner, and stops with the margin and the corner when none does. It then takes each length choice of the grid, raises the least margin over every row and corner with COBYLA on the logarithm of the finger counts, and trims current and area while a cushion remains. Counts snap to whole fingers. After the search the engine takes the fewest units of the decay chain whose decay time constant at tt reaches 60 us. The same tables give the same sizes, and `make check-size` in CI holds the committed file to a fresh run. That holds only for the same arithmetic, so `pyproject.toml` pins numpy, scipy and sympy, and hoist pins OpenBLAS to its AVX2 kernels before numpy loads. On a host with AVX-512, the default kernels led COBYLA from the same tables to a primary pair of 0.25 um instead of 0.35 um.

The engine holds margins of its own beyond the rows, given in `[margins]` of `spec/buffer.toml`. They never change a row. When no size meets every row with them, `make size` stops and names each row, corner and shortfall.

## Boost source and peak

The boost source ms23 is r = 20 units of the unboosted rail vbu, which the core's second sink feeds with ib alone, so r ib is a fixed multiple of ib. It reaches the diode ms25 through ms33 and the switch ms24, two PMOS devices whose gates sit at vss while the boost is on. The source is r ib wherever the diode's VGS at r ib leaves ms23 its saturation voltage below vdd, and the engine bisects for a smaller current where it does not. On the committed sizes it passes r ib at every corner. ms26 and ms26p copy the diode's current s times into vbp and vbq.

The engine takes s from the rails' room. A rail diode of eight 1 x 2 um fingers carries (1 + s r) ib while the boost is on, and its VSG must leave vbp at least 3 VT above vss for ms26. s = 2 leaves 16 mV of room at ss_cold, the tightest corner, and s = 3 leaves none, so s = 2 and the boost is 40 ib into each rail.

The predicted peak supply current of the rising step takes both rails at that boost. Every branch on vbp and vbn then carries 1 + s I/ib times its idle current, where I is the source current. The core and the unboosted rail keep theirs, the vbq diode and its copy mb14 carry the boost alone, ms23 carries I, and the output charges the 100 pF load at the boosted slew rate. `tests/test_boost.py` holds the peak against a calculation in closed form of a network of round ratios, the source against a search of its own at every corner and in both orders of the lesser, and the diode's VGS at ss_cold against ngspice, 0.691 V in both.

The table gives the engine's figures for the committed sizes (`make predict` at commit e1c9a6f) beside the peak that the step bench measured on the schematic, which the stretch row boost_peak_current prints (`signoff run` at commit 95de46f).

| Corner | ib (nA) | r ib (nA) | s r ib (uA) | Predicted peak (uA) | Step bench peak (uA) |
|---|---|---|---|---|---|
| tt | 10.40 | 208.1 | 0.416 | 35.8 | 35.6 |
| ss_cold | 6.84 | 136.7 | 0.273 | 22.1 | 14.4 |
| ff_hot | 10.22 | 204.4 | 0.409 | 36.3 | 39.7 |
| sf | 10.07 | 201.3 | 0.403 | 33.8 | 28.7 |
| fs | 10.53 | 210.6 | 0.421 | 37.2 | 43.9 |

## Decay of the boost

When the detector lets go, ms24 opens the source and ms40 opens the diode's connection to vbb, so vbb keeps its charge and discharges only through the chain ms42, N diode-connected 0.42 x 8 um units in series. A diode discharging a capacitor gives a current that falls as 1/t, so the boost decays roughly as B - 1 = tau / t, where tau is the time constant at the instant ms26 has fallen to ib. The engine computes tau as the capacitance on vbb over the chain's conductance at that instant. The chain counts as one device N times as long, which holds in weak inversion. Its gates face its own inner nodes, which sit near vss, and the current through that part of their capacitance returns through the chain, so only each unit's capacitance to the bulk loads vbb. In boosted steps at tt, ss_cold and ff_hot on a scratch copy of the netlist the chain's top unit carried twice the current of its bottom unit, which that rule accounts for.

The engine takes the fewest units whose tau at tt reaches 60 us, which gives N = 15 and tau from 60.1 us (fs) to 75.2 us (ss_cold). The decay must be this slow because the output stage's gate voltages have to walk back as the bias falls, over the Miller capacitors, on the idle gain of the input stage. A decay through a constant sink, one pole, fast enough to be over by 100 us left the output 11 mV to 26 mV from its final level on scratch copies of the schematic. The 60 us comes from the step study in `doc/buffer.md`.

`make check-predictions` times tau in the boosted step, as the boost current over its rate of fall where ms26 carries the current of mb19, and recomputes it from the same run's operating point as the gate capacitance on vbb over the current into the chain's top unit times gm/ID of ms26. At tt the engine gives 60.8 us, the timing 64.7 us and the recomputation 64.8 us, and at ff_hot 71.3 us, 61.7 us and 62.2 us (run at commit bcc8100). `tests/test_check.py` holds the timing against the half time of a stub's 1/t fall, and `tests/test_boost.py` the chain's choice against the 60 us.

## Predictions against ngspice

`make check-predictions` runs the committed netlist at tt and at the corner that the engine names as worst. It powers the buffer up in unity gain to find the operating point, then measures the open loop at both loads, the output noise and supply rejection in unity gain, and the 0.2 V to 1.0 V step with and without boost. The step window is three times the predicted unboosted step time at the slowest corner, so that a step which misses its prediction is still measured. Each figure must lie within its tolerance, and a figure outside it fails the check unless `spec/prediction_misses.toml` lists it with its reason.

The table gives a run of `make check-predictions` at commit bcc8100, at tt and at ff_hot, the corner that the engine names as worst. Relative tolerances compare the ratio, absolute ones the difference. Each tolerance catches a factor of 2 either way.

| Figure | Tolerance | tt predicted | tt ngspice | ff_hot predicted | ff_hot ngspice | Verdict |
|---|---|---|---|---|---|---|
| ib (nA) | 30% | 10.40 | 10.67 | 10.22 | 10.78 | within |
| Quiescent current (uA) | 30% | 0.588 | 0.685 | 0.577 | 0.584 | within |
| Open-loop gain (dB) | 4 dB | 83.52 | 83.16 | 89.00 | 84.16 | within at tt, listed miss at ff_hot |
| Unity-gain frequency at 100 pF (kHz) | 30% | 5.40 | 4.83 | 6.05 | 5.56 | within |
| Phase margin at 100 pF (degrees) | 10 | 65.44 | 70.11 | 60.25 | 63.57 | within |
| Phase margin at 10 pF (degrees) | 10 | 84.09 | 84.33 | 82.85 | 82.80 | within |
| Slew rate without boost (V/us) | 35% | 0.00300 | 0.00234 | 0.00324 | 0.00265 | within |
| Unboosted step (us) | 35% | 308.3 | 451.5 | 283.2 | 424.1 | listed miss |
| Boosted step (us) | 35% | 8.69 | 13.10 | 7.54 | 12.66 | listed miss |
| Boost release (mV) | 35% | 106.9 | 95.6 | 117.2 | 95.4 | within |
| Peak supply current of the boosted step (uA) | 35% | 35.76 | 35.52 | 36.32 | 39.95 | within |
| Decay time constant (us) | 35% | 60.78 | 64.67 | 71.29 | 61.74 | within |
| Decay time constant from the operating point (us), against the timed one | 35% | 64.67 | 64.84 | 61.74 | 62.24 | within |
| Output noise at 1 kHz (uV per root Hz) | 40% | 0.659 | 0.754 | 0.670 | 0.739 | within |
| Supply rejection at 1 Hz (dB) | 5 dB | 83.52 | 69.87 | 89.00 | 50.84 | listed miss |

The engine's weak points are the ones listed in `spec/prediction_misses.toml`, each with its reason. The engine's boosted step leaves out the detector's delay, about 1.4 us at tt, and keeps the whole boost until the band, while the boost falls as 1/t from the release. The unboosted step slews below the prediction and approaches its end more slowly than linear settling. The engine has no model of the path that sets the supply rejection, and at ff_hot the gain lies 4.8 dB below its prediction, a cause not traced yet. These figures of the engine sign off nothing. The settling rows are judged by the step bench, and they pass on the schematic at every corner.

`tests/test_check.py` holds the measurements themselves against stub amplifiers whose figures the test works out in closed form. A two-pole stub gives the gain, the crossing and the phase margin at both loads, a one-pole stub the slew rate and the step time, and a resistor stub the output noise and the supply rejection.

## Speed

`make bench-size` times `make size` against one ngspice operating point of the same models. At commit 5ce3c52, pinned to 2 cores, the search took 26.5 s, 6.8 operating points. The engine caches the table curves that it reads, since the search asks for the same curves many times.
