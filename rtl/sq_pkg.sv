// ==============================================================================
// sq_pkg.sv: register map and decisions of the logic
// ==============================================================================

package sq_pkg;

  // ----------------------------------------------------------------------------
  // Register addresses
  // ----------------------------------------------------------------------------

  localparam logic [3:0] ADDR_CTRL        = 4'd0;
  localparam logic [3:0] ADDR_BAND        = 4'd1;
  localparam logic [3:0] ADDR_DAC         = 4'd2;
  localparam logic [3:0] ADDR_TRIM        = 4'd3;
  localparam logic [3:0] ADDR_WINDOW_COLD = 4'd4;
  localparam logic [3:0] ADDR_WINDOW_WARM = 4'd5;
  localparam logic [3:0] ADDR_RAIL_WINDOW = 4'd6;
  localparam logic [3:0] ADDR_SD          = 4'd7;
  localparam logic [3:0] ADDR_STATUS      = 4'd8;
  localparam logic [3:0] ADDR_CODE        = 4'd9;
  localparam logic [3:0] ADDR_COUNT       = 4'd10;
  localparam logic [3:0] ADDR_NULL_TRIM   = 4'd11;
  localparam logic [3:0] ADDR_NULL_LOCK   = 4'd12;

  // control bits
  localparam int CTRL_WARM      = 0;
  localparam int CTRL_INJECT    = 1;
  localparam int CTRL_TRACK     = 2;
  localparam int CTRL_POLARITY  = 3;
  localparam int CTRL_PAIR_SWAP = 4;
  localparam int CTRL_NULL_TRIM = 5;

  // DAC fields
  localparam int DAC_FRACTION_LSB = 8;

  // sample-delay fields
  localparam int SD_SENSE = 8;

  // null trim fields
  localparam int NULL_TRIM_COUNT_LSB   = 0;
  localparam int NULL_TRIM_FLUSH_LSB   = 5;
  localparam int NULL_TRIM_FIRST_LSB   = 8;
  localparam int NULL_TRIM_BALANCE_LSB = 11;

  // status bits
  localparam int STATUS_LOCKED   = 0;
  localparam int STATUS_LOST     = 1;
  localparam int STATUS_CAL_FAIL = 2;
  localparam int STATUS_SENSE    = 3;
  localparam int STATUS_TRACKING = 4;
  localparam int STATUS_BIGGER   = 5;
  localparam int STATUS_TRIMMING = 6;

  // ----------------------------------------------------------------------------
  // Reset values
  // ----------------------------------------------------------------------------

  localparam logic [4:0] BAND_RESET        = 5'd16;
  localparam logic [6:0] DAC_RESET         = 7'd64;
  localparam logic [5:0] FRACTION_RESET    = 6'd0;
  localparam logic [5:0] SD_RESET          = 6'd32;
  localparam logic [1:0] TRIM_RESET        = 2'd1;
  localparam logic [7:0] WINDOW_COLD_RESET = 8'd64;
  localparam logic [7:0] WINDOW_WARM_RESET = 8'd16;
  localparam logic [7:0] RAIL_WINDOW_RESET = 8'd64;
  localparam logic [4:0] BIT_COUNT_RESET   = 5'd16;
  localparam logic [2:0] FLUSH_RESET       = 3'd2;
  localparam logic [2:0] FIRST_BIT_RESET   = 3'd5;
  localparam logic [4:0] BALANCE_RESET     = 5'd16;
  localparam logic [5:0] NULL_LOCK_RESET   = 6'd32;

  // ----------------------------------------------------------------------------
  // Tracking decision
  // ----------------------------------------------------------------------------

  // Early means the core is ahead of the injection. The lock point is the zero
  // of I-Q in one quadrature sense and of I+Q in the other, and that pair's sign
  // flips between the two lock points of a core period, so e_i is folded in.
  function automatic logic sq_early(input logic e_imq,
                                    input logic e_ipq,
                                    input logic e_i,
                                    input logic sense,
                                    input logic pair_swap,
                                    input logic polarity);
    logic e_pair;
    e_pair = (sense ^ pair_swap) ? e_imq : e_ipq;
    return ~(e_pair ^ e_i) ^ polarity;
  endfunction

endpackage
