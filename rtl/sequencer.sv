module sequencer #(
  parameter int SETTLE_CYCLES = 16,
  parameter int WARM_ACQUIRE_CODES = 16,
  parameter int WARM_SATURATED_CODES = 4,
  parameter int ACQUIRE_LIMIT = 2048
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       override,
  input  logic       warm_start,
  input  logic       restart,
  input  logic       ratio_written,
  input  logic       lost,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       acquired,
  input  logic       end_rail,
  input  logic       cal_done,
  input  logic       saturated,
  output logic [2:0] state,
  output logic       out_of_reach,
  output logic       start_cold,
  output logic       start_warm,
  output logic       start_override,
  output logic       start_search,
  output logic       dco_en,
  output logic       div_rst,
  output logic       error_valid,
  output logic       tracking
);

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] ACQUIRE = 3'd3;
  localparam logic [2:0] CALIBRATE = 3'd4;
  localparam logic [2:0] TRACK = 3'd5;
  localparam logic [2:0] OVERRIDE = 3'd6;

  // the divider's first edge comes one period after the release, is sampled
  // on the next ref edge and retimed on its falling edge, so the first real
  // code reaches the logic on the second edge after the release
  localparam int FIRST_ERROR_EDGE = 2;
  localparam int EDGE_BITS = $clog2(FIRST_ERROR_EDGE + 1);
  localparam int TIMER_BITS = $clog2(ACQUIRE_LIMIT + 1);

  logic [2:0]            state_next;
  logic                  warm, fresh, cold_pending, warm_phase, timed_out;
  logic [EDGE_BITS-1:0]  edges;
  logic [4:0]            warm_codes;
  logic [2:0]            warm_saturated;
  logic [TIMER_BITS-1:0] timer;

  // a warm start runs the acquisition gear for its first codes, since the
  // tracking gear alone takes about 80 codes to take up one LSB of stale
  // fine code; four saturated codes among them send it to ACQUIRE, while a
  // start one LSB off that touches the TDC's end once or twice goes on
  assign warm_phase = state == TRACK && fresh && warm_codes != 5'(WARM_ACQUIRE_CODES);
  assign tracking = state != ACQUIRE && !warm_phase;
  assign timed_out = state == ACQUIRE && timer == TIMER_BITS'(ACQUIRE_LIMIT);

  // An acquisition that runs out of time pinned to an end band's rail has a
  // target out of reach. It turns the search's verdict into band_fail and
  // holds in SEARCH like a failed search, where a cold restart would only
  // repeat it. Near a rail the phase may take a hundred cycles or more to
  // come back, so only the time limit is a safe judge.
  assign out_of_reach = timed_out && end_rail;

  // every start passes through IDLE, so the divider is always reset first
  always_comb begin
    state_next = state;
    if (!enable || restart || ratio_written || lost || (timed_out && !end_rail))
      state_next = IDLE;
    else begin
      case (state)
        IDLE:
          if (override)
            state_next = OVERRIDE;
          else if (warm_start && !cold_pending)
            state_next = TRACK;
          else
            state_next = SETTLE;
        SETTLE:
          if (override)
            state_next = IDLE;
          else if (timer == TIMER_BITS'(SETTLE_CYCLES - 1))
            state_next = SEARCH;
        SEARCH:
          if (override)
            state_next = IDLE;
          else if (search_done && !search_fail)
            state_next = ACQUIRE;
        ACQUIRE:
          if (override)
            state_next = IDLE;
          else if (out_of_reach)
            state_next = SEARCH;
          else if (acquired)
            state_next = warm ? TRACK : CALIBRATE;
        CALIBRATE:
          if (override)
            state_next = IDLE;
          else if (cal_done)
            state_next = TRACK;
        TRACK:
          if (override)
            state_next = IDLE;
          else if (warm_phase && error_valid && saturated &&
                   warm_saturated == 3'(WARM_SATURATED_CODES - 1))
            state_next = ACQUIRE;
        OVERRIDE:
          if (!override)
            state_next = IDLE;
        default:
          state_next = IDLE;
      endcase
    end
  end

  assign start_cold = state == IDLE && state_next == SETTLE;
  assign start_warm = state == IDLE && state_next == TRACK;
  assign start_override = state == IDLE && state_next == OVERRIDE;
  assign start_search = state == SETTLE && state_next == SEARCH;

  // the counters' reset acts on their own clock, so the DCO runs for one
  // reference cycle before the divider is released
  always_ff @(posedge clk or negedge rst_n) begin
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

  // a loss of lock, a ratio change or a failed acquisition restarts cold; a
  // ratio written while stopped leaves the next start to CTRL
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      warm <= 1'b0;
      fresh <= 1'b0;
      cold_pending <= 1'b0;
    end else begin
      if (start_warm)
        fresh <= 1'b1;
      else if (state_next != TRACK)
        fresh <= 1'b0;
      if (start_cold || start_warm)
        warm <= start_warm;
      if ((ratio_written && state != IDLE) || lost || (timed_out && !end_rail))
        cold_pending <= 1'b1;
      else if (start_cold || start_warm)
        cold_pending <= 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      timer <= '0;
    else if (state_next != state)
      timer <= '0;
    else if ((state == SETTLE || state == ACQUIRE) && !timed_out)
      timer <= timer + TIMER_BITS'(1);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      edges <= '0;
    else if (div_rst)
      edges <= '0;
    else if (!error_valid)
      edges <= edges + EDGE_BITS'(1);
  end

  assign error_valid = edges == EDGE_BITS'(FIRST_ERROR_EDGE - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      warm_codes <= '0;
      warm_saturated <= '0;
    end else if (state != TRACK) begin
      warm_codes <= '0;
      warm_saturated <= '0;
    end else if (warm_phase && error_valid) begin
      warm_codes <= warm_codes + 5'd1;
      if (saturated)
        warm_saturated <= warm_saturated + 3'd1;
    end
  end

endmodule
