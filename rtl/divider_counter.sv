module divider_counter #(
  parameter int WIDTH = 6
) (
  input  logic       div_clk,
  input  logic       ref_clk,
  input  logic       rst_n,
  output logic [2:0] cycle_edges,
  output logic       late_edge
);

  logic [WIDTH-1:0] count, gray;
  logic [WIDTH-1:0] rise_meta, rise_sync, fall_meta, fall_sync;
  logic [WIDTH-1:0] rising, falling, falling_last, difference;

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] value);
    logic [WIDTH-1:0] binary;
    binary[WIDTH-1] = value[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ value[i];
    return binary;
  endfunction

  // divider clock domain; only the Gray register crosses
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= count + WIDTH'(1);
      gray <= (count + WIDTH'(1)) ^ ((count + WIDTH'(1)) >> 1);
    end
  end

  // two-flop synchronisers sampling on each reference edge; the falling
  // sample resolves for half a cycle before its second flop
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_meta <= '0;
      rise_sync <= '0;
      fall_sync <= '0;
      falling_last <= '0;
    end else begin
      rise_meta <= gray;
      rise_sync <= rise_meta;
      fall_sync <= fall_meta;
      falling_last <= falling;
    end
  end

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      fall_meta <= '0;
    else
      fall_meta <= gray;
  end

  // a window runs from one falling reference edge to the next, so the
  // edge compared at a rising reference edge sits in its middle
  assign rising = to_binary(rise_sync);
  assign falling = to_binary(fall_sync);
  assign difference = falling - falling_last;
  assign cycle_edges = difference > WIDTH'(7) ? 3'd7 : difference[2:0];
  assign late_edge = falling != rising;

endmodule
