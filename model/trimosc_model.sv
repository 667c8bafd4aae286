// trimosc timed real-number model
`timescale 1ns / 1ps

module trimosc_model #(
    parameter string PARAMS = "trimosc_model.params"
) (
    input  logic [6:0] code,
    input  real        vdd,
    input  real        temp,
    output logic       clk_out
);

  localparam int MaxQuantities = 32;
  localparam int MaxPoints = 8;

  // the oscillator does not run below this supply
  localparam real VddStop = 0.8;

  // parameter table: one quantity at each measured (vdd, temp) point
  string  quantity_name [MaxQuantities];
  int     point_count   [MaxQuantities];
  real    point_vdd     [MaxQuantities][MaxPoints];
  real    point_temp    [MaxQuantities][MaxPoints];
  real    point_value   [MaxQuantities][MaxPoints];
  int     quantity_count = 0;
  real    corner_vdd;
  real    corner_temp;
  string  corner_name;
  string  params_path;
  bit     range_warned = 1'b0;

  function automatic int find_quantity(input string name);
    for (int index = 0; index < quantity_count; index++)
      if (quantity_name[index] == name) return index;
    return -1;
  endfunction

  // Read "corner NAME VDD TEMP" and "QUANTITY VDD TEMP VALUE" lines; '#' starts a comment.
  task automatic read_params(input string path);
    int    file;
    int    fields;
    int    index;
    string line;
    string name;
    real   at_vdd, at_temp, value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "trimosc_model: cannot open %s", path);
    corner_name = "";
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n") continue;
      fields = $sscanf(line, "%s %f %f %f", name, at_vdd, at_temp, value);
      if (name == "corner") begin
        fields = $sscanf(line, "corner %s %f %f", corner_name, corner_vdd, corner_temp);
        if (fields != 3) $fatal(1, "trimosc_model: unreadable line in %s: %s", path, line);
        continue;
      end
      if (fields != 4) $fatal(1, "trimosc_model: unreadable line in %s: %s", path, line);
      index = find_quantity(name);
      if (index < 0) begin
        if (quantity_count == MaxQuantities) $fatal(1, "trimosc_model: too many quantities");
        index = quantity_count++;
        quantity_name[index] = name;
        point_count[index] = 0;
      end
      if (point_count[index] == MaxPoints) $fatal(1, "trimosc_model: too many points for %s", name);
      point_vdd[index][point_count[index]] = at_vdd;
      point_temp[index][point_count[index]] = at_temp;
      point_value[index][point_count[index]] = value;
      point_count[index]++;
    end
    $fclose(file);
    if (corner_name == "") $fatal(1, "trimosc_model: %s names no corner", path);
  endtask

  // Interpolate along one axis through the points that hold the other axis at the corner.
  // Beyond the outer points the nearest segment is extended.
  function automatic real axis_value(input int index, input bit along_vdd, input real at,
                                     input real nominal);
    real xs[MaxPoints];
    real ys[MaxPoints];
    int  count = 0;
    real x, y;
    int  low;

    for (int point = 0; point < point_count[index]; point++) begin
      if (along_vdd && point_temp[index][point] == corner_temp) begin
        xs[count] = point_vdd[index][point];
        ys[count] = point_value[index][point];
        count++;
      end else if (!along_vdd && point_vdd[index][point] == corner_vdd) begin
        xs[count] = point_temp[index][point];
        ys[count] = point_value[index][point];
        count++;
      end
    end
    // sort by position
    for (int i = 1; i < count; i++)
      for (int j = i; j > 0 && xs[j - 1] > xs[j]; j--) begin
        x = xs[j]; xs[j] = xs[j - 1]; xs[j - 1] = x;
        y = ys[j]; ys[j] = ys[j - 1]; ys[j - 1] = y;
      end

    // warn once when a value is taken beyond the measured points
    if (!range_warned && count > 0 && (at < xs[0] - 1e-6 || at > xs[count - 1] + 1e-6)) begin
      range_warned = 1'b1;
      if (along_vdd)
        $display("trimosc_model: warning: supply %0.4g V is outside the measured %0.4g to %0.4g V in %s",
                 at, xs[0], xs[count - 1], params_path);
      else
        $display("trimosc_model: warning: temperature %0.4g C is outside the measured %0.4g to %0.4g C in %s",
                 at, xs[0], xs[count - 1], params_path);
    end
    if (count < 2) return nominal;

    low = 0;
    while (low < count - 2 && at > xs[low + 1]) low++;
    return ys[low] + (ys[low + 1] - ys[low]) * (at - xs[low]) / (xs[low + 1] - xs[low]);
  endfunction

  // Value at (vdd, temp): the corner's value plus its supply and temperature shifts.
  // The shifts add, so a quantity near zero, such as a DAC curvature, interpolates as well.
  function automatic real value_at(input string name, input real at_vdd, input real at_temp);
    int  index;
    real nominal;
    bit  found;

    index = find_quantity(name);
    if (index < 0) $fatal(1, "trimosc_model: no quantity %s in %s", name, params_path);
    found = 0;
    nominal = 0.0;
    for (int point = 0; point < point_count[index]; point++)
      if (point_vdd[index][point] == corner_vdd && point_temp[index][point] == corner_temp) begin
        nominal = point_value[index][point];
        found = 1;
      end
    if (!found) $fatal(1, "trimosc_model: %s has no value at the corner", name);
    return axis_value(index, 1, at_vdd, nominal) + axis_value(index, 0, at_temp, nominal) - nominal;
  endfunction

  // The DAC's curvatures are optional, and a file without them gives a linear DAC.
  function automatic real curve_at(input string name, input real at_vdd, input real at_temp);
    if (find_quantity(name) < 0) return 0.0;
    return value_at(name, at_vdd, at_temp);
  endfunction

  // Ramp current: the base current at code 64, the pull bits above it, the push bits below it.
  // Below 64 the pushed units are the inverted low bits plus one extra unit. Each side's sum
  // is bent by its curvature (sum - curve * sum^2), mostly the pull mirror's compression.
  function automatic real ramp_current(input logic [6:0] trim, input real at_vdd, input real at_temp);
    real current, sum;

    current = value_at("i_base", at_vdd, at_temp);
    sum = 0.0;
    if (trim[6]) begin
      for (int bit_index = 0; bit_index < 6; bit_index++)
        if (trim[bit_index]) sum += value_at($sformatf("i_pull%0d", bit_index), at_vdd, at_temp);
      current += sum - curve_at("i_pull_curve", at_vdd, at_temp) * sum * sum;
    end else begin
      sum = value_at("i_push_extra", at_vdd, at_temp);
      for (int bit_index = 0; bit_index < 6; bit_index++)
        if (!trim[bit_index]) sum += value_at($sformatf("i_push%0d", bit_index), at_vdd, at_temp);
      current -= sum - curve_at("i_push_curve", at_vdd, at_temp) * sum * sum;
    end
    return current;
  endfunction

  // Half-period: charge to threshold over the ramp current, plus the delay to the next ramp.
  // Q_th = C_eff * R * I_thr, and the delay falls with the ramp's slope I_ramp / C_eff.
  function automatic real half_period_s(input logic [6:0] trim, input real at_vdd, input real at_temp);
    real c_eff, charge, current, slope, delay;

    c_eff = value_at("c_eff", at_vdd, at_temp);
    charge = c_eff * value_at("r_thr", at_vdd, at_temp) * value_at("i_thr", at_vdd, at_temp);
    current = ramp_current(trim, at_vdd, at_temp);
    slope = current / c_eff;
    delay = value_at("td_a", at_vdd, at_temp) + value_at("td_b", at_vdd, at_temp) / slope;
    return charge / current + delay;
  endfunction

  function automatic real frequency_hz(input logic [6:0] trim, input real at_vdd, input real at_temp);
    return 0.5 / half_period_s(trim, at_vdd, at_temp);
  endfunction

  // Oscillate, taking the code, supply and temperature at the start of each half-period.
  initial begin
    params_path = PARAMS;
    void'($value$plusargs("trimosc_params=%s", params_path));
    read_params(params_path);
    clk_out = 1'b0;
    forever begin
      if (vdd < VddStop || $isunknown(code)) begin
        clk_out = 1'b0;
        @(vdd or code);
      end else begin
        #(1e9 * half_period_s(code, vdd, temp));
        if (vdd >= VddStop) clk_out = ~clk_out;
      end
    end
  end

endmodule
