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
<!-- end of table -->

The drawn first integrator is judged alone on its extracted layout (signoff/kokmod_int1.toml):

<!-- table of signoff/kokmod_int1.toml, written by kokmod/datasheet.py -->
<!-- end of table -->

## Plots

Each plot is made by `make plots` (kokmod/plots.py and layout/render.py) from the run folders of
the sign-off run named in its title.

![output spectrum at typical](plots/spectrum_tt.png)

![SNDR against input level](plots/sndr_levels_tt.png)

![dc error at three inputs](plots/dc_transfer.png)

![trim steps](plots/trim_steps.png)

![drawn first integrator](plots/kokmod_int1_layout.png)
