// Trim search on the model
`timescale 1ns / 1ps

module trimosc_model_trim;

  localparam real RefHalfNs = 1e9 / 32768.0 / 2.0;

  // eight steps of 8 + 1024 cycles and the window close take about 8300 reference cycles
  localparam int MaxRefCycles = 10000;

  logic       clk_ref = 1'b0;
  logic       clk_osc;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [6:0] fuse_code = 7'd64;
  logic [6:0] code;
  logic [6:0] result;
  logic       busy;
  logic       done;
  logic       error;
  real        vdd = 0.0;
  real        temp = 27.0;
  int         cycles;

  always #(RefHalfNs) clk_ref = ~clk_ref;

  trimosc_model model (
      .code(code),
      .vdd(vdd),
      .temp(temp),
      .clk_out(clk_osc)
  );

  trimosc_trim trim (
      .clk_ref(clk_ref),
      .clk_osc(clk_osc),
      .rst_n(rst_n),
      .start(start),
      .fuse_code(fuse_code),
      .code(code),
      .result(result),
      .busy(busy),
      .done(done),
      .error(error)
  );

  // report each trial code as the search loads it
  always @(code or busy)
    if (busy) $display("trim_trial %0d at %0.0f ns", code, $realtime);

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "trimosc_model_trim: no +vdd=VOLTS");
    if (!$value$plusargs("temp=%f", temp)) $fatal(1, "trimosc_model_trim: no +temp=CELSIUS");

    // reset, then start a search on a rising edge of start
    repeat (4) @(posedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    start = 1'b1;
    repeat (4) @(posedge clk_ref);
    start = 1'b0;

    // wait for the result, by reference cycles
    cycles = 0;
    while (!done && !error && cycles < MaxRefCycles) begin
      @(posedge clk_ref);
      cycles++;
    end
    if (!done && !error)
      $fatal(1, "trimosc_model_trim: no result within %0d reference cycles", MaxRefCycles);
    $display("trim_model code %0d error %0d cycles %0d", result, error, cycles);
    $finish;
  end

endmodule
