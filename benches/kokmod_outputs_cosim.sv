`timescale 1ns / 1ps
// Output registers with scalar ports, for co-simulation under ngspice's d_cosim with Icarus.
module kokmod_outputs_cosim (
  input  logic clk, rst,
  input  logic up1, up2, up3, up4,
  input  logic dn1, dn2, dn3, dn4,
  output logic code_a0, code_a1, code_a2, code_a3,
  output logic code_b0, code_b1, code_b2, code_b3
);

  kokmod_outputs outputs (
    .clk, .rst,
    .up({up4, up3, up2, up1}),
    .dn({dn4, dn3, dn2, dn1}),
    .code_a({code_a3, code_a2, code_a1, code_a0}),
    .code_b({code_b3, code_b2, code_b1, code_b0})
  );

endmodule
