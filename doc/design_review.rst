Design review
=============

The plan was reviewed before design work started. The review worked concrete cases through it and
kept only the faults that it could show. A second reading of the plan added five cases (S1 to S5). The table keeps each fault,
its severity, the fix and the test or run that covers it. Where the covering part is not built yet,
the case is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cs1 and Cu1 drawn as single squares of different size. The MIM edge term moves their ratio, so
       the DC gain goes from 1.008 at typical to 0.982 with high capacitors and 1.036 with low ones,
       and the dc row fails at two corners before any circuit error.
     - serious
     - Every ratioed capacitor is built from one 2.4 x 2.4 um unit cell. ``kokmod/captable.py`` picks
       the counts and prints the as-built coefficients, the NTF and the DC gain at each capacitor corner.
     - ``tests/test_captable.py`` (DC gain at the three capacitor corners); dc row at ss and ff.
   * - R2
     - Transmission gates at a 0.9 V common mode do not conduct at ss, -40 C, 1.62 V (247 kohm), so a
       400 fF sampling capacitor has a 100 ns time constant.
     - serious
     - Summing nodes, bottom plates and DAC levels sit low (0.10 to 0.60 V) with NMOS switches. The
       input, the v1 and v2 samplers and the plate shorts use the bootstrapped switch.
     - switch bench (on-resistance from 0.1 to 1.5 V at ss_m40C_1v62); dc and settle rows at ss.
   * - R3
     - Comparator offsets of 1/6 LSB on a 60 mV step leave 4 of 10 seeds below 62 dB, because the
       NTF suppresses quantizer errors by only 34 dB in band.
     - serious
     - Offset sigma of at most 1/12 LSB at the comparator, ladder and kickback included, and a step of
       at least 50 mV at the comparators.
     - comparator bench over mismatch samples; the sndr row comes with the model. The first-cut
       comparators miss the budget (sigma 29 mV at tt) and are on ``signoff/pending``.
   * - R4
     - The settling budget assumed one pole. At a feedback factor of 0.6 and 60 degrees, 0.05 % takes
       46 ns at 60 MHz.
     - serious
     - GBW of at least 80 MHz and 65 degrees in the int1 network at the slow corner, switch time
       constant of at most 1 ns, and the settling time as the budgeted figure.
     - settle row at ss, -40 and 85 C; ota1_pm.
   * - R5
     - Nine DC runs of 12 CPU minutes and faults aimed at the DC rows push CI to 55 to 95 minutes.
     - serious
     - Each DC run within 6 CPU minutes at the slow corner, and planted faults aimed at short rows.
     - CPU time of the DC run and the CI wall time in ``doc/design_notes.md``. The first cut takes
       34 to 37 CPU minutes a run and is on ``signoff/pending``.
   * - R6
     - A second DAC of 21 fF gives b2 = 0.420, which moves the poles to 0.279 +- 0.460j.
     - minor
     - The capacitor script of R1; the as-built set stays within 0.01 of the specified roots.
     - ``tests/test_captable.py``; the model's NTF test comes with the model.
   * - R7
     - v2 peaks at +-0.27 V per side against a budget of +-0.28 V.
     - minor
     - OTA2 held to +-0.30 V per side at the slow corner. The as-built c2 of 2.35 lowers the v2 peak
       to about 0.63 FS.
     - ota2 bench prints the output range at each corner.
   * - R8
     - The noise estimate left out the double delivery of the floating DAC and the OTA noise gain.
     - minor
     - Three noise parts budgeted separately from .noise.
     - comes with the model and the sndr bench.
   * - R9
     - Equal trim segments give steps of 7.5 to 9.8 % and a residual of up to 5.6 %.
     - minor
     - Geometric segments, steps of at most 9 %, covering -25 % to +40 %.
     - trim row at each process corner; the trim bench prints each step.
   * - R10
     - 400 fF charged every phase loads a 1 kohm source with 0.8 % gain error.
     - minor
     - The input is driven from at most 100 ohm, which the dc bench uses.
     - dc rows.
   * - R11
     - A diode PMOS on a diode NMOS needs 1.72 V at ss, -40 C, so the bias does not start at 1.62 V.
     - serious
     - Every PMOS plus NMOS gate-source stack runs in weak inversion with short PMOS devices and stays
       within 1.5 V at that corner. The latch decision time is budgeted at the slow corner.
     - startup row at ss_m40C_1v62 and the lowest working supply it prints; comparator bench decision
       time, 2.10 ns at ss against 2 ns, on ``signoff/pending``.
   * - S1
     - The trim sweep read the OTA1 tail current from an internal branch, which a production tester
       cannot reach, so parts would ship untrimmed.
     - serious
     - OTA1 mirrors 1/20 of its tail to the ``itest`` pin. The procedure chooses the code from that pin
       alone and the row is judged on the real tail current.
     - trim row.
   * - S2
     - OTA1 offset enters the input with a gain of 2.5, so each 1 mV moves the mean code by 0.32 % FS
       and no row includes it.
     - serious
     - OTA1 offset is to be measured for each mismatch seed and carried into the model, whose mean code
       must stay within 1 % FS for every seed and corner.
     - comes with the model; on ``signoff/pending``.
   * - S3
     - A bias that never starts settles to a leakage level that follows the ramp and passes t95.
     - serious
     - The ramp starts with every node at 0 V, and the final value comes from a conducting operating
       point at the same corner and trim code. The bench fails when the settled current misses it.
     - startup row; ``tests/test_measure.py`` (a current that ends below its threshold fails).
   * - S4
     - The clk edge against p1 and p2 and the order of code_a and code_b are not defined, so a code
       can be registered while it changes.
     - serious
     - clk limits against the phases and code_a as the phase 1 decision, stated with the output
       registers and used in the flow constraints.
     - comes with the output registers and the flow; on ``signoff/pending``.
   * - S5
     - No bench runs at the trim code that a shipped part will have.
     - serious
     - The dc bench runs the production trim sweep (27 C, 1.8 V, read at ``itest``) for its process
       corner first and converts at the code it selects. The block rows are repeated at the code
       selected at ss (5) and ff (1), and two rows fail if the trim ever selects another code there.
     - dc rows; the ``*_trimmed_ss``, ``*_trimmed_ff`` and ``trim_code_*`` rows of
       ``signoff/kokmod.toml``.
