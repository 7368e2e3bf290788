`timescale 1ps / 1ps

module tb_registers;

  localparam int PERIOD = 4000;

  logic       clk;
  logic       rst_n;
  logic       bus_write = 1'b0;
  logic [2:0] bus_address = '0;
  logic [7:0] bus_data = '0;
  logic [7:0] read_data;
  logic       enable, override, restart, warm_start, ratio_p;
  logic [1:0] ratio_s;
  logic [4:0] band_code;
  logic [5:0] fine_code;
  logic [7:0] gain;
  logic [7:0] gain_in_use;
  bit         gain_loop = 1'b1;
  logic       ratio_written;
  int         ratio_writes;
  logic       locked = 1'b0;
  logic       lock_lost = 1'b0;
  logic       band_fail = 1'b0;
  logic       cal_fail = 1'b0;
  logic [2:0] state = '0;
  int         failures = 0;
  int         checks = 0;

  assign gain_in_use = gain_loop ? gain : 8'd55;

  initial begin
    ratio_writes = 0;
    forever begin
      @(posedge clk);
      if (ratio_written)
        ratio_writes++;
    end
  end

  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
  end

  always #(PERIOD / 2) clk = ~clk;

  registers dut (
    .clk, .rst_n, .bus_write, .bus_address, .bus_data, .read_data,
    .enable, .override, .restart, .warm_start, .ratio_p, .ratio_s, .band_code, .fine_code,
    .gain, .ratio_written, .band_in_use(band_code), .fine_in_use(fine_code), .gain_in_use, .locked,
    .lock_lost, .band_fail,
    .cal_fail, .state
  );

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic write(input logic [2:0] address, input logic [7:0] value);
    bus_address = address;
    bus_data = value;
    bus_write = 1'b1;
    @(posedge clk);
    #1;
    bus_write = 1'b0;
  endtask

  logic [7:0] data;

  task automatic read(input logic [2:0] address);
    bus_address = address;
    #1 data = read_data;
  endtask

  task automatic expect_read(input logic [2:0] address, input logic [7:0] value, input string what);
    read(address);
    check(data == value, $sformatf("%s reads %0d, not %0d", what, data, value));
  endtask

  task automatic clear_write_error;
    write(5, 8'h10);
    read(5);
    check(data == 8'h00, "write_error clears");
  endtask

  task automatic test_reset;
    expect_read(0, 0, "CTRL");
    expect_read(1, 14, "RATIO");
    expect_read(2, 16, "BAND");
    expect_read(3, 32, "FINE");
    expect_read(4, 32, "GAIN");
    expect_read(5, 0, "STATUS");
    expect_read(6, 0, "address 6");
    expect_read(7, 0, "address 7");
    check(!enable && !override && !restart && !warm_start, "CTRL outputs after reset");
    check(!ratio_p && ratio_s == 2'd2, "N = 14 gives P3 S2");
  endtask

  task automatic test_ratio;
    int refused[8] = '{0, 1, 11, 17, 31, 32 + 14, 128 + 12, 255};
    for (int n = 12; n <= 16; n++) begin
      write(1, 8'(n));
      expect_read(1, 8'(n), "RATIO");
      check(ratio_p == (n == 16) && ratio_s == 2'(n - (n == 16 ? 16 : 12)),
            $sformatf("N = %0d gives p %0d s %0d", n, ratio_p, ratio_s));
      read(5);
    check(data == 8'h00, "accepted RATIO sets write_error");
    end
    @(posedge clk);
    #1;
    check(ratio_writes == 5, $sformatf("%0d restarts from five accepted RATIO writes", ratio_writes));
    write(1, 13);
    @(posedge clk);
    #1;
    ratio_writes = 0;
    foreach (refused[i]) begin
      write(1, 8'(refused[i]));
      expect_read(1, 13, $sformatf("RATIO after refused %0d", refused[i]));
      check(!ratio_p && ratio_s == 2'd1, "counters follow a refused RATIO");
      read(5);
    check(data == 8'h10, $sformatf("RATIO %0d leaves write_error clear", refused[i]));
      clear_write_error;
    end
    check(ratio_writes == 0, "a refused RATIO restarts the loop");
  endtask

  task automatic test_gain;
    int refused[6] = '{0, 11, 81, 128, 200, 255};
    int accepted[5] = '{12, 13, 32, 79, 80};
    foreach (accepted[i]) begin
      write(4, 8'(accepted[i]));
      expect_read(4, 8'(accepted[i]), "GAIN");
      check(gain == 8'(accepted[i]), "gain output");
      read(5);
    check(data == 8'h00, "accepted GAIN sets write_error");
    end
    write(4, 40);
    foreach (refused[i]) begin
      write(4, 8'(refused[i]));
      expect_read(4, 40, $sformatf("GAIN after refused %0d", refused[i]));
      read(5);
    check(data == 8'h10, $sformatf("GAIN %0d leaves write_error clear", refused[i]));
      clear_write_error;
    end
  endtask

  // write_error stays set through later good writes until cleared
  task automatic test_sticky;
    write(4, 5);
    write(4, 33);
    write(1, 15);
    read(5);
    check(data == 8'h10, "write_error is not sticky");
    write(5, 8'hef);
    read(5);
    check(data == 8'h10, "write_error clears on a zero in bit 4");
    clear_write_error;
    lock_lost = 1'b1;
    @(posedge clk);
    #1 lock_lost = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    read(5);
    check(data == 8'h02, "lock_lost is not sticky");
    write(5, 8'h02);
    read(5);
    check(data == 8'h00, "lock_lost clears");
    locked = 1'b1;
    band_fail = 1'b1;
    cal_fail = 1'b1;
    state = 3'd5;
    expect_read(5, 8'had, "STATUS fields");
    locked = 1'b0;
    band_fail = 1'b0;
    cal_fail = 1'b0;
    state = 3'd0;
  endtask

  // GAIN reads the gain in use, not the value written
  task automatic test_gain_in_use;
    write(4, 8'd40);
    gain_loop = 1'b0;
    expect_read(4, 8'd55, "GAIN in use");
    check(gain == 8'd40, "GAIN written for a warm start");
    gain_loop = 1'b1;
  endtask

  task automatic test_fields;
    write(2, 8'hff);
    expect_read(2, 31, "BAND ignores bits above its field");
    write(2, 5);
    expect_read(2, 5, "BAND");
    write(3, 8'hff);
    expect_read(3, 63, "FINE ignores bits above its field");
    write(3, 17);
    expect_read(3, 17, "FINE");
    write(0, 8'h0b);
    expect_read(0, 8'h0b, "CTRL");
    check(enable && override && warm_start && !restart, "CTRL outputs");
    bus_address = 3'd0;
    bus_data = 8'h0d;
    bus_write = 1'b1;
    @(posedge clk);
    #1 bus_write = 1'b0;
    check(restart, "restart pulse");
    expect_read(0, 8'h09, "CTRL after restart");
    @(posedge clk);
    #1;
    check(!restart, "restart lasts one cycle");
    write(6, 8'hff);
    write(7, 8'hff);
    expect_read(5, 0, "STATUS after writes to spare addresses");
    expect_read(0, 8'h09, "CTRL after writes to spare addresses");
  endtask

  initial begin
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    test_reset;
    test_ratio;
    test_gain;
    test_sticky;
    test_gain_in_use;
    test_fields;
    $display("checks = %0d, failures = %0d", checks, failures);
    if (failures > 0)
      $fatal(1, "register bench failed");
    $finish;
  end

endmodule
