module goujon_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [15:0] tdc_q,
  input  logic        div_clk,

  input  logic        bus_write,
  input  logic [2:0]  bus_address,
  input  logic [7:0]  bus_data,
  output logic [7:0]  read_data,

  output logic [4:0]  band,
  output logic [5:0]  fine,
  output logic        dco_en,
  output logic        div_rst,
  output logic        ratio_p,
  output logic [1:0]  ratio_s,
  output logic        locked
);

  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] CALIBRATE = 3'd4;
  localparam logic [2:0] TRACK = 3'd5;
  localparam logic [2:0] OVERRIDE = 3'd6;

  logic       enable, override, restart, warm_start, ratio_written;
  logic [4:0] band_code;
  logic [5:0] fine_code;
  logic [7:0] gain_code, gain;
  logic [2:0] state;
  logic       start_cold, start_warm, start_override, start_search;
  logic       error_valid, tracking;

  logic signed [4:0] error;
  logic              saturated;
  logic [2:0]        cycle_edges;
  logic              late_edge;

  logic [4:0] search_band;
  logic [5:0] search_fine, band_step;
  logic       search_done, search_fail;

  logic              run, step_up, step_down, rail_stuck, end_rail, recovering, acquired, clipped;
  logic              out_of_reach;
  logic signed [3:0] offset;
  logic [9:0]        centre;
  logic              cal_done, cal_fail_now, quiet;
  logic [7:0]        cal_gain;
  logic              lost, stepping;
  logic              band_fail, cal_fail;

  registers registers (
    .clk(ref_clk),
    .rst_n,
    .bus_write,
    .bus_address,
    .bus_data,
    .read_data,
    .enable,
    .override,
    .restart,
    .warm_start,
    .ratio_p,
    .ratio_s,
    .band_code,
    .fine_code,
    .gain(gain_code),
    .ratio_written,
    .band_in_use(band),
    .fine_in_use(fine),
    .gain_in_use(gain),
    .locked,
    .lock_lost(lost),
    .band_fail,
    .cal_fail,
    .state
  );

  sequencer sequencer (
    .clk(ref_clk),
    .rst_n,
    .enable,
    .override,
    .warm_start,
    .restart,
    .ratio_written,
    .lost,
    .search_done,
    .search_fail,
    .acquired,
    .end_rail,
    .cal_done,
    .saturated,
    .state,
    .out_of_reach,
    .start_cold,
    .start_warm,
    .start_override,
    .start_search,
    .dco_en,
    .div_rst,
    .error_valid,
    .tracking
  );

  // tdc_q reaches the filter without a register, so the fine code leaves on
  // the edge that takes the code and the loop latency stays at one cycle
  tdc_decode tdc_decode (
    .q(tdc_q),
    .error,
    .saturated
  );

  divider_counter divider_counter (
    .div_clk,
    .ref_clk,
    .rst_n,
    .cycle_edges,
    .late_edge
  );

  band_search band_search (
    .clk(ref_clk),
    .rst_n,
    .start(start_search),
    .refuse(out_of_reach),
    .cycle_edges,
    .band(search_band),
    .fine(search_fine),
    .done(search_done),
    .fail(search_fail),
    .band_step
  );

  assign run = state == ACQUIRE || state == CALIBRATE || state == TRACK;

  loop_filter loop_filter (
    .clk(ref_clk),
    .rst_n,
    .run,
    .load(start_cold || start_warm || start_override || state == OVERRIDE ||
          state == SETTLE || state == SEARCH),
    .load_code(start_warm || start_override || state == OVERRIDE ? fine_code :
               state == SEARCH ? search_fine : 6'd32),
    .acquire(state == ACQUIRE),
    .gentle(state == TRACK),
    .tracking,
    .hold_saturated(state == TRACK && tracking),
    .gain,
    .error_valid,
    .error,
    .saturated,
    .cycle_edges,
    .late_edge,
    .offset,
    .dither(state == CALIBRATE),
    .quiet,
    .step_allowed((state == ACQUIRE || (state == TRACK && tracking)) && !stepping),
    .band_bottom(band == 5'd0),
    .band_top(band == 5'd31),
    .band_step,
    .fine,
    .centre,
    .step_up,
    .step_down,
    .rail_stuck,
    .end_rail,
    .recovering,
    .acquired,
    .clipped
  );

  gain_cal gain_cal (
    .clk(ref_clk),
    .rst_n,
    .run(state == CALIBRATE),
    .error(error_valid ? error : 5'sd0),
    .saturated(!error_valid || saturated),
    .clipped,
    .fine,
    .centre,
    .offset,
    .quiet,
    .done(cal_done),
    .fail(cal_fail_now),
    .gain(cal_gain)
  );

  lock_detect lock_detect (
    .clk(ref_clk),
    .rst_n,
    .armed(state == TRACK && tracking),
    .error_valid,
    .error,
    .saturated,
    .recovering,
    .stepped(step_up || step_down),
    .rail_stuck,
    .fine,
    .locked,
    .lost,
    .stepping
  );

  // codes and gain in use; they hold while powered down, and a cold start
  // runs at the nominal gain until calibration replaces it
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= 5'd16;
      gain <= 8'd32;
    end else begin
      if (start_cold)
        band <= 5'd16;
      else if (start_warm || start_override || state == OVERRIDE)
        band <= band_code;
      else if (state == SEARCH)
        band <= search_band;
      else if (step_up)
        band <= band + 5'd1;
      else if (step_down)
        band <= band - 5'd1;

      if (start_cold)
        gain <= 8'd32;
      else if (start_warm || start_override)
        gain <= gain_code;
      else if (state == CALIBRATE && cal_done)
        gain <= cal_gain;
    end
  end

  // status flags last until the next start
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      band_fail <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      if (start_cold || start_warm)
        band_fail <= 1'b0;
      else if (state == SEARCH && search_done && search_fail)
        band_fail <= 1'b1;

      if (start_cold)
        cal_fail <= 1'b0;
      else if (state == CALIBRATE && cal_done && cal_fail_now)
        cal_fail <= 1'b1;
    end
  end

endmodule
