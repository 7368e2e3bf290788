`timescale 1ps / 1ps

module tb_loop_filter;

  localparam int PERIOD = 4000;
  localparam real G_NOMINAL = 0.7;

  logic clk;
  logic rst_n;
  int   failures;
  int   integrator;

  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    failures = 0;
  end

  always #(PERIOD / 2) clk = ~clk;

  always_comb integrator = int'(dut.integrator);

  task automatic check(input bit condition, input string what);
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
    for (int ones = 0; ones <= 16; ones++) begin
      decode_q = thermometer(ones);
      #1;
      check(int'(decode_error) == ones - 8, $sformatf("decode of %0d ones gives %0d", ones, decode_error));
      check(decode_saturated == (ones == 0 || ones == 16),
            $sformatf("saturation flag at %0d ones", ones));
    end
    for (int pattern = 0; pattern < 65536; pattern++) begin
      decode_q = 16'(pattern);
      #1;
      if (decode_error != $countones(decode_q) - 8) begin
        failures++;
        $display("FAIL decode of bubbled pattern %h", decode_q);
      end
    end
  endtask

  // two filters side by side, the reference one never changes gear

  logic              load, tracking, tracking_reference, error_valid, saturated;
  logic [5:0]        load_code;
  logic [7:0]        gain;
  logic signed [4:0] error;
  logic [5:0]        fine, fine_reference;

  loop_filter dut (
    .clk, .rst_n, .load, .load_code, .tracking, .gain, .error_valid, .error, .saturated,
    .fine
  );

  loop_filter reference (
    .clk, .rst_n, .load, .load_code, .tracking(tracking_reference), .gain, .error_valid,
    .error, .saturated, .fine(fine_reference)
  );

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
    @(posedge clk);
    #1;
    load = 1'b0;
  endtask

  task automatic test_reset;
    check(fine == 6'd32, $sformatf("fine after reset is %0d", fine));
    check(integrator == 32 * 1024, "integrator after reset");
  endtask

  task automatic test_load;
    start(45, 1'b1);
    check(fine == 6'd45, "fine follows a load");
    check(integrator == 45 * 1024 && dut.residue == 0, "load clears the fraction");
    cycle(0);
    cycle(0, 1'b0);
    check(fine == 6'd45, "fine holds with no error");
  endtask

  // the delta-sigma average must equal the integrator exactly
  task automatic test_delta_sigma;
    int sum;
    start(32, 1'b0);
    cycle(-8);
    cycle(-8);
    check(integrator == 32 * 1024 + 256, $sformatf("integrator at %0d, not 32.25", integrator));
    sum = 0;
    for (int i = 0; i < 1024; i++) begin
      cycle(0);
      sum += int'(fine);
    end
    check(sum >= 32 * 1024 + 256 - 1 && sum <= 32 * 1024 + 256 + 1,
          $sformatf("delta-sigma mean %0.5f for 32.25", sum / 1024.0));

    start(20, 1'b0);
    for (int i = 0; i < 5; i++)
      cycle(7);
    sum = 0;
    for (int i = 0; i < 1024; i++) begin
      cycle(0);
      sum += int'(fine);
    end
    check(sum >= integrator - 1 && sum <= integrator + 1,
          $sformatf("delta-sigma mean %0.5f for %0.5f", sum / 1024.0, integrator / 1024.0));
  endtask

  // the gear change leaves fine where the old gear would have put it
  task automatic test_gear_shift;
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
      check(integrator == previous - rounded_term(16, 32, value)
                              - rounded_term(280, 32, value) + rounded_term(140, 32, value),
            $sformatf("integrator absorbs the proportional step at error %0d", value));
      cycle(value);
      if (fine != fine_reference)
        changed++;
    end
    check(changed > 0, "the tracking gear never differs from acquisition");
  endtask

  task automatic test_hold;
    int previous;
    start(32, 1'b1);
    cycle(2);
    previous = integrator;
    for (int i = 0; i < 10; i++)
      cycle(8);
    check(integrator == previous, "tracking integrator moves on a saturated code");
    check(fine < 6'd32, "proportional path stops on a saturated code");
    for (int i = 0; i < 10; i++)
      cycle(-8);
    check(integrator == previous, "tracking integrator moves on a saturated code");
    check(fine > 6'd32, "proportional path stops on a saturated code");
    cycle(-7);
    check(integrator == previous + 21, "tracking integrator stays held below saturation");

    start(32, 1'b0);
    previous = integrator;
    cycle(8);
    check(integrator == previous - 128, "acquisition integrator is held on a saturated code");
  endtask

  task automatic test_clamps;
    start(1, 1'b0);
    for (int i = 0; i < 40; i++) begin
      cycle(7);
      check(fine <= 6'd1, $sformatf("fine wraps to %0d below zero", fine));
    end
    check(fine == 6'd0 && integrator == 0, "integrator clamp at zero");
    cycle(-1);
    check(integrator == 16, "integrator leaves the lower clamp");

    start(62, 1'b0);
    for (int i = 0; i < 40; i++) begin
      cycle(-7);
      check(fine >= 6'd62, $sformatf("fine wraps to %0d above 63", fine));
    end
    check(fine == 6'd63 && integrator == 64 * 1024 - 1, "integrator clamp at 63");
    for (int i = 0; i < 8; i++) begin
      cycle(-8);
      check(fine == 6'd63, "fine wraps on a saturated code");
    end
  endtask

  // one step of +4 and one of -3 at several gains, both paths checked
  task automatic test_gain;
    int expected_integrator, expected_sum;
    for (int n = 0; n < 5; n++) begin
      int gain_value;
      gain_value = n == 0 ? 12 : n == 1 ? 31 : n == 2 ? 32 : n == 3 ? 64 : 80;
      for (int sign = -1; sign <= 1; sign += 2) begin
        int value;
        value = sign > 0 ? 4 : -3;
        start(32, 1'b1, 8'(gain_value));
        cycle(value);
        expected_integrator = 32 * 1024 - rounded_term(3, gain_value, value);
        expected_sum = expected_integrator - rounded_term(140, gain_value, value);
        check(integrator == expected_integrator,
              $sformatf("integral step %0d at GAIN %0d error %0d", 32 * 1024 - integrator,
                        gain_value, value));
        check(fine == 6'(expected_sum >>> 10),
              $sformatf("fine %0d, not %0d, at GAIN %0d error %0d", fine, expected_sum >>> 10,
                        gain_value, value));
        check(dut.residue == 10'(expected_sum), $sformatf("fraction at GAIN %0d", gain_value));
      end
    end
  endtask

  // closed loop around a phase model: G codes of phase per fine LSB per cycle

  logic              loop_load, loop_tracking;
  logic [5:0]        loop_code, loop_fine;
  logic [7:0]        loop_gain;
  logic [15:0]       loop_q;
  logic signed [4:0] loop_error;
  logic              loop_saturated;
  real               loop_phase, loop_g, loop_ideal;
  int                loop_trace[0:199];

  tdc_decode loop_decode (.q(loop_q), .error(loop_error), .saturated(loop_saturated));

  loop_filter loop (
    .clk, .rst_n, .load(loop_load), .load_code(loop_code), .tracking(loop_tracking),
    .gain(loop_gain), .error_valid(1'b1), .error(loop_error), .saturated(loop_saturated),
    .fine(loop_fine)
  );

  function automatic int tdc_code(input real phase);
    int code;
    code = $rtoi($floor(phase + 0.5)) + 8;
    return code < 0 ? 0 : code > 16 ? 16 : code;
  endfunction

  task automatic run_loop(input bit gear, input real scale, input real phase, input int offset,
                          output int worst_after_30, output int settled);
    loop_load = 1'b1;
    loop_code = 6'(32 + offset);
    loop_tracking = gear;
    loop_gain = 8'd32;
    loop_ideal = 32.0;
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
      loop_phase = loop_phase + loop_g * (real'(loop_fine) - loop_ideal);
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
  // delta-sigma's own steps reach two codes whatever the gains
  task automatic test_closed_loop;
    real scales[3] = '{0.4, 1.0, 2.5};
    int worst, settled, bound, offset;
    for (int gear = 0; gear < 2; gear++) begin
      foreach (scales[s]) begin
        for (int direction = -1; direction <= 1; direction += 2) begin
          for (int same = 0; same < 2; same++) begin
            offset = same != 0 ? direction : -direction;
            run_loop(gear != 0, scales[s], 5.0 * direction, offset, worst, settled);
            $display("closed loop %s G %.1fx phase %0d fine %0d: max |e| after 30 = %0d, |e| <= 1 from cycle %0d",
                     gear != 0 ? "tracking   " : "acquisition", scales[s], 5 * direction,
                     offset, worst, settled);
            bound = scales[s] > 2.0 ? 2 : 1;
            if (gear == 0 && same != 0)
              check(worst <= bound, $sformatf("acquisition at %.1fx G ends at |e| = %0d", scales[s], worst));
          end
        end
      end
    end
  endtask

  initial begin
    load = 1'b0;
    load_code = '0;
    tracking = 1'b1;
    tracking_reference = 1'b1;
    gain = 8'd32;
    error = '0;
    error_valid = 1'b0;
    saturated = 1'b0;
    loop_load = 1'b0;
    loop_code = '0;
    loop_tracking = 1'b1;
    loop_gain = 8'd32;
    loop_q = thermometer(8);
    #1;
    test_decode;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    test_reset;
    test_load;
    test_delta_sigma;
    test_gear_shift;
    test_hold;
    test_clamps;
    test_gain;
    test_closed_loop;
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "loop filter bench failed");
    $finish;
  end

endmodule
