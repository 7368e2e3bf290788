`timescale 1ps / 1fs

// the benches play divider edges at computed times
/* verilator lint_off ZERODLY */
module tb_divider_counter;

  logic       div_clk, ref_clk, rst_n;
  logic [2:0] cycle_edges;
  logic       late_edge;
  int         failures, checks;

  divider_counter dut (.div_clk, .ref_clk, .rst_n, .cycle_edges, .late_edge);

  initial begin
    ref_clk = 1'b0;
    div_clk = 1'b0;
    failures = 0;
    checks = 0;
  end

  always #2000 ref_clk = ~ref_clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // divider edges at a period and a phase after the rising reference edge
  real period, phase;
  bit  running;

  initial begin
    running = 1'b0;
    forever begin
      wait (running);
      #(phase);
      while (running) begin
        div_clk = 1'b1;
        #(period / 2.0) div_clk = 1'b0;
        #(period / 2.0);
      end
    end
  end

  task automatic measure(input real divider_period, input real divider_phase, input int cycles,
                         output int total, output int late_count);
    running = 1'b0;
    @(posedge ref_clk);
    period = divider_period;
    phase = divider_phase;
    running = 1'b1;
    repeat (8) @(posedge ref_clk);
    total = 0;
    late_count = 0;
    repeat (cycles) begin
      @(posedge ref_clk);
      #1;
      total += int'(cycle_edges);
      late_count += int'(late_edge);
    end
  endtask

  initial begin
    int total, late_count;
    rst_n = 1'b0;
    repeat (2) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    check(cycle_edges == 3'd0 && !late_edge, "outputs after reset");

    // one edge a cycle, in the late half and in the early half
    measure(4000.0, 700.0, 64, total, late_count);
    check(total == 64 && late_count == 64, $sformatf("late edges: %0d counted, %0d late", total, late_count));
    measure(4000.0, 3300.0, 64, total, late_count);
    check(total == 64 && late_count == 0, $sformatf("early edges: %0d counted, %0d late", total, late_count));

    // faster and slower dividers, counted over 64 windows
    measure(3200.0, 100.0, 64, total, late_count);
    check(total >= 79 && total <= 81, $sformatf("1.25 edges a cycle counted %0d in 64", total));
    measure(1400.0, 100.0, 64, total, late_count);
    check(total >= 182 && total <= 184, $sformatf("2.86 edges a cycle counted %0d in 64", total));
    measure(5000.0, 100.0, 64, total, late_count);
    check(total >= 50 && total <= 52, $sformatf("0.8 edges a cycle counted %0d in 64", total));
    running = 1'b0;
    measure(1.0e9, 1.0e8, 16, total, late_count);
    check(total == 0 && late_count == 0, "a stopped divider counts nothing");

    $display("checks = %0d, failures = %0d", checks, failures);
    if (failures > 0)
      $fatal(1, "divider counter bench failed");
    $finish;
  end

endmodule
