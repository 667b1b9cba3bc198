# kokmod

kokmod is a hard macro for the baseband of a low-IF receiver on SKY130. It is a fully differential,
double-sampled, second-order switched-capacitor delta-sigma modulator with a 9-level quantizer. It
converts a 625 kHz band at 20 MS/s from a 10 MHz master clock (OSR 16), with a full scale of
±0.8 V differential. Both integrators take their DAC feedback through a fully floating bilinear
branch, so mismatch between the two sampling paths folds no quantization noise into the band. The
bias is a constant-gm reference with a 3-bit production trim, and the procedure that sets it ships
with the macro.

Every block is a transistor-level circuit, run at the three locked corners, at the crossed corners
(`make crossings`) and over ten fixed mismatch seeds where matching matters. The first integrator is
drawn as the layout core by one klayout.db script, passes DRC and LVS, settles in time extracted,
and holds the dc row extracted at the three inputs at tt and at -0.6 FS at ss and ff, worst
-0.94 % FS (`make dc-extracted`, outside CI). The whole-modulator benches of the sign-off still use
its schematic. A real-number model in Verilator takes its parameters from short block runs at each
corner and mismatch seed and gives the SNDR rows. The logic (encoder and output registers) goes
through the stock OpenROAD flow, and the transistor benches simulate the flow's netlist of the
encoder. `signoff/pending` lists every unmet row with its best figure. The datasheet is
doc/datasheet.md.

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
 p1,p2,p1e,p2e,rst --> kokmod_dacdrv <--up/dn-- kokmod_logic <--t1..t8----|  bus, 8 StrongARM      |
                                     clk ---------->|     |                   +------------------------+
                                                    +-----+--> code_a[3:0], code_b[3:0]
 trim0..2 ---> kokmod_bias ---> ib1 (ota1), ib2 (ota2), vcmo;   itest <--- 1/10 of the ota1 tail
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
| itest | analog out | 1/10 of the first OTA tail current (20 µA at target), for the production trim; hold it at 0.3 V on the tester and leave it at vss in use |
| clk | clock in | output register clock, 10 MHz, rising 10 to 40 ns after p1 rises |
| code_a[3:0], code_b[3:0] | out | the p1 and p2 decisions of one master period, two's complement -4 to +4, updated at each clk rise |

The dc bench reads the unit selects inside the loop and holds the output pins to them (row
dc_outputs). In the whole-modulator decks the output registers run as their RTL under ngspice's
d_cosim with Icarus, and the encoder as the flow's kit cells.

## Results

Figures are from the schematic, apart from the column of the extracted core (kokmod_int1 drawn and
extracted, the rest schematic, one `signoff sim` or `signoff run` each, blank where not run). The dc
and settle rows come from the clean-clone `.ci/run` of commit dacc357 (the dc bench at 0 FS read
0.00 % at every corner), the switch and comparator rows from that of commit 25f7e5a on the same
circuits, and the other block rows, and the switch at tt and ss, from `signoff sim` runs of each
bench at each corner. The block
benches run at trim code 3, and "at trim" repeats them at the code that the production trim selects
for that process corner (5 at ss, 1 at ff). The dc and settle benches run the production trim
themselves first, as the part ships, and settle also prints its untrimmed figure at code 3. The
extracted column is from the layout of commit 0863dba: its dc rows from `make dc-extracted` (0.00 %
at 0 FS at tt; the model agrees within 0.88 % FS), its settle row from `signoff run
signoff/kokmod_int1.toml`.

| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ff_85C_1v98 | Extracted core | Bench |
|---|---|---|---|---|---|---|
| DC error at -0.6, +0.6 FS | ≤ 1 % FS | +0.04, -0.04 % (code 3) | -0.16, +0.16 % (code 5) | +0.14, +0.06 % (code 1) | -0.74, +0.64 % at tt (code 3); -0.94 % at -0.6 FS at ss (code 5) and at ff (code 1) | dc |
| Supply power while converting | ≤ 3.6 mW at tt | 1.18 mW | 0.92 mW | 1.48 mW | 1.22 mW at tt | dc |
| OTA1 DC gain | ≥ 60 dB | 69.3 dB | 70.7 dB, 72.1 dB at trim | 67.3 dB, 66.1 dB at trim |  | ota1 |
| OTA1 phase margin | ≥ 60° | 73.0° | 74.4°, 74.8° at trim | 72.0°, 71.6° at trim |  | ota1 |
| OTA1 CMFB phase margin | ≥ 60° | 85.7° | 84.5°, 85.4° at trim | 87.6°, 87.8° at trim |  | ota1 |
| OTA2 DC gain | ≥ 60 dB | 67.1 dB | 67.4 dB, 68.5 dB at trim | 65.8 dB, 65.2 dB at trim |  | ota2 |
| OTA2 phase margin | ≥ 60° | 89.9° | 90.7°, 91.1° at trim | 89.6°, 89.3° at trim |  | ota2 |
| OTA2 CMFB phase margin | ≥ 60° | 85.3° | 76.4°, 77.2° at trim | 86.0°, 85.4° at trim |  | ota2 |
| Bias start-up, t95 from ramp start | ≤ 12 µs | 7.61 µs; 7.23 µs at -40 °C, 1.98 V | 8.87 µs, 8.84 µs at trim | 6.87 µs, 6.88 µs at trim; 7.16 µs at -40 °C, 1.98 V |  | startup |
| Start-up kick current once conducting | ≤ 1 nA | 3e-4 nA | 4e-7 nA | 0.013 nA |  | startup |
| OTA1 tail after trim at 27 °C | ±6 % | -0.66 % (code 3) | +3.88 % (code 5) | -2.03 % (code 1) |  | trim |
| Settling to 0.05 % at -40 and 85 °C | ≤ 40 ns | | 31.04, 24.71 ns at trim; 36.08, 29.76 ns at code 3 | | 24.93, 21.11 ns, core alone, ss | settle |
| Largest gate oxide voltage, switch | ≤ 1.98 V | 1.82 V; 1.9966 V at -40 °C, 1.98 V (missed) | 1.67 V | 1.9926 V on the turn-on edge (missed); 1.9930 V at -40 °C |  | switch |
| Comparator step, 1 mV decision, current | ≥ 50 mV, ≤ 2 ns, ≤ 50 µA | 50.5 mV, 1.42 ns, 32.3 µA | no figure (missed) | 46.5 mV (missed), 0.87 ns, 40.3 µA |  | comparator |

The mismatch rows run ten fixed seeds at each corner:

| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ff_85C_1v98 | Bench |
|---|---|---|---|---|---|
| OTA1 input offset, each seed | within the bound that keeps the dc row | sigma 0.80 mV, -0.84 to +1.51 mV in -2.65 to +2.95 | sigma 0.83 mV, -0.88 to +1.54 mV in -2.29 to +2.29 | sigma 0.74 mV, -0.77 to +1.47 mV in -2.65 to +2.95 | ota1 |
| OTA1 tail after trim, each seed | ±6 % | -3.37 to +2.65 % | -4.44 to +3.27 % | -4.32 to +4.22 % | trim |
| Comparator threshold offset, sigma | ≤ 4.17 mV | 17.5 mV pooled over 10 seeds, 11.1 to 26.1 mV a threshold (missed) | no figure (missed) | | comparator |

OTA2's offset reads 3.28 mV sigma over ten seeds at tt (printed, no row). The capacitor bench
(`signoff sim signoff/kokmod.toml caps --samples 10`) prints Cs1/Cf1, Cs2/Cf2 and the spread of each
DAC unit of both integrators for every seed, for the model.

### Model, logic and flow

The sndr bench runs, at each corner and seed, the capacitor deck, OTA1 and OTA2 in their
networks (OTA1 with a noise run) and the comparator search, and then the model for a -2 dBFS tone
at 149.8 kHz, 65,536 samples after 1,024 settling samples. The figures below are from the clean-clone `.ci/run` of commit dacc357, model for the SNDR rows and
schematic for the rest.

| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ff_85C_1v98 | Bench |
|---|---|---|---|---|---|
| SNDR, -2 dBFS, each seed | ≥ 62 dB | 55.0 to 63.7 dB, 4 of 10 seeds met (missed) | 57.4 to 65.1 dB, 7 of 10 met (missed) | 56.6 to 62.9 dB, 2 of 10 met (missed) | sndr |
| SFDR, -2 dBFS, each seed | printed | 56.0 to 75.6 dB | 58.4 to 82.6 dB | 58.5 to 74.9 dB | sndr |
| SNDR and SFDR without mismatch | ≥ 62 dB; stretch 65 and 75 dB at tt | 64.98 and 82.9 dB (stretch SNDR missed by 0.02 dB) | 66.6 and 86.4 dB | 64.7 and 82.7 dB | sndr |
| Model mean code against the input, each seed, worst of three inputs | ≤ 1 % FS | 0.64 % | 0.84 % | 0.64 % | sndr |
| Model mean code against the transistors' at -0.6, 0, +0.6 FS | ≤ 1 % FS | 0.10 % | 0.10 % | 0.20 % | dc |
| Output codes at the clk rises against the unit selects, 256 codes | 0 | 0 at every input | 0 at every input | 0 at every input | dc |
| Logic bench failures and unknown outputs after reset | 0 | 0 and 0 (35,982 checks, clk at 10, 20 and 40 ns into p1) | | | logic |
| Setup and hold slack of the routed logic, router violations | ≥ 0, ≥ 0, 0 | 0.15 ns, 0.10 ns, 0 (ss and ff cell corners at -40 C) | | | flow |

The noise parts that the model adds to each sample are estimates: kT/C from the capacitor run's
values and OTA1's output noise from .noise in its network (10 kHz to 10 GHz), referred to the
input. At tt they are 330 uV (kT/C) and 368 uV (OTA1) rms a sample, input-referred and differential,
which leaves the nominal loop at 64.98 dB at tt against 66.0 dB for the ideal one. The worst seeds miss
62 dB because of the comparator offsets (sigma 17.5 mV on a 50 mV step): in four seeds of ten two
neighbouring thresholds are crossed. Their calibration comes with the next revision of the
quantizer, and the row stands on `signoff/pending` until then. A sample of the sndr bench took 2.9
to 3.7 CPU minutes in this CI, against a budget of 2, and the whole CI took 111 minutes.

The OTA1 offset bounds follow from each corner's nominal dc error: each +1 mV of offset moves the
mean code by -0.325 % FS, through the noise gain of 2.6 from OTA1's input to the modulator input.

In the first integrator each input plate takes the other input in the phase after it samples, so
the plates keep the input's common mode. With the plates shorted instead, the shorts drew the charge
for their boosted nodes from the floating plates, OTA1's inputs sat at -0.25 V at ff, and the dc row
missed there (+1.50 and -1.80 % FS).

![dc run at typical](doc/plots/dc_tt_plus06.png)

The plot shows the dc run at tt and +0.6 FS from the first whole sign-off run of the first cut: the
integrator outputs at the middle of each phase and the output code. It is made by `make plots`
(kokmod/plots.py) from that run's folder.

![drawn first integrator](doc/plots/kokmod_int1_layout.png)

The drawn first integrator (`make layout`, rendered by layout/render.py) is one row of switches and
OTA1 over a row of capacitor arrays, 1501 by 188 µm. Each bootstrapped switch is a compact cell with
its boost capacitor over its own devices, and the schematic of the switch carries the loads that its
extraction shows on its internal nets. Each plate track of the floating DAC runs between two vss
shield tracks, the left plates (switched between the references) above the right plates (on the
summing nodes), and vss drops separate each unit's right-plate drop from every left-plate drop, so
that the four units weigh the same (doc/design_notes.md). The core passes DRC in the kit's KLayout
deck and in Magic, and LVS against the schematics less their estimated wire loads.

The settle row of the drawn core is judged on kokmod_int1 alone (signoff/kokmod_int1.toml). The
bench runs the same stimulus as the macro's, with bench sources and kit devices in place of the
neighbours: ib1 at the lowest current that a trimmed bias gives at the temperature (7.91 µA at
-40 °C, 10.66 µA at 85 °C), vcmo through the bias divider's own resistor and filter, v2 through
1.8 kΩ and 323 fF, and the second integrator's two sampling paths as kit switches and 37-unit MIM
capacitors. Extracted, the core settles in 24.93 ns at -40 °C and 21.11 ns at 85 °C
(ss_m40C_1v62), and signoff/kokmod_int1.toml ends SIGNOFF PASS (`signoff run` of commit 0863dba).

The dc bench also runs with the extracted core (sweeps/dc_extracted.toml, `make dc-extracted`),
every other block as its schematic: at -0.6, 0 and +0.6 FS at tt and at -0.6 FS, where every
negative code switches the fourth DAC unit, at ss and ff. Its five runs stay outside CI; on the
layouts of commits b4a7f41 to 0863dba they took 29.7 to 37.4 CPU minutes each (the dc command's
`cpu_min`, extracted core, five runs side by side with other work).

## Use

Two commands set everything up and run:

```
make dc      # the main job: the DC sweep at typical, printing the mean codes
make test    # the tests of the measurement, model, logic, trim and capacitor code
```

`make dc` runs the whole modulator on transistors at dcin = -0.6, 0 and +0.6 FS, about half an
hour of CPU for each input. `make blocks`, `make switch` and `make comparator` run the block and
review benches, and `make crossings` runs each block's shortest bench at the crossed corners of
sweeps/crossings.toml. `make layout` draws the first integrator, and `make dc-extracted` runs the
dc bench on its extracted layout. `make model` builds the model, `make flow` runs the OpenROAD
flow on the logic, and `make logic-bench` runs the Verilator bench and the Icarus reset test. `make
signoff` runs the whole sign-off of both configurations, as CI does, and `make plots` redraws the
datasheet's plots from the run folders it leaves.

The project needs these tools on the PATH: ngspice 45 with its d_cosim code model for Icarus,
Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, Verilator, Icarus
Verilog, Magic, netgen, Python 3 with numpy, pytest, matplotlib (plots only) and the klayout
module, GNU make and patch, and `signoff`, the sign-off command of this machine. `signoff` judges every row of the
specification on this project's benches. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that what failed is all on `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit per block, and the top level kokmod.spice that only wires them |
| rtl/ | the encoder and the output registers |
| model/ | the real-number model of the loop and its testbench, for Verilator |
| flow/ | the OpenROAD flow script, its configuration and the constraints of the logic |
| benches/ | ngspice benches |
| layout/ | the klayout.db script of the drawn first integrator, and its picture |
| kokmod/ | capacitor table and capacitor draws, the flow netlist's ngspice form, trim procedure, the model's block runs and spectrum, DC, comparator, logic, flow and block measurements, plots and the datasheet table |
| tests/ | pytest, the inputs it reads (tests/cases/) and the planted faults (tests/faults/) |
| signoff/ | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| sweeps/ | the crossed corners and the dc bench on the extracted core, run outside CI |
| doc/ | the datasheet, the design review and the design notes, and the plots |
