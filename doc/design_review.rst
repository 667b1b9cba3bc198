Design review
=============

The plan was reviewed before design work started. The review worked concrete cases through it and
kept only the faults that it could show. A second reading of the plan added five cases (S1 to S5),
and a reading of the first whole cut, netlist by netlist with the doubtful points run, added nine
(T1 to T9). A reading of the corners work and of the quantizer calibration plan added ten (U1 to
U10). U8 is in the table; the other nine come with the calibrated quantizer and stand on
``signoff/pending`` with it. The table keeps each fault, its severity, the fix and the test or run
that covers it. Where the covering part is not built yet, the case is on ``signoff/pending``.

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
       input, the v1 and v2 samplers, the switches that cross the first integrator's input plates
       and the remaining plate shorts use the bootstrapped switch.
     - switch bench (on-resistance from 0.1 to 1.5 V at ss_m40C_1v62); dc and settle rows at ss.
   * - R3
     - Comparator offsets of 1/6 LSB on a 60 mV step leave 4 of 10 seeds below 62 dB, because the
       NTF suppresses quantizer errors by only 34 dB in band.
     - serious
     - Offset sigma of at most 1/12 LSB at the comparator, ladder and kickback included, and a step of
       at least 50 mV at the comparators.
     - comparator offset rows over 10 mismatch samples at tt and ss, and the sndr row (model, 10 seeds
       at each corner, thresholds from each seed's comparator search). The comparators miss the budget
       (sigma 17.5 mV at tt, see T1), so the worst seeds miss 62 dB, and both stand on
       ``signoff/pending``.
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
     - ``tests/test_captable.py``; ``tests/test_model.py`` measures the NTF poles and zeros of the model.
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
     - the sndr bench prints its kT/C and OTA1 parts, estimates from the capacitor run and .noise of
       OTA1 in its network, and the model adds them to each sample.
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
     - startup row at ss_m40C_1v62 and the lowest working supply it prints; ``comparator_decision`` row
       at ss, over 3 ns against 2 ns, on ``signoff/pending``.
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
     - ``model_dc`` row: the sndr bench runs the model at -0.6, 0 and +0.6 FS with each seed's OTA1
       offset, capacitors and thresholds, at every corner.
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
     - ``flow/kokmod_logic.sdc`` (clk anywhere from 0 to 45 ns into p1); the logic bench runs clk at
       1, 20 and 44 ns into p1; the ``dc_outputs`` row checks code_a and code_b against the unit
       selects on transistors.
   * - S5
     - No bench runs at the trim code that a shipped part will have.
     - serious
     - The dc bench runs the production trim sweep (27 C, 1.8 V, read at ``itest``) for its process
       corner first and converts at the code it selects. The block rows are repeated at the code
       selected at ss (5) and ff (1), and two rows fail if the trim ever selects another code there.
     - dc rows; the ``*_trimmed_ss``, ``*_trimmed_ff`` and ``trim_code_*`` rows of
       ``signoff/kokmod.toml``.
   * - T1
     - Comparator threshold-offset sigma of 28.6 mV (10 mismatch samples, tt) on a 40 mV step, against
       1/12 LSB. An ideal loop with 0.7 LSB sigma gives 54 dB SNDR at the worst of 6 seeds.
     - serious
     - One set of eight comparators shared by the two summing networks through a bus, matched 4/0.3
       signal and reference pairs, a 52 mV step. Sigma is now 17.5 mV over the 10 samples at tt
       (14.3 mV over 9 before the switch gained its gate lift), and the 1 mV decision at ss is over
       3 ns. A preamplifier with offset storage in the idle part of each phase reached 7.7 mV over 3
       seeds and was not adopted (``doc/design_notes.md``).
     - ``comparator_offset_*``, ``comparator_step`` and ``comparator_decision`` rows, on
       ``signoff/pending`` with their figures.
   * - T2
     - The comparator bench extrapolated thresholds from a fit over +-30 mV, one to -28 V.
     - serious
     - Each threshold is bracketed by a ramp and refined by bisection of the latch's final decision. An
       unresolved or non-monotonic threshold fails the run.
     - ``tests/test_comparator.py``; comparator rows.
   * - T3
     - The summing node holds about 185 fF of gates where the capacitor table assumed 45 fF.
     - minor
     - ``kokmod/captable.py`` takes 130 fF, measured from the bus gain of the new quantizer, and prints the
       quantizer gain at each capacitor corner.
     - ``tests/test_captable.py``.
   * - T4
     - ``m=N`` without ``mult=N`` gave banks one unit's mismatch (OTA1 4.15 mV as netlisted).
     - serious
     - Every bank is ``m=N mult=N``; independent units are separate instances.
     - ``tests/test_spice.py``.
   * - T5
     - OTA1 offset sigma 1.94 mV moves the mean code by 0.62 % FS sigma, so about one part in four misses
       the dc row at tt.
     - serious
     - A 20-unit 60/0.25 input pair a side and long 6.4/3 sinks. Sigma 0.80 mV at tt over 10 seeds,
       and every seed within its bound at each corner.
     - ``ota1_offset_tt``, ``_ss`` and ``_ff`` rows, 10 seeds each, with bounds from each corner's
       nominal dc error.
   * - T6
     - The trim read a one-unit copy of the 20-unit tail, a ratio sigma of 2.65 %.
     - serious
     - A two-unit copy of 40/2 units on the tail's centroid, itest at a tenth of the tail. Ratio sigma
       0.57 % over 30 runs.
     - ``trim_mismatch`` row, 10 seeds at each process corner.
   * - T7
     - 3.10 V across the oxide of the bootstrapped switch's pass PMOS at ff, 85 C.
     - serious
     - The pass PMOS gate follows the bottom plate while on, the gate is lifted from vdd on the edge
       of ``on``, and the switch carries the loads of its drawn cell. Steady states are within
       1.98 V. The turn-on edge reaches 1.9926 V at ff, 85 C and 1.9966 V at tt, -40 C, 1.98 V,
       across the gates that the control inverter drives, whose output overshoots vdd.
     - ``switch_oxide`` and ``switch_oxide_cold`` rows, on ``signoff/pending``.
   * - T8
     - The start-up kick stayed on at -40 C, 1.98 V and lifted ib1 by 6 %.
     - serious
     - The kick gates hang on a resistor pulled down by a copy of the core current.
     - ``startup_kick``, ``startup_kick_cold`` and ``startup_cold`` rows.
   * - T9
     - A dc run costs 35 CPU minutes, so CI exceeds its aim and a 2-core machine its limit.
     - serious
     - The shared comparators cut the quantizer from 480 to 296 MOSFETs, but the time points did not
       change and a run still takes 33 to 37 CPU minutes, and 30 to 37 on the extracted core.
     - CPU time of the dc runs and the CI wall time in ``doc/design_notes.md``; ``cpu_budget`` on
       ``signoff/pending``.
   * - U8
     - The drawn core's settle bench held the bias and the second integrator as schematics, so
       signoff judged the extracted row "met on the schematic" and it stayed open.
     - serious
     - The drawn core's configuration runs the settle bench around kokmod_int1 alone: a current source
       for the cascoded bias mirror at the lowest current a trimmed bias gives at the temperature,
       vcmo through the divider's own resistor and filter, v2 through a source resistance, and the
       second integrator's sampling paths as kit switches and MIM capacitors.
     - ``settle`` row of ``signoff/kokmod_int1.toml`` (ss, -40 and 85 C, extracted);
       ``tests/test_settle.py``.
   * - V1
     - Drawn DAC plate tracks side by side: unequal left-to-right couplings, unit 4 9 % heavy,
       dc +4 % FS extracted.
     - serious
     - Plate tracks between vss shields, left above right; vss drops between right-plate drops.
     - ``make dc-extracted`` (``sweeps/dc_extracted.toml``).
