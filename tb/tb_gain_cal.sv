`timescale 1ps / 1ps

module tb_gain_cal;

  localparam real G_NOMINAL = 1.3;

  logic              clk, rst_n, run, saturated, clipped;
  logic signed [4:0] error;
  logic [5:0]        fine;
  logic [9:0]        centre;
  logic signed [3:0] offset;
  logic              quiet, done, fail;
  logic [7:0]        gain;
  int                failures, checks;

  gain_cal dut (.clk, .rst_n, .run, .error, .saturated, .clipped, .fine, .centre, .offset, .quiet,
                .done, .fail, .gain);

  initial begin
    clk = 1'b0;
    run = 1'b0;
    clipped = 1'b0;
    failures = 0;
    checks = 0;
  end

  always #2000 clk = ~clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // open loop: the fine code is a base plus the pulse, the phase moves by G
  // codes per LSB of it, and a fresh pseudo-random offset of up to half an
  // LSB on each reading stands in for the delta-sigma's dither
  real phase, sampled, g;
  int  seed, applied_offset;

  task automatic calibrate(input real scale, input real start_phase, output int cycles,
                           output int pulse_sum, output int wide, output int narrow, output int quiet_cycles);
    int code;
    g = G_NOMINAL * scale;
    phase = start_phase;
    sampled = start_phase;
    fine = 6'd40;
    centre = 10'(40 * 16);
    pulse_sum = 0;
    wide = 0;
    narrow = 0;
    quiet_cycles = 0;
    run = 1'b1;
    cycles = 0;
    while (!done && cycles < 400) begin
      // the TDC samples the phase one edge after the pulse, read an edge later
      code = $rtoi($floor(sampled + g * (($urandom(seed) % 1000) / 1000.0 - 0.5) + 0.5));
      seed++;
      error = 5'(code < -8 ? -8 : code > 8 ? 8 : code);
      saturated = code <= -8 || code >= 8;
      @(negedge clk);
      applied_offset = int'(offset);
      pulse_sum += int'(offset);
      if (offset == 4'sd4 || offset == -4'sd4)
        wide++;
      if (offset == 4'sd2 || offset == -4'sd2)
        narrow++;
      if (quiet)
        quiet_cycles++;
      @(posedge clk);
      #1;
      fine = 6'(40 + applied_offset);
      sampled = phase;
      phase += g * applied_offset;
      cycles++;
    end
  endtask

  initial begin
    int cycles, pulse_sum, wide, narrow, quiet_cycles;
    real scales[7];
    bit  fails[7];
    scales = '{0.3, 0.4, 1.0, 2.0, 2.4, 2.5, 3.0};
    fails = '{1, 0, 0, 0, 0, 0, 1};
    seed = 7;
    rst_n = 1'b0;
    error = '0;
    saturated = 1'b0;
    fine = 6'd40;
    centre = 10'(40 * 16);
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    check(offset == 4'sd0 && !done && gain == 8'd32, "outputs after reset");

    foreach (scales[s]) begin
      run = 1'b0;
      @(posedge clk);
      #1;
      calibrate(scales[s], 0.2, cycles, pulse_sum, wide, narrow, quiet_cycles);
      $display("G %.1fx nominal: GAIN %0d, fail %0d after %0d cycles, %0d cycles with an offset of 4 LSB, %0d of 2",
               scales[s], gain, fail, cycles, wide, narrow);
      check(done && cycles <= 280, $sformatf("calibration takes %0d cycles", cycles));
      check(quiet_cycles == 65, $sformatf("%0d quiet cycles, one a half step", quiet_cycles));
      check(pulse_sum == 0, $sformatf("pulses sum to %0d", pulse_sum));
      check(fail == fails[s], $sformatf("G %.1fx: fail %0d", scales[s], fail));
      if (fails[s])
        check(gain == 8'd32, "a failed calibration gives GAIN 32");
      else
        check(gain >= 0.85 * 32.0 / scales[s] && gain <= 80 && gain <= 1.15 * 32.0 / scales[s] + 1,
              $sformatf("G %.1fx gives GAIN %0d", scales[s], gain));
      if (scales[s] <= 1.0)
        check(wide >= 64, $sformatf("%0d pulses of 4 LSB at %.1fx", wide, scales[s]));
    end

    // a clipped pulse fails
    run = 1'b0;
    @(posedge clk);
    #1;
    clipped = 1'b1;
    calibrate(1.0, 0.0, cycles, pulse_sum, wide, narrow, quiet_cycles);
    check(fail && gain == 8'd32, "a clipped pulse fails calibration");
    clipped = 1'b0;
    run = 1'b0;
    @(posedge clk);
    #1;
    check(offset == 4'sd0, "no pulse outside calibration");

    $display("checks = %0d, failures = %0d", checks, failures);
    if (failures > 0)
      $fatal(1, "gain calibration bench failed");
    $finish;
  end

endmodule
