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
     - Open. The input stage and the device tables are not built yet.
     - Open
   * - R2
     - At ff_hot a short primary pair is in deep triode at a 50 mV input, and the gain collapses.
     - high
     - Open. The input stage and the device tables are not built yet.
     - Open
   * - R3
     - A 10/0.15 input pair alone gives 8 mV of offset sigma, past the 5 mV row.
     - high
     - Open. The mismatch fit and the sizing engine are not built yet.
     - Open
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
     - Measured. A bench run under ``signoff sim`` costs a few seconds with the combined model library, and the whole sign-off of the bias core takes well under a minute on two cores.
     - ``doc/verification_budget.md``. ``.ci/run`` prints the wall time of each step.
   * - R7
     - The clamps leave the bias in its zero-current state after pd falls, and no bench released pd.
     - medium
     - ms4 charges the start-up node st while pd is asserted, so the injector acts when pd falls, as it does after a supply ramp.
     - Row bias_restart (restart_us of bench bias_core_startup) at all five corners.
   * - R8
     - A minimum-length PMOS that should be off leaks 24 nA per um at ff_hot.
     - medium
     - The clamps mp3, mp6 and ms6 and the precharge ms4 use L = 2 um, the power-down inverter and the start-up switch L = 1 um, and the start-up release ms3 two 8 um units.
     - Row bias_powerdown (ipd_na) at all five corners, ff_hot included.
   * - R9
     - With its gate at vss, Mb1's overdrive is 0.1 V to 0.35 V, and ib spreads from 4.2 nA to 20.7 nA.
     - high
     - Tried and not kept. With the gate of mb1 on the gate of a PMOS mirror diode (commit 54fdaae) the corner spread was small, but at 1.14 V the diode runs in weak to moderate inversion, the loop has little gain margin, and 20 mismatch samples at tt gave ib from 0.02 nA to 26.8 nA. The gate of mb1 stays at vss with a b = 4 pair, and mb1 uses 0.42/8 units. The spread is now 0.45 to 1.64 times the tt value in ``signoff run`` at commit 7df2b37 (``doc/bias_core.md``). Open until the sizing engine holds the budget at ff_hot and ss_cold with this spread.
     - Rows bias_reference and bias_supply at all five corners. Open for the budget of the whole buffer.
   * - R10
     - A dead circuit passes the start-up bench, because the load holds the output at the input.
     - high
     - Started means the reference current lies inside the band of row bias_reference and the supply current is above half its settled value. The figure is the time after the ramp, clamped at 0, and the window end when it never starts.
     - Fault startup_branch_removed must fail row bias_startup.
   * - R11
     - With the pair in one well at vdd, the body effect cuts delta-VGS, and no tolerance passes the clean tool and fails eta = 1.
     - high
     - mb4 sits in its own n-well tied to its source. The hand calculation takes eta from the kit's model of the pair device. In ``make check-bias`` at commit 7df2b37 it landed 5.9% from the extracted bench for delta-VGS and 3.5% for ib, while eta = 1 lands 47% low.
     - ``make check-bias`` at tt on the extracted netlist, and ``tests/test_handcalc.py``.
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
