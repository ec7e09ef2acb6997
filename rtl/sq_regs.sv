// ==============================================================================
// sq_regs.sv: register block on clk_logic
// ==============================================================================

module sq_regs
  import sq_pkg::*;
#(
  parameter logic EARLY_POLARITY = 1'b0,
  parameter logic PAIR_SWAP      = 1'b0
) (
  input  logic        clk_logic,
  input  logic        rst_n,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  // control and presets
  output logic        warm,
  output logic        inject,
  output logic        track,
  output logic        polarity,
  output logic        pair_swap,
  output logic        null_trim,
  output logic [4:0]  preset_band,
  output logic [6:0]  preset_dac,
  output logic [5:0]  preset_fraction,
  output logic [1:0]  preset_trim,
  output logic [7:0]  window_cold,
  output logic [7:0]  window_warm,
  output logic [7:0]  rail_window,
  output logic [5:0]  stored_sd,
  output logic        stored_sense,
  output logic [4:0]  bit_count,
  output logic [2:0]  flush,
  output logic [2:0]  first_bit,
  output logic [4:0]  balance,
  output logic [5:0]  null_lock_cycles,
  output logic        lost_clear,

  // null trim result
  input  logic        sd_store,
  input  logic [5:0]  trimmed_sd,
  input  logic        trimmed_sense,

  // status and readback
  input  logic        locked,
  input  logic        lost,
  input  logic        cal_fail,
  input  logic        sense,
  input  logic        tracking,
  input  logic        bigger,
  input  logic        trimming,
  input  logic [12:0] accumulator,
  input  logic [3:0]  count,
  input  logic [5:0]  divider_state
);

  // ----------------------------------------------------------------------------
  // Writes
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      warm        <= 1'b0;
      inject      <= 1'b1;
      track       <= 1'b1;
      polarity    <= EARLY_POLARITY;
      pair_swap       <= PAIR_SWAP;
      null_trim       <= 1'b0;
      preset_band     <= BAND_RESET;
      preset_dac      <= DAC_RESET;
      preset_fraction <= FRACTION_RESET;
      preset_trim     <= TRIM_RESET;
      window_cold     <= WINDOW_COLD_RESET;
      window_warm     <= WINDOW_WARM_RESET;
      rail_window     <= RAIL_WINDOW_RESET;
      stored_sd       <= SD_RESET;
      stored_sense    <= 1'b0;
      bit_count       <= BIT_COUNT_RESET;
      flush           <= FLUSH_RESET;
      first_bit       <= FIRST_BIT_RESET;
      null_lock_cycles <= NULL_LOCK_RESET;
      balance         <= BALANCE_RESET;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL: begin
          warm      <= reg_wdata[CTRL_WARM];
          inject    <= reg_wdata[CTRL_INJECT];
          track     <= reg_wdata[CTRL_TRACK];
          polarity  <= reg_wdata[CTRL_POLARITY];
          pair_swap <= reg_wdata[CTRL_PAIR_SWAP];
          null_trim <= reg_wdata[CTRL_NULL_TRIM];
        end
        ADDR_BAND: preset_band <= reg_wdata[4:0];
        ADDR_DAC: begin
          preset_dac      <= reg_wdata[6:0];
          preset_fraction <= reg_wdata[DAC_FRACTION_LSB +: 6];
        end
        ADDR_TRIM:        preset_trim <= reg_wdata[1:0];
        ADDR_WINDOW_COLD: window_cold <= reg_wdata[7:0];
        ADDR_WINDOW_WARM: window_warm <= reg_wdata[7:0];
        ADDR_RAIL_WINDOW: rail_window <= reg_wdata[7:0];
        ADDR_SD: begin
          stored_sd    <= reg_wdata[5:0];
          stored_sense <= reg_wdata[SD_SENSE];
        end
        ADDR_NULL_TRIM: begin
          bit_count <= reg_wdata[NULL_TRIM_COUNT_LSB +: 5];
          flush     <= reg_wdata[NULL_TRIM_FLUSH_LSB +: 3];
          first_bit <= reg_wdata[NULL_TRIM_FIRST_LSB +: 3];
          balance   <= reg_wdata[NULL_TRIM_BALANCE_LSB +: 5];
        end
        ADDR_NULL_LOCK: null_lock_cycles <= reg_wdata[5:0];
        default: ;
      endcase
    end else if (sd_store) begin
      stored_sd    <= trimmed_sd;
      stored_sense <= trimmed_sense;
    end
  end

  // lost is cleared by writing a one to its status bit
  assign lost_clear = reg_we && reg_addr == ADDR_STATUS && reg_wdata[STATUS_LOST];

  // ----------------------------------------------------------------------------
  // Reads
  // ----------------------------------------------------------------------------

  logic [15:0] read_value;

  always_comb begin
    read_value = '0;
    case (reg_addr)
      ADDR_CTRL: begin
        read_value[CTRL_WARM]      = warm;
        read_value[CTRL_INJECT]    = inject;
        read_value[CTRL_TRACK]     = track;
        read_value[CTRL_POLARITY]  = polarity;
        read_value[CTRL_PAIR_SWAP] = pair_swap;
        read_value[CTRL_NULL_TRIM] = null_trim;
      end
      ADDR_BAND: read_value[4:0] = preset_band;
      ADDR_DAC: begin
        read_value[6:0]                   = preset_dac;
        read_value[DAC_FRACTION_LSB +: 6] = preset_fraction;
      end
      ADDR_TRIM:        read_value[1:0]  = preset_trim;
      ADDR_WINDOW_COLD: read_value[7:0]  = window_cold;
      ADDR_WINDOW_WARM: read_value[7:0]  = window_warm;
      ADDR_RAIL_WINDOW: read_value[7:0]  = rail_window;
      ADDR_SD: begin
        read_value[5:0]      = stored_sd;
        read_value[SD_SENSE] = stored_sense;
      end
      ADDR_STATUS: begin
        read_value[STATUS_LOCKED]   = locked;
        read_value[STATUS_LOST]     = lost;
        read_value[STATUS_CAL_FAIL] = cal_fail;
        read_value[STATUS_SENSE]    = sense;
        read_value[STATUS_TRACKING] = tracking;
        read_value[STATUS_BIGGER]   = bigger;
        read_value[STATUS_TRIMMING] = trimming;
      end
      ADDR_CODE: read_value[12:0] = accumulator;
      ADDR_COUNT: begin
        read_value[3:0]  = count;
        read_value[13:8] = divider_state;
      end
      ADDR_NULL_TRIM: begin
        read_value[NULL_TRIM_COUNT_LSB +: 5]   = bit_count;
        read_value[NULL_TRIM_FLUSH_LSB +: 3]   = flush;
        read_value[NULL_TRIM_FIRST_LSB +: 3]   = first_bit;
        read_value[NULL_TRIM_BALANCE_LSB +: 5] = balance;
      end
      ADDR_NULL_LOCK: read_value[5:0] = null_lock_cycles;
      default: ;
    endcase
  end

  // read data follows the address by one clk_logic cycle
  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= read_value;
  end

endmodule
