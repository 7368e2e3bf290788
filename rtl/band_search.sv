module band_search #(
  parameter int SETTLE_CYCLES = 8,
  parameter int WINDOW = 64,
  parameter int RAIL_WINDOWS = 2,
  parameter int DEFAULT_STEP = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       refuse,
  input  logic [2:0] cycle_edges,
  output logic [4:0] band,
  output logic [5:0] fine,
  output logic       done,
  output logic       fail,
  output logic [5:0] band_step
);

  localparam int RAIL_WINDOW = RAIL_WINDOWS * WINDOW;
  localparam int TIMER_BITS = $clog2(SETTLE_CYCLES + RAIL_WINDOW + 1);
  localparam logic [10:0] TARGET = 11'(WINDOW);
  localparam logic [10:0] RAIL_TARGET = 11'(RAIL_WINDOW);

  typedef enum logic [2:0] {
    WAITING,
    BINARY,
    LOWEST,
    RAIL,
    FINISHED
  } phase_t;

  phase_t                phase;
  logic [TIMER_BITS-1:0] timer;
  logic [10:0]           count;
  logic [2:0]            bit_index;
  logic [4:0]            result;
  logic                  low_known, high_known;
  logic [8:0]            low_count, high_count;

  logic                  counted, slow, rail_reaches;
  logic [10:0]           count_final;
  logic [4:0]            trial_band;
  logic [8:0]            low_miss, high_miss;
  logic [11:0]           step_scaled;

  // a count ends after the settling cycles and the window; the divider
  // counts reach the window two cycles late, inside the settling time
  assign counted = timer == TIMER_BITS'(SETTLE_CYCLES + (phase == RAIL ? RAIL_WINDOW : WINDOW) - 1);
  assign count_final = timer >= TIMER_BITS'(SETTLE_CYCLES) ? count + {8'b0, cycle_edges} : count;
  assign slow = count_final <= TARGET;

  // A count is known to one edge, so a rail that counts exactly the target
  // may lie on either side of it. The rail passes only when its count over
  // two windows is beyond the target, which places the rail beyond it; a
  // target less than 0.8 % inside the rail may be refused with the rest.
  assign rail_reaches = band == 5'd31 ? count_final > RAIL_TARGET : count_final < RAIL_TARGET;
  assign trial_band = result | (5'd1 << bit_index);

  assign low_miss = TARGET[8:0] - low_count;
  assign high_miss = high_count - TARGET[8:0];

  // the count difference of neighbouring bands at mid-scale, in fine codes
  // of 0.167 %: one count of 64 is 1.56 %, 9.375 codes
  assign step_scaled = ({3'b0, high_count} - {3'b0, low_count}) * 12'd75 >> 3;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= WAITING;
      timer <= '0;
      count <= '0;
      bit_index <= 3'd4;
      result <= '0;
      low_known <= 1'b0;
      high_known <= 1'b0;
      low_count <= '0;
      high_count <= '0;
      band <= 5'd16;
      fine <= 6'd32;
      done <= 1'b0;
      fail <= 1'b0;
      band_step <= 6'(DEFAULT_STEP);
    end else if (start) begin
      phase <= BINARY;
      timer <= '0;
      count <= '0;
      bit_index <= 3'd4;
      result <= '0;
      low_known <= 1'b0;
      high_known <= 1'b0;
      band <= 5'd16;
      fine <= 6'd32;
      done <= 1'b0;
      fail <= 1'b0;
      band_step <= 6'(DEFAULT_STEP);
    end else if (phase != WAITING && phase != FINISHED) begin
      timer <= counted ? '0 : timer + TIMER_BITS'(1);
      count <= counted ? '0 : count_final;

      if (counted) begin
        case (phase)
          // five binary steps: keep a band whose count is not above the target
          BINARY: begin
            if (slow) begin
              result <= trial_band;
              low_known <= 1'b1;
              low_count <= count_final[8:0];
            end else begin
              high_known <= 1'b1;
              high_count <= count_final[8:0];
            end
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
              band <= (slow ? trial_band : result) | (5'd1 << (bit_index - 3'd1));
            end else if (slow && trial_band == 5'd31) begin
              phase <= RAIL;
              band <= 5'd31;
              fine <= 6'd63;
            end else if (!slow && result == 5'd0 && !low_known) begin
              phase <= LOWEST;
              band <= 5'd0;
            end else begin
              phase <= FINISHED;
              band <= slow ? trial_band : result;
            end
          end

          // band 1 was fast: band 0 still needs a count
          LOWEST: begin
            if (slow) begin
              low_known <= 1'b1;
              low_count <= count_final[8:0];
              phase <= FINISHED;
            end else begin
              phase <= RAIL;
              fine <= 6'd0;
            end
          end

          // an end band with the fine code at its rail
          RAIL: begin
            phase <= FINISHED;
            fine <= 6'd32;
            fail <= !rail_reaches;
          end

          default: ;
        endcase
      end
    end else if (phase == FINISHED && done && refuse) begin
      fail <= 1'b1;
    end else if (phase == FINISHED && !done) begin
      done <= 1'b1;
      if (low_known && high_known) begin
        if (band != 5'd31 && low_miss > high_miss)
          band <= band + 5'd1;
        band_step <= step_scaled > 12'd63 ? 6'd63 : 6'(step_scaled);
      end
    end
  end

endmodule
