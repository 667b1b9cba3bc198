// Thermometer decisions to DAC unit selects, cleared while the modulator is reset.
module kokmod_logic (
  input  logic       rst,
  input  logic [7:0] therm,  // t1 is bit 0, lowest threshold
  output logic [3:0] up,     // unit j to +Vref
  output logic [3:0] dn      // unit j to -Vref
);

  // A bubble in the thermometer still gives the count minus four, because
  // each unit reads one comparator of the upper half and one of the lower half.
  assign up = rst ? 4'b0000 : therm[7:4];
  assign dn = rst ? 4'b0000 : ~therm[3:0];

endmodule
