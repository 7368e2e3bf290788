`timescale 1ps / 1ps

// d_cosim hands the first node of each vector to its most significant bit,
// so the vectors are ascending to keep node k on bit k
/* verilator lint_off ASCRANGE */
module goujon_cosim (
  input  wire [0:30] in,
  output wire [0:16] out
);
/* verilator lint_on ASCRANGE */

  wire [15:0] tdc_q;
  wire [7:0]  read_data;

  /* verilator lint_off UNUSEDSIGNAL */
  wire [7:0]  unused_read = read_data;
  /* verilator lint_on UNUSEDSIGNAL */

  genvar i;
  for (i = 0; i < 16; i++) begin : tdc_bits
    assign tdc_q[i] = in[2 + i];
  end

  goujon_logic logic_top (
    .ref_clk(in[0]),
    .rst_n(in[18]),
    .tdc_q,
    .div_clk(in[1]),
    .bus_write(in[19]),
    .bus_address({in[22], in[21], in[20]}),
    .bus_data({in[30], in[29], in[28], in[27], in[26], in[25], in[24], in[23]}),
    .read_data,
    .band({out[4], out[3], out[2], out[1], out[0]}),
    .fine({out[10], out[9], out[8], out[7], out[6], out[5]}),
    .dco_en(out[11]),
    .div_rst(out[12]),
    .ratio_p(out[13]),
    .ratio_s({out[15], out[14]}),
    .locked(out[16])
  );

endmodule
