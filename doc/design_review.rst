Design review table
===================

This table follows the review of the buffer plan (rows R1 to R12), the second review of the plan (rows S1 to S3), the review of the change of architecture that the sizing engine brought (rows A1 to A10), the review of the second filing (rows R13 to R17), row R22 of the review of the third filing, and the cases that the repair of the boost stage turned up (rows B1 to B5). Each row gives the failing case in short, its severity, what the project did about it, and the test or run that covers it. A row marked open has no circuit or check yet, and the matching item stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - At ss_cold a short input pair leaves a dead band around vdd/2 between the primary and the secondary pair.
     - high
     - Fixed in the topology, and held by the engine. A self-biased pfet diode, mw1 with gate, drain and well on the pair's well, forward-biases the primary well by its VSG less 3 VT where VSG is large, and leaves it at vdd where VSG is small. With 3 VT current sources and wide followers the engine treats the bottom, gap and top margin at every corner as a constraint. Before the search it checks that some input stage of its length grid opens all three at every corner, and stops with the margin, the corner and the shortfall when none does. The committed sizes leave 124 mV on the gap and 168 mV on the top margin at ss_cold, the least of the fifteen (``make size``, predictions of the committed sizes at commit 2f763b8, with 201 mV of forward bias there). The tables now come from the PDK's combined models, the ones the sign-off benches load.
     - ``tests/test_size.py`` (a specification that asks 250 mV of headroom stops ``make size`` naming the gap at ss_cold, and a headroom row past reach names its corner). ``doc/headroom.md``, which CI regenerates and compares. The offset_range bench at ss_cold follows the input with a gain of 0.994 or more over the whole range, the least at 604 mV where the pairs hand over, so no dead band remains (schematic, ``signoff sim`` at commit 6196959). Row offset_shift holds at every corner, 3.63 mV at most.
   * - R2
     - At ff_hot a short primary pair is in deep triode at a 50 mV input, and the gain collapses.
     - high
     - Fixed with R1. At ff_hot the diode's VSG is below 3 VT, so the well sits at vdd and reverse-biases the pair at the bottom end. The committed 0.25 um primary pair keeps 197 mV on the bottom margin at ff_hot, the least bottom margin of the five corners (predictions of the committed sizes at commit 2f763b8).
     - The bottom margin is a constraint of ``make size`` at every corner, and ``tests/test_size.py`` covers the stop. At ff_hot the offset_range bench follows at a gain of 0.998 to 1.00 at the bottom end, with the offset at -5.9 mV there against -2.2 mV mid-range, and the openloop bench gives 83.8 dB at vdd/2 (schematic, ``signoff sim`` at commit 6196959).
   * - R3
     - A 10/0.15 input pair alone gives 8 mV of offset sigma, past the 5 mV row.
     - high
     - Sized. The engine refers the fitted coefficient of the primary pair, the folding sinks, the mirror and both class-AB feedback devices to the input by their gm ratios and holds the sum to 4 mV at every corner. The committed sizes give 2.0 mV to 2.6 mV, the largest at ss_cold (predictions at commit 2f763b8). The coefficients are 5.72 mV um for nfet_01v8 and 7.75 mV um for pfet_01v8 from the tt mismatch run of ``make tables``, as ``doc/headroom.md`` gives them.
     - ``doc/headroom.md`` (pair mismatch) and ``tests/test_headroom.py`` for the fit. ``tests/test_size.py`` checks that a 0.1 mV offset margin stops ``make size``. Row offset_sigma gives 2.39 mV over 40 samples at tt on the schematic, and ``make check-benches`` holds it against the predicted 1.99 mV within 40%.
   * - R4
     - A fault that re-runs the sizing is sized away, and s = 0 gives zero widths that the tools refuse.
     - high
     - The faults patch the committed sizes file, a template or the tool, and their build only regenerates what the patch touches. bias_width_triple patches the width of mb1 in ``cells/bias_core.sizes.json``. In the faults check of ``signoff run`` at commit 6112d5f it raised ib to 99.0 nA at ff_hot and left the core at 0.01 nA at ss_cold, which the reference row catches. eta_one patches the sizing tool and runs ``make check-predictions`` on the committed sizes, so nothing is sized away. ``cells/buffer.sizes.json`` is committed, both netlists are built from the sizes files, and ``make check-size`` sizes afresh and fails on any difference.
     - ``make check-size`` in CI. ``tests/test_size.py`` sizes twice from the same tables and compares with the committed file, and checks the committed devices against their design record. ``tests/test_netlist.py``. The fault entries in ``signoff/buffer.toml``.
   * - R5
     - With en low the boost detector sees a large input and holds the boost on.
     - medium
     - Fixed in the templates. The logic drives bstb low, and so allows the boost, only while en is high, pd is low and boost_inh is low. While bstb is high, the pmos switch ms33 cuts the boost source from ms24, and ms34 and ms35 clamp vbb and vb to vss. The powerdown bench powers the buffer up with en low and the input 0.4 V below vdd/2, pulses pd, and reads the supply current once it is back to half its value before the pulse. On the schematic it reads 0.14 uA (ss_cold) to 0.23 uA (ff_hot), no more than before the pulse (``signoff run`` in ``.ci/run`` at commit af5672c).
     - Row disabled_current (idis_ua of bench powerdown) at all five corners. ``tests/test_size.py`` runs the committed netlist at tt with the inputs 0.8 V apart in open loop. vbb reaches 0.3 V or more with the boost allowed, and stays within 10 mV of vss with en low, with pd high and with boost_inh high.
   * - R6
     - Model loading dominates the cost of every ngspice run, and the plan's CI budget was too small.
     - high
     - Measured. A bench run under ``signoff sim`` costs a few seconds with the combined model library, and the whole sign-off of the bias core takes well under a minute on two cores. Each device-table process loads the PDK's combined ``sky130.lib.spice`` once and runs all its sweeps, noise and capacitor included, in that process.
     - ``doc/verification_budget.md``. ``.ci/run`` prints the wall time of each step, the tables included. ``make bench-tables`` prints the table time against one operating point.
   * - R7
     - The clamps leave the bias in its zero-current state after pd falls, and no bench released pd.
     - medium
     - ms4 charges the start-up node st while pd is asserted, so the injector acts when pd falls, as it does after a supply ramp. The buffer's startup bench pulses pd for 0.5 ms after the start and times the restart by the output, which follows again 7.1 us (ff_hot) to 176 us (ss_cold) after pd falls on the schematic (``signoff run`` in ``.ci/run`` at commit af5672c).
     - Row bias_restart (restart_us of bench bias_core_startup) and row restart (restart_us of bench startup), both at all five corners.
   * - R8
     - A minimum-length PMOS that should be off leaks 24 nA per um at ff_hot.
     - medium
     - The clamps mp3, mp6 and ms6 and the precharge ms4 use L = 2 um, the power-down inverter and the start-up switch L = 1 um, and the start-up release ms3 two 8 um units. The tables hold the off-state current per um of both devices at every corner and length. A minimum-length pfet_01v8 leaks 23.9 nA/um at ff_hot, as the plan says, and at L = 0.35 um only 2.6 pA/um (``doc/headroom.md``, commit 83da348).
     - Row bias_powerdown (ipd_na) at all five corners, ff_hot included. ``doc/headroom.md`` (off-state leakage).
   * - R9
     - With its gate at vss, Mb1's overdrive is 0.1 V to 0.35 V, and ib spreads from 4.2 nA to 20.7 nA.
     - high
     - Fixed in the bias core, with the supply line still open. The gate of mb1 now sits on mb2, a diode of the same 0.42/10 units that carries the reference, so the threshold drops out. On the extracted netlist ib lies between 6.93 nA (ss_cold) and 10.94 nA (fs), 0.64 to 1.01 times tt, and between 5.43 nA and 12.30 nA over the 20 crossings. Across 1.14 V to 1.26 V it still moves by 10.6% to 23.7%, against the 10% of row bias_line, since the drain of mb7 sits 83 mV above vss at ss_cold. The three attempts are in ``doc/bias_core.md``. The engine solves the new loop and lies within 5.1% of the core alone at every corner. In ``make check-predictions`` at commit 2f763b8 ngspice lands 2.7% from it at tt and at ss_cold. Iq is predicted at every corner, 0.54 uA at most (fs). The boosted step at ss_cold is predicted at 31.9 us, and ngspice gives 73.8 us, a listed miss.
     - Rows bias_reference, bias_supply, bias_crossings, bias_mismatch_start and bias_line (pending). ``make check-predictions`` (ib, Iq and the steps at tt and at the worst corner). The quiescent and step benches of the buffer are not built yet.
   * - R10
     - A dead circuit passes the start-up bench, because the load holds the output at the input.
     - high
     - Started means the reference current lies inside the band of row bias_reference and the supply current is above half its settled value. The figure is the time after the ramp, clamped at 0, and the window end when it never starts. The buffer's startup bench counts a start only when out stays within 12 mV of the input and then follows a 0.2 V move of the input to within 12 mV, and prints the 2000 us window otherwise. On the schematic the buffer has started by the end of the 10 ms ramp at every corner, so start_us is 0 (``signoff run`` in ``.ci/run`` at commit af5672c).
     - Fault startup_branch_removed must fail row bias_startup. ``tests/test_xschem_large.py`` runs the startup bench against a dead stub held at vdd/2 by its load, which prints the window end.
   * - R11
     - With the pair in one well at vdd, the body effect cuts delta-VGS, and no tolerance passes the clean tool and fails eta = 1.
     - high
     - The engine takes eta from the tables as the VSG that the density ratio b moves on mb4, over VT ln(b). That gives 2.03 at tt, with mb4 in its own well, and ib within 3% of ngspice at tt in ``make check-predictions`` at commit 2f763b8. The hand calculation of ``make check-bias`` takes eta from the kit's model of the pair device over a window centred on mb3's density, and its delta-VGS lies 5.8% above the extracted bench, inside its 15%. Its eta and delta-VGS lie more than 5% from the engine's, which ``tests/test_size.py`` keeps as a listed miss with that reason, while the two values of ib agree within 10%.
     - ``make check-bias`` at tt on the extracted netlist, ``tests/test_handcalc.py``, ``tests/test_size.py`` (engine against the hand calculation), and the fault eta_one, which makes ``make check-predictions`` fail.
   * - R12
     - A short step window leaves the settling measure failed, which voids the run.
     - high
     - The predictions give the unboosted step time at every corner and name the slowest. ``make check-predictions`` and the step bench both give each step a window of at least three times that figure, 2 ms in the step bench. A step that ends outside the band, or with its final value more than 50 mV from the input's level, prints the window's length, so it fails its row rather than voiding the run. With boost_inh high the rising step takes 392 us (ff_hot) to 826 us (ss_cold) on the schematic, inside the window. The settling rows now pass on the schematic, and fault boost_ratio_zero, which leaves out ms26 and ms26p, fails row settling_rise on the schematic at every corner, with 392 us to 827 us against the clean 11.7 us to 24.8 us (``signoff run`` at commit 95de46f).
     - ``make check-predictions`` and ``make check-benches`` (settling with and without the boost at tt and at the worst corner). ``tests/test_size.py`` checks the step bench's window against three times the slowest prediction. Fault boost_ratio_zero on ``spec:settling_rise/schematic``. The stretch row settling_rise_no_boost prints the unboosted step at every corner.
   * - S1
     - The start-up bench passes a buffer whose bias never starts, since the load holds out at the input.
     - high
     - For the bias core this cannot happen, because started needs the reference current inside its band, and a dead core prints the window end. The buffer's startup bench steps the input 0.2 V off vdd/2 after the start window and after the restart window, and prints the 2000 us window when out does not follow to within 12 mV.
     - Fault startup_branch_removed (bias core). Rows startup and restart, and the dead and live stubs of ``tests/test_xschem_large.py`` (buffer).
   * - S2
     - Hysteresis holds the boost on after a step when the release threshold is below the replica offset.
     - high
     - Fixed. The detector now measures the input difference while the boost is on (A5), and its release threshold is a sizing constraint: the engine holds the input difference at which the detector lets go above four sigma of the replica pair and its loads. In the boosted step the detector lets go 95.6 mV short of the final level at tt and 95.4 mV at ff_hot (``make check-predictions`` at commit bcc8100). Over 40 mismatch samples at tt the supply current 100 us to 150 us after a step to vdd/2 reads 0.72 uA to 1.48 uA, every sample within 1.5 uA, the worst at sample 1, where the idle current itself is highest (``signoff run`` at commit 95de46f).
     - Row quiescent_after_step, with 40 samples at tt, met on the schematic.
   * - S3
     - restart_us and idis_ua are measured but never limited.
     - medium
     - restart_us has its own rows, bias_restart for the core and restart for the buffer, at the start-up limit of the whole buffer. idis_ua has row disabled_current at the quiescent limit.
     - Rows bias_restart, restart and disabled_current at all five corners.
   * - A1
     - After a boosted step the output crept toward its final value for tens of microseconds, and the rising step missed 40 us at sf (72.9 us) and ss_cold.
     - high
     - Fixed in part. Each gate node now has a pair of MOS capacitors facing both ways, so its Miller capacitance stays level as out moves. The boosted rising step then settled in 16.4 us at tt (``make check-predictions``), 22.9 us at sf, 9.7 us at ff_hot and 14.5 us at fs (the boosted step deck of ``hoist/check.py`` run alone on the netlist of commit 6ce718e). With the new bias core and fresh sizes, ``make check-predictions`` at commit 2f763b8 gives 17.5 us at tt and 73.8 us at ss_cold, see A6.
     - ``make check-predictions`` at tt and ss_cold. The step bench of the buffer is not built yet.
   * - A2
     - The guide said that one Miller capacitor sits in accumulation at mid-supply, but mcc2 was depleted there, and each capacitor swung from 2.9 pF to 12.6 pF.
     - medium
     - Fixed with A1, and the guide now describes the pairs.
     - ``doc/sizing.md``.
   * - A3
     - ms23 takes its gate from vbp, the rail that the boost raises, so the boost source sits in a loop with a gain of s times r. The switch ms24 sets the peak instead, from 10.6 uA at ss_cold to 262 uA at ff_hot.
     - high
     - Fixed. ms23 takes its gate from vbu, a PMOS rail that the core's second sink mb12 feeds with ib alone, so the source is r ib and sits in no loop. The switch ms24 is now a PMOS driven from vbi, which passes r ib at every corner, and the engine bounds the mirror by the rails' room (B2). The step bench's peak runs from 14.4 uA at ss_cold to 43.9 uA at fs, and the engine's peak lies within 10% of ngspice at tt and ff_hot (``signoff run`` at commit 95de46f, ``make check-predictions`` at commit bcc8100).
     - ``tests/test_boost.py``. ``make check-predictions`` holds the engine's peak at tt and at the worst corner. The stretch row boost_peak_current.
   * - A4
     - vbb discharges only through the diode ms25, so the boost decays roughly as 1/t, and ms26 still carries more than ib 100 us after a step.
     - medium
     - Fixed by a circuit, though not by the single pole that the repair asked for. When the detector lets go, ms24 and ms40 cut the source and the diode ms25 off vbb, which then discharges only through a chain of 15 diode-connected 0.42 x 8 um units, ms42. The boost still falls roughly as 1/t, but from a time constant that the engine sets, 60 us at tt at the instant ms26 has fallen to ib. ngspice times it at 64.7 us at tt and 61.7 us at ff_hot, and the capacitance on vbb over the conductance of the chain's top unit gives 64.8 us and 62.2 us from the same runs (``make check-predictions`` at commit bcc8100). A decay through a constant sink on vbb, one pole, was tried on scratch copies of the schematic: with a decay fast enough to bring the supply current back by 100 us, the output gates lag the bias as it falls, and the output wandered 11 mV to 26 mV from its final level, past the 8 mV band at ff_hot and tt (step study in ``doc/buffer.md``). The supply current 100 us after a step now stays within 1.5 uA in all 40 samples at tt.
     - Row quiescent_after_step over 40 samples at tt. The decay figures of ``make check-predictions``, ``tests/test_check.py`` with a stub chain, and ``tests/test_boost.py``.
   * - A5
     - Once the boost is on, the replica, the threshold and the hysteresis scale with it, so the detector no longer measures the input difference. It let go at once at ff_hot and late at sf.
     - high
     - Fixed. The replica tail ms19, the threshold ms18 and the hysteresis source ms11 take vbu. With that alone the detector still let go at once at ff_hot: the secondary replica pair, its tail off, conducted from dl to dr through ms9 and ms8 (B5). Each replica pair now has its own loads, ms10 and ms13 for the primary and ms16 and ms17 for the secondary, and the selector sums them through the parallel devices ms21 and ms22. The detector lets go 95.6 mV short of the final level at tt and 95.4 mV at ff_hot, against 106.9 mV and 117.2 mV from the engine (``make check-predictions`` at commit bcc8100).
     - ``make check-predictions`` (boost_release_mv at tt and at the worst corner).
   * - A6
     - At ss_cold the detector fires late and the boost builds slowly, so the rising step takes 60 us or more.
     - high
     - Fixed. The replica tail of nine units of ib and a threshold of ib/2 fire the detector within about 1.4 us at tt, and the PMOS switch passes 20 ib into vbb at every corner, so the boost builds within about 2 us. The rising step takes 24.8 us and the falling step 36.4 us at ss_cold, and at most 14.7 us elsewhere (``signoff run`` at commit 95de46f). The engine's boosted step still leaves out the detector's delay and the falling boost after release, a listed miss at tt and ff_hot.
     - Rows settling_rise and settling_fall on the schematic at every corner. Listed misses of ``make check-predictions``.
   * - A7
     - The well node wp is kicked by every input step, above vdd at tt and ff_hot and down to 0.654 V at ss_cold, 486 mV of forward bias on mw1.
     - medium
     - Open. A decoupling capacitor on wp and the peak forward bias in the step bench are still to do.
     - Open.
   * - A8
     - At ff_hot the loop gain at a 0.1 V input is 68.2 dB against 90.3 dB at mid-supply.
     - low
     - No row is taken there. The datasheet will give the gain near both ends.
     - Open for the datasheet.
   * - A9
     - At ss_cold the handover between the pairs sits at vdd/2, so the mid-supply rows at ss_cold are taken inside it.
     - low
     - The engine predicts 43% of the tail in the primary pair there, and the rows pass in the reviewer's runs with less margin.
     - The tail split in ``build/buffer/predictions.json``. The offset bench is not built yet.
   * - A10
     - An operating point from nodesets can land on a dead buffer at ss_cold or a dead core at tt, so a bench that starts from .op can pass a dead buffer.
     - medium
     - ``make check-predictions`` finds its operating point from a power-up transient, and its open-loop runs report ib, which the check compares with the prediction. The benches of the buffer must do the same.
     - ``hoist/check.py``. The benches of the buffer are not built yet.
   * - R13
     - The crossing study listed sf and fs only at 27 C, and at sf, -40 C, 1.14 V the landed core gave 3.47 nA, below the 4.5 nA minimum of its reference row.
     - high
     - Fixed with the change of the bias core. All five processes at -40 C and 85 C, at 1.14 V and 1.26 V, were run for the landed cell and for each attempt, and the table is in ``doc/bias_core.md``. The kept cell stays between 5.43 nA (sf, -40 C, 1.14 V) and 12.30 nA (ff, -40 C, 1.26 V) on its extracted netlist at commit 73dced7.
     - Row bias_crossings, at every process at the four crossings, in CI.
   * - R14
     - A mode change leaves the boost latched on: during the supply ramp, after pd falls and after en returns high the starved replica reads a large input, and hysteresis can hold the boost on at some 4 uA.
     - high
     - Measured. The startup bench reads the mean supply current over the last 0.5 ms of the 2 ms window after the ramp and after the pd pulse, and the powerdown bench 100 us to 150 us after en rises with the input 0.4 V below out. On the schematic these read at most 0.58 uA (sf), 0.60 uA (fs) and 1.13 uA (sf), so no mode change latched the boost at any corner (``signoff run`` in ``.ci/run`` at commit af5672c).
     - Rows quiescent_after_start, quiescent_after_restart and quiescent_after_enable at all five corners, and the stubs of ``tests/test_xschem_large.py`` just past 1.5 uA.
   * - R15
     - Until the buffer is laid out, the quiescent and phase-margin rows fail on the clean copy, so a fault on them can't be judged, and a patch of the core's sizes would not reach a buffer built from another copy.
     - high
     - signoff judges a fault against the schematic item of a row. In a run of ``signoff run --only spec,faults`` on a scratch clone, bias_width_triple_buffer was caught by ``spec:quiescent_current/schematic`` at every corner, with 2.2 uA or more where the core runs and the guard's 1000 uA at ss_cold. compensation_tenth takes the phase margin at 100 pF down to 12 to 17 degrees on the schematic. Both faults sit on the schematic items until the layout lands. bias_width_triple stays on the core's reference row. The buffer renders the core from the one sizes file of the core.
     - Fault entries in ``signoff/buffer.toml``. ``tests/test_netlist.py`` shows that the faulted buffer netlist differs from the clean one only in the two mb1 lines.
   * - R16
     - The 1 Mohm load holds out at vdd/2, the input, so a buffer that does not run prints about 0 mV of offset and a few nA of supply current, and passes.
     - high
     - The quiescent and offset benches move the input to vdd/2 + 0.1 V in the same run and print 1000 when out does not follow within 10 mV. With pd held high the real buffer draws 72 pA, and both benches print 1000. The openloop and loopgain benches print a gain of -180 dB and a phase margin of 0 for a dead amplifier or a loop that never crosses 0 dB. The powerdown bench reads idis_ua only when the supply current with en low after the pd pulse is back to at least half its value before the pulse, and prints 1000 otherwise, since a bias that has not restarted draws little. The step_idle bench prints 1000 when out misses any of its edges by more than 10 mV.
     - ``tests/test_xschem_benches.py``, ``tests/test_xschem_loop.py`` and ``tests/test_xschem_large.py`` with dead stubs held at vdd/2 by their load.
   * - R17
     - With the gate of mb1 off vss, pd turns mb1 off, so ns and the inner nodes of mb1 float unless they are clamped.
     - medium
     - Every attempt that moved the gate of mb1 got a clamp before it was judged. The self-cascode attempt has mp5 on ns, and the kept cell has mp4 on pr and mp5 on ns, both 0.42/2 PMOS gated by pdb. The kept cell's worst inner node sits 2.2 uV from its rail at ff_hot on the extracted netlist.
     - Row bias_pd_clamp, which takes ns, pr and the inner nodes of mb1, mb2 and ms3.
   * - R22
     - Every rail of the buffer is boosted, so an unboosted rail must come from the bias core, with a new device, port and layout, which the first boost draft did not list. The boost work was also too large for one issue.
     - high
     - Fixed in the core. mb12, a third copy of ng, sinks ib from the port isnk2, and the layout places it in the mirror row. The buffer's rail vbu is the diode mb19 with the clamp mb26 under pd, and feeds ms23. The core's rows hold on its extracted netlist at every corner (``doc/bias_core.md``, ``signoff sim`` at commit fb30aee). The boost repair is split over three issues, of which this is the first.
     - The drc and lvs checks of ``signoff run`` on the core with its six ports. ``tests/test_netlist.py``.
   * - B1
     - A dip of the supply to 0.6 V for 100 us leaves the core at some 0.4 nA, with st still high, so the injector stays off. On the extracted core at ss_cold ib took about 1.7 ms to come back into band.
     - high
     - Fixed in the core. The capacitor ms8 from vdd to sk couples the rise of the supply into sk, ms7 then discharges st so that ms2 injects, and ms9, a weak copy of the reference, releases sk once the loop conducts. On the extracted core the brown-out figure is 57.0 us (sf) to 135.5 us (ff_hot), 94.3 us at ss_cold (``signoff sim`` at commit fb30aee).
     - Row bias_brownout at all five corners. ``tests/test_benches.py`` with stub cores that come back just past and just inside 1000 us after the dip. The fault startup_branch_removed leaves the re-arm branch out with the rest of the start-up.
   * - B2
     - A switch that passes r ib at every corner, a PMOS from vbi, makes the cap s r ib real, but at ss_cold the 8 um diode of vbp carries about 58 ib within 1.14 V with 3 VT left for ms26, against the 400 ib of s = 25. vbp fell to 18 mV and the output latched at vdd with the boost held on, at ss_cold and at sf.
     - high
     - Fixed in the engine. The engine takes the boost mirror s as the largest whole number for which a rail diode carrying (1 + s r) ib leaves ms26 its 3 VT at every corner, which gives s = 2 with r = 20, 16 mV of room at ss_cold, and no room for s = 3 (``tests/test_boost.py``). The PMOS switch is now the committed one. Above a boost of some 15 times, though, the buffer's own offset grows, because the cascodes mc1 and mo21 leave saturation as vcn rises with the boost (B4).
     - ``tests/test_boost.py``. Rows settling_rise and settling_fall on the schematic.
   * - B3
     - The kick node sk has no DC path but the channel of ms9. With gmin at 1e-15 the operating point of ``make check-predictions`` failed and fell back to a state with the injector on, 140 nA of ib at tt.
     - medium
     - The check's decks keep ngspice's default gmin, and its operating point then lands on 10.67 nA at tt and 6.65 nA at ss_cold.
     - ``make check-predictions`` compares ib with the engine at tt and ss_cold, which caught the wrong state.
   * - B4
     - The boosted buffer's offset grows with the boost: at ff_hot with the input at 0.2 V it is +15.3 mV at 28.6 uA of supply against -4.1 mV idle, and at ss_cold at 1.0 V +10.5 mV at 7.2 uA against -1.3 mV (vbb held by a source at fixed levels on a copy of the committed netlist). The cascodes mc1 and mo21 leave saturation as their gate vcn rises with the boost. The output follows that offset while the boost decays, so the decay must be slow enough for the output gates to follow the bias at ff_hot and fast enough to shed the offset within 40 us at ss_cold.
     - high
     - Measured, and left narrow. The step study in ``doc/buffer.md`` settles at every corner with 15 decay units, 60 us at tt, and misses with 14 units (falling step at ff_hot, 69.0 us in the step bench) and with 20 (rising step at ss_cold, 44.3 us in a scratch step deck). Moving the cascode gate's current to vbu or widening its diodes made every step slower. The engine's cushion on settling is the next repair.
     - Rows settling_rise and settling_fall on the schematic at every corner, with 24.8 us and 36.4 us at ss_cold.
   * - B5
     - With its tail steered off, the secondary replica pair passes current from dl to dr through ms9 and ms8, because its common source floats up to dl. The selector then sees current on both sides, so a 0.4 V step to vdd/2 did not fire the boost at tt, and the detector let go at once at ff_hot.
     - high
     - Fixed. The secondary replica drives its own loads ms16 and ms17, which carry nothing while its tail is off, and the selector adds their copies through ms21 and ms22. The 0.4 V steps of the step_idle bench now fire the boost at every corner (step study in ``doc/buffer.md``).
     - Row quiescent_after_step reads the boosted steps to vdd/2. ``make check-predictions`` (boost_release_mv).
