// ==============================================================================
// sq_null.sv: sample-delay null trim by successive approximation
// ==============================================================================

module sq_null (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       run,
  input  logic       early,
  input  logic [5:0] preset_sd,
  input  logic [2:0] first_bit,
  input  logic [4:0] bit_count,
  input  logic [2:0] flush,
  input  logic [4:0] balance,
  output logic [5:0] sd,
  output logic       finished,
  output logic       balanced
);

  // ----------------------------------------------------------------------------
  // Trial code
  // ----------------------------------------------------------------------------

  // Bits above the first bit keep the preset. The trial sets the bit under
  // test and clears the bits below it.
  logic [2:0] start_bit;
  logic [5:0] below_start;
  logic [5:0] start_sd;

  assign start_bit   = first_bit > 3'd5 ? 3'd5 : first_bit;
  assign below_start = (6'd2 << start_bit) - 6'd1;
  assign start_sd    = (preset_sd & ~below_start) | (6'd1 << start_bit);

  // ----------------------------------------------------------------------------
  // Decisions
  // ----------------------------------------------------------------------------

  // Every clk_logic cycle is one update. The first flush updates of a bit or
  // of the balance check are not counted, because they were decided before
  // the new code reached the detector.
  logic       checking;
  logic       upper;
  logic [5:0] code;
  logic [2:0] bit_index;
  logic [5:0] position;
  logic [5:0] early_count;
  logic [5:0] length;
  logic       counted;
  logic       last;
  logic [5:0] early_total;
  logic [6:0] twice_early;
  logic [5:0] least;

  assign length      = {3'd0, flush} + {1'b0, checking ? balance : bit_count};
  assign counted     = position >= {3'd0, flush};
  assign last        = position + 6'd1 >= length;
  assign early_total = early_count + {5'd0, counted && early};
  assign twice_early = {early_total, 1'b0};
  assign least       = balance[4:3] == 2'd0 ? 6'd1 : {4'd0, balance[4:3]};

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      checking    <= 1'b0;
      bit_index   <= sq_pkg::FIRST_BIT_RESET;
      position    <= '0;
      early_count <= '0;
      code        <= sq_pkg::SD_RESET;
      upper       <= 1'b0;
      finished    <= 1'b0;
      balanced    <= 1'b0;
    end else if (!run) begin
      checking    <= 1'b0;
      bit_index   <= start_bit;
      position    <= '0;
      early_count <= '0;
      code        <= start_sd;
      upper       <= 1'b0;
      finished    <= 1'b0;
      balanced    <= 1'b0;
    end else if (!finished) begin
      upper       <= checking && !upper;
      position    <= last ? '0 : position + 6'd1;
      early_count <= last ? '0 : early_total;
      if (last && !checking) begin
        // More early than late means that the cores cross before the sample
        // instant, so the sample is too late and the bit is cleared.
        if (twice_early > {2'd0, bit_count})
          code[bit_index] <= 1'b0;
        if (bit_index == 3'd0) begin
          checking <= 1'b1;
        end else begin
          code[bit_index - 3'd1] <= 1'b1;
          bit_index            <= bit_index - 3'd1;
        end
      end else if (last) begin
        // The check alternates the trimmed code with the next one up, so a null
        // between them gives both calls, in a share that depends on where the
        // null lies and on the noise. Each call must make an eighth of the check.
        finished <= 1'b1;
        balanced <= early_total >= least && {1'b0, balance} - {1'b0, early_total} >= {1'b0, least};
      end
    end
  end

  // The balance check alternates the code with the next one up, so a null
  // between the two reads balanced whatever the noise at the detector, and a
  // null outside them, as at a limit of the trim, reads one-sided.
  assign sd = code + {5'd0, upper && code != 6'd63 && !finished};

endmodule
