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
  output logic              quiet,
  output logic              done,
  output logic              fail,
  output logic [7:0]        gain
);

  localparam logic [7:0] LAST_PULSE = 8'(2 * PULSES);

  // The scale 32 G_nominal / G in quarters. Above 89 (G under 0.36 times
  // nominal) or below 11.75 (over 2.72 times) the nominal gain is kept. The
  // margins beyond the specification's 0.4 and 2.5, 10 % and 9 %, are four
  // standard deviations of the estimate or more.
  localparam logic [9:0] QUARTERS_LOW_G = 10'd356;
  localparam logic [9:0] QUARTERS_HIGH_G = 10'd47;

  typedef enum logic [2:0] {
    PULSING,
    CHECKING,
    SCALING,
    DIVIDING,
    FINISHED
  } phase_t;

  phase_t             phase;
  logic [7:0]         step;
  logic               second;
  logic [6:0]         lfsr;
  logic               pending_sign;
  logic [1:0]         level_now, level_next, level_asked;
  logic signed [4:0]  error_last, error_before;
  logic               saturated_last, saturated_before;
  logic [9:0]         reference;
  logic signed [13:0] pending_step;
  logic signed [12:0] sum;
  logic signed [15:0] applied;
  logic [6:0]         pulses;
  logic               clip_seen;
  logic [22:0]        remainder;
  logic [12:0]        divisor;
  logic [9:0]         quotient;
  logic [3:0]         bit_index;

  logic signed [3:0]  half_now, half_next;
  logic signed [5:0]  difference;
  logic signed [13:0] code_step;
  logic               measure, usable;
  logic [22:0]        shifted;
  logic [29:0]        scaled;
  logic [18:0]        numerator;

  // The phase steps between -a and +a about lock, so that every pulse is
  // read across the middle of the TDC: a half step first, then for each
  // sign s a pulse of -2s, and between pulses the two half steps back to
  // back. Each step lasts two cycles. A half step is 2 LSB in both cycles
  // (a = 4 G codes), after a saturated code 2 LSB in the first cycle only
  // (2 G), and after another 1 LSB in the first cycle (G), so that a gain
  // up to 3 times nominal stays in range. A sign keeps its level from the
  // half step before its pulse to the half step after it.
  function automatic logic signed [3:0] half(input logic negative, input logic [1:0] level,
                                             input logic late);
    if (late && level != 2'd0)
      return 4'sd0;
    else if (level == 2'd2)
      return negative ? -4'sd1 : 4'sd1;
    else
      return negative ? -4'sd2 : 4'sd2;
  endfunction

  assign half_now = half(lfsr[0], level_now, second);
  assign half_next = half(lfsr[1], level_next, second);

  // the last cycle of each half step, which ends a pulse's reading, runs
  // without the loop's proportional path
  assign quiet = run && phase == PULSING && second && !step[0] && step <= LAST_PULSE;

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

  // A code set on one edge moves the phase sampled on the next edge, which
  // the logic reads one edge later, so the second cycle of each step reads
  // the phase after the step before. Part of a code's last cycle falls
  // after the divider's counting edge (the code delay and the divider's
  // delay, about 6 % of a cycle) and shows one reading later, so a
  // difference across the pulse alone reads low by 1.5 times that share.
  // Each pulse is read with the half step after it instead, from the phase
  // before the pulse to the phase after the half step: the share the pulse
  // gains from the half step before equals the share it loses to the one
  // after, whatever the delay. Pulse 2k+1 is read on the second cycle of
  // step 2k+3, against its sign and the codes of its four cycles; a change
  // with a saturated end is left out.
  assign difference = $signed({error[4], error}) - $signed({error_before[4], error_before});
  assign measure = second && step >= 8'd3 && step[0];
  assign usable = !saturated && !saturated_before;
  assign code_step = $signed({4'b0, fine, 4'b0}) - $signed({4'b0, reference});
  assign shifted = {10'b0, divisor} << bit_index;

  // G is the correlated phase change over the correlated code change, the
  // codes taken from the fine output against the integrator at the start,
  // in sixteenths, so that the delta-sigma's, the dither's and the loop's
  // own code changes count where they act; the scale 32 G_nominal / G is
  // found in quarters
  assign scaled = {17'b0, divisor} * 30'(NOMINAL_SCALED) + 30'd512;
  assign numerator = 19'(scaled >> 10) + 19'(sum >>> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= FINISHED;
      step <= '0;
      second <= 1'b0;
      lfsr <= SEED;
      pending_sign <= 1'b0;
      pending_step <= '0;
      reference <= '0;
      applied <= '0;
      level_now <= '0;
      level_next <= '0;
      level_asked <= '0;
      error_last <= '0;
      error_before <= '0;
      saturated_last <= 1'b0;
      saturated_before <= 1'b0;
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
      second <= 1'b0;
      lfsr <= SEED;
      level_now <= '0;
      level_next <= '0;
      level_asked <= '0;
      sum <= '0;
      applied <= '0;
      pulses <= '0;
      clip_seen <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      case (phase)
        PULSING: begin
          second <= !second;
          if (second)
            step <= step + 8'd1;
          if ((step != 8'd0 || second) && clipped)
            clip_seen <= 1'b1;
          if (step == 8'd0 && !second)
            reference <= centre;
          if (step >= 8'd2 && saturated && level_now != 2'd2 && level_asked <= level_now)
            level_asked <= level_now + 2'd1;

          // readings of the phase after each step, the last two kept
          if (second) begin
            error_last <= error;
            error_before <= error_last;
            saturated_last <= saturated;
            saturated_before <= saturated_last;
          end

          // the codes of a pulse's four cycles, from its second cycle on
          if (second && step[0])
            pending_step <= code_step;
          else
            pending_step <= pending_step + code_step;

          if (second && step[0] && step < LAST_PULSE)
            pending_sign <= lfsr[0];
          if (second && step != 8'd0 && !step[0] && step < LAST_PULSE) begin
            lfsr <= {lfsr[0] ^ lfsr[1], lfsr[6:1]};
            level_now <= level_next;
          end
          if (second && step[0])
            level_next <= level_asked;
          if (measure && usable) begin
            sum <= pending_sign ? sum + 13'(difference) : sum - 13'(difference);
            applied <= pending_sign ? applied + 16'(pending_step) : applied - 16'(pending_step);
            pulses <= pulses + 7'd1;
          end
          if (second && step == LAST_PULSE + 8'd1)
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
          remainder <= 23'(numerator);
          divisor <= 13'(sum);
          quotient <= '0;
          bit_index <= 4'd10;
          phase <= DIVIDING;
        end

        // restoring division, one bit a cycle; an eleventh bit is an overflow
        DIVIDING: begin
          if (remainder >= shifted) begin
            remainder <= remainder - shifted;
            if (bit_index == 4'd10)
              fail <= 1'b1;
            else
              quotient[bit_index] <= 1'b1;
          end
          if (bit_index == 4'd0)
            phase <= FINISHED;
          else
            bit_index <= bit_index - 4'd1;
        end

        default: ;
      endcase
      if (phase == FINISHED && !done) begin
        done <= 1'b1;
        if (fail || quotient > QUARTERS_LOW_G || quotient < QUARTERS_HIGH_G) begin
          fail <= 1'b1;
          gain <= 8'd32;
        end else
          gain <= quotient >= 10'd320 ? 8'd80 : quotient < 10'd48 ? 8'd12 : 8'((quotient + 10'd2) >> 2);
      end
    end
  end

endmodule
