`timescale 1ps / 1ps

module tb_reset;

  logic        clk, rst_n, div_clk, bus_write;
  logic [15:0] tdc_q;
  logic [2:0]  bus_address;
  logic [7:0]  bus_data, read_data;
  logic [4:0]  band;
  logic [5:0]  fine;
  logic        dco_en, div_rst, ratio_p, locked;
  logic [1:0]  ratio_s;
  logic [30:0] seen;

  goujon_logic dut (
    .ref_clk(clk), .rst_n, .tdc_q, .div_clk, .bus_write, .bus_address, .bus_data, .read_data,
    .band, .fine, .dco_en, .div_rst, .ratio_p, .ratio_s, .locked
  );

  // every output bit that is ever unknown once reset has been asserted
  task automatic sample;
    logic [30:0] outputs;
    outputs = {read_data, band, fine, dco_en, div_rst, ratio_p, ratio_s, locked};
    for (int i = 0; i < 31; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        seen[i] = 1'b1;
  endtask

  initial begin
    int unknowns;
    seen = '0;
    {clk, rst_n, div_clk, bus_write} = 4'bxxxx;
    tdc_q = 'x;
    bus_address = 'x;
    bus_data = 'x;
    #10000;

    // reset asserted with known inputs, the clock running
    clk = 1'b0;
    rst_n = 1'b0;
    div_clk = 1'b0;
    bus_write = 1'b0;
    tdc_q = 16'h00ff;
    bus_address = 3'd5;
    bus_data = 8'd0;
    #1 sample;
    fork
      forever #2000 clk = ~clk;
    join_none
    repeat (4) @(posedge clk);
    sample;
    #1 rst_n = 1'b1;

    // a cold start, each register read back
    @(negedge clk);
    bus_write = 1'b1;
    bus_address = 3'd0;
    bus_data = 8'h01;
    @(negedge clk);
    bus_write = 1'b0;
    for (int i = 0; i < 200; i++) begin
      @(negedge clk);
      bus_address = 3'(i % 8);
      div_clk = i[0];
      #1 sample;
    end
    unknowns = $countones(seen);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
