`timescale 1ps / 1fs

// the benches play divider edges at computed times
/* verilator lint_off ZERODLY */
module tb_goujon_logic;

  localparam int PERIOD = 4000;
  localparam real T_REF = 4000.0;
  localparam int LOCK_LIMIT = 1250;

  logic        clk;
  logic        rst_n;
  logic [15:0] tdc_q;
  logic        div_clk;
  logic        bus_write;
  logic [2:0]  bus_address;
  logic [7:0]  bus_data;
  logic [7:0]  read_data;
  logic [4:0]  band;
  logic [5:0]  fine;
  logic        dco_en, div_rst, ratio_p, locked;
  logic [1:0]  ratio_s;
  int          failures, checks;

  initial begin
    clk = 1'b0;
    tdc_q = 16'h00ff;
    div_clk = 1'b0;
    bus_write = 1'b0;
    bus_address = '0;
    bus_data = '0;
    failures = 0;
    checks = 0;
  end

  always #(PERIOD / 2) clk = ~clk;

  goujon_logic dut (
    .ref_clk(clk), .rst_n, .tdc_q, .div_clk, .bus_write, .bus_address, .bus_data, .read_data,
    .band, .fine, .dco_en, .div_rst, .ratio_p, .ratio_s, .locked
  );

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // no output may be unknown once reset has been asserted; the reduction
  // stands in for $isunknown, which Icarus 13 gets wrong on this concatenation
  int unknown_outputs;

  initial begin
    unknown_outputs = 0;
    @(negedge rst_n);
    forever begin
      @(negedge clk);
      if ((^{read_data, band, fine, dco_en, div_rst, ratio_p, ratio_s, locked}) === 1'bx) begin
        unknown_outputs++;
        $display("FAIL unknown output at %0t", $time);
      end
    end
  end

  task automatic write(input logic [2:0] address, input logic [7:0] value);
    @(negedge clk);
    bus_address = address;
    bus_data = value;
    bus_write = 1'b1;
    @(negedge clk);
    bus_write = 1'b0;
  endtask

  logic [7:0] data;

  task automatic read(input logic [2:0] address);
    @(negedge clk);
    bus_address = address;
    #1 data = read_data;
  endtask

  function automatic logic [15:0] thermometer(input int ones);
    ones = ones < 0 ? 0 : ones > 16 ? 16 : ones;
    return 16'((32'd1 << ones) - 1);
  endfunction

  // behavioural loop: an ideal DCO linear in band and fine, a divider that
  // counts its cycles from the release of div_rst and holds its output high
  // for a pulse width, and a TDC whose tap k sees the divider pulse through
  // a lead of (k - 8.5) steps
  bit  plant_on;
  real base_ghz, band_ghz, fine_ghz, drift_lsb, drift_rate;
  real tdc_step, tdc_offset, divider_delay;
  real cycles_counted, start_cycles, lead_now;
  bit  counting;
  real edge_times[$], edge_widths[$];
  int  ref_edges;

  function automatic int ratio_now();
    return ratio_p ? 16 : 12 + int'(ratio_s);
  endfunction

  function automatic real dco_ghz(input int band_code, input int fine_code);
    return base_ghz + band_ghz * band_code + fine_ghz * (fine_code + drift_lsb);
  endfunction

  function automatic logic [15:0] sample(input real t_ref);
    logic [15:0] q;
    real lead;
    q = '0;
    for (int k = 0; k < 16; k++) begin
      lead = (k + 1 - 8.5) * tdc_step + tdc_offset;
      foreach (edge_times[i])
        if (edge_times[i] <= t_ref - lead && t_ref - lead < edge_times[i] + edge_widths[i])
          q[k] = 1'b1;
    end
    return q;
  endfunction

  // Icarus shares an automatic task's frame between forks of one time step,
  // so the divider's edges are played from queues by one process
  real  rise_queue[$], fall_queue[$];
  event edges_queued;

  task automatic pulse(input real at, input real width);
    rise_queue.push_back(at);
    fall_queue.push_back(at + width);
    ->edges_queued;
  endtask

  initial begin
    real next;
    forever begin
      if (rise_queue.size() == 0 && fall_queue.size() == 0)
        @(edges_queued);
      if (fall_queue.size() > 0 && (rise_queue.size() == 0 || fall_queue[0] <= rise_queue[0])) begin
        next = fall_queue.pop_front();
        if (next > $realtime)
          #(next - $realtime);
        div_clk = 1'b0;
      end else begin
        next = rise_queue.pop_front();
        if (next > $realtime)
          #(next - $realtime);
        div_clk = 1'b1;
      end
    end
  end

  logic [15:0] code_next;

  initial
    forever begin
      @(negedge clk);
      if (plant_on)
        tdc_q = code_next;
    end

  // prescaler cycles 0 and 1 divide by 4 or 5 as the swallow count allows
  function automatic int pulse_cycles(input int n);
    return n == 16 ? 8 : n == 12 ? 8 : n == 13 ? 9 : 10;
  endfunction

  initial begin
    plant_on = 1'b0;
    counting = 1'b0;
    ref_edges = 0;
    forever begin
      @(posedge clk);
      ref_edges++;
      #1;
      if (plant_on) begin
        real t0, f, first, cycles_end;
        int n, k_first, k_last;
        t0 = $realtime - 1.0;
        if (div_rst || !dco_en) begin
          counting = 1'b0;
          cycles_counted = 0.0;
        end else if (!counting) begin
          counting = 1'b1;
          cycles_counted = start_cycles;
        end
        drift_lsb += drift_rate;
        f = dco_en ? dco_ghz(int'(band), int'(fine)) / 1000.0 : 0.0;
        if (counting && f > 0.0) begin
          n = ratio_now();
          cycles_end = cycles_counted + f * T_REF;
          k_first = $rtoi($floor(cycles_counted / n)) + 1;
          k_last = $rtoi($floor(cycles_end / n));
          for (int k = k_first; k <= k_last; k++) begin
            first = t0 + (k * n - cycles_counted) / f + divider_delay;
            edge_times.push_back(first);
            edge_widths.push_back(pulse_cycles(n) / f);
            pulse(first, pulse_cycles(n) / f);
          end
          cycles_counted = cycles_end;
        end
        while (edge_times.size() > 0 && edge_times[0] < t0 - 2.0 * T_REF) begin
          void'(edge_times.pop_front());
          void'(edge_widths.pop_front());
        end
        code_next = sample(t0);
        lead_now = 1.0e9;
        foreach (edge_times[i])
          if ((t0 - edge_times[i]) ** 2 < lead_now ** 2)
            lead_now = t0 - edge_times[i];
      end
    end
  end

  // corner-like settings: tdc step, and the fine step that gives gain G at
  // the target frequency
  task automatic set_plant(input real step_ps, input real gain_g, input int ratio,
                           input real band_fraction, input int target_band, input real target_fine);
    real target_ghz;
    target_ghz = 0.25 * ratio;
    tdc_step = step_ps;
    tdc_offset = 0.0;
    fine_ghz = gain_g * step_ps / T_REF * target_ghz;
    band_ghz = band_fraction * 64.0 * fine_ghz;
    base_ghz = target_ghz - band_ghz * target_band - fine_ghz * target_fine;
    drift_lsb = 0.0;
    drift_rate = 0.0;
    divider_delay = 100.0;
    start_cycles = 0.0;
    edge_times.delete();
    edge_widths.delete();
  endtask

  task automatic reset_dut;
    plant_on = 1'b0;
    rst_n = 1'b0;
    tdc_q = 16'h00ff;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
  endtask

  // cycles until locked, or -1
  task automatic wait_lock(input int limit, output int cycles);
    cycles = -1;
    for (int i = 0; i < limit; i++) begin
      @(posedge clk);
      #2;
      if (locked) begin
        cycles = i + 1;
        break;
      end
    end
  endtask

  // peak-to-peak phase error over a number of codes, read from tdc_q
  task automatic code_spread(input int codes, output int low, output int high, output int saturations);
    int e;
    low = 99;
    high = -99;
    saturations = 0;
    repeat (codes) begin
      @(posedge clk);
      e = $countones(tdc_q) - 8;
      if (e == 8 || e == -8 || (!tdc_q[0] && tdc_q[15]))
        saturations++;
      low = e < low ? e : low;
      high = e > high ? e : high;
    end
  endtask

  // register and start-up checks with the loop open

  task automatic test_reset;
    read(0); check(data == 8'h00, "CTRL after reset");
    read(1); check(data == 8'd14, "RATIO after reset");
    read(2); check(data == 8'd16, "BAND after reset");
    read(3); check(data == 8'd32, "FINE after reset");
    read(4); check(data == 8'd32, "GAIN after reset");
    read(5); check(data == 8'h00, "STATUS after reset");
    check(!dco_en && div_rst && band == 5'd16 && fine == 6'd32 && !locked, "outputs after reset");
    check(!ratio_p && ratio_s == 2'd2, "ratio after reset");
  endtask

  // enable alone starts a cold start: the DCO first, the divider a cycle later
  task automatic test_enable_alone;
    write(0, 8'h01);
    @(negedge clk);
    check(dco_en && div_rst, "enable starts the DCO with the divider held");
    @(negedge clk);
    check(dco_en && !div_rst, "divider released a cycle after the DCO");
    read(5); check(data[7:5] == 3'd1, "enable alone runs SETTLE");
    write(0, 8'h00);
    @(negedge clk);
    check(!dco_en && div_rst, "enable low stops the DCO");
  endtask

  // the DCO starts, the divider follows one edge later, and codes are ignored
  // until the second edge after the divider's release
  task automatic test_warm_start;
    int start_edge, release_edge;
    write(2, 20);
    write(3, 40);
    write(4, 32);
    tdc_q = thermometer(1);
    write(0, 8'h09);
    start_edge = -1;
    release_edge = -1;
    for (int edge_count = 0; edge_count < 7; edge_count++) begin
      @(posedge clk);
      #1;
      if (start_edge < 0 && dco_en) begin
        start_edge = edge_count;
        check(div_rst, "divider released on the DCO's first edge");
        check(band == 5'd20 && fine == 6'd40, "codes at the DCO's start");
      end else if (start_edge < 0) begin
        check(div_rst, "divider released before the DCO");
      end else if (release_edge < 0) begin
        release_edge = edge_count;
        check(!div_rst, "divider still held one edge after the DCO's start");
        check(fine == 6'd40, "a code used before the divider ran");
      end else if (edge_count == release_edge + 1) begin
        check(fine == 6'd40, "a code before the divider's first edge was used");
      end else if (edge_count == release_edge + 2) begin
        check(fine == 6'd41, $sformatf("first real code gives fine %0d, not 41 (acquisition gear, e = -7)", fine));
      end
    end
    check(start_edge == 0, $sformatf("DCO started %0d edges after the CTRL write", start_edge));
    read(5); check(data[7:5] == 3'd5, "state during warm start");
    write(2, 7);
    read(2); check(data == 8'd20 && band == 5'd20, "BAND write reaches the DCO while tracking");
    read(3); check(data == {2'b0, fine}, "FINE reads the code in use");
    tdc_q = 16'h00ff;
  endtask

  task automatic test_restart;
    int low_edges;
    write(3, 33);
    write(0, 8'h0d);
    low_edges = 0;
    repeat (6) begin
      @(posedge clk);
      #1;
      if (!dco_en) begin
        low_edges++;
        check(div_rst, "divider runs while the DCO is stopped");
      end
    end
    check(low_edges == 1, $sformatf("restart stops the DCO for %0d cycles", low_edges));
    check(band == 5'd7, "restart reloads the band");
    read(0); check(data == 8'h09, "restart bit reads back");
  endtask

  task automatic test_override;
    write(0, 8'h0b);
    repeat (3) @(posedge clk);
    #1;
    check(dco_en && !div_rst, "override runs the DCO");
    read(5); check(data[7:5] == 3'd6, "state in override");
    write(2, 3);
    write(3, 9);
    @(posedge clk);
    #1;
    check(band == 5'd3 && fine == 6'd9, "override follows BAND and FINE");
    tdc_q = 16'h0000;
    repeat (4) @(posedge clk);
    #1;
    check(fine == 6'd9, "override loop is open");
    tdc_q = 16'h00ff;
    write(0, 8'h00);
    @(posedge clk);
    #1;
    check(!dco_en && div_rst, "power-down");
    check(band == 5'd3 && fine == 6'd9, "codes hold at power-down");
    read(5); check(data[7:5] == 3'd0, "state after power-down");
  endtask

  task automatic test_ratio;
    write(1, 16);
    check(ratio_p && ratio_s == 2'd0, "N = 16");
    write(1, 15);
    check(!ratio_p && ratio_s == 2'd3, "N = 15");
    write(1, 20);
    check(!ratio_p && ratio_s == 2'd3, "a refused N leaves the counters");
    read(5); check(data[4], "refused N sets write_error");
    write(5, 8'h10);
  endtask

  // the transistor run: warm start with the fine code one LSB low and the
  // first compared divider edge five TDC steps early, 40 reference cycles,
  // peak-to-peak lead over the last 32
  task automatic transistor_run(input string corner, input real step_ps, input real gain_g,
                                input real fraction, output real wander);
    real leads[40], low, high, f;
    int  released;
    reset_dut;
    set_plant(step_ps, gain_g, 14, 0.6, 19, 30.0 + fraction);
    f = dco_ghz(19, 29) / 1000.0;
    start_cycles = 14.0 - (T_REF - 5.0 * step_ps - divider_delay) * f;
    plant_on = 1'b1;
    write(1, 14);
    write(2, 19);
    write(3, 29);
    write(4, 32);
    write(0, 8'h09);
    released = 0;
    while (released < 41) begin
      @(posedge clk);
      #2;
      if (!div_rst || released > 0)
        released++;
      if (released >= 2)
        leads[released - 2] = lead_now;
    end
    low = 1e9;
    high = -1e9;
    for (int i = 8; i < 40; i++) begin
      low = leads[i] < low ? leads[i] : low;
      high = leads[i] > high ? leads[i] : high;
    end
    wander = high - low;
    check(leads[0] > 4.5 * step_ps && leads[0] < 5.5 * step_ps,
          $sformatf("%s first compared edge %.1f ps early, not five steps", corner, leads[0]));
  endtask

  task automatic test_transistor_run;
    real wander, worst;
    string corners[3] = '{"tt", "ss", "ff"};
    real steps[3] = '{5.14, 8.25, 3.75};
    real gains[3] = '{1.3, 0.8, 1.8};
    foreach (corners[c]) begin
      worst = 0.0;
      for (int k = 0; k < 5; k++) begin
        transistor_run(corners[c], steps[c], gains[c], -0.4 + 0.2 * k, wander);
        $display("  %s fraction %.1f: %.1f ps", corners[c], -0.4 + 0.2 * k, wander);
        worst = wander > worst ? wander : worst;
      end
      $display("transistor run replica %s: worst peak-to-peak lead over the last 32 of 40 cycles %.1f ps",
               corners[c], worst);
      check(worst < 50.0, $sformatf("%s warm start wanders %.1f ps", corners[c], worst));
    end
  endtask

  // cold start with the loop closed: lock time from the CTRL write
  task automatic cold_start(input logic [7:0] ratio, input real phase, output int cycles);
    reset_dut;
    start_cycles = phase;
    plant_on = 1'b1;
    write(1, ratio);
    write(0, 8'h01);
    wait_lock(3 * LOCK_LIMIT, cycles);
    if (cycles > 0)
      cycles += 1;
  endtask

  // a DCO linear in band and fine, fixed over the ratios, so each ratio
  // lands in its own band and fine code
  task automatic dco_corner(input real step_ps, input real gain_g);
    set_plant(step_ps, gain_g, 14, 0.6, 15, 40.3);
  endtask

  task automatic test_cold_starts;
    int cycles, worst;
    real expected;
    string corners[3] = '{"tt", "ss", "ff"};
    real steps[3] = '{5.14, 8.25, 3.75};
    real gains[3] = '{1.3, 0.8, 1.8};
    foreach (corners[c]) begin
      worst = 0;
      for (int ratio = 12; ratio <= 16; ratio++)
        for (int p = 0; p < 3; p++) begin
          dco_corner(steps[c], gains[c]);
          cold_start(8'(ratio), 0.3 * p + 0.1 * ratio, cycles);
          read(4);
          $display("cold start %s N = %0d phase %0d: locked after %0d cycles, band %0d fine %0d, GAIN %0d",
                   corners[c], ratio, p, cycles, band, fine, data);
          check(cycles > 0 && cycles <= LOCK_LIMIT,
                $sformatf("cold start %s N = %0d locks in %0d cycles", corners[c], ratio, cycles));
          expected = 32.0 * 1.3 / (gains[c] * 3.5 / (0.25 * ratio));
          check(data >= 0.85 * expected && data <= 1.15 * expected,
                $sformatf("cold start %s N = %0d calibrates GAIN %0d, not near %.1f", corners[c], ratio,
                          data, expected));
          worst = cycles > worst ? cycles : worst;
        end
      $display("cold start %s: longest lock %0d reference cycles", corners[c], worst);
    end
  endtask

  // search leaves the target up to half a coarse step and a count from
  // mid-scale; coarse steps of 0.75 of the fine range
  task automatic test_largest_residual;
    int cycles;
    real targets[6] = '{56.0, 58.5, 61.0, 3.0, 5.5, 8.0};
    foreach (targets[t]) begin
      set_plant(8.25, 0.8, 16, 0.75, 15, targets[t]);
      cold_start(16, 1.7, cycles);
      $display("residual: target band 15 fine %.1f: locked after %0d cycles, band %0d fine %0d",
               targets[t], cycles, band, fine);
      check(cycles > 0 && cycles <= LOCK_LIMIT,
            $sformatf("target band 15 fine %.1f locks in %0d cycles", targets[t], cycles));
    end
  endtask

  // a target above the fastest band at fine 63, and one below the slowest
  task automatic test_band_fail;
    int cycles;
    set_plant(5.14, 1.3, 16, 0.6, 31, 70.0);
    cold_start(16, 0.0, cycles);
    read(5);
    check(cycles < 0 && data[2] && !data[3] && data[7:5] == 3'd2,
          $sformatf("target above the fastest band: STATUS %h, lock after %0d", data, cycles));
    check(band == 5'd31, "band_fail leaves the fastest band");
    set_plant(5.14, 1.3, 12, 0.6, 0, -30.0);
    cold_start(12, 0.0, cycles);
    read(5);
    check(cycles < 0 && data[2] && data[7:5] == 3'd2,
          $sformatf("target below the slowest band: STATUS %h, lock after %0d", data, cycles));
    set_plant(5.14, 1.3, 16, 0.6, 31, 58.0);
    cold_start(16, 0.0, cycles);
    read(5);
    check(cycles > 0 && !data[2], $sformatf("target in the fastest band at fine 58: STATUS %h", data));
    set_plant(5.14, 1.3, 12, 0.6, 0, 5.0);
    cold_start(12, 0.0, cycles);
    read(5);
    check(cycles > 0 && !data[2], $sformatf("target in the slowest band at fine 5: STATUS %h", data));

    // within a count beyond the rails: band_fail from every phase, no restart
    for (int p = 0; p < 2; p++) begin
      set_plant(5.14, 1.3, 16, 0.6, 31, 65.0);
      cold_start(16, 0.7 * p, cycles);
      read(5);
      check(cycles < 0 && data[2] && data[7:5] == 3'd2,
            $sformatf("target two codes above the fastest band: STATUS %h, phase %0d", data, p));
      set_plant(5.14, 1.3, 12, 0.6, 0, -2.0);
      cold_start(12, 0.7 * p, cycles);
      read(5);
      check(cycles < 0 && data[2] && data[7:5] == 3'd2,
            $sformatf("target two codes below the slowest band: STATUS %h, phase %0d", data, p));
    end
  endtask

  // calibration outside 0.35 to 2.55 times nominal G keeps GAIN 32
  task automatic test_calibration;
    int cycles;
    real scales[4] = '{0.3, 0.4, 2.5, 3.0};
    bit fails[4] = '{1, 0, 0, 1};
    real fractions[3] = '{40.0, 40.3, 40.6};
    foreach (scales[s])
      foreach (fractions[f]) begin
        set_plant(5.14, 1.3 * scales[s], 14, 0.6, 15, fractions[f]);
        cold_start(14, 0.5, cycles);
        read(5);
        check(data[3] == fails[s], $sformatf("G %.1fx: cal_fail %0d", scales[s], data[3]));
        read(4);
        $display("calibration at %.1fx nominal G, fine %.1f: GAIN %0d, cal_fail %0d, locked after %0d",
                 scales[s], fractions[f], data, fails[s], cycles);
        if (!fails[s])
          check(cycles > 0, $sformatf("G %.1fx locks", scales[s]));
        if (fails[s])
          check(data == 8'd32, "a failed calibration keeps GAIN 32");
        else
          check(data >= 0.85 * 32.0 / scales[s] && data <= 80,
                $sformatf("G %.1fx calibrates to GAIN %0d", scales[s], data));
      end
  endtask

  // a jump of the DCO by 25 fine codes saturates the TDC: lost, cold restart
  task automatic test_loss_and_restart;
    int cycles, low, high, saturations;
    dco_corner(5.14, 1.3);
    cold_start(14, 0.0, cycles);
    check(cycles > 0, "lock before the jump");
    repeat (20) @(posedge clk);
    drift_lsb = 25.0;
    cycles = 0;
    while (locked && cycles < 50) begin
      @(posedge clk);
      cycles++;
    end
    #2;
    read(5);
    check(!locked && data[1], $sformatf("loss of lock after %0d cycles, STATUS %h", cycles, data));
    wait_lock(3 * LOCK_LIMIT, cycles);
    read(5);
    $display("loss of lock: relocked after %0d cycles, band %0d fine %0d", cycles, band, fine);
    check(cycles > 0 && data[0] && data[1], $sformatf("relock after a loss, STATUS %h", data));
    write(5, 8'h02);
    read(5);
    check(!data[1], "lock_lost clears");
    code_spread(64, low, high, saturations);
    check(saturations == 0 && high - low <= 6, "relocked loop holds");

    // a ratio change while locked restarts cold at the new ratio
    write(1, 13);
    repeat (2) @(posedge clk);
    #2;
    check(!locked, "a ratio write drops lock");
    wait_lock(3 * LOCK_LIMIT, cycles);
    $display("ratio change 14 to 13: locked after %0d cycles, band %0d fine %0d", cycles, band, fine);
    check(cycles > 0 && cycles <= LOCK_LIMIT, "relock after a ratio change");
  endtask

  task automatic test_power_down;
    int cycles;
    logic [4:0] band_held;
    logic [5:0] fine_held;
    dco_corner(8.25, 0.8);
    cold_start(15, 0.0, cycles);
    check(cycles > 0, "lock before power-down");
    write(0, 8'h00);
    @(posedge clk);
    #2;
    band_held = band;
    fine_held = fine;
    repeat (20) begin
      @(posedge clk);
      #2;
      check(!dco_en && div_rst && !locked && band == band_held && fine == fine_held,
            "power-down: DCO stopped, divider reset, codes static");
    end
    read(5);
    check(data[7:5] == 3'd0 && !data[1], $sformatf("power-down STATUS %h", data));
  endtask

  // warm starts: stored codes from a lock, then stale codes, then a phase
  // that saturates the TDC; each must pass through ACQUIRE and lock
  task automatic warm_start(input logic [4:0] band_value, input logic [5:0] fine_value,
                            input logic [7:0] gain_value, input real phase, output int cycles,
                            output bit acquired);
    write(0, 8'h00);
    start_cycles = phase;
    write(2, {3'b0, band_value});
    write(3, {2'b0, fine_value});
    write(4, gain_value);
    write(0, 8'h09);
    acquired = 1'b0;
    cycles = -1;
    for (int i = 0; i < 3 * LOCK_LIMIT; i++) begin
      @(posedge clk);
      #2;
      if (dut.state == 3'd3)
        acquired = 1'b1;
      check(dut.state == 3'd3 || dut.state == 3'd5, "a warm start stays in ACQUIRE and TRACK");
      if (locked) begin
        cycles = i + 1;
        break;
      end
    end
  endtask

  task automatic test_warm_restarts;
    int cycles;
    bit acquired;
    logic [4:0] band_lock;
    logic [5:0] fine_lock;
    logic [7:0] gain_lock;
    set_plant(5.14, 1.1, 14, 0.6, 15, 40.3);
    cold_start(14, 0.0, cycles);
    read(2); band_lock = 5'(data);
    read(3); fine_lock = 6'(data);
    read(4); gain_lock = data;
    check(gain_lock != 8'd32, "calibration writes the gain in use");
    $display("warm restarts from band %0d fine %0d GAIN %0d", band_lock, fine_lock, gain_lock);
    for (int p = 0; p < 4; p++) begin
      warm_start(band_lock, fine_lock, gain_lock, 14.0 * p / 4.0, cycles, acquired);
      $display("warm start, stored codes, phase %0d/4: locked after %0d, through ACQUIRE %0d",
               p, cycles, acquired);
      check(cycles > 0 && cycles <= 400, "warm start from stored codes locks");
      read(4);
      check(data == gain_lock, "a warm start restores GAIN");
    end
    warm_start(band_lock, 6'(fine_lock + 10), gain_lock, 5.0, cycles, acquired);
    $display("warm start, fine 10 codes stale: locked after %0d, through ACQUIRE %0d", cycles, acquired);
    check(cycles > 0 && acquired, "warm start from stale codes acquires and locks");
    warm_start(band_lock, 6'(fine_lock - 12), gain_lock, 9.0, cycles, acquired);
    $display("warm start, fine 12 codes stale: locked after %0d, through ACQUIRE %0d", cycles, acquired);
    check(cycles > 0 && acquired, "warm start from stale codes acquires and locks");
  endtask

  // a DCO that drifts across a band edge while locked, one way and back;
  // 0.004 LSB a cycle leaves the tracking loop about two codes behind
  task automatic drift_until(input real rate, input logic [4:0] band_to, input int limit,
                             output int cycles);
    drift_rate = rate;
    cycles = -1;
    for (int i = 0; i < limit; i++) begin
      @(posedge clk);
      #2;
      if (!locked)
        break;
      if (band == band_to && cycles < 0)
        cycles = i;
      if (cycles >= 0 && i > cycles + 200)
        break;
    end
    drift_rate = 0.0;
  endtask

  task automatic test_drift;
    int cycles;
    bit acquired;
    reset_dut;
    set_plant(5.14, 1.3, 14, 0.6, 15, 6.3);
    plant_on = 1'b1;
    write(1, 14);
    warm_start(5'd15, 6'd6, 8'd32, 0.0, cycles, acquired);
    check(cycles > 0 && band == 5'd15, $sformatf("warm lock in band 15 before the drift, ACQUIRE %0d", acquired));
    write(5, 8'h02);
    drift_until(0.004, 5'd14, 4000, cycles);
    read(5);
    $display("drift up by %.1f codes: band %0d fine %0d after %0d cycles, STATUS %h", drift_lsb, band,
             fine, cycles, data);
    check(cycles > 0 && locked && !data[1], "drift up steps one band down without a loss");
    drift_until(-0.004, 5'd15, 16000, cycles);
    read(5);
    $display("drift down to %.1f codes: band %0d fine %0d after %0d cycles, STATUS %h", drift_lsb, band,
             fine, cycles, data);
    check(cycles > 0 && locked && !data[1], "drift down steps one band up without a loss");
  endtask

  task automatic test_refused;
    int cycles;
    int ratios[4] = '{0, 11, 17, 255};
    int gains[4] = '{0, 11, 81, 255};
    dco_corner(5.14, 1.3);
    cold_start(14, 0.0, cycles);
    check(cycles > 0, "lock before refused writes");
    foreach (ratios[i]) begin
      write(1, 8'(ratios[i]));
      read(5);
      check(data[4] && data[0], $sformatf("RATIO %0d refused without a restart, STATUS %h", ratios[i], data));
      read(1);
      check(data == 8'd14, "refused RATIO keeps 14");
      write(5, 8'h10);
    end
    foreach (gains[i]) begin
      write(4, 8'(gains[i]));
      read(5);
      check(data[4] && data[0], $sformatf("GAIN %0d refused, STATUS %h", gains[i], data));
      write(5, 8'h10);
    end
    read(5);
    check(!data[4], "write_error clears");
  endtask
  initial begin
    reset_dut;
    test_reset;
    test_enable_alone;
    test_warm_start;
    test_restart;
    test_override;
    test_ratio;
    test_transistor_run;
    test_cold_starts;
    test_largest_residual;
    test_band_fail;
    test_calibration;
    test_loss_and_restart;
    test_power_down;
    test_warm_restarts;
    test_drift;
    test_refused;
    failures += unknown_outputs;
    $display("checks = %0d, failures = %0d", checks, failures);
    if (failures > 0)
      $fatal(1, "goujon_logic bench failed");
    $finish;
  end

endmodule
