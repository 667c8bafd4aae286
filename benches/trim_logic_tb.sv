// Trim logic testbench
`timescale 1ns / 1fs

module trim_logic_tb;

  localparam real RefPeriodNs = 1.0e9 / 32768.0;
  localparam int SettleCycles = 8;
  localparam int WindowCycles = 1024;
  localparam int CloseCycles = 16;
  localparam int KeepMaxCount = 1026;
  localparam int MinCount = 256;
  localparam int TargetCount = 1024;
  localparam int MaxDistance = 63;
  localparam int Steps = 8;
  localparam int MaxCycles = 40000;
  localparam logic [6:0] FuseCode = 7'd42;

  // The close toggle leaves on the third oscillator edge after the window and needs two reference
  // flops to come back, so a close is on time only if that third edge comes within 14 cycles.
  localparam int ToggleCycles = CloseCycles - 2;

  localparam int FromModel = 0;
  localparam int FromIdeal = 1;
  localparam int HeldHigh = 2;

  localparam int Done = 0;
  localparam int Failed = 1;
  localparam int Lost = 2;

  // case settings
  string case_name;
  string scenario;
  string expect_outcome;
  int    source;
  int    expect_code;
  int    expect_steps;
  int    want_count;
  bit    want_seen;
  int    ideal_count;
  int    ideal_code;
  int    ideal_step;
  int    expect_result;
  int    stop_window;
  int    late_start;
  int    late_hold;
  real   corner_vdd;
  real   corner_temp;

  // ports
  logic       clk_ref = 1'b0;
  logic       clk_osc;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [6:0] fuse_code = FuseCode;
  logic [6:0] code;
  logic [6:0] result;
  logic       busy;
  logic       done;
  logic       error;

  logic model_clk;
  logic ideal_clk = 1'b0;
  real  vdd = 0.0;
  real  temp = 27.0;

  int failures = 0;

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

  trimosc_model model (
      .code   (code),
      .vdd    (vdd),
      .temp   (temp),
      .clk_out(model_clk)
  );

  assign clk_osc = source == FromIdeal ? ideal_clk : (source == HeldHigh ? 1'b1 : model_clk);

  // reference clock
  always #(RefPeriodNs / 2.0) clk_ref = ~clk_ref;

  // ideal oscillator with exactly ideal_count + ideal_step * (code - ideal_code) edges in every window
  function automatic real ideal_half_period_ns(input logic [6:0] trial);
    return WindowCycles * RefPeriodNs / (2.0 * (ideal_count + ideal_step * (int'(trial) - ideal_code)));
  endfunction

  initial begin
    wait (source == FromIdeal);
    forever begin
      #(ideal_half_period_ns(code));
      ideal_clk = ~ideal_clk;
    end
  end

  // count oscillator edges at every reference edge
  int      ref_cycle = 0;
  int      osc_edges = 0;
  int      osc_at[MaxCycles];
  bit      tie_at[MaxCycles];
  realtime last_ref_edge = -1.0;
  realtime last_osc_edge = -1.0;

  always @(posedge clk_osc) begin
    osc_edges++;
    last_osc_edge = $realtime;
    if (last_ref_edge == $realtime) tie_at[ref_cycle] = 1'b1;
  end

  always @(posedge clk_ref) begin
    ref_cycle++;
    last_ref_edge = $realtime;
    if (ref_cycle == MaxCycles) begin
      miss($sformatf("case still running after %0d reference cycles", MaxCycles));
      finish_case();
    end
    osc_at[ref_cycle] = osc_edges;
    if (last_osc_edge == $realtime) tie_at[ref_cycle] = 1'b1;
  end

  task automatic miss(input string text);
    failures++;
    $display("miss: %s", text);
  endtask

  task automatic finish_case();
    $display("result %s failures %0d", case_name, failures);
    $finish;
  endtask

  // check the outputs of an idle logic
  task automatic check_idle(input string when);
    if (busy !== 1'b0 || done !== 1'b0 || error !== 1'b0 || code !== fuse_code)
      miss($sformatf("%s: busy %b done %b error %b code %0d, expected idle with the fuse code %0d",
                     when, busy, done, error, code, fuse_code));
  endtask

  // check that a finished search holds its outputs
  task automatic check_end(input string when);
    logic end_done, end_error;
    logic [6:0] end_result;

    end_done = done;
    end_error = error;
    end_result = result;
    repeat (4) begin
      @(negedge clk_ref);
      if (busy !== 1'b0 || done !== end_done || error !== end_error || result !== end_result ||
          code !== (end_done ? end_result : fuse_code)) begin
        miss($sformatf("%s: outputs moved after the end (busy %b done %b error %b code %0d)",
                       when, busy, done, error, code));
        return;
      end
    end
  endtask

  // distance of a count from the target, as the logic saturates it
  function automatic int distance(input int count);
    int offset;

    offset = count >= TargetCount ? count - TargetCount : TargetCount - count;
    return offset > MaxDistance ? MaxDistance : offset;
  endfunction

  function automatic string decision_name(input bit kept);
    if (kept) return "kept";
    return "cleared";
  endfunction

  // pulse start at a phase unrelated to either clock
  task automatic pulse_start(input int cycles);
    #(RefPeriodNs * 0.29);
    start = 1'b1;
    repeat (cycles) @(negedge clk_ref);
    start = 1'b0;
  endtask

  // step and window end of the search being checked, for stimulus that aims at them
  int step_now = -1;
  int close_now = 0;
  int answer_now = 0;

  // Start a search and check every step against the bench's own edge counts.
  task automatic checked_search(input string label, output int outcome, output logic [6:0] found,
                                output logic [6:0] rule_code, output int steps);
    int         load;
    int         close;
    int         event_cycle;
    int         count;
    int         late_edges;
    int         step;
    logic [6:0] trial;
    logic [6:0] step_bit;
    logic [6:0] kept;
    logic [6:0] kept_next;
    logic [6:0] cleared_next;
    logic [6:0] lower;
    logic [6:0] nearest;
    int         seventh_count;
    bit         eighth_upper;
    bit         pick_upper;
    logic       event_busy;
    logic       event_done;
    logic       event_error;
    logic [6:0] event_code;
    logic [6:0] event_result;
    bit         keep;
    bit         timeout_due;
    string      verdict;
    string      where;

    outcome = Lost;
    found = 'x;
    rule_code = 'x;
    steps = 0;

    // raise start and wait for busy
    #(RefPeriodNs * 0.21);
    start = 1'b1;
    for (int waited = 0; waited < 4 && busy !== 1'b1; waited++) @(negedge clk_ref);
    start = 1'b0;
    if (busy !== 1'b1) begin
      miss($sformatf("%s: busy not asserted within 4 cycles of start", label));
      return;
    end
    if (done !== 1'b0 || error !== 1'b0)
      miss($sformatf("%s: done or error still asserted at the start", label));

    load = ref_cycle;
    trial = 7'b100_0000;
    step_bit = 7'b100_0000;
    seventh_count = 0;
    eighth_upper = 1'b0;
    for (step = 0; step < Steps; step++) begin
      steps = step + 1;
      where = $sformatf("%s step %0d", label, step);
      close = load + SettleCycles + WindowCycles;
      step_now = step;
      close_now = close;
      if (code !== trial) miss($sformatf("%s: trial code %0d, expected %0d", where, code, trial));

      // hold the trial through settling and the window
      while (ref_cycle < close) begin
        @(negedge clk_ref);
        if (busy !== 1'b1 || code !== trial || done !== 1'b0 || error !== 1'b0) begin
          miss($sformatf("%s: left trial %0d %0d cycles after loading it (busy %b code %0d)",
                         where, trial, ref_cycle - load, busy, code));
          return;
        end
      end

      // wait for the decision, one cycle after the close is seen
      while (busy === 1'b1 && code === trial && ref_cycle <= close + CloseCycles + 1) @(negedge clk_ref);
      event_cycle = ref_cycle;
      event_busy = busy;
      event_done = done;
      event_error = error;
      event_code = code;
      event_result = result;
      answer_now = event_cycle;
      while (ref_cycle < close + ToggleCycles) @(negedge clk_ref);

      // count the window's edges
      if (tie_at[load+SettleCycles] || tie_at[close])
        miss($sformatf("%s: an oscillator edge fell on a window edge, the count is ambiguous", where));
      count = osc_at[close] - osc_at[load+SettleCycles];
      late_edges = osc_at[close+ToggleCycles] - osc_at[close];
      timeout_due = late_edges < 3;
      keep = count <= KeepMaxCount;
      kept = keep ? trial : (trial & ~step_bit);
      if (count == want_count) want_seen = 1'b1;

      // nearer of the two neighbours after the eighth window, the lower one on a tie
      lower = eighth_upper ? trial - 7'd1 : trial;
      if (eighth_upper) pick_upper = distance(count) < distance(seventh_count);
      else pick_upper = distance(seventh_count) < distance(count);
      nearest = lower + pick_upper;

      if (timeout_due) verdict = "no close";
      else if (count < MinCount) verdict = "below 256";
      else if (step == Steps - 1)
        verdict = $sformatf("nearer code %0d (distances %0d and %0d)", nearest, distance(seventh_count),
                            distance(count));
      else if (keep) verdict = "keep";
      else verdict = "clear";
      $display("  %s trial %0d count %0d %s, logic answered %0d cycles after the window",
               where, trial, count, verdict, event_cycle - close);

      // error ends
      if (timeout_due || count < MinCount) begin
        if (event_busy !== 1'b0 || event_error !== 1'b1 || event_done !== 1'b0) begin
          miss($sformatf("%s: expected an error, got busy %b done %b error %b code %0d",
                         where, event_busy, event_done, event_error, event_code));
          return;
        end
        if (timeout_due && event_cycle != close + CloseCycles)
          miss($sformatf("%s: timed out %0d cycles after the window, expected %0d", where,
                         event_cycle - close, CloseCycles));
        if (event_code !== fuse_code)
          miss($sformatf("%s: code %0d after the error, expected the fuse code", where, event_code));
        outcome = Failed;
        check_end(where);
        return;
      end

      if (event_cycle > close + CloseCycles + 1) begin
        miss($sformatf("%s: no decision within %0d cycles of the window", where, CloseCycles + 1));
        return;
      end

      // eighth window
      if (step == Steps - 1) begin
        if (nearest == 7'd127) begin
          if (event_busy !== 1'b0 || event_error !== 1'b1 || event_done !== 1'b0 ||
              event_code !== fuse_code)
            miss($sformatf("%s: nearer code 127 must end in error, got busy %b done %b error %b code %0d",
                           where, event_busy, event_done, event_error, event_code));
          outcome = Failed;
        end else begin
          if (event_busy !== 1'b0 || event_done !== 1'b1 || event_error !== 1'b0 ||
              event_result !== nearest || event_code !== nearest)
            miss($sformatf("%s: expected done with %0d, got busy %b done %b error %b result %0d code %0d",
                           where, nearest, event_busy, event_done, event_error, event_result, event_code));
          outcome = event_done === 1'b1 ? Done : Lost;
        end
        found = event_result;
        check_end(where);
        return;
      end

      // seventh window, which ends in error at code 0 or 127 and otherwise tries the other neighbour
      if (step_bit == 7'd1) begin
        rule_code = kept;
        if (kept == 7'd0 || kept == 7'd127) begin
          if (event_busy !== 1'b0 || event_error !== 1'b1 || event_done !== 1'b0 ||
              event_code !== fuse_code)
            miss($sformatf("%s: code %0d must end in error, got busy %b done %b error %b code %0d",
                           where, kept, event_busy, event_done, event_error, event_code));
          outcome = Failed;
          check_end(where);
          return;
        end
        kept_next = trial + 7'd1;
        cleared_next = trial - 7'd1;
        if (event_busy !== 1'b1 || (event_code !== kept_next && event_code !== cleared_next)) begin
          miss($sformatf("%s: no eighth trial after the window (busy %b error %b code %0d)", where,
                         event_busy, event_error, event_code));
          return;
        end
        if ((event_code === kept_next) != keep)
          miss($sformatf("%s: trial %0d with %0d edges was %s, against the keep rule", where, trial,
                         count, decision_name(event_code === kept_next)));
        seventh_count = count;
        eighth_upper = event_code === kept_next;
        trial = event_code;
        step_bit = '0;
        load = event_cycle;
        continue;
      end

      // next trial, which shows the decision
      kept_next = trial | (step_bit >> 1);
      cleared_next = (trial & ~step_bit) | (step_bit >> 1);
      if (event_busy !== 1'b1 || (event_code !== kept_next && event_code !== cleared_next)) begin
        miss($sformatf("%s: no next trial after the window (busy %b error %b code %0d)", where,
                       event_busy, event_error, event_code));
        return;
      end
      if ((event_code === kept_next) != keep)
        miss($sformatf("%s: trial %0d with %0d edges was %s, against the keep rule", where, trial,
                       count, decision_name(event_code === kept_next)));
      trial = event_code;
      step_bit = step_bit >> 1;
      load = event_cycle;
    end
  endtask

  function automatic string outcome_name(input int outcome);
    if (outcome == Done) return "done";
    if (outcome == Failed) return "error";
    return "lost";
  endfunction

  // compare a search with the case's expectations
  task automatic judge_search(input string label, input int outcome, input logic [6:0] found,
                              input logic [6:0] rule_code, input int steps, input string expected,
                              input int expected_steps);
    string ending;

    ending = "";
    if (outcome == Done) ending = $sformatf(" with result %0d", found);
    if (!$isunknown(rule_code))
      ending = {ending, $sformatf(", the keep rule of the first seven windows gives %0d", rule_code)};
    $display("  %s: %s after %0d of %0d steps%s", label, outcome_name(outcome), steps, Steps, ending);
    if (expected != "" && outcome_name(outcome) != expected)
      miss($sformatf("%s: ended %s, expected %s", label, outcome_name(outcome), expected));
    if (expected_steps > 0 && steps != expected_steps)
      miss($sformatf("%s: ended after %0d steps, expected %0d", label, steps, expected_steps));
  endtask

  // scenarios
  task automatic run_search();
    int outcome, steps;
    logic [6:0] found, rule_code;

    checked_search("search", outcome, found, rule_code, steps);
    judge_search("search", outcome, found, rule_code, steps, expect_outcome, expect_steps);
    if (expect_code >= 0 && rule_code !== expect_code[6:0])
      miss($sformatf("search: the keep rule gives %0d, expected %0d", rule_code, expect_code));
    if (expect_result >= 0 && found !== expect_result[6:0])
      miss($sformatf("search: result %0d, expected %0d", found, expect_result));
    if (want_count > 0 && !want_seen) miss($sformatf("no window held exactly %0d edges", want_count));
  endtask

  task automatic run_stopping();
    int outcome, steps;
    logic [6:0] found, rule_code;

    // stop the oscillator halfway through the given window
    fork
      checked_search("stopping", outcome, found, rule_code, steps);
      begin
        wait (busy === 1'b1);
        wait (step_now == stop_window - 1);
        while (ref_cycle < close_now - WindowCycles / 2) @(posedge clk_ref);
        #(RefPeriodNs * 0.37);
        vdd = 0.0;
      end
    join
    judge_search("stopping", outcome, found, rule_code, steps, "error", stop_window);

    // Restart the oscillator after the next search has cleared its window flops and before its
    // first window opens, where a stale window would join the new one.
    repeat (40) @(negedge clk_ref);
    if (busy !== 1'b0 || done !== 1'b0 || error !== 1'b1 || code !== fuse_code)
      miss($sformatf("after the stop: busy %b done %b error %b code %0d, expected the error held",
                     busy, done, error, code));
    fork
      checked_search("restarted", outcome, found, rule_code, steps);
      begin
        wait (busy === 1'b1);
        repeat (6) @(posedge clk_ref);
        #(RefPeriodNs * 0.41);
        vdd = corner_vdd;
      end
    join
    judge_search("restarted", outcome, found, rule_code, steps, "done", Steps);
  endtask

  task automatic run_reset();
    int outcome, steps;
    logic [6:0] found, rule_code;

    // reset inside the second window
    pulse_start(3);
    if (busy !== 1'b1) miss("busy not asserted before the reset");
    repeat (2 * SettleCycles + WindowCycles + 300) @(posedge clk_ref);
    #(RefPeriodNs * 0.43);
    if (busy !== 1'b1) miss("the search ended before the reset");
    rst_n = 1'b0;
    #(RefPeriodNs * 0.1);
    if (result !== 7'd0) miss($sformatf("result %0d in reset", result));
    check_idle("in reset");
    repeat (3) @(negedge clk_ref);
    check_idle("in reset, three cycles on");
    #(RefPeriodNs * 0.27);
    rst_n = 1'b1;
    repeat (20) begin
      @(negedge clk_ref);
      check_idle("after the reset");
    end

    checked_search("after reset", outcome, found, rule_code, steps);
    judge_search("after reset", outcome, found, rule_code, steps, "done", Steps);

    // reset once done
    #(RefPeriodNs * 0.33);
    rst_n = 1'b0;
    #(RefPeriodNs * 0.1);
    check_idle("in reset after done");
    #(RefPeriodNs * 0.5);
    rst_n = 1'b1;
  endtask

  // pulse start while busy and say where in the step it fell
  int last_load = 0;

  always @(code) if (busy === 1'b1) last_load = ref_cycle;

  task automatic pulse_during_search(input int cycles);
    int offset;

    offset = ref_cycle - last_load;
    pulse_start(cycles);
    $display("  start pulsed for %0d cycles at cycle %0d of trial %0d, busy %b", cycles, offset, code, busy);
  endtask

  task automatic run_restart();
    int outcome, steps;
    logic [6:0] found, rule_code;

    // pulse start in the second settling, the fourth window and the fifth close wait
    fork
      checked_search("pulsed", outcome, found, rule_code, steps);
      begin
        wait (busy === 1'b1);
        @(negedge clk_ref);
        @(code);
        repeat (2) @(posedge clk_ref);
        pulse_during_search(2);
        @(code);
        @(code);
        repeat (600) @(posedge clk_ref);
        pulse_during_search(2);
        @(code);
        repeat (SettleCycles + WindowCycles) @(posedge clk_ref);
        pulse_during_search(1);
      end
    join
    judge_search("pulsed", outcome, found, rule_code, steps, "done", Steps);

    // a new search once done
    repeat (10) @(negedge clk_ref);
    checked_search("second", outcome, found, rule_code, steps);
    judge_search("second", outcome, found, rule_code, steps, "done", Steps);
  endtask

  task automatic run_late_start();
    int         outcome, steps;
    int         rise_cycle;
    int         end_cycle;
    logic [6:0] found, rule_code;
    logic [6:0] end_result;

    // raise start late_start cycles after the last window closes and hold it for late_hold cycles
    rise_cycle = -1;
    fork
      checked_search("late start", outcome, found, rule_code, steps);
      begin
        wait (busy === 1'b1);
        wait (step_now == Steps - 1);
        while (ref_cycle < close_now + late_start) @(negedge clk_ref);
        #(RefPeriodNs * 0.29);
        start = 1'b1;
        rise_cycle = ref_cycle;
        $display("  start raised %0d cycles after the last window, busy %b", ref_cycle - close_now, busy);
      end
    join
    judge_search("late start", outcome, found, rule_code, steps, "done", Steps);
    end_cycle = answer_now;
    end_result = result;
    if (rise_cycle < 0 || rise_cycle > end_cycle - 2) begin
      miss($sformatf("start rose at cycle %0d, not two cycles ahead of the end at cycle %0d", rise_cycle,
                     end_cycle));
      return;
    end

    // A start that rose during the search must leave the result alone, before and after it falls.
    while (ref_cycle < rise_cycle + late_hold) @(negedge clk_ref);
    start = 1'b0;
    repeat (40) begin
      @(negedge clk_ref);
      if (busy !== 1'b0 || done !== 1'b1 || error !== 1'b0 || result !== end_result ||
          code !== end_result) begin
        miss($sformatf("a start raised %0d cycles before the end moved the outputs %0d cycles after it %s",
                       end_cycle - rise_cycle, ref_cycle - end_cycle,
                       $sformatf("(busy %b done %b result %0d)", busy, done, result)));
        return;
      end
    end

    // a fresh start once it has been low
    pulse_start(2);
    repeat (3) @(negedge clk_ref);
    if (busy !== 1'b1 || done !== 1'b0 || result !== 7'd0)
      miss($sformatf("no new search after start fell and rose again (busy %b done %b)", busy, done));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "unnamed";
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "search";
    if (!$value$plusargs("expect=%s", expect_outcome)) expect_outcome = "";
    if (!$value$plusargs("expect_code=%d", expect_code)) expect_code = -1;
    if (!$value$plusargs("expect_steps=%d", expect_steps)) expect_steps = 0;
    if (!$value$plusargs("want_count=%d", want_count)) want_count = 0;
    if (!$value$plusargs("ideal_count=%d", ideal_count)) ideal_count = 0;
    if (!$value$plusargs("ideal_code=%d", ideal_code)) ideal_code = 0;
    if (!$value$plusargs("ideal_step=%d", ideal_step)) ideal_step = 1;
    if (!$value$plusargs("expect_result=%d", expect_result)) expect_result = -1;
    if (!$value$plusargs("stop_window=%d", stop_window)) stop_window = 3;
    if (!$value$plusargs("late_start=%d", late_start)) late_start = 3;
    if (!$value$plusargs("late_hold=%d", late_hold)) late_hold = 10;
    if (!$value$plusargs("vdd=%f", corner_vdd)) corner_vdd = 1.2;
    if (!$value$plusargs("temp=%f", corner_temp)) corner_temp = 27.0;
    source = FromModel;
    if ($test$plusargs("ideal")) source = FromIdeal;
    if ($test$plusargs("held_high")) source = HeldHigh;

    // The model idles while its supply is off, so it stays off whenever it is not the source.
    temp = corner_temp;
    vdd = (source == FromModel && !$test$plusargs("stopped")) ? corner_vdd : 0.0;
    $display("case %s: %s", case_name, scenario);

    // reset
    repeat (4) @(negedge clk_ref);
    if (result !== 7'd0) miss($sformatf("result %0d in reset", result));
    check_idle("in reset");
    #(RefPeriodNs * 0.37);
    rst_n = 1'b1;
    repeat (10) begin
      @(negedge clk_ref);
      check_idle("before start");
    end

    if (scenario == "search") run_search();
    else if (scenario == "stopping") run_stopping();
    else if (scenario == "reset") run_reset();
    else if (scenario == "restart") run_restart();
    else if (scenario == "late_start") run_late_start();
    else miss($sformatf("unknown scenario %s", scenario));
    finish_case();
  end

endmodule
