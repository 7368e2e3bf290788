`timescale 1ps / 1ps

// The routed netlist in zero delay, driven by the loop model's port trace from
// reset on, so that every pin's activity over the locked window can be dumped.
// Each output is compared with the model's just before the next change of the
// inputs, by which time both have settled. The model's outputs at time 0 are
// left out: its flops take reset only at the first clock edge, the cells' at once.
module replay;

  reg         ref_clk, rst_n, div_clk, bus_write;
  reg  [15:0] tdc_q;
  reg  [2:0]  bus_address;
  reg  [7:0]  bus_data;
  wire [7:0]  read_data;
  wire [4:0]  band;
  wire [5:0]  fine;
  wire        dco_en, div_rst, ratio_p, locked;
  wire [1:0]  ratio_s;

  goujon_logic dut (.*);

  reg  [7:0]  model_read_data;
  reg  [4:0]  model_band;
  reg  [5:0]  model_fine;
  reg         model_dco_en, model_div_rst, model_ratio_p, model_locked;
  reg  [1:0]  model_ratio_s;

  reg         ref_clk_next, rst_n_next, div_clk_next, bus_write_next;
  reg  [15:0] tdc_q_next;
  reg  [2:0]  bus_address_next;
  reg  [7:0]  bus_data_next, model_next_read_data;
  reg  [4:0]  model_next_band;
  reg  [5:0]  model_next_fine;
  reg         model_next_dco_en, model_next_div_rst, model_next_ratio_p, model_next_locked;
  reg  [1:0]  model_next_ratio_s;

  reg  [1023:0] stimulus, vcd;
  integer       file, fields, mismatches, compared;
  reg  [63:0]   at, held_at, from, to;

  task compare;
    begin
      compared = compared + 1;
      if ({read_data, band, fine, dco_en, div_rst, ratio_p, ratio_s, locked} !==
          {model_read_data, model_band, model_fine, model_dco_en, model_div_rst, model_ratio_p,
           model_ratio_s, model_locked}) begin
        mismatches = mismatches + 1;
        if (mismatches <= 10)
          $display("mismatch at %0d ps: band %b fine %b locked %b, model %b %b %b", $time, band, fine,
                   locked, model_band, model_fine, model_locked);
      end
    end
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("vcd=%s", vcd) ||
        !$value$plusargs("from=%d", from) || !$value$plusargs("to=%d", to)) begin
      $display("replay: needs +stimulus=FILE +vcd=FILE +from=PS +to=PS");
      $finish;
    end
    file = $fopen(stimulus, "r");
    if (file == 0) begin
      $display("replay: cannot read %0s", stimulus);
      $finish;
    end
    mismatches = 0;
    compared = 0;
    held_at = 0;

    // the dump starts at the window's first edge
    fork
      begin
        #(from);
        $dumpfile(vcd);
        $dumpvars(2, dut);
      end
    join_none

    forever begin
      fields = $fscanf(file, "%d %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b\n", at, ref_clk_next,
                       rst_n_next, tdc_q_next, div_clk_next, bus_write_next, bus_address_next,
                       bus_data_next, model_next_read_data, model_next_band, model_next_fine,
                       model_next_dco_en, model_next_div_rst, model_next_ratio_p, model_next_ratio_s,
                       model_next_locked);
      if (fields != 16 || at > to) begin
        if (fields != 16 && !$feof(file)) begin
          $display("replay: unreadable line in %0s", stimulus);
          mismatches = mismatches + 1;
        end
        #(to - $time);
        $display("replay_compared = %0d", compared);
        $display("replay_mismatches = %0d", mismatches);
        $dumpflush;
        $finish;
      end
      #(at - $time);
      if (held_at > 0) compare;
      held_at = at;
      {ref_clk, rst_n, tdc_q, div_clk, bus_write, bus_address, bus_data} =
        {ref_clk_next, rst_n_next, tdc_q_next, div_clk_next, bus_write_next, bus_address_next,
         bus_data_next};
      {model_read_data, model_band, model_fine, model_dco_en, model_div_rst, model_ratio_p,
       model_ratio_s, model_locked} =
        {model_next_read_data, model_next_band, model_next_fine, model_next_dco_en,
         model_next_div_rst, model_next_ratio_p, model_next_ratio_s, model_next_locked};
    end
  end

endmodule
