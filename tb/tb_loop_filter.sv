`timescale 1ps / 1ps

module tb_loop_filter;

  localparam int PERIOD = 4000;
  localparam real G_NOMINAL = 1.3;
  localparam real F_REF = 250.0e6;
  localparam int ONE = 16384;

  logic clk;
  logic rst_n;
  int   failures, checks;
  int   integrator;

  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    failures = 0;
    checks = 0;
  end

  always #(PERIOD / 2) clk = ~clk;

  always_comb integrator = int'(dut.integrator);

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic logic [15:0] thermometer(input int ones);
    return 16'((32'd1 << ones) - 1);
  endfunction

  function automatic int rounded_term(input int coefficient, input int gain, input int error);
    int magnitude;
    magnitude = (coefficient * gain * (error < 0 ? -error : error) + 16) / 32;
    return error < 0 ? -magnitude : magnitude;
  endfunction

  // decoder

  logic [15:0]       decode_q;
  logic signed [4:0] decode_error;
  logic              decode_saturated;

  tdc_decode decode (.q(decode_q), .error(decode_error), .saturated(decode_saturated));

  task automatic test_decode;
    int wrong;
    for (int ones = 0; ones <= 16; ones++) begin
      decode_q = thermometer(ones);
      #1;
      check(int'(decode_error) == ones - 8, $sformatf("decode of %0d ones gives %0d", ones, decode_error));
      check(decode_saturated == (ones == 0 || ones == 16), $sformatf("saturation flag at %0d ones", ones));
    end
    // the divider pulse's falling edge: ones at the late taps only
    for (int ones = 1; ones < 16; ones++) begin
      decode_q = ~thermometer(16 - ones);
      #1;
      check(decode_saturated && decode_error == -5'sd8,
            $sformatf("falling edge with %0d ones reads %0d, saturated %0d", ones, decode_error, decode_saturated));
    end
    wrong = 0;
    for (int pattern = 0; pattern < 65536; pattern++) begin
      decode_q = 16'(pattern);
      #1;
      if (!(!decode_q[0] && decode_q[15]) && decode_error != $countones(decode_q) - 8)
        wrong++;
    end
    check(wrong == 0, $sformatf("%0d bubbled patterns decode wrongly", wrong));
  endtask

  // two filters side by side, the reference one never changes gear

  logic              load, run, acquire, gentle, tracking, tracking_reference, hold_saturated;
  logic              error_valid, saturated, late_edge, dither, quiet, step_allowed, band_bottom, band_top;
  logic [5:0]        load_code, band_step;
  logic [7:0]        gain, gain_reference;
  logic signed [4:0] error;
  logic [2:0]        cycle_edges;
  logic signed [3:0] offset;
  logic [5:0]        fine, fine_reference;
  logic [9:0]        centre;
  logic              step_up, step_down, rail_stuck, end_rail, recovering, acquired, clipped;

  loop_filter dut (
    .clk, .rst_n, .run, .load, .load_code, .acquire, .gentle, .tracking, .hold_saturated, .gain,
    .error_valid, .error, .saturated, .cycle_edges, .late_edge, .offset, .dither, .quiet, .step_allowed,
    .band_bottom, .band_top, .band_step, .fine, .centre, .step_up, .step_down, .rail_stuck, .end_rail,
    .recovering, .acquired, .clipped
  );

  /* verilator lint_off PINCONNECTEMPTY */
  loop_filter reference (
    .clk, .rst_n, .run, .load, .load_code, .acquire, .gentle, .tracking(tracking_reference),
    .hold_saturated, .gain(gain_reference), .error_valid, .error, .saturated, .cycle_edges,
    .late_edge, .offset, .dither, .quiet(1'b0), .step_allowed(1'b0), .band_bottom, .band_top, .band_step,
    .fine(fine_reference), .centre(), .step_up(), .step_down(), .rail_stuck(), .end_rail(), .recovering(),
    .acquired(), .clipped()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  task automatic cycle(input int value, input bit valid = 1'b1);
    error = 5'(value);
    error_valid = valid;
    saturated = value == 8 || value == -8;
    @(posedge clk);
    #1;
  endtask

  task automatic start(input logic [5:0] code, input bit gear, input logic [7:0] gain_value = 8'd32);
    load = 1'b1;
    load_code = code;
    tracking = gear;
    tracking_reference = gear;
    gain = gain_value;
    gain_reference = gain_value;
    @(posedge clk);
    #1;
    load = 1'b0;
  endtask

  task automatic test_reset;
    check(fine == 6'd32, $sformatf("fine after reset is %0d", fine));
    check(integrator == 32 * ONE, "integrator after reset");
  endtask

  task automatic test_load;
    start(45, 1'b1);
    check(fine == 6'd45 && centre == 10'(45 * 16), "fine and centre follow a load");
    check(integrator == 45 * ONE && dut.residue == 0, "load clears the fraction");
    cycle(0);
    cycle(0, 1'b0);
    check(fine == 6'd45, "fine holds with no error");
    run = 1'b0;
    cycle(-7);
    check(fine == 6'd45 && integrator == 45 * ONE, "a stopped filter holds");
    run = 1'b1;
  endtask

  // the delta-sigma average must equal the integrator exactly
  task automatic test_delta_sigma;
    int sum;
    start(32, 1'b0);
    cycle(-8);
    cycle(-8);
    check(integrator == 32 * ONE + 2 * rounded_term(120, 32, 8),
          $sformatf("integrator at %0d after two codes of -8", integrator));
    for (int pass = 0; pass < 2; pass++) begin
      if (pass == 1) begin
        start(20, 1'b0);
        for (int i = 0; i < 5; i++)
          cycle(7);
      end
      sum = 0;
      for (int i = 0; i < ONE; i++) begin
        cycle(0);
        sum += int'(fine);
      end
      check(sum >= integrator - 1 && sum <= integrator + 1,
            $sformatf("delta-sigma mean %0.5f for %0.5f", sum / real'(ONE), integrator / real'(ONE)));
    end

    // the dither keeps the mean
    start(20, 1'b0);
    for (int i = 0; i < 3; i++)
      cycle(-5);
    dither = 1'b1;
    sum = 0;
    for (int i = 0; i < ONE; i++) begin
      cycle(0);
      sum += int'(fine);
    end
    dither = 1'b0;
    check(sum >= integrator - 64 && sum <= integrator + 64,
          $sformatf("dithered mean %0.5f for %0.5f", sum / real'(ONE), integrator / real'(ONE)));
  endtask

  // gear and gain changes leave fine where the old setting would have put it
  task automatic test_shifts;
    int previous, changed;
    changed = 0;
    for (int value = -7; value <= 7; value++) begin
      start(30, 1'b0);
      cycle(3);
      cycle(-2);
      previous = integrator;
      tracking = 1'b1;
      cycle(value);
      check(fine == fine_reference, $sformatf("gear shift at error %0d moves fine %0d to %0d",
                                              value, fine_reference, fine));
      check(integrator == previous - rounded_term(24, 32, value)
                              - rounded_term(2448, 32, value) + rounded_term(1224, 32, value),
            $sformatf("integrator absorbs the proportional step at error %0d", value));
      cycle(value);
      if (fine != fine_reference)
        changed++;
    end
    check(changed > 0, "the tracking gear never differs from acquisition");

    for (int value = -7; value <= 7; value += 2) begin
      start(30, 1'b1);
      cycle(value);
      previous = integrator;
      gain = 8'd13;
      cycle(value);
      check(fine == fine_reference, $sformatf("gain change at error %0d moves fine", value));
      check(integrator == previous - rounded_term(24, 13, value)
                              - rounded_term(1224, 32, value) + rounded_term(1224, 13, value),
            $sformatf("integrator absorbs the gain change at error %0d", value));
    end
  endtask

  task automatic test_hold;
    int previous, sum;
    hold_saturated = 1'b1;
    start(32, 1'b1);
    cycle(2);
    previous = integrator;
    sum = 0;
    for (int i = 0; i < 10; i++) begin
      cycle(8);
      sum += int'(fine);
    end
    check(integrator == previous, "tracking integrator moves on a saturated code");
    check(sum < 320, "proportional path stops on a saturated code");
    sum = 0;
    for (int i = 0; i < 10; i++) begin
      cycle(-8);
      sum += int'(fine);
    end
    check(integrator == previous, "tracking integrator moves on a saturated code");
    check(sum > 320, "proportional path stops on a saturated code");
    cycle(-7);
    check(integrator == previous + rounded_term(24, 32, 7), "tracking integrator held below saturation");
    hold_saturated = 1'b0;
    start(32, 1'b1);
    previous = integrator;
    cycle(8);
    check(integrator == previous - rounded_term(24, 32, 8), "calibration integrator held on a saturated code");
    hold_saturated = 1'b0;
  endtask

  task automatic test_clamps;
    start(1, 1'b0);
    for (int i = 0; i < 40; i++) begin
      cycle(7);
      check(fine <= 6'd1, $sformatf("fine wraps to %0d below zero", fine));
    end
    check(fine == 6'd0 && integrator == 0, "integrator clamp at zero");
    cycle(-1);
    check(integrator == rounded_term(120, 32, 1), "integrator leaves the lower clamp");
    start(62, 1'b0);
    for (int i = 0; i < 40; i++) begin
      cycle(-7);
      check(fine >= 6'd62, $sformatf("fine wraps to %0d above 63", fine));
    end
    check(fine == 6'd63 && integrator == 64 * ONE - 1, "integrator clamp at 63");
    for (int i = 0; i < 8; i++) begin
      cycle(-8);
      check(fine == 6'd63, "fine wraps on a saturated code");
    end
  endtask

  // one step of +4 and one of -3 at several gains, both paths checked
  task automatic test_gain;
    int gains[4] = '{12, 32, 57, 80};
    int values[2] = '{4, -3};
    int expected_integrator, expected_sum;
    foreach (gains[g]) begin
      start(32, 1'b1, 8'(gains[g]));
      expected_integrator = 32 * ONE;
      foreach (values[v]) begin
        expected_integrator -= rounded_term(24, gains[g], values[v]);
        expected_sum = expected_integrator - rounded_term(1224, gains[g], values[v]) + int'(dut.residue);
        cycle(values[v]);
        check(integrator == expected_integrator,
              $sformatf("integrator %0d, not %0d, at GAIN %0d error %0d", integrator,
                        expected_integrator, gains[g], values[v]));
        check(fine == 6'(expected_sum / ONE),
              $sformatf("fine %0d, not %0d, at GAIN %0d error %0d", fine, expected_sum / ONE, gains[g], values[v]));
      end

      // a quiet cycle of calibration: the integral path alone
      quiet = 1'b1;
      foreach (values[v]) begin
        expected_integrator -= rounded_term(24, gains[g], values[v]);
        expected_sum = expected_integrator + int'(dut.residue);
        cycle(values[v]);
        check(integrator == expected_integrator, $sformatf("a quiet cycle at GAIN %0d integrates", gains[g]));
        check(fine == 6'(expected_sum / ONE),
              $sformatf("a quiet cycle at GAIN %0d has no proportional path: fine %0d", gains[g], fine));
      end
      quiet = 1'b0;
    end
  endtask

  // the calibration offset reaches fine after the delta-sigma
  task automatic test_offset;
    start(40, 1'b1);
    offset = 4'sd4;
    cycle(0);
    check(fine == 6'd44 && integrator == 40 * ONE && !clipped, "offset +4 on fine only");
    offset = -4'sd4;
    cycle(0);
    check(fine == 6'd36 && !clipped, "offset -4 on fine only");
    start(61, 1'b1);
    offset = 4'sd4;
    cycle(0);
    check(fine == 6'd63 && clipped, "a pulse past the rail is clipped and flagged");
    offset = '0;
  endtask

  // count-extended error in acquisition
  logic signed [11:0] used;

  task automatic extended_cycle(input int value, input logic [2:0] edges, input bit late);
    cycle_edges = edges;
    late_edge = late;
    error = 5'(value);
    error_valid = 1'b1;
    saturated = value == 8 || value == -8;
    #1 used = dut.value;
    cycle(value);
  endtask

  task automatic test_extended;
    int previous, term;
    acquire = 1'b1;
    start(32, 1'b0);
    // whole slipped cycles count 512 codes each
    extended_cycle(3, 1, 1'b0);
    check(used == 12'sd3, $sformatf("extended value %0d with no slip", used));
    extended_cycle(8, 2, 1'b0);
    check(dut.slip == 4'sd1 && used == 12'sd512 + 12'sd256,
          $sformatf("one extra divider edge: slip %0d value %0d", dut.slip, used));
    extended_cycle(8, 0, 1'b0);
    check(dut.slip == 4'sd0, "a missing edge takes the slip back");
    // a saturated code takes its sign from the half of the cycle
    extended_cycle(8, 1, 1'b1);
    check(used < 0, "a late edge with a full code reads late");
    extended_cycle(-8, 1, 1'b0);
    check(used > 0, "an early edge with an empty code reads early");
    check(dut.level == 3'd3, $sformatf("two half crossings leave weight level %0d, not 3", dut.level));
    for (int i = 0; i < 16; i++)
      extended_cycle(-8, 1, 1'b0);
    check(dut.level == 3'd4, "sixteen codes on one side double the weight");
    for (int i = 0; i < 5; i++)
      extended_cycle(-8, 0, 1'b0);
    check(used == -12'sd2047, "the extended value is clamped");
    // the integrator runs on the extended value
    previous = integrator;
    term = rounded_term(120, 32, -2047);
    extended_cycle(-8, 1, 1'b0);
    check(integrator == previous - term || integrator == 64 * ONE - 1, "acquisition integrator runs");
    // sixteen codes within three of zero end acquisition
    start(32, 1'b0);
    for (int i = 0; i < 16; i++) begin
      check(!acquired, "acquired too early");
      extended_cycle(i % 7 - 3, 1, 1'b0);
    end
    check(acquired, "sixteen close codes end acquisition");
    gentle = 1'b1;
    acquire = 1'b0;
    cycle(0);
    acquire = 1'b1;
    check(dut.level == 3'd0, "a warm acquisition starts at the lowest weight");
    gentle = 1'b0;
    acquire = 1'b0;
  endtask

  // a rail held for 16 cycles steps the band and moves the integrator
  task automatic test_band_step;
    int steps, stuck;
    step_allowed = 1'b1;
    band_step = 6'd35;
    start(2, 1'b0);
    steps = 0;
    for (int i = 0; i < 100 && steps == 0; i++) begin
      error = 5'sd7;
      error_valid = 1'b1;
      saturated = 1'b0;
      #1;
      if (step_down)
        steps++;
      check(!step_up, "a low rail steps the band up");
      cycle(7);
    end
    check(steps == 1 && recovering, "a low rail steps the band down and starts recovery");
    check(integrator > 30 * ONE, $sformatf("integrator moved to %0.2f", integrator / real'(ONE)));
    for (int i = 0; i < 8; i++)
      extended_cycle(0, 1, 1'b0);
    check(!recovering, "recovery ends after eight codes in range");
    start(62, 1'b0);
    band_top = 1'b1;
    steps = 0;
    stuck = 0;
    for (int i = 0; i < 40; i++) begin
      error = -5'sd7;
      error_valid = 1'b1;
      #1;
      if (step_up || step_down)
        steps++;
      if (rail_stuck)
        stuck++;
      if (fine == 6'd63)
        check(end_rail, "the top band's rail shows as an end rail");
      cycle(-7);
    end
    check(steps == 0 && stuck > 0, "a rail at the top band is stuck, not stepped");
    band_top = 1'b0;
    step_allowed = 1'b0;
  endtask

  // closed loop around a phase model: G codes of phase per fine LSB per cycle

  logic              loop_load, loop_tracking;
  logic [5:0]        loop_code, loop_fine;
  logic [15:0]       loop_q;
  logic signed [4:0] loop_error;
  logic              loop_saturated;
  real               loop_phase, loop_g;
  int                loop_trace[0:199];

  tdc_decode loop_decode (.q(loop_q), .error(loop_error), .saturated(loop_saturated));

  /* verilator lint_off PINCONNECTEMPTY */
  loop_filter loop (
    .clk, .rst_n, .run(1'b1), .load(loop_load), .load_code(loop_code), .acquire(1'b0),
    .gentle(1'b0), .tracking(loop_tracking), .hold_saturated(1'b1), .gain(8'd32), .error_valid(1'b1),
    .error(loop_error), .saturated(loop_saturated), .cycle_edges(3'd1), .late_edge(1'b0),
    .offset(4'sd0), .dither(1'b0), .quiet(1'b0), .step_allowed(1'b0), .band_bottom(1'b0), .band_top(1'b0),
    .band_step(6'd32), .fine(loop_fine), .centre(), .step_up(), .step_down(), .rail_stuck(), .end_rail(),
    .recovering(), .acquired(), .clipped()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  function automatic int tdc_code(input real phase);
    int code;
    code = $rtoi($floor(phase + 0.5)) + 8;
    return code < 0 ? 0 : code > 16 ? 16 : code;
  endfunction

  task automatic run_loop(input bit gear, input real scale, input real phase, input int offset_code,
                          output int worst_after_30, output int settled);
    loop_load = 1'b1;
    loop_code = 6'(32 + offset_code);
    loop_tracking = gear;
    loop_g = G_NOMINAL * scale;
    loop_phase = phase;
    loop_q = thermometer(tdc_code(phase));
    @(posedge clk);
    #1;
    loop_load = 1'b0;

    // fine is read before the edge updates it, so it is the code of the cycle just ended
    for (int i = 0; i < 200; i++) begin
      @(posedge clk);
      loop_trace[i] = $countones(loop_q) - 8;
      loop_phase = loop_phase + loop_g * (real'(loop_fine) - 32.0);
      #1 loop_q = thermometer(tdc_code(loop_phase));
    end

    worst_after_30 = 0;
    settled = 0;
    for (int i = 0; i < 200; i++) begin
      if (i >= 30 && (loop_trace[i] > worst_after_30 || -loop_trace[i] > worst_after_30))
        worst_after_30 = loop_trace[i] < 0 ? -loop_trace[i] : loop_trace[i];
      if (loop_trace[i] > 1 || loop_trace[i] < -1)
        settled = i + 1;
    end
  endtask

  // a fine LSB moves the phase by G codes, so at 2.5 times nominal G the
  // delta-sigma's own steps reach three codes whatever the gains
  task automatic test_closed_loop;
    real scales[3] = '{0.4, 1.0, 2.5};
    int worst, settled, bound;
    for (int gear = 0; gear < 2; gear++)
      foreach (scales[s])
        for (int direction = -1; direction <= 1; direction += 2) begin
          run_loop(gear != 0, scales[s], 5.0 * direction, direction, worst, settled);
          $display("closed loop %s G %.1fx phase %0d fine %0d: max |e| after 30 = %0d, |e| <= 1 from cycle %0d",
                   gear != 0 ? "tracking   " : "acquisition", scales[s], 5 * direction, direction,
                   worst, settled);
          // the tracking gear alone cannot take up one LSB from a saturated code
          bound = scales[s] > 2.0 ? 3 : 2;
          if (gear == 0)
            check(worst <= bound, $sformatf("acquisition at %.1fx G ends at |e| = %0d", scales[s], worst));
        end
  endtask

  // the sampled loop L(z) = G z^-1 (alpha + rho z/(z-1))/(z-1), with the
  // filter's own coefficients: -3 dB bandwidth and peaking of L/(1+L), and
  // stability from the decay of its impulse response
  task automatic response(input real g, input real alpha, input real rho, output real bandwidth,
                          output real peaking, output bit stable);
    real w, c, s, re_l, im_l, re_d, im_d, magnitude, a1, a2, b1, b2, den_re, den_im;
    real x[0:3], y;
    bandwidth = -1.0;
    peaking = -100.0;
    for (int k = 1; k <= 25000; k++) begin
      w = 2.0 * 3.14159265358979 * k * 5.0e3 / F_REF;
      c = $cos(w);
      s = $sin(w);
      // z - 1, and z (z - 1)
      a1 = c - 1.0;
      a2 = s;
      b1 = c * a1 - s * a2;
      b2 = c * a2 + s * a1;
      // C(z) = alpha + rho z / (z - 1)
      den_re = (c * a1 + s * a2) / (a1 * a1 + a2 * a2);
      den_im = (s * a1 - c * a2) / (a1 * a1 + a2 * a2);
      re_l = alpha + rho * den_re;
      im_l = rho * den_im;
      // L = G C / (z (z - 1))
      re_d = g * (re_l * b1 + im_l * b2) / (b1 * b1 + b2 * b2);
      im_d = g * (im_l * b1 - re_l * b2) / (b1 * b1 + b2 * b2);
      magnitude = 10.0 * $log10((re_d * re_d + im_d * im_d) /
                                ((1.0 + re_d) * (1.0 + re_d) + im_d * im_d));
      if (magnitude > peaking)
        peaking = magnitude;
      if (bandwidth < 0.0 && magnitude < -3.0)
        bandwidth = k * 5.0e3;
    end
    // characteristic z^3 - 2 z^2 + (1 + G(alpha + rho)) z - G alpha
    x = '{0.0, 0.0, 0.0, 1.0};
    for (int n = 0; n < 4000; n++) begin
      y = 2.0 * x[3] - (1.0 + g * (alpha + rho)) * x[2] + g * alpha * x[1];
      x = '{x[1], x[2], x[3], y};
    end
    stable = y * y < 1.0e-12;
  endtask

  task automatic test_gain_design;
    real scales[5] = '{0.4, 1.0, 2.5, 3.0, 5.0};
    real bandwidth, peaking, alpha, rho;
    bit  stable;
    int  gains[2] = '{80, 13};
    real after[2] = '{0.4, 2.5};
    for (int gear = 0; gear < 2; gear++) begin
      alpha = (gear != 0 ? 1224.0 : 2448.0) / ONE;
      rho = (gear != 0 ? 24.0 : 120.0) / ONE;
      foreach (scales[s]) begin
        response(G_NOMINAL * scales[s], alpha, rho, bandwidth, peaking, stable);
        $display("gain design %s GAIN 32 at %.1fx G: bandwidth %.2f MHz, peaking %.2f dB, %s",
                 gear != 0 ? "tracking" : "acquisition", scales[s], bandwidth / 1.0e6, peaking,
                 stable ? "stable" : "unstable");
        if (scales[s] <= 3.0)
          check(stable, $sformatf("gear %0d unstable at %.1fx G", gear, scales[s]));
        if (gear != 0 && scales[s] == 1.0)
          check(bandwidth > 5.3e6 && bandwidth < 5.7e6 && peaking < 1.5,
                "tracking gear at nominal G misses 5.5 MHz or 1.5 dB");
      end
      if (gear != 0)
        foreach (gains[g]) begin
          response(G_NOMINAL * after[g], alpha * gains[g] / 32.0, rho * gains[g] / 32.0, bandwidth,
                   peaking, stable);
          $display("gain design tracking GAIN %0d at %.1fx G: bandwidth %.2f MHz, peaking %.2f dB",
                   gains[g], after[g], bandwidth / 1.0e6, peaking);
          check(bandwidth > 5.0e6 && bandwidth < 6.0e6 && peaking < 1.6, "calibrated bandwidth");
        end
    end
  endtask

  initial begin
    load = 1'b0;
    run = 1'b1;
    acquire = 1'b0;
    gentle = 1'b0;
    load_code = '0;
    tracking = 1'b1;
    tracking_reference = 1'b1;
    hold_saturated = 1'b0;
    gain = 8'd32;
    gain_reference = 8'd32;
    error = '0;
    error_valid = 1'b0;
    saturated = 1'b0;
    cycle_edges = 3'd1;
    late_edge = 1'b0;
    offset = '0;
    dither = 1'b0;
    quiet = 1'b0;
    step_allowed = 1'b0;
    band_bottom = 1'b0;
    band_top = 1'b0;
    band_step = 6'd32;
    loop_load = 1'b0;
    loop_code = '0;
    loop_tracking = 1'b1;
    loop_q = thermometer(8);
    #1;
    test_decode;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    test_reset;
    test_load;
    test_delta_sigma;
    test_shifts;
    test_hold;
    test_clamps;
    test_gain;
    test_offset;
    test_extended;
    test_band_step;
    test_closed_loop;
    test_gain_design;
    $display("checks = %0d, failures = %0d", checks, failures);
    if (failures > 0)
      $fatal(1, "loop filter bench failed");
    $finish;
  end

endmodule
