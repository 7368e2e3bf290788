`timescale 1ps / 1ps

module tb_band_search;

  logic       clk, rst_n, start, refuse;
  logic [2:0] cycle_edges;
  logic [4:0] band;
  logic [5:0] fine, band_step;
  logic       done, fail;
  int         failures, checks;

  band_search dut (.clk, .rst_n, .start, .refuse, .cycle_edges, .band, .fine, .done, .fail, .band_step);

  initial begin
    clk = 1'b0;
    start = 1'b0;
    refuse = 1'b0;
    cycle_edges = 3'd0;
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

  // divider edges a reference cycle for a DCO linear in band and fine,
  // relative to the target: 1 + band_ratio (band - target_band) +
  // fine_ratio (fine - target_fine); the counts lag the codes by two cycles
  real band_ratio, fine_ratio, target_band, target_fine, phase;
  real rates[$];

  initial begin
    real rate;
    forever begin
      @(posedge clk);
      rate = 1.0 + band_ratio * (real'(band) - target_band) + fine_ratio * (real'(fine) - target_fine);
      rate = rate < 0.0 ? 0.0 : rate;
      rates.push_back(rate);
      if (rates.size() > 1)
        rate = rates.pop_front();
      else
        rate = 0.0;
      phase += rate;
      #1 cycle_edges = 3'($rtoi($floor(phase)) - $rtoi($floor(phase - rate)));
    end
  end

  task automatic search(input real band_value, input real fine_value, output int cycles);
    target_band = band_value;
    target_fine = fine_value;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 1;
    while (!done && cycles < 1000) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  // the nearer band at mid-scale, by the DCO's own frequencies
  function automatic int nearest(input real band_value, input real fine_value);
    real best, miss;
    int  chosen;
    best = 1.0e9;
    chosen = 0;
    for (int b = 0; b < 32; b++) begin
      miss = band_ratio * (real'(b) - band_value) + fine_ratio * (32.0 - fine_value);
      miss = miss < 0.0 ? -miss : miss;
      if (miss < best) begin
        best = miss;
        chosen = b;
      end
    end
    return chosen;
  endfunction

  initial begin
    int cycles, expected, worst;
    real step_lsb, b, f;
    rst_n = 1'b0;
    band_ratio = 0.04;
    fine_ratio = 0.00167;
    phase = 0.0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    check(band == 5'd16 && fine == 6'd32 && !done && !fail, "outputs after reset");

    // targets across the bands: the nearer band at mid-scale within a count
    worst = 0;
    for (int t = 0; t < 40; t++) begin
      b = 1.0 + t * 0.75;
      f = 32.0 + 11.0 * $sin(1.3 * t);
      search(b, f, cycles);
      expected = nearest(b, f);
      worst = cycles > worst ? cycles : worst;
      check(done && !fail && fine == 6'd32, $sformatf("search for band %.2f fine %.1f ends", b, f));
      check(int'(band) >= expected - 1 && int'(band) <= expected + 1,
            $sformatf("search for band %.2f fine %.1f gives %0d, nearest %0d", b, f, band, expected));
      if (band_ratio * (real'(band) - b) + fine_ratio * (32.0 - f) > 0.05 ||
          band_ratio * (real'(band) - b) + fine_ratio * (32.0 - f) < -0.05)
        check(1'b0, $sformatf("band %0d leaves more than 5 %% for band %.2f fine %.1f", band, b, f));
    end
    // bands 6.5 % apart, the DCO's largest coarse step, and a target 1.3 %
    // under a band, which counts that band fast by one edge from most phases:
    // the neighbour comparison must keep it, since the band below misses by 5 %
    band_ratio = 0.065;
    for (int t = 0; t < 12; t++) begin
      phase = 0.083 * t;
      b = real'(3 + 2 * t) - 0.2;
      search(b, 32.0, cycles);
      check(done && !fail && int'(band) == 3 + 2 * t,
            $sformatf("search for 1.3 %% under band %0d from phase %.3f gives %0d", 3 + 2 * t, phase, band));
    end
    band_ratio = 0.04;
    phase = 0.0;
    $display("longest search %0d cycles", worst);
    check(worst <= 576, $sformatf("search takes %0d cycles", worst));

    // the learned step: 4 % a band is 24 fine codes of 0.167 %; each count
    // of 64 is known to one count, 9.4 codes, so the difference to two
    step_lsb = band_ratio / fine_ratio;
    for (int t = 0; t < 8; t++) begin
      search(10.1 + 0.1 * t, 32.0, cycles);
      check(band_step >= step_lsb - 19.0 && band_step <= step_lsb + 19.0,
            $sformatf("learned band step %0d, not about %.1f", band_step, step_lsb));
    end

    // end bands: within the rail's reach, and beyond it; the rail is counted
    // over two windows and must count beyond the target, so a target 0.8 %
    // or more inside it is always found and one beyond it never is
    search(31.0, 58.0, cycles);
    check(done && !fail && band == 5'd31, "a target at band 31 fine 58 is found");
    search(31.0, 90.0, cycles);
    check(done && fail && band == 5'd31, "a target above band 31 fine 63 fails");
    for (int p = 0; p < 4; p++) begin
      phase = 0.25 * p;
      search(31.0, 65.0, cycles);
      check(done && fail, $sformatf("a target at band 31 fine 65 fails from phase %0d", p));
      search(0.0, -2.0, cycles);
      check(done && fail, $sformatf("a target at band 0 fine -2 fails from phase %0d", p));
      search(31.0, 58.0, cycles);
      check(done && !fail, $sformatf("a target at band 31 fine 58 is found from phase %0d", p));
      search(0.0, 5.0, cycles);
      check(done && !fail, $sformatf("a target at band 0 fine 5 is found from phase %0d", p));
    end
    phase = 0.0;
    search(31.0, 90.0, cycles);
    $display("end band search %0d cycles", cycles);
    check(cycles <= 576, $sformatf("end band search takes %0d cycles", cycles));
    search(0.0, 5.0, cycles);
    check(done && !fail && band == 5'd0, "a target at band 0 fine 5 is found");
    search(0.0, -30.0, cycles);
    check(done && fail && band == 5'd0, "a target below band 0 fine 0 fails");
    check(cycles <= 576, $sformatf("end band search takes %0d cycles", cycles));

    // a refusal after the search, from an acquisition pinned to the rail
    search(31.0, 50.0, cycles);
    check(done && !fail, "a target at band 31 fine 50 is found");
    @(negedge clk);
    refuse = 1'b1;
    @(negedge clk);
    refuse = 1'b0;
    check(done && fail, "a refusal turns the result into a failure");

    $display("checks = %0d, failures = %0d", checks, failures);
    if (failures > 0)
      $fatal(1, "band search bench failed");
    $finish;
  end

endmodule
