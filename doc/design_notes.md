# Design notes

Each failure met while building kokmod, with its symptom, cause and fix, then the run-time record.
Figures name the run that made them; all are from the schematic (no layout is drawn yet).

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

## Run time

The budget is 6 CPU minutes for one DC run at the slow corner (R5 of doc/design_review.rst).

Measured so far, single-threaded ngspice 45 on this machine:
- The whole modulator is about 1200 MOSFETs: quantizer 480 (two summing networks, sixteen comparator
  cores, eight set-reset latches), DAC drivers 236, the two integrators with their OTAs and switches, bias 59.
- Parsing and expanding the netlist takes about 44 s before the transient starts.
- The transient takes about 40 ms of CPU per time point and about 3400 points per microsecond of
  simulated time, so the 14.95 us run is near 30 CPU minutes at typical.
- `.options klu` cut the transient time by 27 % in a 2 us trial; a larger maximum step cut the
  point count by 16 % but blurs the phase edges, so it is not used.
