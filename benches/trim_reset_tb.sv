// Trim logic reset test
`timescale 1ns / 1fs

module trim_reset_tb;

  localparam real RefPeriodNs = 1.0e9 / 32768.0;
  localparam real WindowNs = 1024 * RefPeriodNs;
  localparam logic [6:0] FuseCode = 7'd42;
  localparam int SearchCycles = 8 * 1060;
  localparam int Phases = 3;

  logic       clk_ref;
  logic       clk_osc;
  logic       rst_n;
  logic       start;
  logic [6:0] fuse_code;
  logic [6:0] code;
  logic [6:0] result;
  logic       busy;
  logic       done;
  logic       error;

  bit        clocks_on = 1'b0;
  bit        osc_unknown = 1'b0;
  bit        checking = 1'b0;
  bit        code_known = 1'b0;
  bit  [4:0] unknown_in_phase;
  int        unknown_outputs = 0;
  int        phases_done = 0;
  string     output_names[5] = '{"busy", "done", "error", "result", "code"};

  trimosc_trim dut (
      .clk_ref  (clk_ref),
      .clk_osc  (clk_osc),
      .rst_n    (rst_n),
      .start    (start),
      .fuse_code(fuse_code),
      .code     (code),
      .result   (result),
      .busy     (busy),
      .done     (done),
      .error    (error)
  );

  // reference clock, which leaves an unknown or floating level on its first edge
  initial
    forever begin
      wait (clocks_on);
      #(RefPeriodNs / 2.0);
      if (clocks_on) clk_ref = clk_ref !== 1'b1;
    end

  // oscillator that trims to code 85, about 1.0 to 1.1 times the reference
  function automatic real osc_half_period_ns(input logic [6:0] trial);
    if ($isunknown(trial)) return WindowNs / 2048.0;
    return WindowNs / (2.0 * (1026 + int'(trial) - 85));
  endfunction

  initial
    forever begin
      wait (clocks_on);
      #(osc_half_period_ns(code));
      if (osc_unknown) clk_osc = 1'bx;
      else if (clocks_on) clk_osc = clk_osc !== 1'b1;
    end

  // sample the outputs four times a reference cycle
  task automatic check_outputs();
    if ($isunknown(busy)) unknown_in_phase[0] = 1'b1;
    if ($isunknown(done)) unknown_in_phase[1] = 1'b1;
    if ($isunknown(error)) unknown_in_phase[2] = 1'b1;
    if ($isunknown(result)) unknown_in_phase[3] = 1'b1;
    if (code_known && $isunknown(code)) unknown_in_phase[4] = 1'b1;
  endtask

  initial
    forever begin
      #(RefPeriodNs / 4.0);
      if (checking) check_outputs();
    end

  always @(busy or done or error or result or code) if (checking) #0 check_outputs();

  task automatic assert_reset();
    rst_n = 1'b0;
    checking = 1'b1;
    unknown_in_phase = '0;
  endtask

  task automatic end_phase(input string name);
    string listed;

    listed = "";
    for (int index = 0; index < 5; index++)
      if (unknown_in_phase[index]) listed = {listed, " ", output_names[index]};
    unknown_outputs += $countones(unknown_in_phase);
    phases_done++;
    if (listed == "") listed = " none";
    $display("phase %s: %0d unknown outputs:%s", name, $countones(unknown_in_phase), listed);
    checking = 1'b0;
  endtask

  // release reset away from either clock's edges, then idle and run a whole search
  task automatic release_and_search(input string name);
    int cycles;

    repeat (5) @(negedge clk_ref);
    start = 1'b0;
    #(RefPeriodNs * 0.31);
    rst_n = 1'b1;
    repeat (50) @(negedge clk_ref);
    #(RefPeriodNs * 0.2);
    start = 1'b1;
    repeat (4) @(negedge clk_ref);
    start = 1'b0;
    cycles = 0;
    while (busy !== 1'b0 && cycles < SearchCycles) begin
      @(negedge clk_ref);
      cycles++;
    end
    if (done !== 1'b1) $fatal(1, "phase %s: the search after reset did not finish with done", name);
    $display("phase %s: search done with code %0d", name, result);
    repeat (10) @(negedge clk_ref);
  endtask

  initial begin
    // every input unknown at power-up, clocks starting from unknown
    rst_n = 1'bx;
    start = 1'bx;
    fuse_code = 'x;
    clk_ref = 1'bx;
    clk_osc = 1'bx;
    #1000;
    assert_reset();
    #1000;
    fuse_code = FuseCode;
    code_known = 1'b1;
    #1000;
    clocks_on = 1'b1;
    release_and_search("unknown inputs at power-up");
    end_phase("unknown inputs at power-up");

    // every input floating from a finished search, then reset with the clocks stopped
    clocks_on = 1'b0;
    code_known = 1'b0;
    #(RefPeriodNs);
    rst_n = 1'bz;
    start = 1'bz;
    fuse_code = 'z;
    clk_ref = 1'bz;
    clk_osc = 1'bz;
    #1000;
    assert_reset();
    #1000;
    fuse_code = FuseCode;
    code_known = 1'b1;
    #1000;
    clocks_on = 1'b1;
    release_and_search("floating inputs after a search");
    end_phase("floating inputs after a search");

    // reset inside a window, with start and the oscillator unknown while it is held
    #(RefPeriodNs * 0.2);
    start = 1'b1;
    repeat (4) @(negedge clk_ref);
    start = 1'b0;
    repeat (1400) @(negedge clk_ref);
    if (busy !== 1'b1) $fatal(1, "the search ended before its reset");
    #(RefPeriodNs * 0.37);
    assert_reset();
    start = 1'bx;
    osc_unknown = 1'b1;
    repeat (10) @(negedge clk_ref);
    osc_unknown = 1'b0;
    release_and_search("reset inside a window");
    end_phase("reset inside a window");

    if (phases_done != Phases) $fatal(1, "only %0d of %0d phases ran", phases_done, Phases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
