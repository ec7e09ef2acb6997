// ==============================================================================
// sq_logic.sv: start-up, tracking and lock logic of soar-quad
// ==============================================================================

module sq_logic
  import sq_pkg::*;
#(
  parameter logic EARLY_POLARITY = 1'b0,
  parameter logic PAIR_SWAP      = 1'b0
) (
  input  logic        clk_logic,
  input  logic        rst_n,

  input  logic        div20,
  input  logic        j0,
  input  logic        j1,
  input  logic        j2,
  input  logic        j3,
  input  logic        j4,
  input  logic        l2,
  input  logic        e_imq,
  input  logic        e_ipq,
  input  logic        e_i,
  input  logic        sense,
  input  logic        bigger,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  output logic [4:0]  band,
  output logic [6:0]  dac,
  output logic [1:0]  trim,
  output logic [5:0]  sd,
  output logic        inj_en,
  output logic        pd_clear,
  output logic        pd_load,
  output logic        locked,
  output logic        lost,
  output logic        cal_fail
);

  // ----------------------------------------------------------------------------
  // Synchronisers
  // ----------------------------------------------------------------------------

  logic e_imq_sync, e_ipq_sync, e_i_sync;
  logic sense_sync;
  logic bigger_sync;
  logic [5:0] divider_state;

  sq_sync #(.WIDTH(3)) u_sign_sync (
    .clk   (clk_logic),
    .rst_n (rst_n),
    .d     ({e_i, e_ipq, e_imq}),
    .q     ({e_i_sync, e_ipq_sync, e_imq_sync})
  );

  sq_sync #(.WIDTH(1)) u_sense_sync (
    .clk   (clk_logic),
    .rst_n (rst_n),
    .d     (sense),
    .q     (sense_sync)
  );

  sq_sync #(.WIDTH(1)) u_bigger_sync (
    .clk   (clk_logic),
    .rst_n (rst_n),
    .d     (bigger),
    .q     (bigger_sync)
  );

  sq_sync #(.WIDTH(6)) u_state_sync (
    .clk   (clk_logic),
    .rst_n (rst_n),
    .d     ({l2, j4, j3, j2, j1, j0}),
    .q     (divider_state)
  );

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  logic        warm, inject, track, polarity, pair_swap, null_trim;
  logic [4:0]  preset_band;
  logic [6:0]  preset_dac;
  logic [5:0]  preset_fraction;
  logic [1:0]  preset_trim;
  logic [7:0]  window_cold, window_warm, rail_window;
  logic [5:0]  stored_sd;
  logic        stored_sense;
  logic [4:0]  bit_count;
  logic [2:0]  flush;
  logic [2:0]  first_bit;
  logic [4:0]  balance;
  logic [5:0]  null_lock_cycles;
  logic        lost_clear;
  logic        sd_store;
  logic [5:0]  trial_sd;
  logic        tracking;
  logic        trimming;
  logic [12:0] accumulator;
  logic [3:0]  count;

  sq_regs #(
    .EARLY_POLARITY (EARLY_POLARITY),
    .PAIR_SWAP      (PAIR_SWAP)
  ) u_regs (
    .clk_logic       (clk_logic),
    .rst_n           (rst_n),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_we          (reg_we),
    .reg_rdata       (reg_rdata),
    .warm            (warm),
    .inject          (inject),
    .track           (track),
    .polarity        (polarity),
    .pair_swap       (pair_swap),
    .null_trim       (null_trim),
    .preset_band     (preset_band),
    .preset_dac      (preset_dac),
    .preset_fraction (preset_fraction),
    .preset_trim     (preset_trim),
    .window_cold     (window_cold),
    .window_warm     (window_warm),
    .rail_window     (rail_window),
    .stored_sd       (stored_sd),
    .stored_sense    (stored_sense),
    .bit_count       (bit_count),
    .flush           (flush),
    .first_bit       (first_bit),
    .balance         (balance),
    .null_lock_cycles (null_lock_cycles),
    .lost_clear      (lost_clear),
    .sd_store        (sd_store),
    .trimmed_sd      (trial_sd),
    .trimmed_sense   (sense_sync),
    .locked          (locked),
    .lost            (lost),
    .cal_fail        (cal_fail),
    .sense           (sense_sync),
    .tracking        (tracking),
    .bigger          (bigger_sync),
    .trimming        (trimming),
    .accumulator     (accumulator),
    .count           (count),
    .divider_state   (divider_state)
  );

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  typedef enum logic [2:0] {
    SEQ_IDLE,
    SEQ_NULL_LOCK,
    SEQ_NULL_TRIM,
    SEQ_ACQUIRE,
    SEQ_TRACK,
    SEQ_FAIL
  } seq_state_t;

  // The null lock lasts null_lock_cycles (32 by default, 128 reference
  // cycles), so that a start 170 degrees of 2 f0 off has settled within 3 ps
  // at beta 0.075 before the first trim bit is judged.

  // The first update waits for the sign synchroniser to carry a decision made
  // after entry. Acquire ends at the first reversal of the decision. Between
  // acquire updates the sequencer dwells ACQUIRE_DWELL cycles, so that each
  // decision sees the core settled on the previous code: a code step moves the
  // locked phase over about 1/beta (8 to 9) reference cycles, and the decision
  // takes two more clk_logic cycles through the synchroniser. Updating on every
  // cycle ran the code four past the reversal in the settling run (design note
  // "Loop: the warm start's acquire ran past the lock range").
  localparam logic [1:0] SETTLE_CYCLES   = 2'd2;
  localparam logic [4:0] ACQUIRE_UPDATES = 5'd24;
  localparam logic [2:0] ACQUIRE_DWELL   = 3'd3;
  // The first acquire update waits four cycles more: while the injection pulls
  // the phase in from the start, the decision follows the phase and can point
  // away from the frequency error (design note "Loop: the warm start's acquire
  // ran past the lock range").
  localparam logic [2:0] ACQUIRE_FIRST   = 3'd4;

  seq_state_t state;
  logic [5:0] null_lock;
  logic       trim_finished;
  logic       trim_balanced;
  logic       fail;
  logic [1:0] settle;
  logic [4:0] acquire_updates;
  logic [2:0] dwell;
  logic       reversed;
  logic       reversal;
  logic       acquire_step;
  logic       armed;
  logic       acquiring;
  logic       warm_start;
  logic       early;
  logic       last_early;
  logic       inj_reg;
  logic [4:0] band_code;
  logic [1:0] trim_code;
  logic [5:0] sd_code;
  logic       active;

  assign active    = state != SEQ_IDLE;
  assign tracking  = state == SEQ_ACQUIRE || state == SEQ_TRACK;
  assign trimming  = state == SEQ_NULL_LOCK || state == SEQ_NULL_TRIM;
  assign sd_store  = state == SEQ_NULL_TRIM && trim_finished && trim_balanced;
  assign acquiring = state == SEQ_ACQUIRE;
  assign armed     = tracking && settle == SETTLE_CYCLES;

  // Acquire ends without a step once any decision since the last update went
  // against the acquire direction, so a dithering decision that the dwell
  // samples in step cannot read as one direction.
  assign reversal     = acquire_updates != '0 && (reversed || early != last_early);
  assign acquire_step = armed && track && dwell == '0 && !reversal;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      state           <= SEQ_IDLE;
      null_lock       <= '0;
      fail            <= 1'b0;
      settle          <= '0;
      acquire_updates <= '0;
      dwell           <= '0;
      reversed        <= 1'b0;
      last_early      <= 1'b0;
      warm_start      <= 1'b0;
      band_code       <= BAND_RESET;
      trim_code       <= TRIM_RESET;
      sd_code         <= SD_RESET;
      inj_reg         <= 1'b0;
    end else begin
      if (state != SEQ_ACQUIRE && state != SEQ_TRACK) begin
        settle          <= '0;
        acquire_updates <= '0;
        dwell           <= ACQUIRE_FIRST;
        reversed        <= 1'b0;
      end

      case (state)
        SEQ_IDLE: begin
          band_code <= preset_band;
          trim_code <= preset_trim;
          sd_code   <= stored_sd;
          null_lock <= '0;
          inj_reg   <= 1'b0;
          if (warm) begin
            warm_start <= 1'b1;
            inj_reg    <= inject;
            if (null_trim) state <= SEQ_NULL_LOCK;
            else           state <= SEQ_ACQUIRE;
          end
        end
        SEQ_NULL_LOCK: begin
          inj_reg   <= inject;
          null_lock <= null_lock + 6'd1;
          if (null_lock + 6'd1 >= null_lock_cycles)
            state <= SEQ_NULL_TRIM;
        end
        SEQ_NULL_TRIM: begin
          inj_reg <= inject;
          sd_code <= trial_sd;
          if (trim_finished) begin
            // The zero-detuning code and the trimmed null leave nothing for acquire,
            // whose first whole-code step would move the held phase about 10 ps.
            if (trim_balanced) begin
              state <= SEQ_TRACK;
            end else begin
              // An unbalanced trim fails calibration, at a limit of sd or away from it.
              state <= SEQ_FAIL;
              fail  <= 1'b1;
            end
          end
        end
        SEQ_ACQUIRE: begin
          inj_reg <= inject;
          if (settle != SETTLE_CYCLES) begin
            settle <= settle + 2'd1;
          end else begin
            if (acquire_updates != '0 && early != last_early)
              reversed <= 1'b1;
            if (dwell != '0) begin
              dwell <= dwell - 3'd1;
            end else if (track) begin
              if (reversal) begin
                state <= SEQ_TRACK;
              end else begin
                dwell           <= ACQUIRE_DWELL;
                last_early      <= early;
                acquire_updates <= acquire_updates + 5'd1;
                if (acquire_updates + 5'd1 == ACQUIRE_UPDATES)
                  state <= SEQ_TRACK;
              end
            end
          end
        end
        SEQ_TRACK: begin
          inj_reg <= inject;
          if (settle != SETTLE_CYCLES)
            settle <= settle + 2'd1;
        end
        SEQ_FAIL: begin
          inj_reg <= inject;
        end
        default: state <= SEQ_IDLE;
      endcase
    end
  end

  // The codes and the injection enable follow the presets combinationally
  // while idle, so a warm start written before the first clk_logic edge is on
  // the outputs at once.
  logic [6:0] track_code;

  assign band   = active ? band_code  : preset_band;
  assign trim   = active ? trim_code  : preset_trim;
  assign dac    = active ? track_code : preset_dac;
  assign inj_en = active ? inj_reg    : warm && inject;
  assign sd     = state == SEQ_NULL_TRIM ? trial_sd : active ? sd_code : stored_sd;

  assign pd_clear = 1'b0;
  assign pd_load  = 1'b0;
  assign cal_fail = fail;

  // ----------------------------------------------------------------------------
  // Null trim
  // ----------------------------------------------------------------------------

  sq_null u_null (
    .clk_logic (clk_logic),
    .rst_n     (rst_n),
    .run       (state == SEQ_NULL_TRIM),
    .early     (early),
    .preset_sd (stored_sd),
    .first_bit (first_bit),
    .bit_count (bit_count),
    .flush     (flush),
    .balance   (balance),
    .sd        (trial_sd),
    .finished  (trim_finished),
    .balanced  (trim_balanced)
  );

  // ----------------------------------------------------------------------------
  // Tracking
  // ----------------------------------------------------------------------------

  logic at_rail;

  assign early = sq_early(e_imq_sync, e_ipq_sync, e_i_sync, sense_sync, pair_swap, polarity);

  sq_track u_track (
    .clk_logic       (clk_logic),
    .rst_n           (rst_n),
    .load            (!active),
    .preset          (preset_dac),
    .preset_fraction (preset_fraction),
    .update          (acquiring ? acquire_step : armed && track),
    .coarse          (acquiring),
    .early           (early),
    .accumulator     (accumulator),
    .code            (track_code),
    .at_rail         (at_rail)
  );

  // ----------------------------------------------------------------------------
  // Count and lock
  // ----------------------------------------------------------------------------

  logic slip;
  logic counting;

  sq_count u_count (
    .clk_logic (clk_logic),
    .rst_n     (rst_n),
    .div20     (div20),
    .arm       (armed),
    .running   (counting),
    .count     (count),
    .slip      (slip)
  );

  sq_lock u_lock (
    .clk_logic   (clk_logic),
    .rst_n       (rst_n),
    .run         (armed),
    .counting    (counting),
    .code        (accumulator[12:6]),
    .at_rail     (at_rail),
    .slip        (slip),
    .window      (warm_start ? window_warm : window_cold),
    .rail_window (rail_window),
    .lost_clear  (lost_clear),
    .locked      (locked),
    .lost        (lost)
  );

endmodule
