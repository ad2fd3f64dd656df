Design review table
===================

This table follows the review of the buffer plan (rows R1 to R12) and the second review of the plan (rows S1 to S3). Each row gives the failing case in short, its severity, what the project did about it, and the test or run that covers it. A row marked open has no circuit or check yet, and the matching item stays in ``signoff/pending``.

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
     - Measured, and open for the topology. ``doc/headroom.md`` gives the bottom, gap and top margins at all five corners, sf and fs included, at the pair's real source-drain voltage, for a well tied to the source, a well at vdd and the best that a well-bias generator can do (up to 300 mV forward), with the well current. With the tables of ``make tables`` at commit 83da348 no length meets all three margins at every corner. The best design leaves -99 mV on the gap margin at ss_cold with a generator (primary L = 0.18 um), and -52 mV if every current source gets 3 VT instead of 4 VT. The input stage as planned is therefore not handed on, and its topology is to be decided on this evidence. The tables put the well current at 300 mV of forward bias far below the plan's figure at ss_cold (under 0.001 pA per um of width at L = 0.18 um), while at ff_hot the same bias would draw 519 pA per um.
     - ``doc/headroom.md``, which ``make check-headroom`` in CI regenerates and compares. ``tests/test_tables.py`` checks the bottom-end VSG against a simulation with the source driven and the gate at 50 mV. A sizing test that stops on a negative margin is still open.
   * - R2
     - At ff_hot a short primary pair is in deep triode at a 50 mV input, and the gain collapses.
     - high
     - Measured, and open. With the well tied to the source or at vdd, a 0.15 um primary pair passes its current at zero gate drive at ff_hot, so its bottom margin is below -197 mV (``doc/headroom.md``, commit 83da348). With a generator and L = 0.18 um the bottom margin at ff_hot is -18 mV. The reverse bias available at the bottom end is bounded by a well no higher than vdd.
     - ``doc/headroom.md``. The offset_range and openloop benches are not built yet.
   * - R3
     - A 10/0.15 input pair alone gives 8 mV of offset sigma, past the 5 mV row.
     - high
     - Fitted. One run of the kit's tt mismatch models draws 40 pairs at each of four sizes per device, seed 1. The pair coefficient comes out at 11.26 mV um for nfet_01v8 and 9.66 mV um for pfet_01v8 (``make tables`` at commit 83da348). At the 4/1 size, which the fit leaves out, it predicts 5.63 mV and 4.83 mV against 6.01 mV and 4.90 mV measured. The sizing engine that uses the coefficient is not built yet.
     - ``doc/headroom.md`` (pair mismatch). ``tests/test_headroom.py`` checks the fit against a hand calculation. The offset bench is not built yet.
   * - R4
     - A fault that re-runs the sizing is sized away, and s = 0 gives zero widths that the tools refuse.
     - high
     - The faults patch the committed sizes file or the template, and their build only regenerates the netlist and the layout from it. bias_width_triple patches the width of mb1 in ``cells/bias_core.sizes.json``. In the faults check of ``signoff run`` at commit 7df2b37 it raised ib to 46.2 nA at ff_hot, which the reference row catches. The core supply stays inside its row (91 nA at ff_hot in ``signoff sim ... bias_core_op --schematic`` on a copy with the patch applied), so the fault entry names the reference row.
     - ``tests/test_netlist.py`` checks that the faulted netlist differs from the clean one only in mb1. The fault entries in ``signoff/buffer.toml``.
   * - R5
     - With en low the boost detector sees a large input and holds the boost on.
     - medium
     - Open. The boost stage is not built yet.
     - Open
   * - R6
     - Model loading dominates the cost of every ngspice run, and the plan's CI budget was too small.
     - high
     - Measured. A bench run under ``signoff sim`` costs a few seconds with the combined model library, and the whole sign-off of the bias core takes well under a minute on two cores. Each device-table process loads ``sky130.lib.spice`` of the ngspice folder once and runs all its sweeps, noise and capacitor included, in that process.
     - ``doc/verification_budget.md``. ``.ci/run`` prints the wall time of each step, the tables included. ``make bench-tables`` prints the table time against one operating point.
   * - R7
     - The clamps leave the bias in its zero-current state after pd falls, and no bench released pd.
     - medium
     - ms4 charges the start-up node st while pd is asserted, so the injector acts when pd falls, as it does after a supply ramp.
     - Row bias_restart (restart_us of bench bias_core_startup) at all five corners.
   * - R8
     - A minimum-length PMOS that should be off leaks 24 nA per um at ff_hot.
     - medium
     - The clamps mp3, mp6 and ms6 and the precharge ms4 use L = 2 um, the power-down inverter and the start-up switch L = 1 um, and the start-up release ms3 two 8 um units. The tables hold the off-state current per um of both devices at every corner and length. A minimum-length pfet_01v8 leaks 23.9 nA/um at ff_hot, as the plan says, and at L = 0.35 um only 2.6 pA/um (``doc/headroom.md``, commit 83da348).
     - Row bias_powerdown (ipd_na) at all five corners, ff_hot included. ``doc/headroom.md`` (off-state leakage).
   * - R9
     - With its gate at vss, Mb1's overdrive is 0.1 V to 0.35 V, and ib spreads from 4.2 nA to 20.7 nA.
     - high
     - Tried and not kept. With the gate of mb1 on the gate of a PMOS mirror diode (commit 54fdaae) the corner spread was small, but at 1.14 V the diode runs in weak to moderate inversion, the loop has little gain margin, and 20 mismatch samples at tt gave ib from 0.02 nA to 26.8 nA. The gate of mb1 stays at vss with a b = 4 pair, and mb1 uses 0.42/8 units. The spread is 0.45 to 1.64 times the tt value in ``signoff run`` at commit 7df2b37 (``doc/bias_core.md``). The triode rows of the tables reach 10 mV at every gate voltage up to 1.26 V, and a chain of six 1 um units matches a direct simulation. For the 0.42 um units of mb1, though, the 1 um rows put the spread at 0.15 to 2.16 times tt, and R(mb1) at tt at 8.49 Mohm against the 6.18 Mohm of the kit's model of the real unit (``make check-bias``), because a narrow pfet has a lower threshold. The spread can be predicted from the tables only once mb1 is drawn from 1 um fingers. Open until the sizing engine holds the budget at ff_hot and ss_cold.
     - Rows bias_reference and bias_supply at all five corners. ``doc/headroom.md`` (bias core from the triode rows) and the chain case of ``tests/test_tables.py``. Open for the budget of the whole buffer.
   * - R10
     - A dead circuit passes the start-up bench, because the load holds the output at the input.
     - high
     - Started means the reference current lies inside the band of row bias_reference and the supply current is above half its settled value. The figure is the time after the ramp, clamped at 0, and the window end when it never starts.
     - Fault startup_branch_removed must fail row bias_startup.
   * - R11
     - With the pair in one well at vdd, the body effect cuts delta-VGS, and no tolerance passes the clean tool and fails eta = 1.
     - high
     - mb4 sits in its own n-well tied to its source. The hand calculation takes eta from the kit's model of the pair device. In ``make check-bias`` at commit 7df2b37 it landed 5.9% from the extracted bench for delta-VGS and 3.5% for ib, while eta = 1 lands 47% low. The tables now hold gmb/ID, so the body factor is at hand. For mb4 at tt they give a body factor of 1.27 and an eta from gm/ID of 1.84, the figure that the delta-VGS equation needs.
     - ``make check-bias`` at tt on the extracted netlist, ``tests/test_handcalc.py`` and ``doc/headroom.md`` (bias core from the triode rows).
   * - R12
     - A short step window leaves the settling measure failed, which voids the run.
     - high
     - Open. The step bench is not built yet.
     - Open
   * - S1
     - The start-up bench passes a buffer whose bias never starts, since the load holds out at the input.
     - high
     - For the bias core this cannot happen, because started needs the reference current inside its band, and a dead core prints the window end. The buffer's bench is not built yet. Its rule (step the input 0.2 V off vdd/2 after the ramp and after the restart, and print the window end when out does not follow) is written into the pending row of the start-up row.
     - Fault startup_branch_removed (bias core). Pending row ``buffer:spec:startup*`` (buffer).
   * - S2
     - Hysteresis holds the boost on after a step when the release threshold is below the replica offset.
     - high
     - Not built yet. The release threshold must become a sizing constraint above the worst replica offset, and the quiescent current must also hold after a step that ends at vdd/2 over mismatch samples. Both rules are written into pending rows.
     - Pending rows ``unbuilt:step:sizing_engine`` and ``buffer:spec:quiescent_current*``.
   * - S3
     - restart_us and idis_ua are measured but never limited.
     - medium
     - For the bias core, restart_us has its own row, bias_restart, at the start-up limit of the whole buffer. The buffer benches are not built yet, and their rows for restart_us and idis_ua are written into a pending row.
     - Row bias_restart (bias core). Pending row ``unbuilt:step:xschem_benches`` (buffer).
