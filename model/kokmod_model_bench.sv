// Testbench that runs the kokmod model on a tone and DC, an impulse or a step and writes d, v1 and v2 of every sample.
module kokmod_model_bench;

  logic clk = 1'b0;
  logic rst = 1'b1;
  real u = 0.0;
  real e = 0.0;
  logic [7:0] therm;
  real d, v1, v2;

  kokmod_model model (.clk, .rst, .u, .e, .therm, .d, .v1, .v2);

  // RUN SETTINGS
  int samples, cycles, settle, impulse, step, file;
  longint tone_phase;
  real amplitude, offset;
  string out;

  task automatic tick();
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("samples=%d", samples) || samples <= 0) $fatal(1, "bench: +samples=N is needed");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "bench: +out=PATH is needed");
    if (!$value$plusargs("settle=%d", settle)) settle = 0;
    if (!$value$plusargs("impulse=%d", impulse)) impulse = 0;
    if (!$value$plusargs("step=%d", step)) step = 0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 0;
    if (!$value$plusargs("dc=%f", offset)) offset = 0.0;
    if (settle < 0) $fatal(1, "bench: +settle must not be negative");
    if (impulse != 0 && step != 0) $fatal(1, "bench: +impulse and +step exclude each other");

    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "bench: cannot write %s", out);

    // The impulse and step runs measure the loop filter, so the quantizer is replaced by its gain.
    #1;
    if (impulse != 0 || step != 0) model.linear = 1'b1;

    // RESET
    repeat (2) tick();
    rst = 1'b0;

    // SAMPLES
    for (int k = -settle; k < samples; k++) begin
      if (impulse != 0) begin
        u = 0.0;
        e = (k == 0) ? 1.0 : 0.0;
      end else if (step != 0) begin
        u = (k >= 0) ? 1.0 : 0.0;
        e = 0.0;
      end else begin
        // The tone phase is reduced as an integer first. Verilator reorders chained real products, and
        // the chaotic loop would turn that last-bit change into a different record.
        tone_phase = longint'(cycles) * longint'(k) % longint'(samples);
        if (tone_phase < 0) tone_phase += longint'(samples);
        u = offset + amplitude * $sin(6.283185307179586 * real'(tone_phase) / real'(samples));
        e = 0.0;
      end
      tick();
      if (!model.linear && real'($countones(therm)) - 4.0 != 4.0 * d)
        $fatal(1, "bench: therm %b does not give d = %f", therm, d);
      if (k >= 0) $fwrite(file, "%.17g %.17g %.17g\n", d, v1, v2);
    end

    $fclose(file);
    $finish;
  end

endmodule
