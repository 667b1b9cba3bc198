// Reset test of kokmod_logic that counts output bits still unknown after reset.
module kokmod_logic_reset;

  timeunit 1ns;
  timeprecision 100ps;

  localparam real PERIOD = 100.0;

  logic clk = 1'bx;
  logic rst = 1'bx;
  logic [7:0] therm = 'x;
  logic [3:0] up, dn, code_a, code_b;

  kokmod_logic dut (.clk, .rst(rst), .therm, .up, .dn, .code_a, .code_b);

  int unknowns = 0;
  int samples = 0;

  // CLK, RISING 20 NS INTO EACH PERIOD
  initial begin
    #20;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0);
      clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  // COUNT OF UNKNOWN OUTPUT BITS
  task automatic count(int periods);
    logic [15:0] outputs;

    repeat (periods * 10) begin
      #(PERIOD / 10.0);
      outputs = {up, dn, code_a, code_b};
      samples++;
      for (int i = 0; i < 16; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    end
  endtask

  initial begin
    #150 rst = 1'b0;
    #200 rst = 1'b1;
    #5;

    // rst high, therm still unknown
    count(3);

    // therm known, then rst falls between clk edges
    therm = 8'b0000_1111;
    #42 rst = 1'b0;
    fork
      count(4);
      for (int step = 1; step <= 16; step++) begin
        #(PERIOD / 4.0);
        therm = 8'hFF >> (step * 5 % 9);
      end
    join

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
