// ==============================================================================
// null_trim_test.sv: known-answer testbench of the null lock and null trim
// ==============================================================================

`timescale 1ns/1ps

module null_trim_test;

  import sq_pkg::*;

  logic        clk_logic = 1'b0;
  logic        rst_n     = 1'b0;
  logic        div20     = 1'b0;
  logic        early_in  = 1'b0;
  logic        sense     = 1'b1;
  logic [3:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we    = 1'b0;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [6:0]  dac;
  logic [1:0]  trim;
  logic [5:0]  sd;
  logic        inj_en, pd_clear, pd_load, locked, lost, cal_fail;

  // with e_i high and the default polarity, early is the pair decision of either sense
  sq_logic dut (
    .clk_logic, .rst_n, .div20,
    .j0 (1'b0), .j1 (1'b0), .j2 (1'b0), .j3 (1'b0), .j4 (1'b0), .l2 (1'b0),
    .e_imq (early_in), .e_ipq (early_in), .e_i (1'b1), .sense, .bigger (1'b0),
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .band, .dac, .trim, .sd, .inj_en, .pd_clear, .pd_load, .locked, .lost, .cal_fail
  );

  // ----------------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------------

  localparam real CLK_PERIOD = 40.0;

  always #(CLK_PERIOD / 2) clk_logic = ~clk_logic;
  always #5 div20 = ~div20;

  // ----------------------------------------------------------------------------
  // Detector model
  // ----------------------------------------------------------------------------

  // The null moves 1.26 ps a code with sd. The core crossing is held, and a
  // dither of +-0.7 ps, alternating each update, with 0.15 ps rms of seeded
  // noise stands for the locked phase's own movement, so that a code whose
  // null lies within half a step of the crossing reads balanced.
  localparam real SD_STEP  = 1.26;
  localparam real NULL_AT_ZERO = 100.0;
  localparam real DITHER   = 0.7;
  localparam int  NOISE_FS = 150;

  real crossing     = 0.0;
  bit  early_held   = 1'b0;
  bit  dither_phase = 1'b0;
  int  seed         = 5;

  always @(posedge clk_logic) begin
    real jitter;
    #2;
    dither_phase = ~dither_phase;
    jitter       = (dither_phase ? DITHER : -DITHER) + $dist_normal(seed, 0, NOISE_FS) / 1000.0;
    early_in     = early_held || crossing + jitter < NULL_AT_ZERO + SD_STEP * sd;
  end

  // crossing within a code of the null of code target, offset by delta in ps
  task automatic place_null(input int target, input real delta);
    crossing = NULL_AT_ZERO + SD_STEP * target + delta;
  endtask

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

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_logic);
    #1;
  endtask

  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_logic);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_logic);
    reg_we    = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk_logic);
    reg_addr = address;
    @(negedge clk_logic);
    data = reg_rdata;
  endtask

  task automatic reset_dut;
    rst_n = 1'b0;
    #100;
    @(negedge clk_logic);
    rst_n = 1'b1;
  endtask

  function automatic logic [15:0] trim_setting(input int bit_count, input int flush,
                                               input int first_bit, input int balance);
    return 16'(bit_count << NULL_TRIM_COUNT_LSB | flush << NULL_TRIM_FLUSH_LSB |
               first_bit << NULL_TRIM_FIRST_LSB | balance << NULL_TRIM_BALANCE_LSB);
  endfunction

  // ----------------------------------------------------------------------------
  // One trim
  // ----------------------------------------------------------------------------

  localparam logic [15:0] CTRL_NULL_WARM = 16'h0027;
  localparam int          DAC_CODE       = 52;
  localparam int          DAC_FRACTION   = 19;

  logic [15:0] value;
  int          entered;
  int          trim_started;
  int          trim_ended;
  bit          held;

  // A warm start through the null lock and the null trim. The cycle counts
  // run from the first clk_logic edge after the CTRL write, and held reports
  // whether the accumulator and the injection stayed put until the trim ended.
  task automatic run_trim(input logic [15:0] setting, input logic [5:0] preset_sd,
                          input int limit);
    int cycle;
    reset_dut();
    write_reg(ADDR_NULL_TRIM, setting);
    write_reg(ADDR_SD,   {10'd0, preset_sd});
    write_reg(ADDR_DAC,  16'(DAC_FRACTION << DAC_FRACTION_LSB | DAC_CODE));
    write_reg(ADDR_CTRL, CTRL_NULL_WARM);
    entered      = -1;
    trim_started = -1;
    trim_ended   = -1;
    held         = 1'b1;
    for (cycle = 1; cycle <= limit && trim_ended < 0; cycle++) begin
      @(posedge clk_logic);
      #1;
      if (dut.state == dut.SEQ_NULL_LOCK && entered < 0) entered = cycle;
      if (dut.state == dut.SEQ_NULL_TRIM && trim_started < 0) trim_started = cycle;
      if (dut.state != dut.SEQ_NULL_LOCK && dut.state != dut.SEQ_NULL_TRIM && entered >= 0)
        trim_ended = cycle;
      else if (dut.accumulator != 13'(DAC_CODE << 6 | DAC_FRACTION) || !inj_en || locked)
        held = 1'b0;
    end
  endtask

  // a trim that ends in acquire at the code of the null, stored with the sense
  task automatic expect_found(input int target, input string name);
    check(trim_ended > 0 && !cal_fail, $sformatf("%s: trim ended without cal_fail", name));
    check(held, $sformatf("%s: DAC and injection held through the null lock and trim", name));
    check(int'(sd) >= target - 1 && int'(sd) <= target + 1,
          $sformatf("%s: sd %0d for the null at code %0d", name, sd, target));
    read_reg(ADDR_SD, value);
    check(value[5:0] == sd && value[SD_SENSE] == sense,
          $sformatf("%s: stored sd %0d sense %0d", name, value[5:0], value[SD_SENSE]));
    cycles(60);
    check(locked && !cal_fail && dut.state == dut.SEQ_TRACK,
          $sformatf("%s: locked in track after the trim", name));
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // register defaults and readback
    reset_dut();
    read_reg(ADDR_NULL_TRIM, value);
    check(value == trim_setting(16, 2, 5, 16), $sformatf("null trim defaults 0x%04h", value));
    read_reg(ADDR_SD, value);
    check(value == 16'(SD_RESET), $sformatf("sd reset 0x%04h", value));
    read_reg(ADDR_CODE, value);
    check(value == 16'h1000, $sformatf("accumulator reset 0x%04h", value));
    write_reg(ADDR_SD, 16'h012d);
    read_reg(ADDR_SD, value);
    check(value == 16'h012d, $sformatf("sd 45 with sense 1 read back as 0x%04h", value));
    check(sd == 6'd45, "stored sd on the output while idle");
    write_reg(ADDR_SD, 16'h0013);
    read_reg(ADDR_SD, value);
    check(value == 16'h0013, $sformatf("sd 19 with sense 0 read back as 0x%04h", value));
    write_reg(ADDR_NULL_TRIM, trim_setting(4, 2, 4, 8));
    read_reg(ADDR_NULL_TRIM, value);
    check(value == 16'h4444, $sformatf("bench trim setting read back as 0x%04h", value));
    write_reg(ADDR_DAC, 16'h2a31);
    read_reg(ADDR_DAC, value);
    check(value == 16'h2a31, $sformatf("DAC code and fraction read back as 0x%04h", value));
    write_reg(ADDR_CTRL, 16'h0026);
    read_reg(ADDR_CTRL, value);
    check(value == 16'h0026, $sformatf("null trim control bit read back as 0x%04h", value));

    // null on mid codes, the crossing on either side of the null
    place_null(37, 0.3);
    run_trim(trim_setting(16, 2, 5, 16), 6'd0, 400);
    check(entered == 1, $sformatf("null lock entered at cycle %0d", entered));
    check(trim_started - entered == 32,
          $sformatf("null lock of %0d cycles", trim_started - entered));
    // six bits and the balance check of 18 updates each, and the cycle to acquire
    check(trim_ended - trim_started == 6 * 18 + 18 + 1,
          $sformatf("default trim of %0d cycles", trim_ended - trim_started));
    expect_found(37, "code 37, crossing late");
    place_null(26, -0.3);
    run_trim(trim_setting(16, 2, 5, 16), 6'd63, 400);
    expect_found(26, "code 26, crossing early");

    // the ends of the range
    place_null(0, -0.3);
    run_trim(trim_setting(16, 2, 5, 16), 6'd32, 400);
    expect_found(0, "code 0");
    place_null(63, 0.3);
    run_trim(trim_setting(16, 2, 5, 16), 6'd32, 400);
    expect_found(63, "code 63");

    // the bench setting keeps bit 5 of the preset, and the other sense is stored
    sense = 1'b0;
    place_null(45, 0.3);
    run_trim(trim_setting(4, 2, 4, 8), 6'd32, 400);
    $display("bench setting: null lock %0d cycles, null trim %0d cycles, acquire at cycle %0d",
             trim_started - entered, trim_ended - trim_started, trim_ended);
    check(trim_ended - trim_started == 5 * 6 + 10 + 1,
          $sformatf("bench trim of %0d cycles", trim_ended - trim_started));
    expect_found(45, "bench setting, code 45, sense 0");
    place_null(45, 0.3);
    run_trim(trim_setting(4, 2, 4, 8), 6'd0, 400);
    check(sd == 6'd31 && cal_fail && !locked,
          $sformatf("bench setting below the null: sd %0d at the top of its range", sd));
    sense = 1'b1;

    // early held runs the trim into its limit and fails calibration
    early_held = 1'b1;
    run_trim(trim_setting(16, 2, 5, 16), 6'd32, 400);
    check(trim_ended > 0 && sd == 6'd0 && cal_fail && !locked,
          $sformatf("early held: sd %0d, cal_fail %0d, locked %0d", sd, cal_fail, locked));
    read_reg(ADDR_STATUS, value);
    check(value[STATUS_CAL_FAIL] && !value[STATUS_TRACKING] && !value[STATUS_TRIMMING],
          $sformatf("early held: status 0x%04h", value));
    read_reg(ADDR_SD, value);
    check(value[5:0] == 6'd32, $sformatf("early held: stored sd kept at %0d", value[5:0]));
    read_reg(ADDR_CODE, value);
    cycles(200);
    check(cal_fail && !locked && dut.state == dut.SEQ_FAIL && dut.accumulator == value[12:0],
          "early held: held in failure without tracking");
    early_held = 1'b0;

    // the trimming status bit while the null trim runs
    place_null(20, 0.0);
    reset_dut();
    write_reg(ADDR_CTRL, CTRL_NULL_WARM);
    cycles(40);
    read_reg(ADDR_STATUS, value);
    check(value[STATUS_TRIMMING] && !value[STATUS_TRACKING],
          $sformatf("status 0x%04h while trimming", value));

    // a warm start without the control bit enters acquire at the stored sd
    reset_dut();
    write_reg(ADDR_SD, 16'd23);
    write_reg(ADDR_CTRL, 16'h0007);
    cycles(2);
    check(dut.state == dut.SEQ_ACQUIRE && sd == 6'd23, "warm start without the null trim");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #10ms;
    $display("FAIL: timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
