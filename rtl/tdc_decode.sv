module tdc_decode (
  input  logic [15:0]       q,
  output logic signed [4:0] error,
  output logic              saturated
);

  logic [4:0] ones;
  logic       trailing;

  // count ones so that a bubble costs one code, never a wrap
  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + {4'b0, q[i]};
  end

  // ones at the late taps only are the divider pulse's falling edge, which
  // reads near code 8 with its slope reversed; it is taken as late and saturated
  assign trailing = !q[0] && q[15];

  assign error = trailing ? -5'sd8 : $signed(ones - 5'd8);
  assign saturated = ones == 5'd0 || ones == 5'd16 || trailing;

endmodule
