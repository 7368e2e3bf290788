module loop_filter #(
  // gains in 2^-14 fine LSB per TDC code at GAIN = 32, for G = 1.3 code per LSB
  parameter int ALPHA_TRACK = 1224,   // tracking: 5.5 MHz, 1.2 dB peaking
  parameter int RHO_TRACK = 24,
  parameter int ALPHA_ACQUIRE = 2448, // acquisition: 14 MHz, stable past 3 times nominal G
  parameter int RHO_ACQUIRE = 120,
  parameter int SLIP_CODES = 512,
  parameter int RAIL_CYCLES = 16,
  parameter int ACQUIRED_CODES = 16,
  parameter int RECOVERED_CODES = 8
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              load,
  input  logic [5:0]        load_code,
  input  logic              acquire,
  input  logic              gentle,
  input  logic              tracking,
  input  logic              hold_saturated,
  input  logic [7:0]        gain,
  input  logic              error_valid,
  input  logic signed [4:0] error,
  input  logic              saturated,
  input  logic [2:0]        cycle_edges,
  input  logic              late_edge,
  input  logic signed [3:0] offset,
  input  logic              dither,
  input  logic              quiet,
  input  logic              step_allowed,
  input  logic              band_bottom,
  input  logic              band_top,
  input  logic [5:0]        band_step,
  output logic [5:0]        fine,
  output logic [9:0]        centre,
  output logic              step_up,
  output logic              step_down,
  output logic              rail_stuck,
  output logic              end_rail,
  output logic              recovering,
  output logic              acquired,
  output logic              clipped
);

  localparam int FRACTION = 14;
  localparam int WIDTH = 28;
  localparam int VALUE_BITS = 12;
  localparam logic signed [WIDTH-1:0] CEILING = WIDTH'((64 << FRACTION) - 1);
  localparam logic signed [WIDTH-1:0] TOP_CODE = WIDTH'(63);
  localparam logic signed [VALUE_BITS-1:0] VALUE_LIMIT = VALUE_BITS'(2047);
  localparam logic [2:0] TOP_LEVEL = 3'd5;
  localparam logic [2:0] RECOVERY_LEVEL = 3'd2;

  // coefficient * gain/32 * value, rounded half away from zero to 2^-14
  function automatic logic signed [WIDTH-1:0] path_term(
    input logic [11:0]                   coefficient,
    input logic [7:0]                    scale,
    input logic signed [VALUE_BITS-1:0]  value
  );
    logic [10:0]             magnitude;
    logic [31:0]             product;
    logic signed [WIDTH-1:0] rounded;
    magnitude = value < 0 ? 11'(-value) : 11'(value);
    product = {20'b0, coefficient} * {24'b0, scale} * {21'b0, magnitude} + 32'd16;
    rounded = $signed(WIDTH'(product >> 5));
    return value < 0 ? -rounded : rounded;
  endfunction

  logic signed [WIDTH-1:0] integrator;
  logic [FRACTION-1:0]     residue;
  logic                    gear;
  logic [7:0]              gain_used;

  // count-extended error state
  logic signed [3:0]       slip;
  logic [2:0]              level;
  logic [4:0]              run_length;
  logic                    sign_known, sign_late;
  logic [4:0]              good;
  logic [4:0]              rail_count;
  logic [14:0]             noise;

  logic                    extended, gear_next, hold;
  logic signed [4:0]       slip_next;
  logic signed [VALUE_BITS-1:0] in_cycle, value, extended_value;
  logic signed [14:0]      extended_sum;
  logic [2:0]              level_next;
  logic [4:0]              run_next;
  logic                    flip;
  logic                    good_code;
  logic signed [WIDTH-1:0] proportional_old, proportional_new, integral, band_move;
  logic signed [WIDTH-1:0] integrator_sum, integrator_next, output_sum, code;
  logic [5:0]              fine_next;
  logic signed [7:0]       pulsed;
  logic                    high_rail, low_rail, rail_full, step;

  assign extended = acquire || recovering;
  assign centre = integrator[FRACTION+5:FRACTION-4];
  assign gear_next = tracking && !extended;

  // whole slipped cycles, counted from the windows between falling edges
  always_comb begin
    slip_next = $signed({slip[3], slip}) + $signed({2'b0, cycle_edges}) - 5'sd1;
    if (slip_next > 5'sd7)
      slip_next = 5'sd7;
    else if (slip_next < -5'sd7)
      slip_next = -5'sd7;
  end

  // a saturated code says only which half of the cycle the divider edge is
  // in; its weight halves at each crossing of the half boundary and doubles
  // after 16 codes on one side, so the phase is first pulled hard and then
  // brought into the TDC's range. After search the weight starts at its
  // top, and from a warm start, whose phase is usually just outside the
  // TDC's range, at its bottom
  always_comb begin
    flip = sign_known && slip_next == 5'sd0 && late_edge != sign_late;
    level_next = level;
    run_next = run_length;
    if (flip) begin
      level_next = level == 3'd0 ? 3'd0 : level - 3'd1;
      run_next = '0;
    end else begin
      run_next = run_length + 5'd1;
      if (run_length == 5'd15 && saturated) begin
        level_next = level == TOP_LEVEL ? TOP_LEVEL : level + 3'd1;
        run_next = '0;
      end
    end
  end

  always_comb begin
    in_cycle = saturated ? (late_edge ? -(VALUE_BITS'(8) << level) : (VALUE_BITS'(8) << level))
                         : VALUE_BITS'(error);
    extended_sum = $signed({{10{slip_next[4]}}, slip_next}) * $signed(15'(SLIP_CODES))
                   + $signed({{3{in_cycle[VALUE_BITS-1]}}, in_cycle});
    if (extended_sum > $signed({3'b0, VALUE_LIMIT}))
      extended_value = VALUE_LIMIT;
    else if (extended_sum < -$signed({3'b0, VALUE_LIMIT}))
      extended_value = -VALUE_LIMIT;
    else
      extended_value = VALUE_BITS'(extended_sum);
    value = !error_valid ? '0 : extended ? extended_value : VALUE_BITS'(error);
    good_code = error_valid && !saturated && slip_next == 5'sd0 && error <= 5'sd3 && error >= -5'sd3;
  end

  // paths of the gear and gain in use and of those requested; in TRACK the
  // integrator is held on a saturated code. A quiet cycle of calibration
  // has no proportional path, so that the code of the last cycle of each
  // pulse's reading, part of which shows only in the next reading, carries
  // no response to the pulse
  always_comb begin
    hold = hold_saturated && !extended && error_valid && saturated;
    proportional_old = quiet ? '0 : path_term(gear ? 12'(ALPHA_TRACK) : 12'(ALPHA_ACQUIRE), gain_used, value);
    proportional_new = quiet ? '0 : path_term(gear_next ? 12'(ALPHA_TRACK) : 12'(ALPHA_ACQUIRE), gain, value);
    integral = hold ? '0 : path_term(gear_next ? 12'(RHO_TRACK) : 12'(RHO_ACQUIRE), gain, value);
  end

  // a fine rail, or in acquisition the integrator's clamp, held for 16
  // cycles steps the band, and the integrator moves by the learned step
  assign high_rail = acquire ? integrator == CEILING : fine == 6'd63;
  assign low_rail = acquire ? integrator == '0 : fine == 6'd0;
  assign rail_full = rail_count == 5'(RAIL_CYCLES - 1) && (high_rail || low_rail);
  assign step = run && step_allowed && rail_full && !(high_rail ? band_top : band_bottom);
  assign step_up = step && high_rail;
  assign step_down = step && !high_rail;
  assign rail_stuck = run && step_allowed && rail_full && (high_rail ? band_top : band_bottom);
  assign end_rail = run && ((high_rail && band_top) || (low_rail && band_bottom));
  assign band_move = !step ? '0 : $signed({{(WIDTH-FRACTION-6){1'b0}}, band_step, {FRACTION{1'b0}}});

  // a positive error (DCO fast) lowers the code; at a change of gear or
  // gain the integrator takes the proportional step, so fine does not jump
  always_comb begin
    integrator_sum = integrator - integral - (proportional_old - proportional_new)
                     + (step_up ? -band_move : band_move);
    if (integrator_sum < 0)
      integrator_next = '0;
    else if (integrator_sum > CEILING)
      integrator_next = CEILING;
    else
      integrator_next = integrator_sum;
  end

  // first-order delta-sigma on the fraction; the updated integrator is used
  // so that the integral path adds no cycle of latency. During calibration a
  // zero-mean dither of half an LSB either way makes the phase visit every
  // fraction of a TDC step, since a periodic code sequence would bias the
  // whole-code readings
  always_comb begin
    output_sum = integrator_next - proportional_new + $signed({{(WIDTH-FRACTION){1'b0}}, residue})
                 + (dither ? $signed({{(WIDTH-FRACTION){noise[FRACTION-1]}}, noise[FRACTION-1:0]}) : '0);
    code = output_sum >>> FRACTION;
    if (code < 0)
      fine_next = '0;
    else if (code > TOP_CODE)
      fine_next = 6'd63;
    else
      fine_next = 6'(code);
    pulsed = $signed({2'b0, fine_next}) + 8'(offset);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= WIDTH'(32 << FRACTION);
      residue <= '0;
      fine <= 6'd32;
      gear <= 1'b1;
      gain_used <= 8'd32;
      clipped <= 1'b0;
    end else if (load) begin
      integrator <= $signed({{(WIDTH-FRACTION-6){1'b0}}, load_code, {FRACTION{1'b0}}});
      residue <= '0;
      fine <= load_code;
      gear <= gear_next;
      gain_used <= gain;
      clipped <= 1'b0;
    end else if (run) begin
      integrator <= integrator_next;
      residue <= output_sum[FRACTION-1:0];
      fine <= pulsed < 0 ? 6'd0 : pulsed > 8'sd63 ? 6'd63 : 6'(pulsed);
      gear <= gear_next;
      gain_used <= gain;
      clipped <= pulsed < 0 || pulsed > 8'sd63;
    end
  end

  // slip count, half-cycle weight and the codes that end acquisition
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slip <= '0;
      level <= TOP_LEVEL;
      run_length <= '0;
      sign_known <= 1'b0;
      sign_late <= 1'b0;
      good <= '0;
      recovering <= 1'b0;
      acquired <= 1'b0;
    end else if (load || !run || (!extended && !step)) begin
      slip <= '0;
      level <= step ? RECOVERY_LEVEL : gentle ? 3'd0 : TOP_LEVEL;
      run_length <= '0;
      sign_known <= 1'b0;
      good <= '0;
      recovering <= run && step;
      acquired <= 1'b0;
    end else if (step && !acquire) begin
      slip <= '0;
      level <= RECOVERY_LEVEL;
      run_length <= '0;
      sign_known <= 1'b0;
      good <= '0;
      recovering <= 1'b1;
    end else begin
      slip <= 4'(slip_next);
      level <= level_next;
      run_length <= run_next;
      sign_known <= 1'b1;
      sign_late <= late_edge;
      good <= good_code ? (good == 5'd31 ? good : good + 5'd1) : '0;
      if (recovering && good_code && good == 5'(RECOVERED_CODES - 1))
        recovering <= 1'b0;
      acquired <= acquire && good_code && good >= 5'(ACQUIRED_CODES - 1);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      noise <= 15'h2d1;
    else if (dither)
      noise <= {noise[13:0], noise[14] ^ noise[13]};
  end

  // consecutive cycles at one rail
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rail_count <= '0;
    else if (load || !run || !step_allowed || step || rail_stuck || !(high_rail || low_rail))
      rail_count <= '0;
    else if (rail_count != 5'(RAIL_CYCLES - 1))
      rail_count <= rail_count + 5'd1;
  end

endmodule
