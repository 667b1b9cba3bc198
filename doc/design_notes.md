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

## Run time

The budget is 6 CPU minutes for one DC run at the slow corner (R5 of doc/design_review.rst).

Measured on this machine with ngspice 45, one thread per run:
- The whole modulator is about 1200 MOSFETs: quantizer 480 (two summing networks, sixteen comparator
  cores, eight set-reset latches), DAC drivers 236, the two integrators with their OTAs and switches, bias 59.
- Parsing and expanding the netlist takes about 44 s before the transient starts.
- A dc run (14.95 us of simulated time) stores about 3000 time points per microsecond.
- In the first whole `signoff run`, eight dc runs ran side by side on the eight cores. One dc run took
  32.7 to 34.3 CPU minutes at tt_27C_1v80 and 32.8 to 35.7 at ss_m40C_1v62 (ngspice's CPU time,
  read every 30 s). That is 5.5 to 6 times the budget of 6 CPU minutes at the slow corner.
- Three settings were tried on a 3 us run at tt and dcin = +0.6, one thread each: the bench as it is
  (gear, KLU) took 7.7 CPU minutes, the same without KLU 9.5, and trapezoidal integration with KLU
  6.5, with 20 % fewer time points. The trapezoidal run gave the same mean code, but its code
  sequence left the gear run's after 12 codes and v1 differed by 5 mV. Without a reference to say
  which is closer, the bench stays on gear.
- The time goes into the transistor count and the switching: every 50 ns phase moves about 25
  bootstrapped switches, 16 comparators and the DAC drivers, and ngspice's step control follows
  each edge. In an earlier 2 us trial a larger maximum step cut the point count by 16 %, but it
  blurs the phase edges, so it is not used.
- The way to the budget is fewer devices in the loop (one comparator per threshold with an input
  multiplexer, drivers merged into the switch gates) and is left for the next revision. It is listed
  in `signoff/pending`.
- The nine dc runs take two rounds on eight cores. In the `.ci/run` on a clean clone, the dc command
  took 34.4 to 36.2 CPU minutes at tt and 34.2 to 37.3 at ss (its own figure `cpu_min`, which
  includes the production trim sweep of about half a minute), and 30.4 to 33.5 at ff.
- CI wall time on a clean clone: 65 minutes for the whole `.ci/run`, of which the sign-off took
  3902 s, and 360 CPU minutes. That is within the 120-minute limit and over the 30-minute aim, for
  the reason above.

## Review benches

These benches print figures that no row judges. They were run with `signoff sim` on the schematic.

| Bench | Corner | Figure |
|---|---|---|
| switch | ss_m40C_1v62 | bootstrapped switch 0.43, 0.45, 0.47, 0.49, 0.51, 0.54 and 0.56 kohm from 0.1 to 1.3 V |
| switch | ss_m40C_1v62 | plain 4/0.15 NMOS 0.21, 0.29, 0.52 and 3.3 kohm at 0.1, 0.3, 0.5 and 0.7 V, 1.2 Mohm at 0.9 V |
| comparator | tt_27C_1v80 | decision for 1 mV 1.14 ns; largest threshold offset 1.23 mV (no mismatch) |
| comparator | ss_m40C_1v62 | decision for 1 mV 2.10 ns, 0.1 ns over the 2 ns budget; largest threshold offset 0.32 mV |

| comparator | tt_27C_1v80, 10 mismatch samples | threshold offsets: sigma 29 mV over 144 thresholds of 9 samples; the tenth sample gave a failed measurement (28 V) |

The comparator offset with mismatch is about six times the budget of 1/12 LSB, and the decision at ss
is over its budget. Both are listed in `signoff/pending`. The offset moves the mean code little,
because the loop suppresses threshold errors, but it will cost SNDR, which the model is to judge.
The comparator decision at ss is over its budget. It is listed in `signoff/pending`, since the 3 ns
from the end of a phase to valid selects is what the loop needs, and the dc runs at ss show whether
the loop still decides in time.

## Trim codes

The production trim at 27 C and 1.8 V selects code 3 at tt, 5 at ss and 1 at ff (trim bench,
`signoff sim`). Untrimmed, the tail is 12 % low at ss and 16 % high at ff; after trim it is
+3.8 % and -2.1 %.
