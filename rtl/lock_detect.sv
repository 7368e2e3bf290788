module lock_detect #(
  parameter int LOCK_CODES = 32,
  parameter int LOCK_LIMIT = 2,
  parameter int STEP_CYCLES = 64
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              armed,
  input  logic              error_valid,
  input  logic signed [4:0] error,
  input  logic              saturated,
  input  logic              recovering,
  input  logic              stepped,
  input  logic              rail_stuck,
  input  logic [5:0]        fine,
  output logic              locked,
  output logic              lost,
  output logic              stepping
);

  localparam int STEP_BITS = $clog2(STEP_CYCLES + 1);

  logic [5:0]           close;
  logic [7:0]           history;
  logic [STEP_BITS-1:0] since_step;
  logic                 near, at_rail, saturation_loss, rail_loss;
  logic [3:0]           saturated_codes;

  assign near = error_valid && !saturated && error <= 5'(LOCK_LIMIT) && error >= -5'(LOCK_LIMIT);
  assign at_rail = fine == 6'd0 || fine == 6'd63;

  always_comb begin
    saturated_codes = '0;
    for (int i = 0; i < 8; i++)
      saturated_codes = saturated_codes + {3'b0, history[i]};
  end

  // four saturated codes in eight, held off while a band step is taken up;
  // a rail at an end band, or one still there 64 cycles after a band step
  assign saturation_loss = !recovering && saturated_codes >= 4'd4;
  assign rail_loss = rail_stuck || (since_step == STEP_BITS'(1) && at_rail);
  assign lost = armed && (saturation_loss || rail_loss);
  assign stepping = since_step != '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      close <= '0;
      locked <= 1'b0;
      history <= '0;
      since_step <= '0;
    end else if (!armed || lost) begin
      close <= '0;
      locked <= 1'b0;
      history <= '0;
      since_step <= '0;
    end else begin
      if (!near)
        close <= '0;
      else if (close != 6'(LOCK_CODES))
        close <= close + 6'd1;
      if (close == 6'(LOCK_CODES - 1) && near)
        locked <= 1'b1;
      history <= {history[6:0], error_valid && saturated && !recovering};
      if (stepped)
        since_step <= STEP_BITS'(STEP_CYCLES);
      else if (since_step != '0)
        since_step <= since_step - STEP_BITS'(1);
    end
  end

endmodule
