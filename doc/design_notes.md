# Design notes

Each failure met while building kokmod, with its symptom, cause and fix, then the run-time record.
Figures name the run that made them. They are from the schematic unless they say extracted.

## Failures

### Subcircuits cut short by an inline comment
- Symptom: ngspice reported unknown parameters and missing subcircuit ends in the first block decks.
- Cause: a size comment written after a device as ` * reason` is not a comment in ngspice; only `$` starts an inline comment.
- Fix: every inline reason in spice/ uses ` $ `.

### First integrator drifted during reset
- Symptom: in the settle bench the OTA1 outputs moved by 0.28 V in the 2 ns after reset, and the first settling figure read about 40 ns at tt, 85 C.
- Cause: the summing-node hold switches released 2 ns after the output short opened, so the OTA ran open loop in between.
- Fix: one signal, `rstph` = rst AND (c1 OR c2), made in kokmod_dacdrv, drives both the summing-node clamps and the output short, so they open together. The settle bench then read 19.2 ns at tt, 85 C.

### Switched-capacitor common-mode loop undefined at the operating point
- Symptom: OTA outputs at a rail at the start of a transient.
- Cause: the control node of the switched-capacitor common-mode feedback is held only by capacitors, so the operating point leaves it anywhere.
- Fix: the benches run about ten reset cycles with the phases running before they measure; the dc bench holds rst for 497.5 ns (five periods).

### Whole-modulator run did not decide
- Symptom: the first 2 us whole-modulator run left every unit select at 0 and v2 at a rail.
- Cause: the quantizer was still incomplete in that run (no strobe to the comparators).
- Fix: the quantizer was finished with its strobe and the comparator bench before the next whole run.

### Bias current four times too high at ff, 85 C
- Symptom: the ota1 and ota2 benches at ff_85C_1v98 read 46 uA from the bias instead of about 13 uA, and the OTA gain fell to 31 dB.
- Cause: the PMOS mirror of the constant-gm core was 0.15 um long. At ff and 85 C its cascode bias line fell to 0.08 V, one mirror side ran at 0.78 V source-drain and the other at 0.39 V, and DIBL made them differ by 2.6 times. The loop settled there, in the operating point and in the ramp from zero. At ff and 27 C, and at tt and 85 C, the core was normal.
- Fix: the four core PMOS devices are 400/0.25. The mirror halves now agree within 0.5 % at every corner, the bias gives 11.2 uA at ff, 85 C, and the PMOS plus NMOS stack at ss, -40 C is 1.48 V against the 1.5 V budget (scratch operating points of the bias at each corner, then the startup bench).

### Whole-modulator runs killed by the time-out
- Symptom: the first three dc runs at typical gave no value: signoff stopped them after 20 minutes.
- Cause: a run takes about 25 CPU minutes at typical (below), so the bench's time-out was too short.
- Fix: the dc bench allows 100 minutes. A 3 us trial at typical and dcin = +0.6 confirmed the loop first: the codes alternate between 2 and 3, with a mean of exactly 0.6 over 40 codes, and v1 and v2 stay within 0.16 V per side.

### Production trim ran at the corner temperature
- Symptom: the dc runs converted at trim code 7 at ss and 0 at ff, while the trim bench selects 5 and 1 there.
- Cause: the production sweep set 27 C once, before the first `reset`, and `reset` restores the deck's own temperature, so the sweep ran at -40 C and 85 C.
- Fix: the sweep sets 27 C after every `reset`, and a test checks the order. Run alone on the ss and ff corner headers, it then selects 5 and 1.

### Operating points that need ngspice's transient fallback
- Symptom: signoff notes that the settle and startup benches reached an operating point only through ngspice's transient fallback.
- Cause: in settle, the switched-capacitor common-mode control nodes and the capacitor plates have no DC path, as expected. In startup it is the supply sweep, at the points near 0 V where the bias sits in its zero-current state. The conducting operating point that the startup bench compares with converges by gmin stepping.
- Fix: none needed. The settle bench runs ten reset cycles before its step, and the startup bench fails if its conducting operating point carries less than 2 uA or the ramp ends more than 5 % away from it.

### Banks drawn with m carried one unit's mismatch
- Symptom: OTA1's offset read 4.15 mV sigma in the first mismatch runs, about twice the estimate.
- Cause: the sign-off models scale mismatch by 1/sqrt(w l mult), and `m=N` alone multiplies the device with one unit's sigma.
- Fix: every bank is `m=N mult=N`, units that must mismatch independently are separate instances, and tests/test_spice.py fails on an `m` without its `mult`.

### Comparators stuck at the reference side
- Symptom: in the first trials of the shared-comparator quantizer every comparator gave the reference pair's decision.
- Cause: a bootstrapped switch that shorted two floating top plates dumped its boost charge into them, so the summing node sat at 0.6 V, and the strobe then kicked the bus up by 0.4 V, nearly cutting off the signal pair.
- Fix: the top plates reset to vrefp and the summing nodes to vrefn through plain NMOS switches, dummies sit on the bus and on the taps, and each sampler stays on until the next phase starts, so OTA2 holds the bus through the decision.

### Thresholds at twice their spacing
- Symptom: the comparator bench read thresholds 80 mV apart where 40 mV was drawn.
- Cause: the ladder had the tap step on each side of the differential pair, but the threshold is the difference of two taps.
- Fix: the ladder was redrawn with 44 segments and a 22.7 mV tap step.

### Thresholds that followed the input history
- Symptom: at ss the thresholds moved by up to 24 mV of v2 with the previous input, and with a 1/0.15 latch some 1 mV decisions came out wrong.
- Cause: the bench changed v2 3 ns after the phase edge while slow decisions were still resolving.
- Fix: the bench changes v2 only when the next phase starts, and the latch stays at 2/0.3. The decision at ss is then over 3 ns (listed in `signoff/pending`).

### Comparator offset out of reach
- Symptom: threshold-offset sigma against the 4.17 mV budget (1/12 LSB), comparator bench, 10 fixed seeds unless noted. Three designs were run.
  - First cut, sixteen StrongARM comparators with 6/0.3 pairs on the two summing networks: 28.6 mV at tt.
  - One set of eight comparators shared over a bus, matched 4/0.3 pairs: 14.9 mV pooled at tt (10.0 to 17.8 mV a threshold). At ss the bench resolves no 1 mV decision.
  - Offset storage (scratch netlists, not adopted): each comparator's input capacitors take their tap pair while a PMOS preamplifier's offset is stored on its coupling capacitors, in the idle part of each phase. Best version 7.7 mV pooled at tt over 3 seeds (2.3 to 12.6 mV a threshold), step 52 to 55 mV, 26 to 49 uA, 399 MOSFETs against 296.
- Cause: the preamplifier settles with 7 to 9 ns against a 12 to 19 ns storage window, so the offset is only partly stored, and a gain of about 8 needs twice the current that ff allows within 50 uA. Mismatch also takes most of the output conductance of the cross-coupled load. Two trials failed on the way. Loads of unequal widths gave a preamplifier gain of 3 at ss and 57 at ff. The next network's bus select rose before the storage window, which carried the old bus charge into the thresholds (±15 mV).
- A 5 ns maximum step can leave a latch with about 2 mV at its input unresolved in ngspice, so the decision run of the present quantizer was repeated at ss_m40C_1v62 with a 0.2 ns maximum step (scratch copy of the bench). The 1 mV decision still did not fall within the gap after 295 ns, and the threshold search disagreed between ramp and bisection on threshold 8 of network B. The bench keeps its 5 ns step.
- Status: the present quantizer stays, and the offset rows stand on `signoff/pending` with the 14.9 mV figure. The routes left are a preamplifier for each network, storing its offset during the other network's phase (16 preamplifiers at about twice their current), or a per-comparator trim set by a start-up calibration in the logic.

### OTA1 common-mode loop stuck at the rail
- Symptom: with the whole of each sink on the CMFB control and the larger sink area, the outputs stayed at vdd through the 1 us reset of the settle bench.
- Cause: the gate load on `ctl` slowed the switched-capacitor refresh to about 1 % a phase.
- Fix: half of each sink sits on `vbref` and half on `ctl`, and the sense and refresh capacitors are larger (12 x 12 and 6 x 6 um).

### Slow settling tail with the common mode on the tail
- Symptom: an OTA1 variant that set its common mode through the tail node settled in 76 to 83 ns (ss, 85 C, code 5).
- Cause: the common-mode loop then runs through the input pair, and the summing-node common mode drifted into the differential output.
- Fix: dropped, the common mode stays on the sinks.

### Bias start-up left on at cold, high supply
- Symptom: at -40 C and 1.98 V the kick devices carried 139 nA (tt) and 61 nA (ff), and ib1 read 6.0 % and 2.3 % high.
- Cause: the long-NMOS bleed of the start-up inverter grows with mobility and supply while the weak-inversion core current falls with temperature, so the inverter input sat at 0.96 V.
- Fix: a 500 kohm res_high_po pull-up on the kick gates, pulled down by a copy of two core units. Once the core conducts the node sits at 10 to 18 mV, and the startup bench reads 1e-6 nA of kick current at -40 C, 1.98 V.

### Oxide overstress in the bootstrapped switch
- Symptom: 3.10 V from the boosted node to the gate of the pass PMOS at ff, 85 C, 1.98 V, 1.3 V in.
- Cause: that gate was driven from the inverted control, which sits at 0 V while the switch is on.
- Fix: the gate follows the bottom plate while on (the usual Abo-Gray arrangement), and the boost capacitor grew to 10 x 10 um for the drawn switch's boosted-node load. Steady states stay within 1.98 V. The turn-on edge still reaches 2.025 V at 0 V in, because the bottom plate undershoots while it floats; a larger boost capacitor did not reduce it, and the item is listed.

### Settle bench tied v2 to the bias tap
- Symptom: the extracted kokmod_int1 settled in 91.2 ns at -40 C and 96.1 ns at 85 C (ss_m40C_1v62), against 25 to 40 ns on the schematic. Removing groups of extracted wiring capacitors pointed at about 15 fF on each internal net of the eight input and v2 bootstrapped samplers, and without them the core settled in 30.9 ns.
- Cause: the settle bench tied int1's v2 inputs to vcmo, the bias divider's tap (about 0.9 Mohm and 1.8 pF). Every phase the v2 samplers charge their boosted nodes from their input, so they drained that tap. With 2 fF on the switch's internal nets vcmo sat at 0.66 V at the step, and with 15 fF at about 0.40 V, still recovering while the settling was measured. vcmo is the output common-mode reference of both OTAs.
- Fix: the bench takes v2 from the second integrator, as the macro does. On the schematic at ss, 85 C and code 5 the switch with 15 fF on every internal net then settles in 31.7 ns, against 86.7 ns with the tie (28.8 and 30.4 ns with 2 fF).
- Earlier attempts on the layout, all read through the faulty bench: clustering each CMFB refresh set with its capacitors (98.7 to 54.0 ns at 85 C, first-cut OTA), 30 reset periods instead of 10 (61.8 ns), a second floorplan with the switches between the tail and the input pair (74.6 ns at -40 C, 98.1 ns at 85 C).

### Drawn core slow at -40 C
- Symptom: with v2 from the second integrator the extracted core settled in 64.7 ns at -40 C and 32.5 ns at 85 C (ss_m40C_1v62, code 5), and the schematic in 41.8 and 30.9 ns.
- First reading: on the step v1p overshoots to about 1.31 V, which leaves about 0.31 V for OTA1's PMOS source and cascode at 1.62 V. Removing groups of extracted capacitors at -40 C gave 49.1 ns without OTA1's own wiring and 54.7 ns without the wiring of xp, xn, v1p and v1n.
- Cause, from schematic waveforms with more probes (ss, -40 C, code 5): slewing. The summing-node kick (0.27 V differential) steers the whole tail, the rising output is charged by the PMOS source alone (52 uA into about 1.9 pF), and the tail (174 uA) exceeds the sink (139 uA), so the NMOS cascode cuts off and foldp rises to 1.18 V. The overshoot is foldp recovering. A second part (about 3.7 ns) was the output common mode, which sat at 1.01 V at the step instead of 0.81 V: the 1/0.15 and 2/0.15 refresh gates barely conduct near mid-rail at this corner, and the correction drained through vcmo. A run with a stiff vcmo inside the OTA (diagnosis only) gave 38.4 and 38.1 ns at 0.83 and 0.97 V output common mode, so headroom was not the limit.
- Fix: PMOS sources of 70 uA (7 units), cascodes of 140/0.5, sinks of 6.4/3 (the 6.375 um width put contacts off the 5 nm grid in the drawn core), the vbref branch at half current, 8 by 8 um sense capacitors and refresh gates of 6/0.15 and 12/0.15. OTA1 draws 16 uA more at tt. The schematic settles in 32.58 and 24.44 ns (-40 and 85 C, code 5; 38.08 and 30.57 ns at code 3), and the extracted core in 30.20 and 35.07 ns. Eleven variants were run on the way, from 30.67 ns (80 uA sources) to 40.51 ns (20/0.15 refresh gates).
- With the crossed input plates (below) the extracted core settles in 23.92 and 32.42 ns.
- What remains at 85 C on the drawn core: the output and summing-node common mode rise about 60 mV over the first 25 ns, and the drawn asymmetry (v1p to xn 93 fF against v1n to xp 82 fF, v1p to vss 123 fF against v1n to vss 105 fF) turns this into a differential tail of about -0.12 mV at 40 ns.

### Drawn core judged beside undrawn blocks
- Symptom: `signoff run signoff/kokmod_int1.toml` read 23.92 and 32.42 ns on the extracted core and still reported the settle row "met on the schematic", so it stayed open.
- Cause: the settle bench loaded the core with the bias and the second integrator, which are schematics. signoff counts a row of a drawn block only on a bench that holds drawn cells alone.
- Fix: the drawn core's configuration runs the same bench body around kokmod_int1 alone (`python3 -m kokmod.settle core`, benches/settle_core.inc). A current source stands in for the cascoded bias mirror on ib1, vcmo comes from a vdd/2 source through the divider's own 150 um res_high_po and its 30 by 30 um MIM filter, v2 comes from a source through 1.8 kohm (res_high_po at ss, about the closed-loop output resistance of OTA2) and 323 fF a side, and the second integrator's two sampling paths are kit NMOS switches driven to 1.5 vdd with 37-unit MIM capacitors. ib1 is the lowest current that a trimmed bias gives at the bench's temperature: the trim window's lower edge (-6 %) times the bias drift from 27 C (0.842 at -40 C and 1.134 at 85 C, the smallest of the trim bench's drift rows at tt, ss and ff). That is 7.91 uA at -40 C and 10.66 uA at 85 C, against 8.75 and 11.78 uA from the bias at code 5.
- The first integrator's own reset was also short. With ten periods vcmo still read 0.88 V at the step, because OTA1's refresh pumps the tap while the common mode converges (time constant about 0.4 us). Both settle benches now run twenty reset periods, and vcmo reads 0.812 to 0.818 V at the step against 0.81 V.
- Result (`signoff sim` of commit 546ec9e, ss_m40C_1v62): the extracted core alone settles in 26.15 ns at -40 C and 22.97 ns at 85 C, and the row counts as met on the extracted core. The macro's schematic bench reads 30.87 and 24.66 ns at code 5, and 35.92 and 29.66 ns at code 3, against 30.83, 24.22, 35.85 and 29.47 ns with the ten-period reset. With the switch's gate lift (below) the clean-clone CI of commit 25f7e5a reads 26.10 and 22.87 ns on the extracted core, where signoff/kokmod_int1.toml ends SIGNOFF PASS, and 31.04 and 24.71 ns on the schematic.

### Bootstrapped switch with its drawn loads
- Symptom: with the extracted loads on its internal nets the switch's turn-on edge put 2.105 V across a gate oxide at ff, 85 C.
- Cause: coupling from the `on` edge lifts `onb` and `pass` about 12 mV above vdd, dips the bottom plate about 20 mV below vss and lifts top about 20 mV above gate plus vdd.
- Fix: the drawn cell puts the boost capacitor over the switch's own row, with the six internal nets on short tracks under it (pitch 40 to 27.2 um). The extracted loads (4 to 15.5 fF) are now wire loads of the schematic. A slower inverter pull-down and pass-gate device, a 4 um charge device and 2 um bottom-plate devices bring the edge to 2.002 V at ff_85C_1v98 (2.014 and 2.018 V at the -40 C, 1.98 V crossings), after twelve sizings from 2.105 V down. The gate now reaches 90 % in 2.4 to 3.1 ns at ss, -40 C (0.5 to 0.6 ns before). The oxide row stays listed.
- Where the 2.002 V sits, from the switch bench at ff_85C_1v98 with each terminal pair printed (scratch copy of the deck, 0.5 V input): gate to top across the charge device, 2.0019 V. Next come onb to vss (1.9932 V), onb to gatex (1.9931 V), onb to bot (1.9928 V) and pass to gate (1.9922 V). The charge device is where the next sizing should start.

### Charge device of the bootstrapped switch on the turn-on edge
- Symptom: the switch bench read 2.0019 V at ff_85C_1v98, 2.0140 V at ff and 2.0183 V at tt with -40 C and 1.98 V, and 2.0087 V at ff with high passives. At ff_85C_1v98 the largest pair was the charge device's gate to top (probe of each pair at 0.5 V in).
- Cause: while the switch is off the gate sits at vss and top at vdd. On the edge of `on` the kick lifts top by 20 to 35 mV before the gate has left vss, and the gate then takes its charge from top.
- Fix: a 0.42/0.15 NMOS from vdd, driven by `on`, pulls gatex and through the cascode the gate up as soon as `on` rises, so the gate leaves vss before the kick and less of its charge comes from the boost capacitor. The gate pull-down grew to 1 um so that the lift stays below the plate device's threshold until `onb` falls. The plate device grew to 4 um and the gate's PMOS to L = 0.2 um, which halves the dip of the bottom plate at 0 V in. The drawn cell follows (34 um wider core, DRC and LVS passed), with its new wire loads in the schematic. The charge device now sees 1.98006 V.
- Ten structures were run (switch bench, schematic, scratch copies), against the largest oxide voltage at ff_85C_1v98, ff and tt at -40 C and 1.98 V, and the on-resistance at ss_m40C_1v62:

  | Candidate | Oxide (V) | On-resistance at ss |
  |---|---|---|
  | Inverter on a supply one diode below vdd, lift gated by `on`, pass pulled up from top, no kick | 1.9941, 1.9927, 1.9925 | does not turn on (0.5 to 22 Mohm) |
  | As above, lift gated by `onb` and a bias current into gatex | 1.9975, 1.9981, 2.0068 | does not turn on |
  | Three inverters on the lowered supply, PMOS kick gated by `onb` | 1.9924, 1.9832, 1.9819 | does not turn on at ss or cold |
  | As above with a stronger kick and a pass pull-up at turn-off | 1.9926, 1.9925, 1.9912 (one unlisted pair 2.013) | does not turn on |
  | Lowered inverter supply with the PMOS kick | 1.9933, 1.9924, 1.9923 | does not turn on |
  | Lowered supply, stronger pull-down, weaker pass pull-up | 1.9996, 2.0005, 1.9990 | does not turn on |
  | Kick through two series devices, no lift | 2.0058, 2.0088, 2.0096 | never turns on |
  | Present circuit with the lowered inverter supply, the lift and a 1 um pull-down | 2.0014, 2.0067, 2.0077 | 0.46 to 0.82 kohm, stays on after `on` falls at ss |
  | Present circuit with the lift, 1 um pull-down, 4 um plate device, L = 0.2 gate PMOS (adopted) | 1.9928, 1.9930, 1.9969 | 0.46 to 0.825 kohm |
  | As adopted with the gate PMOS at L = 0.15 | 1.9928, 1.9982, 1.9999 | 0.46 to 0.82 kohm |

- Result (`signoff sim`, schematic): 1.9926 V at ff_85C_1v98, 1.9930 V at ff and 1.9966 V at tt with -40 C and 1.98 V, 1.9926 V at ff with high passives, 1.667 V at ss_m40C_1v62 and 1.8172 V at tt_27C_1v80. The slow process at -40 C and 1.98 V, which no row covers, reads 2.001 V (2.0245 V before). The gate reaches 90 % of its drive in 1.95 to 3.49 ns at ss, -40 C from the start of the `on` edge (1.85 to 3.14 ns before), and turns off in 0.66 to 0.80 ns. The comparator bench at tt reads a 50.53 mV step, 1.42 ns and 32.3 uA (51.0 mV, 1.40 ns and 31.8 uA before). The dc runs read +0.04 and -0.04 % FS at tt, -0.25 and +0.25 % at ss, and +0.14 and +0.06 % at ff at -0.6 and +0.6 FS, with 34.1 to 34.3, 37.6 to 38.1 and 32.8 to 33.1 CPU minutes (`signoff sim`, commit 83cb52a, eight runs side by side). The OTA1 offset bounds now hold for these errors and for those of the previous switch, which tightens the upper bound to 2.95 mV at tt and 2.29 mV at ss.
- What is left: the control inverter's output overshoots vdd by 13 to 17 mV through its Miller capacitance as `on` rises, before any switch node moves, which puts 1.9926 V (ff) and 1.9966 V (tt, -40 C) from `onb` to vss across the gates it drives; `pass` to gate reads 1.9917 V for the same reason. Wider inverters do not reduce it, and every inverter on a lowered supply failed to turn the switch on at ss. The bench's own 200 ohm clock driver, shared by nine switches, lets `on` itself reach 1.983 V against vss. The row stays on `signoff/pending` with these figures. The bench also lists its terminal pairs by hand, so the new device's `on` to gatex pair (about 0.6 V) is not among them, and its figure moves by about 2 mV between a 0.05 and a 0.01 ns step.

### OTA1 offset bounds rest on a hand-derived sign
- Symptom: none yet. The ota1_offset rows bound each seed's offset by the room that each corner's nominal dc error leaves, which is asymmetric where the error is (at tt, -1.69 to +2.29 mV).
- Cause: the sign of the code shift for a positive `offset_mv` (-0.325 % FS for each +1 mV) comes from charge balance through the noise gain of 2.6, not from a simulation.
- Fix: the model takes each seed's offset and checks the mean code (`model_ota1_offset` in `signoff/pending`).

### Gain error at the slow corner
- Symptom: the dc runs of the clean-clone CI read -0.64, 0.00 and +0.64 % FS at ss (code 5), against -0.25, 0.00 and +0.45 % at tt. The first cut read -0.45 and +0.64 % at ss.
- Cause: the resonator feeds -g v2 into the first integrator, so at DC the mean code balances the input against the DAC and against g times the mean of v2. The v2 that the loop needs for a given code is set by the quantizer gain, and it is lower than the capacitor table assumes. We fitted the step of v1 in each phase against the codes and v2 in two +0.6 FS runs of the shared-comparator quantizer (`signoff sim`, schematic; residual 40 uV). The fits give 0.1068 V from the input, -0.0214 V for each code of this phase and of the last, and -0.0096 V for each volt of v2 (tt -0.0102, against g = 1.5/140). The input and DAC terms alone give a mean code of 0.622 FS at both corners. The resonator takes 0.0175 FS off at tt, where v2 averages 0.296 V, and only 0.0142 FS at ss, where it averages 0.255 V. That leaves 0.604 and 0.608 FS, which are the measured +0.35 and +0.74 %. The 31-unit Cs1 was chosen to cancel the resonator term at the table's quantizer gain. The loop's quantizer gain is higher than that, and higher still at ss.
- Consequence: the ss offset bound is -1.09 to +1.09 mV, and seed 9 of OTA1 (+1.53 mV) misses it. The row is listed in `signoff/pending`.
- Fix, not applied: the capacitor table would take the quantizer gain that the loop shows (the mean of v2 at +0.6 FS), and Cs1 would be set to cancel the resonator term at that gain. With the previous switch about 30.8 units would have centred tt, which is finer than the half-unit step of the series pair. The spread between corners stays, because it is the quantizer gain's own spread.

### DC gain fell with the switch's drawn loads
- Symptom: with the bootstrapped switch carrying its extracted loads, the clean-clone CI of commit e2a649b read +0.53, 0.00 and -0.43 % FS at tt, -0.35, 0.00 and +0.25 % at ss, and +1.50, 0.00 and -1.80 % at ff (missed) at -0.6, 0 and +0.6 FS. The switch with 2 fF on its gate had read -0.25/+0.45, -0.64/+0.64 and -0.16/+0.25 %.
- First reading: the fit of the v1 steps in those runs against the codes and v2 gave an input term 4.2 % lower at tt and 6.4 % lower at ff, and a mean of v2 that rose from 0.296 to 0.334 V. Taking the drawn loads off the plate-shorting switches alone brought the error at ff, -0.6 FS to +0.14 %, and off every switch to -0.06 %. Per group, at the same point: int1's four shorts alone +0.14 %, int1's resonator shorts alone +1.02 %, int2's shorts alone +1.11 %.
- Cause, from 3 us runs of the dc deck at ff, -0.6 FS with the summing nodes probed: each short takes the charge for its boosted nodes from the floating plates, so the shorted plates sat at 0.31 V against the input common mode of 0.9 V (0.57 V without the loads). The right plates carry that common-mode step into the summing nodes, whose common mode has no reference of its own, and OTA1's inputs settled at -0.25 V on average and -0.40 V at the lowest (-0.02 V without the loads), against 0.35 V at vcm. At 85 C the junctions of the switches on the summing nodes then take signal charge. A single step after reset (settle deck, ff) did not show it, because the reset holds the summing nodes at vcm.
- Fix: the input plates are no longer shorted. In the phase after sampling each plate takes the other input through a bootstrapped switch that boosts from the input pin, so the plates keep the input's common mode and move twice the differential charge. Cs1 is 15.5 units (15 and a series pair), which keeps the coefficient. The summing nodes now sit at 0.29 V on average and 0.16 V at the lowest in the same run, and the dc error at ff, -0.6 FS is +0.14 %. Crossing the resonator plates as well (0.75 units) read +0.72 and -0.63 % at ff and was not adopted, so the resonator keeps its shorts. The dc figures at each corner are in the README.

### Cf1 in parallel with its own wiring
- Symptom: 134 fF from xp to v1n in the first extraction.
- Cause: a full met4 top plate over the Cf1 array.
- Fix: met4 strips per row, 82 fF, still about 4.5 % of Cf1, which moves a1, b1 and g together.

### Resistor model of the drawn core
- Symptom: the extraction names OTA1's 0.35 um res_high_po resistors res_high_po_0p35, and in the kit's plain ngspice library that model reads about 12 % above the scalable one at the same length.
- Cause: none in the sign-off. Its model set defines res_high_po_0p35 as the scalable res_high_po at w = 0.35, so the ota1 bench at tt_27C_1v80 gives the same figures to five digits with either name (`signoff sim`, schematic).
- Fix: the schematics keep the scalable model, and the item was taken off `signoff/pending`.

### Output registers as kit cells doubled the dc run's cost
- Symptom: a 3 us slice of the dc deck at tt and +0.6 FS took 797 CPU seconds with the whole
  synthesised logic (the encoder and twelve registers with clk, 52 cells) against 460 with the encoder
  alone, 73 % more (both with ngspice's default threads, side by side), and 10115 time points against 9099.
- Cause: the registers add about 300 MOSFETs to the 1,100 of the loop, and clk edges between the
  phase edges add steps.
- Fix: the output registers stay outside the loop, so the whole-modulator deck runs them as their RTL
  under d_cosim with Icarus (benches/kokmod_outputs_cosim.inc), and only the encoder is kit cells.
  The same slice then took 370 CPU seconds against 376 for the encoder alone (one thread each, side
  by side), with 9772 time points.

### XSPICE devices cut trtol for the whole deck
- Symptom: the first co-simulated slice ran slower than the kit-cell one.
- Cause: ngspice drops trtol to 1 for the whole transient as soon as an XSPICE device is present.
- Fix: `.option xtrtol=7` keeps the deck's own trtol. The registers only sample the selects at clk
  edges, and the dc bench checks their codes against the selects at every clk rise (dc_outputs).

### Noise run of the OTA bench aborted or found another state
- Symptom: the noise analysis added to the OTA1 bench for the model first stopped with "Too many
  iterations without convergence". With stronger operating-point options it ran, but in the
  clean-clone CI of commit 0e79a91 it failed at tt, seed 7, and the OTA1 output noise of the other
  seeds ranged from 85 to 917 uV where the gain of every seed was 69.0 to 69.6 dB.
- Cause: the noise analysis solves its own operating point. After the bench's AC runs it starts
  from another state, and the gigaohm holders and the common-mode control node leave more than one
  solution, so it failed or landed on a different one at some seeds.
- Fix: the noise run is the first analysis of the model's copy of the bench, so its operating point
  starts as the bench's own does. Re-run on the decks of all 40 sndr and dc runs of that CI, every
  one converged, with 223 uV (tt, all seeds within 0.5 %), 180 uV (ss) and 266 uV (ff), and the
  gain and the loop gain equal to the ota1 bench's (57.5 MHz, 72.9 degrees at tt). The noise run
  takes the first AC plot name, so the copy renames the bench's ac1 to ac2.

### Thresholds out of order at half the seeds
- Symptom: at tt, five of the first ten sndr samples stopped with thresholds that do not rise with
  the comparator (`signoff sim signoff/kokmod.toml sndr --corner tt_27C_1v80`).
- Cause: with 17.5 mV of offset sigma on a 50 mV step, neighbouring thresholds swap. In sample 2 the
  fifth and sixth read 92.3 and 82.9 mV at v2 on both networks, so the crossing is the comparators'
  own and not the search's.
- Fix: the encoder counts the decisions, so the model takes the thresholds in whatever order they
  come, and the sndr bench prints how many neighbours are crossed. The offsets themselves are left
  to the calibrated quantizer.

### Unequal DAC units in the drawn core
- Symptom: the dc bench with kokmod_int1 drawn and extracted, every other block schematic (`make dc-extracted`, sweeps/dc_extracted.toml, on the layout of commit b4a7f41), read +3.95 % FS at -0.6 FS, +0.10 % at 0 and -1.02 % at +0.6 FS at tt_27C_1v80 (code 3), and +3.07 % at ss_m40C_1v62 and +4.73 % at ff_85C_1v98, both at -0.6 FS, where the schematic core reads 0.04 to 0.16 %.
- Cause: the sixteen DAC plate tracks of the routing channel lay side by side for 380 um, so each left plate, switched between the references, ran beside right plates, which sit on the summing nodes, with 27 to 42 fF between them. The couplings to the other half's right plates take charge from a unit, and they differed from unit to unit; dbl4, the last track, had vss on one side. Every negative code switches unit 4, so -0.6 FS showed it most. Summing each unit's plate couplings onto the summing nodes in the netlist of `signoff extract` (the MIM units taken at their area and perimeter; a calculation kept outside the project) gave unit weights of -2.15, -3.29, -3.45 and +8.88 % about their mean. No bench showed it: the whole-modulator benches run the schematic, whose wire loads go to ground, and the settle bench steps all four units together.
- Fix, in five steps. The first three were read by the same calculation, and from the third on each unit's weight was also read from a transistor run of the core alone (a deck kept outside the project, with the settle bench's neighbours at tt) that sets one unit at +1 and then a 0.1 V differential input at code 0 and compares the steps of v1, giving each unit's weight in volts of differential input; the schematic reads 0.19320 V for every unit.
  - Every plate track between two vss shield tracks, the left plates above the right plates, all over the group's whole span, and every other DAC unit mirrored so that right-plate drops face right-plate drops: +1.58, +0.33, -0.53 and -1.39 %.
  - CB's tracks in reverse unit order, so that each unit's two tracks lie at the same mean depth, and each unit's right-plate switches at its ends: -0.32, -0.11, +0.10 and +0.33 %. What was left came from the longer right-plate drop of each mirrored pair, which faced the other unit's left-plate drop above the shorter one.
  - A vss drop between each pair of right-plate drops, up to the top of the right plates' tracks: -0.02, -0.01, 0.00 and +0.03 % (commit b0cd35e). Its dc runs read +1.41, 0.00 and -1.50 % FS at tt and +1.11 and +1.80 % FS at ss and ff at -0.6 FS: the units were equal, and each weighed 0.20028 V, 3.7 % more than the schematic's.
  - The body drop between each right-plate drain and left-plate drain of the DAC switches carried on down past the left plates' tracks: 0.19805 V. In this netlist, taking out the DAC plates' couplings (other than to vss) gave 0.18558 V, and taking out the input plates' 0.20838 V: the input plates' own wiring adds 5.2 % to the sampling capacitors and the DAC plates' added 6.7 % to a unit, most of it where each unit's right-plate drop ran 2 um beside its own left-plate drop.
  - A vss drop between the two drops of each unit as well: 0.19278 V for every unit within 0.02 %, 0.22 % under the schematic.
- Result (commit 0863dba): `make dc-extracted` reads -0.74, 0.00 and +0.64 % FS at -0.6, 0 and +0.6 FS at tt_27C_1v80 (code 3), and -0.94 % FS at -0.6 FS at both ss_m40C_1v62 (code 5) and ff_85C_1v98 (code 1); the model agrees within 0.68, 0, 0.59, 0.68 and 0.88 % FS. `signoff run signoff/kokmod_int1.toml` ends SIGNOFF PASS, with the extracted settle at 24.93 ns at -40 C and 21.11 ns at 85 C (ss_m40C_1v62). The core is 188 um tall against 175. The errors are now symmetric and of the other sign: the mean code runs 1.1 to 1.6 % above the input, where the unit weights against the input (0.22 % under the schematic) account for about 0.2 %; what sets the rest is not yet known, and it leaves 0.06 % FS of margin at ss and ff. The same transistor run with v2 stepped shows the resonator 20 % heavier against the input than in the schematic, and its two paths 29 % apart (`int1_path_balance` in `signoff/pending`).

## Run time

The budget is 20 CPU minutes for one dc run at the slow corner (T9 of doc/design_review.rst), and
CI aims at 45 minutes on 8 cores.

Measured on this machine with ngspice 45, one thread per run:
- The first cut was about 1200 MOSFETs: quantizer 480, DAC drivers 236, the two integrators with
  their OTAs and switches, bias 59. The shared-comparator quantizer has 296.
- Parsing and expanding the netlist takes about 44 s before the transient starts. A dc run (14.95 us
  of simulated time) stores about 3000 time points per microsecond, and the shared comparators did
  not change that (about 2950).
- First cut, in the clean-clone `.ci/run`: 34.4 to 36.2 CPU minutes a dc run at tt, 34.2 to 37.3 at
  ss and 30.4 to 33.5 at ff (the dc command's `cpu_min`, production trim sweep included). CI took 65
  minutes, of which the sign-off took 3902 s.
- With the shared-comparator quantizer (`signoff sim`, +0.6 FS, the machine shared with other runs):
  33.3 CPU minutes at tt and 37.1 at ss. The device count fell by 184 and the time did not, so the
  time goes into the switching events rather than the device count: every 50 ns phase moves about
  25 bootstrapped switches, the comparators and the DAC drivers, and the step control follows each
  edge.
- In the clean-clone `.ci/run` of this revision (commit 326223e), the dc command took 32.8 to 34.0 CPU
  minutes at tt, 33.0 to 38.0 at ss and 31.3 to 32.5 at ff. The sign-off of kokmod.toml took 4777 s
  and that of kokmod_int1.toml 1037 s beside it; the whole `.ci/run` took about 80 minutes, within
  the 120-minute limit and over the 45-minute aim. The mismatch rows added about 70 runs of the
  short benches, and the nine dc runs still take two rounds on eight cores.
- One dc run on the extracted kokmod_int1 of the plate-short revision (tt_27C_1v80, +0.6 FS, `signoff sim` with the layout key, shared machine) took 55.9 CPU
  minutes against about 33 on the schematic. On the layout of commit b4a7f41 and on the later ones, the
  dc runs of `make dc-extracted` took 29.7 to 37.4 CPU minutes each (the dc command's `cpu_min`), five
  side by side with up to five other runs: about as long as on the schematic. The models configuration
  keeps the schematic of kokmod_int1 (`settle_extracted` in `signoff/pending`), and the five extracted
  runs stay outside CI, which has no room for them.
- In the clean-clone `.ci/run` of commit e2a649b (the switch with its drawn loads) the dc command took
  30.3 to 33.2 CPU minutes at tt, 32.9 to 36.9 at ss and 28.7 to 31.3 at ff. The sign-off of
  kokmod.toml took 4232 s and that of kokmod_int1.toml 927 s beside it, and the whole `.ci/run`
  about 79 minutes.
- With the crossed input plates (four more bootstrapped switches) and the faster OTA1, one `signoff sim` dc run of each corner and input took 36.6 to 36.8 CPU minutes at tt, 40.0 to 40.3 at ss and 33.8 at ff, with the machine running eight to ten jobs at once.
- In the clean-clone `.ci/run` of commit 3f65435 (crossed input plates) the dc command took 30.6 to 32.4 CPU minutes at tt, 32.6 to 35.5 at ss and 28.0 to 31.9 at ff. The sign-off of kokmod.toml took 4310 s and that of kokmod_int1.toml 904 s beside it, and the whole `.ci/run` about 72 minutes.
- In the clean-clone `.ci/run` of commit 25f7e5a (the switch with its gate lift, and the settle
  benches with twenty reset periods) the dc command took 30.7 to 33.0 CPU minutes at tt, 33.0 to
  37.2 at ss and 26.3 to 30.9 at ff. The sign-off of kokmod.toml took 3779 s and that of
  kokmod_int1.toml 1127 s beside it, and the whole `.ci/run` 63 minutes.
- Three settings were tried on a 3 us run at tt and +0.6 FS, one thread each: the bench as it is
  (gear, KLU) took 7.7 CPU minutes, without KLU 9.5, and trapezoidal integration with KLU 6.5 with
  20 % fewer time points. The trapezoidal run kept the mean code, but its code sequence left the gear
  run's after 12 codes and v1 differed by 5 mV, so the bench stays on gear.
- A 5 ns maximum step against the bench's 1 ns, one whole dc run each at ss_m40C_1v62 and +0.6 FS
  (`signoff sim`, commit 8e51478, two worktrees side by side): 34.2 CPU minutes against 36.3, 6 %
  less. The code sequence left the 1 ns run's after 8 codes, and the error read +0.06 % FS against
  +0.25 %. The saving is far from the budget and the codes do not agree, so the bench keeps 1 ns.
- With the output registers under d_cosim and the model's block runs added, one `signoff sim` dc run
  each (commit 0e79a91's tree less the flow's encoder, which was then still a plain synthesis)
  took 30.3 and 30.5 CPU minutes in the transistor run at tt, +0.6 and -0.6 FS, and 34.4 at ss,
  +0.6 FS. The model's block runs add about 2.5 CPU minutes to each dc run.
- A sample of the sndr bench (`signoff sim signoff/kokmod.toml sndr --corner tt_27C_1v80`, ten
  seeds, four at a time) took 2.1 to 2.7 CPU minutes against the 2-minute budget: about 20 s for
  the production trim sweep, 90 s for the comparator search, 10 s for the capacitor and OTA runs
  with 3 s of model files each, and 0.3 s for the model itself. The search is already cut to a
  20-period ramp and five bisection rounds.
- In the clean-clone `.ci/run` of commit dacc357 (the output registers under d_cosim, the flow's
  encoder, and the model's block runs in each dc run and in 33 sndr runs) the dc command's
  transistor run took 32.5 to 36.1 CPU minutes at tt, 34.6 to 41.6 at ss and 31.0 to 39.8 at ff,
  and an sndr sample 2.9 to 3.7. The whole `.ci/run` took 111 minutes, and the first of the two
  clean-clone runs of this revision (commit 0e79a91) 94.
- In the clean-clone `.ci/run` of commit 989d0d3 (the shielded DAC tracks of the drawn core), on a machine running nothing
  else, the dc command took 14.5 to 18.9 CPU minutes (15.4 to 17.2 at tt, 16.9 to 18.9 at ss, 14.5 to 15.1 at ff) and an
  sndr sample 1.04 to 1.51. The sign-off of kokmod.toml took 2572 s and that of kokmod_int1.toml 627 s beside it, and the
  whole `.ci/run` 58 minutes. The same dc command had taken 30 to 41 CPU minutes in the earlier clean-clone runs; what
  else ran on the machine then is not recorded, so the difference is not explained.
- Levers not yet tried: removing the set-reset latches behind the comparators and merging the zero
  and reset plate switches in the DAC drivers. The quantizer is to be redesigned for its offset
  calibration, and the run time will be measured again on that design, so the item stays on
  `signoff/pending`.

## Review benches

These benches print figures that no row judges. They were run with `signoff sim` on the schematic.

| Bench | Corner | Figure |
|---|---|---|
| switch | ss_m40C_1v62 | previous switch (2 fF on its gate): bootstrapped switch 0.42, 0.44, 0.46, 0.47, 0.49, 0.51, 0.52 and 0.54 kohm from 0.1 to 1.5 V |
| switch | ss_m40C_1v62 | plain 4/0.15 NMOS 0.21, 0.29, 0.52 and 3.3 kohm at 0.1, 0.3, 0.5 and 0.7 V, 1.2 Mohm at 0.9 V |
| switch | ff_85C_1v98 | previous switch: largest gate oxide voltage 2.025 V at 0 V in, 2.00 V from 0.1 to 1.1 V, 2.01 V at 1.3 V, 2.02 V at 1.5 V, all on the turn-on edge (3.10 V in the first cut) |
| comparator | tt_27C_1v80 | previous switch, no mismatch: offsets within 2.29 mV (rms 1.66 mV), step 52.1 mV, 1 mV decided in 1.41 ns, 28.5 uA |
| comparator | tt_27C_1v80, 10 samples | previous switch: sigma 10.0 to 17.8 mV a threshold, 14.9 mV pooled, worst 31.9 mV; step 49.5 to 57.7 mV; decision 1.37 to 1.43 ns |
| comparator | ss_m40C_1v62 | no mismatch: 1 mV does not fall within the 5 ns gap, so the bench gives no figure |
| ota2 | tt_27C_1v80, 10 samples | input offset sigma 3.28 mV, largest 5.38 mV |
| switch | ss_m40C_1v62 | switch with its drawn loads: 0.46 to 0.82 kohm from 0.1 to 1.5 V |
| switch | ff_85C_1v98 | switch with its drawn loads: largest gate oxide voltage 2.002 V, on the turn-on edge |
| comparator | tt_27C_1v80 | switch with its drawn loads, no mismatch: step 51.0 mV, 1 mV decided in 1.40 ns, 31.8 uA |
| comparator | tt_27C_1v80, 10 samples | switch with its drawn loads (clean-clone CI of commit e2a649b): sigma 9.9 to 17.6 mV a threshold, 13.7 mV pooled, worst 31.7 mV |
| comparator | tt_27C_1v80, 10 samples | clean-clone CI of commit 3f65435: sample 4 gives no figure (ramp and bisection disagree on threshold 1 of network A); over the other 9, sigma 10.4 to 18.6 mV a threshold, 14.3 mV pooled, worst 31.7 mV |
| comparator | tt_27C_1v80, 10 samples | clean-clone CI of commit 25f7e5a (switch with its gate lift, one more device in each switch, so the draws fall on a different netlist): every sample resolves, sigma 11.1 to 26.1 mV a threshold, 17.5 mV pooled, worst 51.9 mV (sample 4) |
| comparator | tt_27C_1v80 and ff_85C_1v98 | clean-clone CI of commit 25f7e5a, no mismatch: step 50.5 and 46.5 mV, 1 mV decided in 1.42 and 0.87 ns, 32.3 and 40.3 uA |

In the first cut the comparator bench extrapolated thresholds from a fit over +-30 mV (T2), and read
a sigma of 29 mV. The present bench reads each threshold from the latch's final decision, so its
figures are not comparable with that one. The pairs are matched at 4/0.3 because the reference
pair's mismatch reaches the bus through 1/k (about 2.3) and a pair large enough for the budget loads
the bus beyond the gain that c2 needs. Offset storage in the comparators' idle time is the route
left, and is listed in `signoff/pending` with the decision time at ss.

## Trim codes

The production trim at 27 C and 1.8 V selects code 3 at tt, 5 at ss and 1 at ff (trim bench,
`signoff sim`). Untrimmed, the tail is 12 % low at ss and 16 % high at ff; after trim it is
+3.9 % and -2.0 %. Over ten seeds at each process corner the trimmed tail lies within -4.44 and
+4.22 %, and tail/(10 itest) has a sigma of 0.57 % over those 30 runs (2.65 % with the one-unit copy
of the first cut).

The code follows the resistor corner more than the transistor corner. In the crossed-corner run it
selected code 1 at ss with low passives and code 5 at ff with high passives.

## Crossed corners

Each block's shortest bench was run once at the crossings of the specified ranges (`make crossings`,
sweeps/crossings.toml): ss at 85 C and 1.62 V, ff at 85 C and 1.62 V, ff at -40 C and 1.98 V, tt at
-40 C and 1.98 V, ss at -40 C and 1.62 V with low passives, and ff at 85 C and 1.98 V with high
passives. The benches were switch, startup, ota1, ota2, settle, comparator and trim, each with its
trimmed-code variants.

The first cut was run through every crossing with every one of these benches (`signoff sim` on
sweeps/crossings.toml, schematic). No block stopped working and every block row held:

| Bench | Worst figure over the six crossings (first cut) |
|---|---|
| startup | t95 8.79 us (ss, -40 C, low passives, code 5) |
| ota1 | gain 64.2 dB (ff, 85 C, 1.62 V, code 5); PM 79.0 deg and CMFB PM 79.7 deg (ss, -40 C, low passives, code 1) |
| ota2 | gain 62.9 dB (ff, 85 C, 1.62 V, code 5); CMFB PM 76.1 deg (ss, -40 C, low passives, code 1) |
| settle | 26.7 ns (ss, 85 C, 1.62 V) |
| switch | on-resistance at most 0.83 kohm (ss, 85 C, 1.62 V, 1.3 V in) |
| trim | tail within -2.1 to +3.8 % after trim (code 5 at ff with high passives, +2.5 %) |

The trim_code rows read "missed" at the crossings, which is what they are for: the code follows the
resistor corner, so ss with low passives selects code 1 and ff with high passives code 5. The block
rows at codes 1 and 5 held at every crossing.

The revision with the plate shorts and the drawn switch loads (commit e2a649b) was run through every crossing with the same benches (`signoff sim` on
sweeps/crossings.toml, schematic, nominal devices). The settle rows force -40 and 85 C, so at the
crossings they vary process, supply and passives only.

| Bench | Worst figure over the six crossings (plate shorts) |
|---|---|
| startup | t95 8.97 us (ss, -40 C, low passives); kick current at most 0.013 nA |
| ota1 | gain 64.8 dB (ff, 85 C, 1.62 V, code 1); PM 69.3 deg (ss, -40 C, low passives, code 1); CMFB PM 76.3 deg (ss, 85 C, 1.62 V, code 1) |
| ota2 | gain 62.9 dB (ff, 85 C, 1.62 V, code 1); PM 89.1 deg; CMFB PM 76.1 deg (ss, -40 C, low passives, code 1) |
| trim | tail within -2.03 and +3.88 % after trim |
| settle | 41.76 ns at ss, 1.62 V, -40 C, code 5, the locked corner's miss; otherwise at most 36.9 ns (ff, 1.98 V, high passives, -40 C, code 5), and 44.4 ns there untrimmed at code 3 |
| switch | oxide 2.018 V (tt, -40 C, 1.98 V), 2.014 V (ff, -40 C, 1.98 V), 2.009 V (ff, high passives), missed; 1.65 to 1.70 V at 1.62 V |
| comparator | step 46.7 mV (ff, 85 C, 1.62 V), 47.7 mV (ss, 85 C, 1.62 V) and 46.9 mV (ff, high passives), missed; decision 2.08 ns (ss, 85 C, 1.62 V), missed; no figure at ss with low passives (1 mV not decided, as at the locked ss corner) |

After OTA1's slew fix and the crossed input plates, the benches that hold OTA1 or the first
integrator were run again at all six crossings (`signoff sim` on sweeps/crossings.toml, schematic):

| Bench | Worst figure over the six crossings (crossed input plates) |
|---|---|
| settle | 30.83 ns (ss, 1.62 V, -40 C, code 5), the same case as the locked corner; 35.85 ns there at code 3 |
| ota1 | gain 64.1 dB (ff, 85 C, 1.62 V, code 1); PM 70.8 deg (ss, -40 C, low passives, code 1); CMFB PM 84.5 deg (tt, -40 C, 1.98 V, code 1) |
| trim | tail within -2.02 and +3.88 % after trim; the trim_code rows follow the resistor corner, as before |

After the gate lift of the bootstrapped switch, its bench was run again at all six crossings
(`signoff sim` on sweeps/crossings.toml, schematic, commit 83cb52a). The configuration's cold row
also runs there, at -40 C and 1.98 V on each crossing's process and passives.

| Crossing | Largest oxide voltage | Same process at -40 C, 1.98 V | On-resistance at 1.5 V |
|---|---|---|---|
| ss, 85 C, 1.62 V | 1.639 V | 2.001 V (missed) | 1.11 kohm |
| ff, 85 C, 1.62 V | 1.634 V | 1.993 V (missed) | 0.91 kohm |
| ff, -40 C, 1.98 V | 1.993 V (missed) | 1.993 V (missed) | 0.38 kohm |
| tt, -40 C, 1.98 V | 1.9966 V (missed) | 1.9966 V (missed) | 0.42 kohm |
| ss, -40 C, 1.62 V, low passives | 1.660 V | 2.001 V (missed) | 1.05 kohm |
| ff, 85 C, 1.98 V, high passives | 1.9926 V (missed) | 1.994 V (missed) | 0.55 kohm |

What failed is kept as rows on the locked corners where a crossing can be written as `at`:
`switch_oxide_cold` (tt and ff at -40 C, 1.98 V), `comparator_step_hot_low` (ss and ff at 85 C,
1.62 V) and `comparator_decision_hot_low` (ss at 85 C, 1.62 V). They are listed in `signoff/pending`
with the blocks' other misses. The cases with crossed passives cannot be written on a locked corner
and are listed with their figures. The trim_code rows read "missed" at the crossings, as before.
