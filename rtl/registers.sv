module registers (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       bus_write,
  input  logic [2:0] bus_address,
  input  logic [7:0] bus_data,
  output logic [7:0] read_data,

  output logic       enable,
  output logic       override,
  output logic       restart,
  output logic       warm_start,
  output logic       ratio_p,
  output logic [1:0] ratio_s,
  output logic [4:0] band_code,
  output logic [5:0] fine_code,
  output logic [7:0] gain,
  output logic       ratio_written,

  input  logic [4:0] band_in_use,
  input  logic [5:0] fine_in_use,
  input  logic [7:0] gain_in_use,
  input  logic       locked,
  input  logic       lock_lost,
  input  logic       band_fail,
  input  logic       cal_fail,
  input  logic [2:0] state
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] RATIO = 3'd1;
  localparam logic [2:0] BAND = 3'd2;
  localparam logic [2:0] FINE = 3'd3;
  localparam logic [2:0] GAIN = 3'd4;
  localparam logic [2:0] STATUS = 3'd5;

  logic [4:0] ratio;
  logic       lock_lost_seen;
  logic       write_error;
  logic       ratio_refused, gain_refused;

  assign ratio_refused = bus_data < 8'd12 || bus_data > 8'd16;
  assign gain_refused = bus_data < 8'd12 || bus_data > 8'd80;

  // restart and ratio_written are one-cycle pulses; restart reads back as zero
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      override <= 1'b0;
      restart <= 1'b0;
      ratio_written <= 1'b0;
      warm_start <= 1'b0;
      ratio <= 5'd14;
      band_code <= 5'd16;
      fine_code <= 6'd32;
      gain <= 8'd32;
    end else begin
      restart <= bus_write && bus_address == CTRL && bus_data[2];
      ratio_written <= bus_write && bus_address == RATIO && !ratio_refused;
      if (bus_write) begin
        case (bus_address)
          CTRL: begin
            enable <= bus_data[0];
            override <= bus_data[1];
            warm_start <= bus_data[3];
          end
          RATIO: if (!ratio_refused) ratio <= bus_data[4:0];
          BAND: band_code <= bus_data[4:0];
          FINE: fine_code <= bus_data[5:0];
          GAIN: if (!gain_refused) gain <= bus_data;
          default: ;
        endcase
      end
    end
  end

  // sticky flags, cleared by writing one to their STATUS bit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_lost_seen <= 1'b0;
      write_error <= 1'b0;
    end else begin
      if (lock_lost)
        lock_lost_seen <= 1'b1;
      else if (bus_write && bus_address == STATUS && bus_data[1])
        lock_lost_seen <= 1'b0;

      if (bus_write && ((bus_address == RATIO && ratio_refused) ||
                        (bus_address == GAIN && gain_refused)))
        write_error <= 1'b1;
      else if (bus_write && bus_address == STATUS && bus_data[4])
        write_error <= 1'b0;
    end
  end

  assign ratio_p = ratio[4];
  assign ratio_s = ratio[1:0];

  always_comb begin
    case (bus_address)
      CTRL: read_data = {4'b0, warm_start, 1'b0, override, enable};
      RATIO: read_data = {3'b0, ratio};
      BAND: read_data = {3'b0, band_in_use};
      FINE: read_data = {2'b0, fine_in_use};
      GAIN: read_data = gain_in_use;
      STATUS: read_data = {state, write_error, cal_fail, band_fail, lock_lost_seen, locked};
      default: read_data = 8'b0;
    endcase
  end

endmodule
