// Trim search logic

module trimosc_trim (
    input  logic       clk_ref,
    input  logic       clk_osc,
    input  logic       rst_n,
    input  logic       start,
    input  logic [6:0] fuse_code,
    output logic [6:0] code,
    output logic [6:0] result,
    output logic       busy,
    output logic       done,
    output logic       error
);

  localparam int ClearCycles = 4;
  localparam int SettleCycles = 8;
  localparam int WindowCycles = 1024;
  localparam int CloseCycles = 16;
  localparam logic [11:0] KeepMaxCount = 12'd1026;
  localparam logic [11:0] MinCount = 12'd256;

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Window,
    Close,
    Decide
  } state_t;

  // reference domain
  state_t      state;
  logic [9:0]  timer;
  logic [6:0]  trial;
  logic [6:0]  step_bit;
  logic        window_ref;
  logic        clear_osc;
  logic [1:0]  start_sync;
  logic        start_armed;
  logic [1:0]  closed_sync;
  logic        closed_seen;
  logic        keep_flag;
  logic        low_flag;
  logic        probe_nearer;
  logic [5:0]  seventh_offset;
  logic        probe_upper;

  // oscillator domain
  logic [1:0]  window_sync;
  logic [1:0]  busy_sync;
  logic        window_open;
  logic        closed_toggle;
  logic        osc_rst_n;
  logic        count_clk;
  logic [11:0] edge_count;

  logic        closed;
  logic [5:0]  offset;
  logic [6:0]  offset_sum;
  logic        nearer;
  logic        probing;
  logic [6:0]  kept;
  logic [6:0]  probe;
  logic [6:0]  nearest;

  // drive the trial code, then the found code, which stays in the trial register once done
  assign code = probing ? probe : (busy || done ? trial : fuse_code);
  assign result = done ? trial : '0;

  // synchronise start and the window-closed toggle
  // The start synchroniser resets to ones, so a start held high through reset is not an edge.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      start_sync  <= '1;
      closed_sync <= '0;
    end else begin
      start_sync  <= {start_sync[0], start};
      closed_sync <= {closed_sync[0], closed_toggle};
    end

  assign closed = closed_sync[1] ^ closed_seen;

  // take the count less 1024 as a signed offset, clipped to -32 and +31
  // Counts 992 to 1055 give the offset in their low six bits.
  always_comb
    if (edge_count[11:5] == 7'b0100000 || edge_count[11:5] == 7'b0011111) offset = edge_count[5:0];
    else if (edge_count[11:10] == '0) offset = 6'b100000;
    else offset = 6'b011111;

  // choose between the two neighbours
  // The upper code is nearer to 1024 when the two offsets add up to less than zero. A tie keeps the lower code.
  assign offset_sum = {offset[5], offset} + {seventh_offset[5], seventh_offset};
  assign nearer = probe_upper ? offset_sum[6] : !offset_sum[6];

  // capture the window's verdicts
  // The count still changes while a window is open, so it is sampled only in the cycle that sees the
  // synchronised close toggle, and the sequence reads nothing but these flops.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      keep_flag        <= 1'b0;
      low_flag         <= 1'b0;
      probe_nearer     <= 1'b0;
      seventh_offset   <= '0;
    end else if (state == Close && closed) begin
      keep_flag    <= edge_count <= KeepMaxCount;
      low_flag     <= edge_count < MinCount;
      probe_nearer <= nearer;
      if (step_bit[0]) seventh_offset <= offset;
    end

  // probe the seventh trial's other neighbour
  // The trial register keeps the seventh trial through the eighth window. That trial is odd, so the probe
  // is the trial plus one when it was kept, and the trial with bit 0 cleared when it was not.
  assign kept = keep_flag ? trial : (trial & ~step_bit);
  assign probing = busy && step_bit == '0;
  assign probe = probe_upper ? trial + 1'b1 : {trial[6:1], 1'b0};
  assign nearest = probe_nearer ? probe : trial;

  // search sequence
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state        <= Idle;
      timer        <= '0;
      trial        <= '0;
      step_bit     <= '0;
      window_ref   <= 1'b0;
      clear_osc    <= 1'b0;
      closed_seen  <= 1'b0;
      start_armed  <= 1'b0;
      probe_upper  <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      error        <= 1'b0;
    end else begin
      case (state)
        // Arm start only once it is seen low while idle, so a start that rose during a search never
        // begins another one.
        Idle:
          if (!start_sync[1]) begin
            start_armed <= 1'b1;
          end else if (start_armed) begin
            state       <= Settle;
            timer       <= '0;
            trial       <= 7'b100_0000;
            step_bit    <= 7'b100_0000;
            clear_osc   <= 1'b1;
            start_armed <= 1'b0;
            busy        <= 1'b1;
            done        <= 1'b0;
            error       <= 1'b0;
          end

        Settle: begin
          timer <= timer + 1'b1;
          if (timer == ClearCycles - 1) clear_osc <= 1'b0;
          if (timer == SettleCycles - 1) begin
            state       <= Window;
            timer       <= '0;
            window_ref  <= 1'b1;
            closed_seen <= closed_sync[1];
          end
        end

        Window: begin
          timer <= timer + 1'b1;
          if (timer == WindowCycles - 1) begin
            state      <= Close;
            timer      <= '0;
            window_ref <= 1'b0;
          end
        end

        Close: begin
          timer <= timer + 1'b1;
          if (closed) begin
            state       <= Decide;
            closed_seen <= closed_sync[1];
          end else if (timer == CloseCycles - 1) begin
            state <= Idle;
            busy  <= 1'b0;
            error <= 1'b1;
          end
        end

        Decide:
          if (low_flag) begin
            state <= Idle;
            busy  <= 1'b0;
            error <= 1'b1;
          end else if (step_bit == '0) begin
            state <= Idle;
            busy  <= 1'b0;
            if (nearest == '1) begin
              error <= 1'b1;
            end else begin
              done   <= 1'b1;
              trial  <= nearest;
            end
          end else if (step_bit[0]) begin
            if (kept == '0 || kept == '1) begin
              state <= Idle;
              busy  <= 1'b0;
              error <= 1'b1;
            end else begin
              state       <= Settle;
              timer       <= '0;
              step_bit    <= '0;
              probe_upper <= keep_flag;
              clear_osc   <= 1'b1;
            end
          end else begin
            state     <= Settle;
            timer     <= '0;
            trial     <= kept | (step_bit >> 1);
            step_bit  <= step_bit >> 1;
            clear_osc <= 1'b1;
          end

        default: state <= Idle;
      endcase
    end

  // clear the window synchroniser at each trial load
  // An oscillator that stopped inside an earlier window would otherwise join that window to the next one
  // and add its stale count. The clear is released while its flops already hold zero.
  assign osc_rst_n = rst_n & ~clear_osc;

  always_ff @(posedge clk_osc or negedge osc_rst_n)
    if (!osc_rst_n) begin
      window_sync <= '0;
      window_open <= 1'b0;
    end else begin
      window_sync <= {window_sync[0], window_ref};
      window_open <= window_sync[1];
    end

  // synchronise busy and toggle on each window close
  always_ff @(posedge clk_osc or negedge rst_n)
    if (!rst_n) begin
      busy_sync     <= '0;
      closed_toggle <= 1'b0;
    end else begin
      busy_sync <= {busy_sync[0], busy};
      if (window_open && !window_sync[1]) closed_toggle <= ~closed_toggle;
    end

  // gate the edge counter's clock outside a search
  trimosc_clock_gate count_gate (
      .clk      (clk_osc),
      .enable   (busy_sync[1]),
      .gated_clk(count_clk)
  );

  // count oscillator edges, saturating
  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n) edge_count <= '0;
    else if (window_sync[1]) begin
      if (!window_open) edge_count <= 12'd1;
      else if (edge_count != '1) edge_count <= edge_count + 1'b1;
    end

endmodule

// Latch-based clock gate

module trimosc_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 kit_gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(enable)
  );
`else
  logic enable_latched;

  always_latch if (!clk) enable_latched <= enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule

`ifdef SYNTHESIS
(* blackbox *)
module sg13g2_lgcp_1 (
    output GCLK,
    input  CLK,
    input  GATE
);
endmodule
`endif
