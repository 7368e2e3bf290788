module loop_filter #(
  // gains in 2^-10 fine LSB per TDC code at GAIN = 32, for G = 0.7 code per LSB
  parameter int ALPHA_TRACK = 140,   // tracking: 5.5 MHz bandwidth, 1.3 dB peaking
  parameter int RHO_TRACK = 3,
  parameter int ALPHA_ACQUIRE = 280, // acquisition: 14.6 MHz, stable to 4.9 times nominal G
  parameter int RHO_ACQUIRE = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic [5:0]        load_code,
  input  logic              tracking,
  input  logic [7:0]        gain,
  input  logic              error_valid,
  input  logic signed [4:0] error,
  input  logic              saturated,
  output logic [5:0]        fine
);

  localparam int FRACTION = 10;
  localparam int WIDTH = 20;
  localparam logic signed [WIDTH-1:0] CEILING = WIDTH'((64 << FRACTION) - 1);
  localparam logic signed [WIDTH-1:0] TOP_CODE = WIDTH'(63);

  // coefficient * gain/32 * error, rounded half away from zero to 2^-10
  function automatic logic signed [WIDTH-1:0] path_term(
    input logic [11:0]       coefficient,
    input logic [7:0]        scale,
    input logic signed [4:0] value
  );
    logic [3:0]              magnitude;
    logic signed [WIDTH-1:0] rounded;
    magnitude = value < 0 ? 4'(-value) : 4'(value);
    rounded = $signed(WIDTH'(({12'b0, coefficient} * {16'b0, scale} * {20'b0, magnitude} + 24'd16) >> 5));
    return value < 0 ? -rounded : rounded;
  endfunction

  logic signed [WIDTH-1:0] integrator;
  logic [FRACTION-1:0]     residue;
  logic                    gear;

  logic signed [4:0]       error_used;
  logic                    hold;
  logic signed [WIDTH-1:0] proportional_old, proportional_new, integral;
  logic signed [WIDTH-1:0] integrator_sum, integrator_next, output_sum, code;
  logic [5:0]              fine_next;

  // paths of the gear in use and of the requested gear
  always_comb begin
    error_used = error_valid ? error : 5'sd0;
    hold = gear && error_valid && saturated;
    proportional_old = path_term(gear ? 12'(ALPHA_TRACK) : 12'(ALPHA_ACQUIRE), gain, error_used);
    proportional_new = path_term(tracking ? 12'(ALPHA_TRACK) : 12'(ALPHA_ACQUIRE), gain, error_used);
    integral = hold ? '0 : path_term(gear ? 12'(RHO_TRACK) : 12'(RHO_ACQUIRE), gain, error_used);
  end

  // a positive error (DCO fast) lowers the code; at a gear change the
  // integrator takes the proportional step, so fine does not jump
  always_comb begin
    integrator_sum = integrator - integral - (proportional_old - proportional_new);
    if (integrator_sum < 0)
      integrator_next = '0;
    else if (integrator_sum > CEILING)
      integrator_next = CEILING;
    else
      integrator_next = integrator_sum;
  end

  // first-order delta-sigma on the fraction; the updated integrator is used
  // so that the integral path adds no cycle of latency
  always_comb begin
    output_sum = integrator_next - proportional_new + $signed({{(WIDTH-FRACTION){1'b0}}, residue});
    code = output_sum >>> FRACTION;
    if (code < 0)
      fine_next = '0;
    else if (code > TOP_CODE)
      fine_next = 6'd63;
    else
      fine_next = 6'(code);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= WIDTH'(32 << FRACTION);
      residue <= '0;
      fine <= 6'd32;
      gear <= 1'b1;
    end else if (load) begin
      integrator <= $signed({{(WIDTH-FRACTION-6){1'b0}}, load_code, {FRACTION{1'b0}}});
      residue <= '0;
      fine <= load_code;
      gear <= tracking;
    end else begin
      integrator <= integrator_next;
      residue <= output_sum[FRACTION-1:0];
      fine <= fine_next;
      gear <= tracking;
    end
  end

endmodule
