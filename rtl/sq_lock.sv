// ==============================================================================
// sq_lock.sv: lock window and loss of lock
// ==============================================================================

module sq_lock #(
  parameter logic [6:0] TOLERANCE = 7'd3
) (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       run,
  input  logic       counting,
  input  logic [6:0] code,
  input  logic       at_rail,
  input  logic       slip,
  input  logic [7:0] window,
  input  logic [7:0] rail_window,
  input  logic       lost_clear,
  output logic       locked,
  output logic       lost
);

  // ----------------------------------------------------------------------------
  // Lock window
  // ----------------------------------------------------------------------------

  // The window restarts whenever the code leaves the band around its value at
  // the window start, or the count slips or is not yet running.
  logic [6:0] reference;
  logic [6:0] deviation;
  logic [7:0] updates;
  logic       in_window;

  assign deviation = code >= reference ? code - reference : reference - code;
  assign in_window = deviation <= TOLERANCE && !slip && counting;

  // ----------------------------------------------------------------------------
  // Rail timer
  // ----------------------------------------------------------------------------

  logic [7:0] rail_updates;
  logic       rail_timeout;
  logic       loss;

  assign rail_timeout = at_rail && {1'b0, rail_updates} + 9'd1 >= {1'b0, rail_window};
  assign loss         = run && (slip || rail_timeout);

  // ----------------------------------------------------------------------------
  // Flags
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      reference    <= '0;
      updates      <= '0;
      rail_updates <= '0;
      locked       <= 1'b0;
    end else if (!run) begin
      reference    <= code;
      updates      <= '0;
      rail_updates <= '0;
      locked       <= 1'b0;
    end else begin
      if (!in_window) begin
        reference <= code;
        updates   <= '0;
      end else if (updates != 8'hff) begin
        updates <= updates + 8'd1;
      end

      if (!at_rail || rail_timeout) rail_updates <= '0;
      else                          rail_updates <= rail_updates + 8'd1;

      if (loss)
        locked <= 1'b0;
      else if (in_window && {1'b0, updates} + 9'd1 >= {1'b0, window})
        locked <= 1'b1;
    end
  end

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n)          lost <= 1'b0;
    else if (loss)       lost <= 1'b1;
    else if (lost_clear) lost <= 1'b0;
  end

endmodule
