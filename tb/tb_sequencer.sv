`timescale 1ps / 1ps

module tb_sequencer;

  logic       clk, rst_n, enable, override, warm_start, restart, ratio_written, lost;
  logic       search_done, search_fail, acquired, end_rail, cal_done, saturated;
  logic [2:0] state;
  logic       out_of_reach;
  logic       start_cold, start_warm, start_override, start_search;
  logic       dco_en, div_rst, error_valid, tracking;
  int         failures, checks;

  sequencer #(.ACQUIRE_LIMIT(300)) dut (
    .clk, .rst_n, .enable, .override, .warm_start, .restart, .ratio_written, .lost, .search_done,
    .search_fail, .acquired, .end_rail, .cal_done, .saturated, .state, .out_of_reach, .start_cold, .start_warm,
    .start_override, .start_search, .dco_en, .div_rst, .error_valid, .tracking
  );

  initial begin
    clk = 1'b0;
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

  // one-cycle pulses on the named input
  localparam int LOST = 0, RESTART = 1, ACQUIRED = 2, CAL_DONE = 3, SEARCH_DONE = 4, RATIO = 5;

  task automatic pulse(input int name);
    case (name)
      LOST: lost = 1'b1;
      RESTART: restart = 1'b1;
      ACQUIRED: acquired = 1'b1;
      CAL_DONE: cal_done = 1'b1;
      SEARCH_DONE: search_done = 1'b1;
      default: ratio_written = 1'b1;
    endcase
    @(posedge clk);
    #1 {lost, restart, acquired, cal_done, search_done, ratio_written} = '0;
  endtask

  task automatic wait_state(input logic [2:0] wanted, input int limit, output int cycles);
    cycles = 0;
    while (state != wanted && cycles < limit) begin
      @(posedge clk);
      #1;
      cycles++;
    end
  endtask

  initial begin
    int cycles;
    rst_n = 1'b0;
    {enable, override, warm_start, restart, ratio_written, lost} = '0;
    {search_done, search_fail, acquired, end_rail, cal_done, saturated} = '0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    check(state == 3'd0 && !dco_en && div_rst && !error_valid, "outputs after reset");

    // cold start: SETTLE for 16 cycles, SEARCH, ACQUIRE, CALIBRATE, TRACK
    enable = 1'b1;
    #1;
    check(start_cold, "no cold start from enable");
    @(posedge clk);
    #1;
    check(state == 3'd1 && dco_en && div_rst, "SETTLE starts the DCO with the divider held");
    @(posedge clk);
    #1;
    check(!div_rst && !error_valid, "divider released a cycle later");
    @(posedge clk);
    #1;
    check(error_valid, "codes valid from the second edge after the release");
    cycles = 2;
    while (!start_search && cycles < 40) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    check(cycles == 15, $sformatf("SETTLE lasts %0d cycles", cycles + 1));
    wait_state(3'd2, 4, cycles);
    repeat (5) @(posedge clk);
    #1 search_done = 1'b1;
    @(posedge clk);
    #1;
    check(state == 3'd3 && !tracking, "ACQUIRE after search, in the acquisition gear");
    search_done = 1'b0;
    pulse(ACQUIRED);
    check(state == 3'd4 && tracking, "CALIBRATE after a cold acquisition");
    pulse(CAL_DONE);
    check(state == 3'd5 && tracking, "TRACK after calibration");

    // a loss restarts cold even with warm start set
    warm_start = 1'b1;
    pulse(LOST);
    check(state == 3'd0 && !dco_en, "a loss passes through IDLE");
    @(posedge clk);
    #1;
    check(state == 3'd1, "a loss restarts cold");

    // a failed search holds
    wait_state(3'd2, 40, cycles);
    search_done = 1'b1;
    search_fail = 1'b1;
    repeat (20) @(posedge clk);
    #1;
    check(state == 3'd2 && dco_en, "a failed search holds in SEARCH");
    search_done = 1'b0;
    search_fail = 1'b0;

    // a restart with warm start set enters TRACK in the acquisition gear
    pulse(RESTART);
    #1;
    check(state == 3'd0 && start_warm, "restart passes through IDLE");
    @(posedge clk);
    #1;
    check(state == 3'd5 && !tracking, "warm start enters TRACK in the acquisition gear");
    repeat (20) @(posedge clk);
    #1;
    check(state == 3'd5 && tracking, "warm start shifts to tracking after 16 codes");

    // saturated codes early in a warm start send it to ACQUIRE, then TRACK
    pulse(RESTART);
    wait_state(3'd5, 4, cycles);
    saturated = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check(state == 3'd5, "three saturated codes leave a warm start");
    wait_state(3'd3, 8, cycles);
    check(state == 3'd3, "saturated codes keep a warm start in TRACK");
    saturated = 1'b0;
    pulse(ACQUIRED);
    check(state == 3'd5 && tracking, "a warm acquisition returns to TRACK");

    // a ratio write while running restarts cold; while stopped it does not
    pulse(RATIO);
    @(posedge clk);
    #1;
    check(state == 3'd1, "a ratio change restarts cold");
    enable = 1'b0;
    @(posedge clk);
    #1;
    pulse(RATIO);
    enable = 1'b1;
    @(posedge clk);
    #1;
    check(state == 3'd5, "a ratio written while stopped blocks a warm start");

    // acquisition that never ends restarts cold
    pulse(LOST);
    wait_state(3'd2, 40, cycles);
    pulse(SEARCH_DONE);
    wait_state(3'd0, 400, cycles);
    check(cycles > 290 && cycles < 310, $sformatf("ACQUIRE times out after %0d cycles", cycles));

    // at its limit pinned to an end band's rail it holds in SEARCH instead
    wait_state(3'd2, 40, cycles);
    pulse(SEARCH_DONE);
    end_rail = 1'b1;
    cycles = 0;
    while (!out_of_reach && cycles < 400) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    check(out_of_reach && cycles > 290 && cycles < 310,
          $sformatf("out of reach after %0d cycles on an end band's rail", cycles));
    @(posedge clk);
    #1;
    check(state == 3'd2 && dco_en, "an acquisition out of reach returns to SEARCH");
    {search_done, search_fail} = 2'b11;
    repeat (400) @(posedge clk);
    #1;
    check(state == 3'd2 && !out_of_reach, "an acquisition out of reach holds in SEARCH");
    {search_done, search_fail, end_rail} = '0;

    // override, and leaving it
    override = 1'b1;
    wait_state(3'd0, 4, cycles);
    #1;
    check(start_override, "no start in override");
    wait_state(3'd6, 4, cycles);
    check(state == 3'd6 && dco_en, "override runs the DCO");
    override = 1'b0;
    @(posedge clk);
    #1;
    check(state == 3'd0, "leaving override passes through IDLE");
    enable = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    check(state == 3'd0 && !dco_en && div_rst, "disabled");

    $display("checks = %0d, failures = %0d", checks, failures);
    if (failures > 0)
      $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
