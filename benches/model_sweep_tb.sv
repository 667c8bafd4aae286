// Model sweep for the datasheet curves
`timescale 1ns / 1ps

module model_sweep_tb;

  logic [6:0] code;
  real        vdd;
  real        temp;
  logic       clk_out;

  trimosc_model dut (
      .code(code),
      .vdd(vdd),
      .temp(temp),
      .clk_out(clk_out)
  );

  // Measure two periods after two settling ones, from rising edges.
  task automatic measure(output real freq_hz);
    realtime first;

    repeat (3) @(posedge clk_out);
    first = $realtime;
    repeat (2) @(posedge clk_out);
    freq_hz = 2.0e9 / ($realtime - first);
  endtask

  task automatic report(input string axis);
    real freq_hz;

    measure(freq_hz);
    $display("model_%s code %0d vdd %.4f temp %.2f freq_hz %.3f", axis, code, vdd, temp, freq_hz);
  endtask

  int   trimmed_code;
  real  corner_vdd;
  real  corner_temp;

  initial begin
    if (!$value$plusargs("vdd=%f", corner_vdd)) $fatal(1, "model_sweep_tb: +vdd= is missing");
    if (!$value$plusargs("temp=%f", corner_temp)) $fatal(1, "model_sweep_tb: +temp= is missing");
    if (!$value$plusargs("code=%d", trimmed_code)) $fatal(1, "model_sweep_tb: +code= is missing");

    // sweep the code at the corner
    vdd = corner_vdd;
    temp = corner_temp;
    for (int value = 0; value < 128; value++) begin
      code = value[6:0];
      report("code");
    end

    // sweep temperature at the trimmed code
    code = trimmed_code[6:0];
    for (int step = 0; step <= 14; step++) begin
      temp = 5.0 * step;
      report("temp");
    end

    // sweep the supply at the trimmed code
    temp = corner_temp;
    for (int step = 0; step <= 12; step++) begin
      vdd = 1.08 + 0.02 * step;
      report("vdd");
    end

    $finish;
  end

endmodule
