// Self-checking testbench of kokmod_logic, driven by the real-number model of the loop.
module kokmod_logic_bench;

  timeunit 1ns;
  timeprecision 100ps;

  localparam real PERIOD = 100.0;
  localparam real PHASE = 45.0;            // p1 and p2 high time
  localparam real GAP = 5.0;
  localparam real SINE = 0.7943282347;     // -2 dBFS
  localparam real RAMP = 0.75;             // ramp runs from -RAMP to +RAMP
  localparam real RESET_ON = 49.0;         // offsets into the period, clear of every clk edge
  localparam real RESET_OFF = 99.0;

  // RUN SETTINGS
  int samples;         // phase samples, two a period
  real delta;          // clk rise after p1 rises
  int reset_period;    // period in which rst is asserted again
  int reset_length;    // periods that rst stays high

  // SIGNALS
  logic p1 = 1'b0;
  logic p2 = 1'b0;
  logic clk = 1'b0;
  logic sample = 1'b0;                     // model clock, one rise at each phase end
  logic rst = 1'b1;
  real u = 0.0;
  real e = 0.0;
  logic [7:0] decision;                    // model decisions at the phase end
  real d, v1, v2;
  logic [7:0] therm = 8'h0F;               // decisions as the logic sees them
  logic [3:0] up, dn, code_a, code_b;

  kokmod_model model (.clk(sample), .rst, .u, .e, .therm(decision), .d, .v1, .v2);
  kokmod_logic dut (.clk, .rst, .therm, .up, .dn, .code_a, .code_b);

  // CHECKS
  int checks = 0;
  int failures = 0;
  int encoder_checks = 0;
  int register_checks = 0;
  int reset_checks = 0;
  int restart_checks = 0;                  // register checks after the second reset
  bit restarted = 1'b0;

  function automatic void check(bit good, string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endfunction

  // Register contents due at the next clk rise. A p1 sample only counts when rst was low at its
  // phase end, because held is cleared by the reset and not loaded while rst is high.
  int due_a = 0;
  int due_b = 0;

  function automatic real stimulus(int k);
    if (k < samples / 2)
      return SINE * $sin(6.283185307179586 * 7.0 * real'(k) / 256.0);
    return -RAMP + 2.0 * RAMP * real'(k - samples / 2) / real'(samples - samples / 2);
  endfunction

  function automatic int level(logic [3:0] code);
    return int'($signed(code));
  endfunction

  // ENCODER AT EVERY SAMPLE
  task automatic check_encoder();
    logic [3:0] want_up, want_dn;

    want_up = rst ? 4'b0000 : therm[7:4];
    want_dn = rst ? 4'b0000 : ~therm[3:0];
    encoder_checks++;
    check(up === want_up && dn === want_dn,
          $sformatf("therm %b rst %b gives up %b dn %b", therm, rst, up, dn));
    check($countones(therm) - 4 == int'(4.0 * d), $sformatf("model therm %b against d = %f", therm, d));
  endtask

  // OUTPUT REGISTERS AT EVERY CLK RISE
  always @(posedge clk) begin
    int want_a, want_b;

    want_a = due_a;
    want_b = due_b;
    #0.2;
    if (rst) begin
      reset_checks++;
      check(code_a === 4'd0 && code_b === 4'd0, $sformatf("code_a %b code_b %b in reset", code_a, code_b));
    end else begin
      register_checks++;
      if (restarted) restart_checks++;
      check(!$isunknown(code_a) && level(code_a) == want_a, $sformatf("code_a %b, want %0d", code_a, want_a));
      check(!$isunknown(code_b) && level(code_b) == want_b, $sformatf("code_b %b, want %0d", code_b, want_b));
    end
  end

  // ASYNCHRONOUS CLEAR
  always @(posedge rst) begin
    due_a = 0;
    due_b = 0;
    #0.5;
    reset_checks++;
    check(code_a === 4'd0 && code_b === 4'd0 && up === 4'd0 && dn === 4'd0,
          $sformatf("after rst rose: up %b dn %b code_a %b code_b %b", up, dn, code_a, code_b));
  end

  // RESET SCHEDULE
  // rst falls between a p2 end and the next p1 end, so the model takes its first sample as p1.
  task automatic reset_schedule();
    #(2.0 * PERIOD + RESET_OFF);
    rst = 1'b0;
    #(real'(reset_period - 2) * PERIOD + RESET_ON - RESET_OFF);
    rst = 1'b1;
    #(real'(reset_length) * PERIOD + RESET_OFF - RESET_ON);
    rst = 1'b0;
    restarted = 1'b1;
  endtask

  // CLK
  task automatic clock();
    #(delta);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0);
      clk = 1'b0;
      #(PERIOD / 2.0);
    end
  endtask

  // PHASES, MODEL AND DECISIONS
  initial begin
    real delay;

    if (!$value$plusargs("samples=%d", samples)) samples = 4000;
    if (!$value$plusargs("delta=%f", delta)) $fatal(1, "bench: +delta=NS is needed");
    if (!(delta >= 10.0 && delta <= 40.0)) $fatal(1, "bench: clk must rise 10 to 40 ns into p1");
    if (samples < 40) $fatal(1, "bench: at least 40 samples are needed");
    reset_period = samples / 4;
    reset_length = 4;

    fork
      clock();
      reset_schedule();
    join_none

    for (int k = 0; k < samples; k++) begin
      if (k % 2 == 0) p1 = 1'b1;
      else p2 = 1'b1;
      #(PHASE);
      p1 = 1'b0;
      p2 = 1'b0;
      sample = 1'b1;

      // decision delay steps through 0.5 to 3 ns
      delay = 0.5 + 0.5 * real'(k % 6);
      #(delay);
      u = stimulus(k + 1);
      therm = decision;
      if (k % 2 == 1) due_b = int'(4.0 * d);
      else if (!rst) due_a = int'(4.0 * d);
      #0.1;
      check_encoder();
      sample = 1'b0;
      #(GAP - delay - 0.1);
    end

    if (encoder_checks == 0 || register_checks == 0 || reset_checks == 0 || restart_checks == 0)
      check(1'b0, "a group of checks never ran");
    $display("delta = %0.1f", delta);
    $display("encoder_checks = %0d", encoder_checks);
    $display("register_checks = %0d", register_checks);
    $display("reset_checks = %0d", reset_checks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
