`timescale 1ps / 1ps

module tb_lock_detect;

  logic              clk, rst_n, armed, error_valid, saturated, recovering, stepped, rail_stuck;
  logic signed [4:0] error;
  logic [5:0]        fine;
  logic              locked, lost, stepping;
  int                failures, checks, losses;

  lock_detect dut (.clk, .rst_n, .armed, .error_valid, .error, .saturated, .recovering, .stepped,
                   .rail_stuck, .fine, .locked, .lost, .stepping);

  initial begin
    clk = 1'b0;
    failures = 0;
    checks = 0;
  end

  always #2000 clk = ~clk;

  initial
    forever begin
      @(posedge clk);
      if (lost)
        losses++;
    end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // losses counted so far, with one still pending on the next edge
  task automatic code(input int value);
    error = 5'(value);
    saturated = value == 8 || value == -8;
    @(posedge clk);
    #1;
  endtask

  function automatic int seen();
    return losses + int'(lost);
  endfunction

  initial begin
    rst_n = 1'b0;
    armed = 1'b0;
    error_valid = 1'b1;
    saturated = 1'b0;
    recovering = 1'b0;
    stepped = 1'b0;
    rail_stuck = 1'b0;
    fine = 6'd32;
    error = '0;
    losses = 0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    check(!locked && !lost && !stepping, "outputs after reset");

    // 32 consecutive codes within two
    armed = 1'b1;
    for (int i = 0; i < 31; i++)
      code(i % 5 - 2);
    check(!locked, "locked after 31 codes");
    code(3);
    for (int i = 0; i < 31; i++)
      code(2);
    check(!locked, "a code of 3 restarts the count");
    code(-2);
    check(locked, "not locked after 32 codes within two");
    code(5);
    check(locked, "one code of 5 drops lock");

    // four saturated codes in eight
    losses = 0;
    code(8);
    code(0);
    code(-8);
    code(0);
    code(8);
    code(0);
    code(0);
    check(seen() == 0, "three saturated codes in eight are a loss");
    code(-8);
    check(seen() == 1, "four saturated codes in eight are not a loss");
    code(0);
    check(!locked, "a loss keeps lock");

    // held off while a band step is taken up
    losses = 0;
    recovering = 1'b1;
    repeat (10) code(8);
    check(losses == 0, "saturation during recovery is a loss");
    recovering = 1'b0;

    // a rail at an end band
    rail_stuck = 1'b1;
    #1;
    check(seen() == 1, "a stuck rail is not a loss");
    code(0);
    rail_stuck = 1'b0;

    // a rail still there 64 cycles after a band step
    losses = 0;
    stepped = 1'b1;
    code(0);
    stepped = 1'b0;
    check(stepping, "no step window after a band step");
    fine = 6'd63;
    repeat (62) code(0);
    check(seen() == 0 && stepping, "loss before the step window ends");
    code(0);
    check(seen() == 1, "a rail 64 cycles after a band step is not a loss");
    code(0);
    losses = 0;
    fine = 6'd40;
    stepped = 1'b1;
    code(0);
    stepped = 1'b0;
    repeat (70) code(0);
    check(seen() == 0 && !stepping, "a cleared rail is a loss");

    // nothing while disarmed
    armed = 1'b0;
    repeat (10) code(8);
    rail_stuck = 1'b1;
    code(0);
    check(seen() == 0 && !locked, "a disarmed detector acts");
    rail_stuck = 1'b0;

    $display("checks = %0d, failures = %0d", checks, failures);
    if (failures > 0)
      $fatal(1, "lock detect bench failed");
    $finish;
  end

endmodule
