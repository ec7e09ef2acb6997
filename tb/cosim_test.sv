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

  // Until acquire the crossing sits 0.3 ps after the null of code 45 with an
  // alternating 0.7 ps dither, as in the null trim test. From acquire on,
  // the detector repeats a 16-update pattern of pattern_early early
  // decisions, so that every 32 consecutive decisions hold twice as many.
  localparam real SD_STEP = 1.26;
  localparam int  TARGET  = 45;

  bit dither_phase  = 1'b0;
  bit early_held    = 1'b0;
  bit patterned     = 1'b0;
  int pattern_early = 8;
  int pattern_index = 0;

  always @(posedge din[0]) begin
    logic early;
    #2;
    dither_phase = ~dither_phase;
    if (patterned) begin
      early         = pattern_index < pattern_early;
      pattern_index = (pattern_index + 1) % 16;
    end else begin
      early = SD_STEP * TARGET + 0.3 + (dither_phase ? 0.7 : -0.7) < SD_STEP * sd;
    end
    din[9]  = early_held || early;
    din[10] = early_held || early;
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
  int acquire_at;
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

    // trim, then acquire and the balance flag
    acquire_at  = -1;
    balanced_at = -1;
    for (cycle = 0; cycle < 400; cycle++) begin
      @(posedge din[0]);
      #1;
      if (acquire_at < 0 && shim.u_logic.state == shim.u_logic.SEQ_ACQUIRE) begin
        acquire_at = cycle;
        patterned  = 1'b1;
        check(!balanced, "balanced low at the end of the trim");
      end
      if (balanced && balanced_at < 0) balanced_at = cycle;
      check(!(balanced_at >= 0 && !balanced), "balanced falls again");
    end

    if (early_held) begin
      check(cal_fail && !locked && balanced_at < 0 && sd == 6'd32,
            $sformatf("early held: cal_fail %0d balanced at %0d sd %0d", cal_fail, balanced_at,
                      sd));
    end else begin
      check(acquire_at > 0 && sd == 6'(TARGET) && !cal_fail,
            $sformatf("trim to sd %0d, acquire at %0d", sd, acquire_at));
      // every 32 decisions hold twice the pattern's early count, so 7 to 9 balance
      if (pattern_early >= 7 && pattern_early <= 9)
        check(balanced_at - acquire_at >= 32 && balanced_at - acquire_at <= 34,
              $sformatf("pattern %0d/16: balanced %0d cycles after acquire", pattern_early,
                        balanced_at - acquire_at));
      else
        check(balanced_at < 0,
              $sformatf("pattern %0d/16: balanced at %0d", pattern_early, balanced_at));
      if (pattern_early == 8)
        check(balanced_at - acquire_at == 32,
              $sformatf("even pattern: balanced %0d cycles after acquire",
                        balanced_at - acquire_at));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
