// ==============================================================================
// sq_count.sv: div20 Gray counter and count-slip check
// ==============================================================================

module sq_count #(
  parameter logic [3:0] EXPECTED = 4'd4
) (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       div20,
  input  logic       arm,
  output logic       running,
  output logic [3:0] count,
  output logic       slip
);

  // ----------------------------------------------------------------------------
  // div20 domain
  // ----------------------------------------------------------------------------

  // Reset is released on div20 itself, so the counter leaves reset cleanly.
  logic [1:0] div20_reset;
  logic       div20_rst_n;

  always_ff @(posedge div20 or negedge rst_n) begin
    if (!rst_n) div20_reset <= '0;
    else        div20_reset <= {div20_reset[0], 1'b1};
  end

  assign div20_rst_n = div20_reset[1];

  logic [3:0] binary;
  logic [3:0] binary_next;
  logic [3:0] gray;

  assign binary_next = binary + 4'd1;

  always_ff @(posedge div20 or negedge div20_rst_n) begin
    if (!div20_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // ----------------------------------------------------------------------------
  // Crossing to clk_logic
  // ----------------------------------------------------------------------------

  // running follows the release of the div20 domain's reset, one cycle behind
  // the Gray code, so a divider that starts late raises no false slip.
  logic       released;
  logic [3:0] gray_sync;

  sq_sync #(.WIDTH(1)) u_release_sync (
    .clk   (clk_logic),
    .rst_n (rst_n),
    .d     (div20_rst_n),
    .q     (released)
  );

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) running <= 1'b0;
    else        running <= released;
  end

  sq_sync #(.WIDTH(4)) u_gray_sync (
    .clk   (clk_logic),
    .rst_n (rst_n),
    .d     (gray),
    .q     (gray_sync)
  );

  assign count[3] = gray_sync[3];
  assign count[2] = ^gray_sync[3:2];
  assign count[1] = ^gray_sync[3:1];
  assign count[0] = ^gray_sync[3:0];

  // ----------------------------------------------------------------------------
  // Slip check
  // ----------------------------------------------------------------------------

  // The error sums the sampled counts against EXPECTED counts a cycle. A div20
  // edge close to the sample can read one count early or late, so an error of
  // one either way is allowed. A real slip keeps growing.
  logic        [3:0] count_last;
  logic        [3:0] difference;
  logic signed [5:0] error;
  logic signed [5:0] error_next;

  assign difference = count - count_last;
  assign error_next = error + $signed({2'b00, difference}) - $signed({2'b00, EXPECTED});

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      count_last <= '0;
      error      <= '0;
      slip       <= 1'b0;
    end else begin
      count_last <= count;
      if (!arm || !running) begin
        error <= '0;
        slip  <= 1'b0;
      end else if (error_next > 6'sd1 || error_next < -6'sd1) begin
        error <= '0;
        slip  <= 1'b1;
      end else begin
        error <= error_next;
        slip  <= 1'b0;
      end
    end
  end

endmodule
