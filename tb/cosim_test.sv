// ==============================================================================
// cosim_test.sv: testbench of the d_cosim shim's outputs and backdoor
// ==============================================================================

`timescale 1ns/1ps

module cosim_test;

  logic [13:0] din = '0;
  wire  [26:0] dout;

  sq_logic_cosim shim (.din, .dout);

  wire [4:0] band     = dout[4:0];
  wire [6:0] dac      = dout[11:5];
  wire [1:0] trim     = dout[13:12];
  wire       inj_en   = dout[14];
  wire       locked   = dout[17];
  wire       cal_fail = dout[19];
  wire [5:0] sd       = dout[25:20];
  wire       balanced = dout[26];

  // ----------------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------------

  always #20 din[0] = ~din[0];
  always #5  din[2] = ~din[2];

  // ----------------------------------------------------------------------------
  // Detector
  // ----------------------------------------------------------------------------

  // Until tracking the crossing sits 0.3 ps after the null of code 45 with a
  // dither of +0.7, 0 and -0.7 ps in turn, which the balance check's
  // alternating codes do not follow in step. From tracking on,
  // the detector repeats a 16-update pattern of pattern_early early
  // decisions, so that every 32 consecutive decisions hold twice as many.
  localparam real SD_STEP = 1.26;
  localparam int  TARGET  = 45;

  int dither_phase  = 0;
  bit early_held    = 1'b0;
  bit patterned     = 1'b0;
  int pattern_early = 8;
  int pattern_index = 0;

  always @(posedge din[0]) begin
    logic early;
    #2;
    dither_phase = (dither_phase + 1) % 3;
    if (patterned) begin
      early         = pattern_index < pattern_early;
      pattern_index = (pattern_index + 1) % 16;
    end else begin
      early = SD_STEP * TARGET + 0.3 + 0.7 * (dither_phase - 1) < SD_STEP * sd;
    end
    din[9]  = early_held || early;
    din[10] = early_held || early;
  end

  // ----------------------------------------------------------------------------
  // Reference of the balance flag
  // ----------------------------------------------------------------------------

  // The logic's state and decision are taken half a cycle before each edge,
  // where the shim reads them. The window opens at the edge after the balance
  // check starts and counts every decision of the check and of tracking.
  bit [31:0] window_ref   = '0;
  int        decided_ref  = 0;
  bit        opened_ref   = 1'b0;
  bit        expected     = 1'b0;
  bit        early_now, checking_now, trimming_now, tracking_now;

  always @(negedge din[0]) begin
    early_now    = shim.u_logic.early;
    checking_now = shim.u_logic.u_null.checking;
    trimming_now = shim.u_logic.state == shim.u_logic.SEQ_NULL_TRIM;
    tracking_now = shim.u_logic.tracking;
  end

  always @(posedge din[0]) begin
    if (din[1]) begin
      if (opened_ref && (trimming_now || tracking_now)) begin
        window_ref  = {window_ref[30:0], early_now};
        decided_ref = decided_ref + 1;
        if (decided_ref >= 32 && tracking_now && $countones(window_ref) >= 14
            && $countones(window_ref) <= 18)
          expected = 1'b1;
      end
      if (trimming_now && checking_now) opened_ref = 1'b1;
    end
  end

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------

  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  int fraction;
  int sum;
  int check_at;
  int track_at;
  int balanced_at;
  int cycle;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("frac=%d", fraction)) fraction = 0;
    if (!$value$plusargs("pattern=%d", pattern_early)) pattern_early = 8;
    early_held = $test$plusargs("held");
    din[11] = 1'b1;
    din[12] = 1'b1;

    // presets from the plusargs on the outputs at reset release
    #110;
    din[1] = 1'b1;
    #1;
    check(band == 5'd7 && trim == 2'd2 && sd == 6'd32 && !balanced && !cal_fail,
          $sformatf("presets band %0d trim %0d sd %0d", band, trim, sd));

    // the null lock holds the DAC at the preset code and fraction
    @(posedge din[0]);
    #1;
    check(shim.u_logic.state == shim.u_logic.SEQ_NULL_LOCK && inj_en, "null lock entered");
    sum = 0;
    repeat (32) begin
      sum += dac;
      @(posedge din[0]);
      #1;
    end
    // the first code is loaded without a carry, the other 31 carry the fraction
    check(sum - 32 * 52 == 31 * fraction / 64,
          $sformatf("DAC sum %0d over the null lock for fraction %0d", sum, fraction));

    // trim, its balance check, tracking and the balance flag
    check_at    = -1;
    track_at    = -1;
    balanced_at = -1;
    for (cycle = 0; cycle < 400; cycle++) begin
      @(posedge din[0]);
      #1;
      if (check_at < 0 && shim.u_logic.u_null.checking) check_at = cycle;
      if (track_at < 0 && shim.u_logic.state == shim.u_logic.SEQ_TRACK) begin
        track_at  = cycle;
        patterned = 1'b1;
        check(!balanced, "balanced low at the end of the trim");
      end
      if (balanced && balanced_at < 0) balanced_at = cycle;
      check(!(balanced_at >= 0 && !balanced), "balanced falls again");
      check(balanced == expected, $sformatf("balanced %0d against the reference %0d", balanced,
                                            expected));
    end

    if (early_held) begin
      check(cal_fail && !locked && balanced_at < 0 && sd == 6'd32,
            $sformatf("early held: cal_fail %0d balanced at %0d sd %0d", cal_fail, balanced_at,
                      sd));
    end else begin
      check(check_at > 0 && track_at > check_at && sd == 6'(TARGET) && !cal_fail,
            $sformatf("trim to sd %0d, check at %0d, tracking at %0d", sd, check_at, track_at));
      // a full window of the pattern holds twice its early count, so 7 to 9 balance by the
      // time the check's calls have left it
      if (pattern_early >= 7 && pattern_early <= 9)
        check(balanced_at >= check_at + 32 && balanced_at <= track_at + 34,
              $sformatf("pattern %0d/16: balanced %0d cycles after the check", pattern_early,
                        balanced_at - check_at));
      else
        check(balanced_at < 0 || balanced_at >= check_at + 32,
              $sformatf("pattern %0d/16: balanced at %0d", pattern_early, balanced_at));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
