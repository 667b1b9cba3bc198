# kokmod

kokmod is a hard macro for the baseband of a low-IF receiver on SKY130. It is a fully differential,
double-sampled, second-order switched-capacitor delta-sigma modulator with a 9-level quantizer. It
converts a 625 kHz band at 20 MS/s from a 10 MHz master clock (OSR 16), with a full scale of
±0.8 V differential. Both integrators take their DAC feedback through a fully floating bilinear
branch, so mismatch between the two sampling paths folds no quantization noise into the band. The
bias is a constant-gm reference with a 3-bit production trim, and the procedure that sets it ships
with the macro.

This is the first cut: every block is a transistor-level circuit that works at typical, with the
other corners simulated and reported. The model, the output registers, the logic flow and the drawn
core are not built yet; `signoff/pending` lists them with every unmet row.

## Block diagram

```
             +-----------------------------+      +-----------------------------+
 inp,inn --->| kokmod_int1                 |--v1->| kokmod_int2                 |--v2--+
             |  double-sampled input       |      |  ota2, Cs2/Cf2              |      |
             |  ota1, Cf1, resonator Cg <---------------------------------------------+
             |  floating DAC, 4 CA/CB pairs|      |  floating DAC, 4 CA/CB pairs|      |
             +-------------^---------------+      +--------------^--------------+      v
                           |  ap/an/az unit selects              |        +------------------------+
                           +-------------------+-----------------+        | kokmod_quantizer       |
                                               |                          |  ping-pong passive sum |
 p1,p2,p1e,p2e,rst --> kokmod_dacdrv <--up/dn-- kokmod_logic <--t1..t8----|  ladder, 8 StrongARM   |
                                                                          +------------------------+
 trim0..2 ---> kokmod_bias ---> ib1 (ota1), ib2 (ota2), vcmo;   itest <--- 1/20 of the ota1 tail
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | ±0.8 V differential full scale, common mode 0.9 V, from at most 100 Ω |
| vrefp, vcm, vrefn | analog in | 0.60, 0.35 and 0.10 V; not counted in macro power |
| p1, p2, p1e, p2e | clock in | non-overlapping phases and their early versions, 45 ns each |
| rst | in | resets the integrators and the encoder, active high |
| trim0, trim1, trim2 | in | bias trim code, static, trim0 is the LSB |
| itest | analog out | 1/20 of the first OTA tail current, for the production trim; hold it at 0.3 V on the tester and leave it at vss in use |

The output registers (clk, code_a, code_b) are not built yet. In this cut the unit selects up1..4
and dn1..4 inside kokmod are the output, and the benches read them there.

## Results

Every figure is from the schematic (no layout is drawn yet), from the whole `signoff run` that
`.ci/run` made on a clean clone of this revision's circuits. The block benches run at trim code 3; the rows marked "at trim" repeat them at
the code that the production trim selects for that process corner (5 at ss, 1 at ff). The dc bench
runs the production trim itself first.

| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ff_85C_1v98 | Bench |
|---|---|---|---|---|---|
| DC error at -0.6, 0, +0.6 FS | ≤ 1 % FS | -0.16, 0.00, +0.35 % (code 3) | -0.45, 0.00, +0.64 % (code 5) | +0.14, 0.00, -0.04 % (code 1) | dc |
| Supply power while converting | ≤ 3.6 mW at tt | 1.07 mW | 0.83 mW | 1.39 mW | dc |
| OTA1 DC gain | ≥ 60 dB | 68.6 dB | 69.5 dB, 70.4 dB at trim | 67.0 dB, 66.4 dB at trim | ota1 |
| OTA1 phase margin | ≥ 60° | 82.5° | 83.3°, 83.8° at trim | 81.1°, 80.7° at trim | ota1 |
| OTA1 CMFB phase margin | ≥ 60° | 84.9° | 79.6°, 82.0° at trim | 87.5°, 87.3° at trim | ota1 |
| OTA2 DC gain | ≥ 60 dB | 67.1 dB | 67.4 dB, 68.5 dB at trim | 65.8 dB, 65.2 dB at trim | ota2 |
| OTA2 phase margin | ≥ 60° | 89.9° | 90.7°, 91.1° at trim | 89.6°, 89.3° at trim | ota2 |
| OTA2 CMFB phase margin | ≥ 60° | 85.3° | 76.4°, 77.2° at trim | 86.0°, 85.4° at trim | ota2 |
| Bias start-up, t95 from ramp start | ≤ 12 µs | 6.94 µs | 8.57 µs, 8.64 µs at trim | 6.65 µs, 6.71 µs at trim | startup |
| OTA1 tail after trim at 27 °C | ±6 % | -0.75 % (code 3) | +3.77 % (code 5) | -2.06 % (code 1) | trim |
| Settling to 0.05 % at -40 and 85 °C | ≤ 40 ns, extracted | | 25.0, 26.7 ns; 21.5 ns worst at trim | | settle |

![dc run at typical](doc/plots/dc_tt_plus06.png)

The plot shows the dc run at tt and +0.6 FS from the first whole sign-off run of the same circuits: the integrator outputs at
the middle of each phase and the output code. It is made by `make plots` (kokmod/plots.py) from that
run's folder.

The settle row is specified on the extracted core; until the core is drawn it is judged on the
schematic and stays on `signoff/pending`. The rows of the model, the logic bench and the logic
flow have no bench yet and are on `signoff/pending` as well.

## Use

Two commands set everything up and run:

```
make dc      # the main job: the DC sweep at typical, printing the mean codes
make test    # the tests of the measurement, trim and capacitor code
```

`make dc` runs the whole modulator on transistors at dcin = -0.6, 0 and +0.6 FS, about half an
hour of CPU for each input. `make blocks`, `make switch` and `make comparator` run the block and
review benches. `make signoff` runs the whole sign-off, as CI does.

The project needs these tools on the PATH: ngspice 45, Yosys with read_slang, Python 3 with numpy
and pytest, GNU make and patch, and `signoff`, the sign-off command of this machine. `signoff` judges every row of the
specification on this project's benches. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that what failed is all on `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit per block, and the top level kokmod.spice that only wires them |
| rtl/ | the encoder, synthesised to sky130_fd_sc_hd cells by `make logic` |
| benches/ | ngspice benches |
| kokmod/ | capacitor table, netlist writer, trim procedure, DC and block measurements |
| tests/ | pytest, the inputs it reads (tests/cases/) and the planted faults (tests/faults/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the design notes |
