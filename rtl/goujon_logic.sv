module goujon_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [15:0] tdc_q,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic        div_clk,
  /* verilator lint_on UNUSEDSIGNAL */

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

  // the divider's first edge comes one period after the release, is sampled
  // on the next ref edge and retimed on its falling edge, so the first real
  // code reaches the logic on the second edge after the release
  localparam int FIRST_ERROR_EDGE = 2;
  localparam int EDGE_BITS = $clog2(FIRST_ERROR_EDGE + 1);

  // a warm start runs the acquisition gear for this many codes before it
  // shifts to tracking: the tracking gear alone needs about 80 codes to take
  // up one LSB of stale fine code, the acquisition gear about 12
  localparam int WARM_ACQUIRE_CODES = 16;
  localparam int ACQUIRE_BITS = $clog2(WARM_ACQUIRE_CODES + 1);

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] TRACK = 3'd5;
  localparam logic [2:0] OVERRIDE = 3'd6;

  logic       enable, override, restart, warm_start;
  logic [4:0] band_code;
  logic [5:0] fine_code;
  logic [7:0] gain_code, gain;
  logic [2:0] state, state_next;
  logic [EDGE_BITS-1:0] edges;
  logic [ACQUIRE_BITS-1:0] acquired;
  logic tracking;
  logic       error_valid;

  logic signed [4:0] error;
  logic              saturated;

  // lock detection, search and calibration are not in this version
  assign locked = 1'b0;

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
    .band_in_use(band),
    .fine_in_use(fine),
    .locked,
    .lock_lost(1'b0),
    .band_fail(1'b0),
    .cal_fail(1'b0),
    .state
  );

  // mode changes pass through IDLE, so every start begins from reset
  always_comb begin
    state_next = state;
    if (!enable || restart)
      state_next = IDLE;
    else begin
      case (state)
        IDLE:
          if (override)
            state_next = OVERRIDE;
          else if (warm_start)
            state_next = TRACK;
        TRACK:
          if (override || !warm_start)
            state_next = IDLE;
        OVERRIDE:
          if (!override)
            state_next = IDLE;
        default:
          state_next = IDLE;
      endcase
    end
  end

  // the counters' reset acts on their own clock, so the DCO runs for one
  // reference cycle before the divider is released
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      dco_en <= 1'b0;
      div_rst <= 1'b1;
    end else begin
      state <= state_next;
      dco_en <= state_next != IDLE;
      div_rst <= state_next == IDLE || !dco_en;
    end
  end

  // band and gain follow the registers until the loop starts
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= 5'd16;
      gain <= 8'd32;
    end else if (state != TRACK) begin
      band <= band_code;
      gain <= gain_code;
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      edges <= '0;
    else if (state != TRACK || div_rst)
      edges <= '0;
    else if (!error_valid)
      edges <= edges + EDGE_BITS'(1);
  end

  assign error_valid = state == TRACK && edges == EDGE_BITS'(FIRST_ERROR_EDGE - 1);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      acquired <= '0;
    else if (state != TRACK)
      acquired <= '0;
    else if (error_valid && !tracking)
      acquired <= acquired + ACQUIRE_BITS'(1);
  end

  assign tracking = acquired == ACQUIRE_BITS'(WARM_ACQUIRE_CODES);

  // tdc_q reaches the filter without a register, so the fine code leaves on
  // the edge that takes the code and the loop latency stays at one cycle
  tdc_decode tdc_decode (
    .q(tdc_q),
    .error,
    .saturated
  );

  loop_filter loop_filter (
    .clk(ref_clk),
    .rst_n,
    .load(state != TRACK),
    .load_code(fine_code),
    .tracking,
    .gain,
    .error_valid,
    .error,
    .saturated,
    .fine
  );

endmodule
