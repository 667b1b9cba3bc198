// Encoder of the quantizer's thermometer decisions and the output registers.
module kokmod_logic (
  input  logic       clk,
  input  logic       rst,
  input  logic [7:0] therm,   // t1 is bit 0, lowest threshold
  output logic [3:0] up,      // unit j to +Vref
  output logic [3:0] dn,      // unit j to -Vref
  output logic [3:0] code_a,  // p1 decision, the earlier sample
  output logic [3:0] code_b   // p2 decision
);

  kokmod_encoder encoder (.rst, .therm, .up, .dn);
  kokmod_outputs outputs (.clk, .rst, .up, .dn, .code_a, .code_b);

endmodule

// The encoder is in the loop; the rest is not, so the whole-modulator benches can run it as RTL.
module kokmod_encoder (
  input  logic       rst,
  input  logic [7:0] therm,
  output logic [3:0] up,
  output logic [3:0] dn
);

  // A bubble in the thermometer still gives the count minus four, because
  // each unit reads one comparator of the upper half and one of the lower half.
  assign up = rst ? 4'b0000 : therm[7:4];
  assign dn = rst ? 4'b0000 : ~therm[3:0];

endmodule

module kokmod_outputs (
  input  logic       clk,
  input  logic       rst,
  input  logic [3:0] up,
  input  logic [3:0] dn,
  output logic [3:0] code_a,
  output logic [3:0] code_b
);

  logic [3:0] code;
  logic [3:0] held;

  // CODE OF THE SELECTS, TWO'S COMPLEMENT
  assign code = 4'(up[0]) + 4'(up[1]) + 4'(up[2]) + 4'(up[3])
              - 4'(dn[0]) - 4'(dn[1]) - 4'(dn[2]) - 4'(dn[3]);

  // OUTPUT REGISTERS
  // clk falls in p2, while the selects carry the p1 decision, and rises in the next p1, while they
  // carry the p2 decision.
  always_ff @(negedge clk or posedge rst)
    if (rst) held <= 4'd0;
    else     held <= code;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      code_a <= 4'd0;
      code_b <= 4'd0;
    end else begin
      code_a <= held;
      code_b <= code;
    end

endmodule
