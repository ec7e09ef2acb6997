// ==============================================================================
// sq_track.sv: bang-bang tracking accumulator and DAC dither
// ==============================================================================

module sq_track (
  input  logic        clk_logic,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  preset,
  input  logic [5:0]  preset_fraction,
  input  logic        update,
  input  logic        coarse,
  input  logic        early,
  output logic [12:0] accumulator,
  output logic [6:0]  code,
  output logic        at_rail
);

  // ----------------------------------------------------------------------------
  // Accumulator
  // ----------------------------------------------------------------------------

  // Seven integer bits over six fractional bits: one fractional LSB an update
  // while tracking, one whole LSB while acquiring. Early lowers the code,
  // because the core frequency rises with it.
  localparam logic [12:0] ACCUMULATOR_MAX = 13'h1fff;

  logic [12:0] step;

  assign step = coarse ? 13'd64 : 13'd1;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= {sq_pkg::DAC_RESET, sq_pkg::FRACTION_RESET};
    end else if (load) begin
      accumulator <= {preset, preset_fraction};
    end else if (update) begin
      if (early)
        accumulator <= accumulator > step ? accumulator - step : '0;
      else
        accumulator <= ACCUMULATOR_MAX - accumulator > step ? accumulator + step
                                                            : ACCUMULATOR_MAX;
    end
  end

  assign at_rail = accumulator[12:6] == 7'd0 || accumulator[12:6] == 7'd127;

  // ----------------------------------------------------------------------------
  // First-order sigma-delta on the LSB
  // ----------------------------------------------------------------------------

  logic [5:0] residue;
  logic [6:0] residue_sum;
  logic [7:0] code_sum;

  assign residue_sum = {1'b0, residue} + {1'b0, accumulator[5:0]};
  assign code_sum    = {1'b0, accumulator[12:6]} + {7'd0, residue_sum[6]};

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      code    <= sq_pkg::DAC_RESET;
    end else if (load) begin
      residue <= '0;
      code    <= preset;
    end else begin
      residue <= residue_sum[5:0];
      code    <= code_sum[7] ? 7'd127 : code_sum[6:0];
    end
  end

endmodule
