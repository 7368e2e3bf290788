`timescale 1ps / 1ps

module tb_goujon_logic;

  localparam int PERIOD = 4000;
  localparam real G_NOMINAL = 0.7;

  logic        clk;
  logic        rst_n;
  logic [15:0] tdc_q;
  logic        bus_write;
  logic [2:0]  bus_address;
  logic [7:0]  bus_data;
  logic [7:0]  read_data;
  logic [4:0]  band;
  logic [5:0]  fine;
  logic        dco_en, div_rst, ratio_p, locked;
  logic [1:0]  ratio_s;
  int          failures;

  initial begin
    clk = 1'b0;
    tdc_q = 16'h00ff;
    bus_write = 1'b0;
    bus_address = '0;
    bus_data = '0;
    failures = 0;
  end

  always #(PERIOD / 2) clk = ~clk;

  goujon_logic dut (
    .ref_clk(clk), .rst_n, .tdc_q, .div_clk(1'b0), .bus_write, .bus_address, .bus_data, .read_data,
    .band, .fine, .dco_en, .div_rst, .ratio_p, .ratio_s, .locked
  );

  task automatic check(input bit condition, input string what);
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

  function automatic logic [15:0] thermometer(input real value);
    int ones;
    ones = $rtoi($floor(value + 0.5)) + 8;
    ones = ones < 0 ? 0 : ones > 16 ? 16 : ones;
    return 16'((32'd1 << ones) - 1);
  endfunction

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

  task automatic test_enable_alone;
    write(0, 8'h01);
    repeat (5) begin
      @(negedge clk);
      check(!dco_en && div_rst, "enable alone starts the DCO");
    end
    read(5); check(data[7:5] == 3'd0, "enable alone leaves IDLE");
  endtask

  // the DCO starts, the divider follows one edge later, and codes are ignored
  // until the second edge after the divider's release
  task automatic test_warm_start;
    int start_edge, release_edge, edge_count;
    write(2, 20);
    write(3, 40);
    write(4, 32);
    tdc_q = 16'h0000;
    write(0, 8'h09);
    start_edge = -1;
    release_edge = -1;
    for (edge_count = 0; edge_count < 7; edge_count++) begin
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
        check(fine == 6'd42, $sformatf("first real code gives fine %0d, not 42 (acquisition gear, e = -8)", fine));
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
    check(fine == 6'd9, "override loop is closed");
    tdc_q = 16'h00ff;
    write(0, 8'h00);
    @(posedge clk);
    #1;
    check(!dco_en && div_rst, "power-down");
    read(5); check(data[7:5] == 3'd0, "state after power-down");
  endtask

  task automatic test_ratio;
    write(1, 16);
    check(ratio_p && ratio_s == 2'd0, "N = 16");
    write(1, 15);
    check(!ratio_p && ratio_s == 2'd3, "N = 15");
    write(1, 20);
    check(!ratio_p && ratio_s == 2'd3, "refused N reaches the counters");
    read(5); check(data[4], "refused N sets write_error");
    write(5, 8'h10);
  endtask

  // phase model around a warm start: the TDC sees the divider's first edge on
  // the first ref edge after the divider's release and garbage before it
  task automatic run_warm_loop(input real scale, input logic [7:0] gain_value, input real start,
                               input int offset, output int settled);
    int  trace[0:299];
    int  running, traced;
    real phase;
    write(0, 8'h00);
    write(2, 8'd16);
    write(3, 8'(32 + offset));
    write(4, gain_value);
    write(0, 8'h09);
    running = 0;
    traced = 0;
    phase = start;
    while (traced < 300) begin
      @(posedge clk);
      if (!div_rst) begin
        running++;
        if (running >= 2) begin
          trace[traced] = $countones(tdc_q) - 8;
          traced++;
          phase = phase + G_NOMINAL * scale * (real'(fine) - 32.0);
        end
        #1 tdc_q = thermometer(phase);
      end else begin
        running = 0;
        #1 tdc_q = 16'h0000;
      end
    end
    tdc_q = 16'h00ff;
    settled = 0;
    for (int i = 0; i < 300; i++)
      if (trace[i] > 1 || trace[i] < -1)
        settled = i + 1;
  endtask

  // warm start closed loop, codes counted from the first one used
  task automatic test_warm_loop;
    int settled;
    real scales[3] = '{0.4, 1.0, 2.5};
    logic [7:0] gains[3] = '{80, 32, 13};
    foreach (scales[s]) begin
      for (int direction = -1; direction <= 1; direction += 2) begin
        run_warm_loop(scales[s], 8'd32, 5.0 * direction, direction, settled);
        $display("warm start G %.1fx GAIN 32: phase %0d fine %0d, |e| <= 1 from code %0d",
                 scales[s], 5 * direction, direction, settled);
        if (scales[s] == 1.0)
          check(settled <= 120, "warm start settles in 120 codes at nominal G");
        if (gains[s] == 32)
          continue;
        run_warm_loop(scales[s], gains[s], 5.0 * direction, direction, settled);
        $display("warm start G %.1fx GAIN %0d: phase %0d fine %0d, |e| <= 1 from code %0d",
                 scales[s], gains[s], 5 * direction, direction, settled);
      end
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    test_reset;
    test_enable_alone;
    test_warm_start;
    test_restart;
    test_override;
    test_ratio;
    test_warm_loop;
    failures += unknown_outputs;
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "goujon_logic bench failed");
    $finish;
  end

endmodule
