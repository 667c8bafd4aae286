// Model frequency at listed points
`timescale 1ns / 1ps

module trimosc_model_points;

  // an edge must come within this simulated time, far beyond the slowest half-period
  localparam real EdgeTimeoutNs = 1e6;

  logic [6:0] code;
  real        vdd;
  real        temp;
  logic       clk_out;

  trimosc_model model (
      .code(code),
      .vdd(vdd),
      .temp(temp),
      .clk_out(clk_out)
  );

  task automatic wait_rise();
    fork : wait_edge
      @(posedge clk_out) disable wait_edge;
      begin
        #(EdgeTimeoutNs);
        $fatal(1, "trimosc_model_points: no clk_out edge within %0.0f ns", EdgeTimeoutNs);
      end
    join
  endtask

  string points_path;
  string line;
  int    file;
  int    fields;
  int    point_code;
  real   point_vdd, point_temp;
  real   first_edge, period_ns;
  int    points;

  initial begin
    if (!$value$plusargs("points=%s", points_path))
      $fatal(1, "trimosc_model_points: no +points=FILE");
    file = $fopen(points_path, "r");
    if (file == 0) $fatal(1, "trimosc_model_points: cannot open %s", points_path);
    code = 7'd64;
    vdd = 0.0;
    temp = 27.0;
    points = 0;

    // one period at each point, after the half-period in progress has ended
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line.substr(0, 0) == "\n") continue;
      fields = $sscanf(line, "%d %f %f", point_code, point_vdd, point_temp);
      if (fields != 3) $fatal(1, "trimosc_model_points: unreadable line: %s", line);
      code = point_code[6:0];
      vdd = point_vdd;
      temp = point_temp;
      wait_rise();
      first_edge = $realtime;
      wait_rise();
      period_ns = $realtime - first_edge;
      $display("model_point %0d %.4f %.2f %.9e", point_code, point_vdd, point_temp, 1e9 / period_ns);
      points++;
    end
    $fclose(file);
    if (points == 0) $fatal(1, "trimosc_model_points: %s lists no point", points_path);
    $finish;
  end

endmodule
