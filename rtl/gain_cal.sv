module gain_cal #(
  parameter int PULSES = 64,
  // 32 G_nominal / 16 in 2^-12, with G_nominal = 1.3 code per LSB
  parameter int NOMINAL_SCALED = 10650,
  parameter int FEWEST_PULSES = 16,
  // 32 of the 64 signs positive
  parameter logic [6:0] SEED = 7'h37
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic signed [4:0] error,
  input  logic              saturated,
  input  logic              clipped,
  input  logic [5:0]        fine,
  input  logic [9:0]        centre,
  output logic signed [3:0] offset,
  output logic              done,
  output logic              fail,
  output logic [7:0]        gain
);

  localparam logic [7:0] LAST_PULSE = 8'(2 * PULSES);

  typedef enum logic [2:0] {
    PULSING,
    CHECKING,
    SCALING,
    DIVIDING,
    FINISHED
  } phase_t;

  phase_t             phase;
  logic [7:0]         step;
  logic [6:0]         lfsr;
  logic               pending_sign;
  logic               narrow, narrow_now;
  logic signed [4:0]  error_last;
  logic               saturated_last;
  logic [9:0]         reference;
  logic signed [10:0] pending_step;
  logic signed [12:0] sum;
  logic signed [15:0] applied;
  logic [6:0]         pulses;
  logic               clip_seen;
  logic [20:0]        remainder;
  logic [12:0]        divisor;
  logic [7:0]         quotient;
  logic [3:0]         bit_index;

  logic signed [3:0]  half_now, half_next;
  logic signed [5:0]  difference;
  logic               measure, usable;
  logic [20:0]        shifted;
  logic [27:0]        scaled;
  logic [16:0]        numerator;

  // the phase steps between -a/2 G and +a/2 G codes about lock, so that
  // every pulse of a LSB is read across the middle of the TDC: a half step
  // first, then for each sign s a pulse of +a s, and between pulses the two
  // half steps back to back; pulses are 4 LSB until a code saturates, and
  // 2 LSB after, so that a gain up to 3 times nominal stays in range
  assign half_now = narrow_now ? (lfsr[0] ? -4'sd1 : 4'sd1) : (lfsr[0] ? -4'sd2 : 4'sd2);
  assign half_next = narrow ? (lfsr[1] ? -4'sd1 : 4'sd1) : (lfsr[1] ? -4'sd2 : 4'sd2);

  always_comb begin
    if (!run || phase != PULSING || step > LAST_PULSE)
      offset = '0;
    else if (step == 8'd0 || step == LAST_PULSE)
      offset = half_now;
    else if (step[0])
      offset = -(half_now + half_now);
    else
      offset = half_now + half_next;
  end

  // a pulse set on one edge moves the phase sampled on the next, which the
  // logic reads one edge later, so pulse 2k+1 is read as a first
  // difference at step 2k+3; a difference with a saturated end is left out
  assign difference = $signed({error[4], error}) - $signed({error_last[4], error_last});
  assign measure = step >= 8'd3 && step[0];
  assign usable = !saturated && !saturated_last;
  assign shifted = {8'b0, divisor} << bit_index;

  // G is the correlated phase step over the correlated code step, the code
  // taken from the fine output against the integrator at the start, in
  // sixteenths, so that the delta-sigma's and the loop's own code changes
  // do not count as pulse; gain = 32 G_nominal / G, rounded
  assign scaled = {15'b0, divisor} * 28'(NOMINAL_SCALED) + 28'd2048;
  assign numerator = 17'(scaled >> 12) + 17'(sum >>> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= FINISHED;
      step <= '0;
      lfsr <= SEED;
      pending_sign <= 1'b0;
      pending_step <= '0;
      reference <= '0;
      applied <= '0;
      narrow <= 1'b0;
      narrow_now <= 1'b0;
      error_last <= '0;
      saturated_last <= 1'b0;
      sum <= '0;
      pulses <= '0;
      clip_seen <= 1'b0;
      remainder <= '0;
      divisor <= '0;
      quotient <= '0;
      bit_index <= '0;
      done <= 1'b0;
      fail <= 1'b0;
      gain <= 8'd32;
    end else if (!run) begin
      phase <= PULSING;
      step <= '0;
      lfsr <= SEED;
      narrow <= 1'b0;
      narrow_now <= 1'b0;
      sum <= '0;
      applied <= '0;
      pulses <= '0;
      clip_seen <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      error_last <= error;
      saturated_last <= saturated;
      case (phase)
        PULSING: begin
          step <= step + 8'd1;
          if (step != 8'd0 && clipped)
            clip_seen <= 1'b1;
          if (step == 8'd0)
            reference <= centre;
          if (step >= 8'd2 && saturated)
            narrow <= 1'b1;
          if (step[0] && step < LAST_PULSE)
            pending_sign <= lfsr[0];
          if (step >= 8'd2 && !step[0] && step <= LAST_PULSE)
            pending_step <= $signed({1'b0, fine, 4'b0}) - $signed({1'b0, reference});
          if (step != 8'd0 && !step[0] && step < LAST_PULSE) begin
            lfsr <= {lfsr[0] ^ lfsr[1], lfsr[6:1]};
            narrow_now <= narrow;
          end
          if (measure && usable) begin
            sum <= pending_sign ? sum + 13'(difference) : sum - 13'(difference);
            applied <= pending_sign ? applied + 16'(pending_step) : applied - 16'(pending_step);
            pulses <= pulses + 7'd1;
          end
          if (step == LAST_PULSE + 8'd1)
            phase <= CHECKING;
        end

        CHECKING: begin
          if (clip_seen || pulses < 7'(FEWEST_PULSES) || sum <= 13'sd0 || applied <= 16'sd0 ||
              applied > 16'sd8191) begin
            fail <= 1'b1;
            phase <= FINISHED;
          end else begin
            divisor <= 13'(applied);
            phase <= SCALING;
          end
        end

        SCALING: begin
          remainder <= {4'b0, numerator};
          divisor <= 13'(sum);
          quotient <= '0;
          bit_index <= 4'd8;
          phase <= DIVIDING;
        end

        // restoring division, one bit a cycle; a ninth bit is an overflow
        DIVIDING: begin
          if (remainder >= shifted) begin
            remainder <= remainder - shifted;
            if (bit_index == 4'd8)
              fail <= 1'b1;
            else
              quotient[bit_index[2:0]] <= 1'b1;
          end
          if (bit_index == 4'd0)
            phase <= FINISHED;
          else
            bit_index <= bit_index - 4'd1;
        end

        default: ;
      endcase
      // a gain outside 0.35 to 2.55 times nominal keeps the nominal gain;
      // the reading runs a few percent low, since the divider's delay moves
      // part of each pulse into the next cycle's reading
      if (phase == FINISHED && !done) begin
        done <= 1'b1;
        if (fail || quotient > 8'd91 || quotient < 8'd13) begin
          fail <= 1'b1;
          gain <= 8'd32;
        end else
          gain <= quotient > 8'd80 ? 8'd80 : quotient;
      end
    end
  end

endmodule
