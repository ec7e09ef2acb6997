// ==============================================================================
// sq_track.sv: bang-bang tracking accumulator and DAC dither
// ==============================================================================

module sq_track (
  input  logic        clk_logic,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  preset,
  input  logic        update,
  input  logic        coarse,
  input  logic        early,
  output logic [10:0] accumulator,
  output logic [6:0]  code,
  output logic        at_rail
);

  // ----------------------------------------------------------------------------
  // Accumulator
  // ----------------------------------------------------------------------------

  // Seven integer bits over four fractional bits: one fractional LSB an update
  // while tracking, one whole LSB while acquiring. Early lowers the code,
  // because the core frequency rises with it.
  localparam logic [10:0] ACCUMULATOR_MAX = 11'h7ff;

  logic [10:0] step;

  assign step = coarse ? 11'd16 : 11'd1;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= {sq_pkg::DAC_RESET, 4'h0};
    end else if (load) begin
      accumulator <= {preset, 4'h0};
    end else if (update) begin
      if (early)
        accumulator <= accumulator > step ? accumulator - step : '0;
      else
        accumulator <= ACCUMULATOR_MAX - accumulator > step ? accumulator + step
                                                            : ACCUMULATOR_MAX;
    end
  end

  assign at_rail = accumulator[10:4] == 7'd0 || accumulator[10:4] == 7'd127;

  // ----------------------------------------------------------------------------
  // First-order sigma-delta on the LSB
  // ----------------------------------------------------------------------------

  logic [3:0] residue;
  logic [4:0] residue_sum;
  logic [7:0] code_sum;

  assign residue_sum = {1'b0, residue} + {1'b0, accumulator[3:0]};
  assign code_sum    = {1'b0, accumulator[10:4]} + {7'd0, residue_sum[4]};

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      code    <= sq_pkg::DAC_RESET;
    end else if (load) begin
      residue <= '0;
      code    <= preset;
    end else begin
      residue <= residue_sum[3:0];
      code    <= code_sum[7] ? 7'd127 : code_sum[6:0];
    end
  end

endmodule
