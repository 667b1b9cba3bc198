# kokmod datasheet

kokmod is a hard macro on SKY130 for the baseband of a narrowband low-IF receiver. It is a fully
differential, double-sampled, second-order switched-capacitor delta-sigma modulator with a 9-level
quantizer. It converts a 625 kHz band at 20 MS/s from a 10 MHz master clock (OSR 16), with a full
scale of ±0.8 V differential, and delivers two 9-level codes per master period. Both integrators
take their DAC feedback through a fully floating bilinear branch, so mismatch between the two
sampling paths folds no quantization noise into the band. The bias is a constant-gm reference with
a 3-bit trim, set once in production.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. The figures below come from
the runs that each one names, and each says whether it is from the model, the schematic or the
extracted core. The macro's own configuration ends SIGNOFF OPEN: everything that misses is on
`signoff/pending` with its best figure.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | ±0.8 V differential full scale, common mode 0.9 V |
| vrefp, vcm, vrefn | analog in | 0.60, 0.35 and 0.10 V from the system reference |
| p1, p2 | clock in | non-overlapping phases, 45 ns high in each 100 ns period, 5 ns gaps |
| p1e, p2e | clock in | early phases, falling 1 ns before p1 and p2 |
| clk | clock in | output register clock, 10 MHz, 50 % duty |
| rst | in | active high; resets the integrators, the encoder and the output registers |
| trim[2:0] | in | bias trim code, static (pins trim0, trim1, trim2, trim0 the LSB) |
| itest | analog out | 1/10 of the first OTA's tail current, for the production trim |
| code_a[3:0] | out | the p1 decision of the master period, two's complement -4 to +4 |
| code_b[3:0] | out | the p2 decision that follows it |

## Timing

The quantizer samples its summing network when a phase ends and decides in the 5 ns gap. The
encoder turns each decision into unit selects before the next phase starts. The output registers
take the p1 decision on the falling clk edge in p2 and present it, with the p2 decision, on the
next rising edge.

```
time (ns)   0        45 50       95 100      145 150      195 200
p1       ___/‾‾‾‾‾‾‾‾‾\__________/‾‾‾‾‾‾‾‾‾‾\___________/‾‾‾‾
p2       ______________/‾‾‾‾‾‾‾‾‾‾\__________/‾‾‾‾‾‾‾‾‾‾‾\____
selects    (earlier)   |    P1     |    P2     |    P1'    |
clk      _______/‾‾‾‾‾‾‾‾‾‾‾\____________/‾‾‾‾‾‾‾‾‾‾‾\__________/
               20          70            120         170    220
                           P1 taken      code_a = P1, code_b = P2
```

| Parameter | Min | Max | Note |
|---|---|---|---|
| clk rise after p1 rises | 10 ns | 40 ns | the flow's constraints hold over this window |
| decision after a phase falls | 0.5 ns | 3 ns | comparator and encoder, slow corner budget |
| code_a, code_b valid after clk rises | | 10 ns | as constrained in the flow |

A clk rise inside the window gives code_a the p1 decision before it and code_b the p2 decision
that follows that p1, so code_a is always the earlier sample. The logic flow closes with 0.15 ns of
setup and 0.10 ns of hold slack, worst over its slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
corners with a 5 % derate, and no routing violation (`make flow`, this revision).

## Integration

- References. vrefp, vcm and vrefn come from the system reference and are not counted in the
  macro's power. A unit whose level is vcm injects no differential charge, so vcm must be the
  midpoint of vrefp and vrefn.
- Input drive. The input must be driven from at most 100 Ω per side at a 0.9 V common mode. Each
  path samples about 400 fF a phase.
- Reset. rst must be high for at least five master periods after the supply and the phases are
  up. It holds the integrators at vcm with their outputs shorted, clears the unit selects and the
  output registers, and lets the switched-capacitor common-mode loops settle. The first codes after
  rst falls carry the loop's start-up; the benches discard 32.
- Production trim. At 27 °C and 1.8 V the tester holds itest at 0.3 V, steps trim[2:0] through
  codes 0 to 7, reads the current into itest, and keeps the code whose current is nearest 20 µA
  (200 µA in the first OTA's tail). The code is stored off the macro and applied as a static input.
  Untrimmed, the tail is about 12 % low at ss and 16 % high at ff; trimmed, it stays within ±6 %.
  In use itest is left at vss.

## Results

Every row of the specification and of the project's configuration, worst value at each corner
with its margin. Rows judged as a statistic over seeds are left out of this table and given in the
README with their spread.

<!-- table of signoff/kokmod.toml, written by kokmod/datasheet.py -->
| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ff_85C_1v98 | Margin | From |
|---|---|---|---|---|---|---|
| dc_typical | ≤ 1 % FS | 0.0391 (worst of 3) |  |  | +0.9609 | schematic |
| dc | ≤ 1 % FS | 0.0391 (worst of 3) | 0.1563 (worst of 3) | 0.1367 (worst of 3) | +0.8437 | schematic |
| power | ≤ 3.6 mW | 1.177 (worst of 3) |  |  | +2.423 | schematic |
| settle | ≤ 40 ns |  | 31.04 (worst of 2) |  | +8.963 | schematic |
| ota1_gain | ≥ 60 dB | 69.28 | 70.73 | 67.33 | +7.332 | schematic |
| ota1_pm | ≥ 60 deg | 72.95 | 74.38 | 72.04 | +12.04 | schematic |
| ota1_cmfb_pm | ≥ 60 deg | 85.72 | 84.49 | 87.64 | +24.49 | schematic |
| ota2_gain | ≥ 60 dB | 67.11 | 67.38 | 65.77 | +5.77 | schematic |
| ota2_pm | ≥ 60 deg | 89.86 | 90.66 | 89.65 | +29.65 | schematic |
| ota2_cmfb_pm | ≥ 60 deg | 85.31 | 76.37 | 86.01 | +16.37 | schematic |
| startup | ≤ 12 us | 7.61 | 8.862 | 6.873 | +3.138 | schematic |
| trim | -6 to 6 % | -0.652 | 3.883 | -2.023 | +2.117 | schematic |
| sndr | ≥ 62 dB | 55.03 (worst of 10) | 57.37 (worst of 10) | 56.55 (worst of 10) | -6.974 (missed) | model |
| agree | ≤ 1 % FS | 0.0977 (worst of 3) | 0.0977 (worst of 3) | 0.1953 (worst of 3) | +0.8047 | schematic |
| sndr_stretch (stretch) | ≥ 65 dB | 64.98 |  |  | -0.02 (missed) | model |
| sfdr_stretch (stretch) | ≥ 75 dB | 82.88 |  |  | +7.88 | model |
| logic_bench | ≤ 0 | 0 |  |  | +0 | RTL |
| logic_reset | ≤ 0 | 0 |  |  | +0 | RTL |
| setup_slack | ≥ 0 ns | 0.1516 |  |  | +0.1516 | routed logic |
| hold_slack | ≥ 0 ns | 0.0966 |  |  | +0.0966 | routed logic |
| route_violations | ≤ 0 | 0 |  |  | +0 | routed logic |
| trim_code_ss | 5 to 5 |  | 5 |  | +0 | schematic |
| trim_code_ff | 1 to 1 |  |  | 1 | +0 | schematic |
| ota1_gain_trimmed_ss | ≥ 60 dB |  | 72.05 |  | +12.05 | schematic |
| ota1_pm_trimmed_ss | ≥ 60 deg |  | 74.82 |  | +14.82 | schematic |
| ota1_cmfb_pm_trimmed_ss | ≥ 60 deg |  | 85.35 |  | +25.35 | schematic |
| ota2_gain_trimmed_ss | ≥ 60 dB |  | 68.51 |  | +8.514 | schematic |
| ota2_pm_trimmed_ss | ≥ 60 deg |  | 91.08 |  | +31.08 | schematic |
| ota2_cmfb_pm_trimmed_ss | ≥ 60 deg |  | 77.23 |  | +17.23 | schematic |
| startup_trimmed_ss | ≤ 12 us |  | 8.87 |  | +3.13 | schematic |
| ota1_gain_trimmed_ff | ≥ 60 dB |  |  | 66.06 | +6.06 | schematic |
| ota1_pm_trimmed_ff | ≥ 60 deg |  |  | 71.58 | +11.58 | schematic |
| ota1_cmfb_pm_trimmed_ff | ≥ 60 deg |  |  | 87.81 | +27.81 | schematic |
| ota2_gain_trimmed_ff | ≥ 60 dB |  |  | 65.23 | +5.234 | schematic |
| ota2_pm_trimmed_ff | ≥ 60 deg |  |  | 89.29 | +29.29 | schematic |
| ota2_cmfb_pm_trimmed_ff | ≥ 60 deg |  |  | 85.44 | +25.44 | schematic |
| startup_trimmed_ff | ≤ 12 us |  |  | 6.909 | +5.091 | schematic |
| settle_untrimmed (stretch) | ≤ 40 ns |  | 36.08 (worst of 2) |  | +3.925 | schematic |
| ota1_offset_tt | -2.65 to 2.95 mV | 1.511 (worst of 10) |  |  | +1.439 | schematic |
| ota1_offset_ss | -2.29 to 2.29 mV |  | 1.542 (worst of 10) |  | +0.7475 | schematic |
| ota1_offset_ff | -2.65 to 2.95 mV |  |  | 1.468 (worst of 10) | +1.482 | schematic |
| trim_mismatch | -6 to 6 % | -3.362 (worst of 10) | -4.439 (worst of 10) | -4.318 (worst of 10) | +1.561 | schematic |
| comparator_step | ≥ 50 mV |  |  |  | no figure |  |
| comparator_decision | ≤ 2 ns |  |  |  | no figure |  |
| comparator_current | ≤ 50 uA |  |  |  | no figure |  |
| dc_outputs | ≤ 0 | 0 (worst of 3) | 0 (worst of 3) | 0 (worst of 3) | +0 | schematic |
| sndr_nominal | ≥ 62 dB | 64.98 | 66.56 | 64.65 | +2.652 | model |
| model_dc | ≤ 1 % FS | 0.6445 (worst of 10) | 0.8398 (worst of 10) | 0.6445 (worst of 10) | +0.1602 | model |
| startup_kick | ≤ 1 nA | 0.00028 | 3.608e-07 | 0.01316 | +0.9868 | schematic |
| startup_kick_cold | ≤ 1 nA | 9.979e-07 |  | 2.215e-06 | +1 | schematic |
| startup_cold | ≤ 12 us | 7.219 |  | 7.16 | +4.781 | schematic |
| switch_oxide | ≤ 1.98 V |  |  | 1.993 | -0.0126 (missed) | schematic |
| switch_oxide_cold | ≤ 1.98 V | 1.997 |  | 1.993 | -0.01664 (missed) | schematic |
| comparator_step_hot_low | ≥ 50 mV |  | 47.29 | 46.36 | -3.642 (missed) | schematic |
| comparator_decision_hot_low | ≤ 2 ns |  | 2.067 |  | -0.06697 (missed) | schematic |

Values from the clean-clone CI of commit dacc357. Each cell is the worst value at that corner over its inputs, temperatures and seeds; the margin is the worst over all corners.
<!-- end of table -->

A row without a figure had a run at some corner or seed that gave no value (the comparator bench at
ss). Those rows, and every missed one, stand on `signoff/pending` with the figures that were
measured. The sndr row's worst seeds miss because of the comparator offsets, which the next
revision of the quantizer calibrates.

The drawn first integrator is judged alone on its extracted layout (signoff/kokmod_int1.toml):

<!-- table of signoff/kokmod_int1.toml, written by kokmod/datasheet.py -->
| Row | Limit | tt_27C_1v80 | ss_m40C_1v62 | ff_85C_1v98 | Margin | From |
|---|---|---|---|---|---|---|
| settle | ≤ 40 ns |  | 26.1 (worst of 2) |  | +13.9 | extracted |

Values from the clean-clone CI of commit dacc357. Each cell is the worst value at that corner over its inputs, temperatures and seeds; the margin is the worst over all corners.
<!-- end of table -->

The dc bench with the drawn core extracted and every other block as its schematic (`make
dc-extracted`, layout of commit 0863dba) reads -0.74, 0.00 and +0.64 % FS at -0.6, 0 and +0.6 FS at
tt_27C_1v80, and -0.94 % FS at -0.6 FS at ss_m40C_1v62 and ff_85C_1v98, against the 1 % FS limit.

## Plots

Each plot is made by `make plots` (kokmod/plots.py and layout/render.py) from the run folders of
the sign-off run named in its title.

![output spectrum at typical](plots/spectrum_tt.png)

![SNDR against input level](plots/sndr_levels_tt.png)

![dc error at three inputs](plots/dc_transfer.png)

![trim steps](plots/trim_steps.png)

![drawn first integrator](plots/kokmod_int1_layout.png)
