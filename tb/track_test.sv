// ==============================================================================
// track_test.sv: self-checking testbench of tracking and lock
// ==============================================================================

`timescale 1ns/1ps

module track_test;

  import sq_pkg::*;

  logic        clk_logic = 1'b0;
  logic        rst_n     = 1'b0;
  logic        div20     = 1'b0;
  logic [4:0]  johnson   = '0;
  logic        l2        = 1'b0;
  logic        e_imq     = 1'b0;
  logic        e_ipq     = 1'b0;
  logic        e_i       = 1'b1;
  logic        sense     = 1'b1;
  logic        bigger    = 1'b0;
  logic [3:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we    = 1'b0;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [6:0]  dac;
  logic [1:0]  trim;
  logic [5:0]  sd;
  logic        inj_en, pd_clear, pd_load, locked, lost, cal_fail;

  sq_logic dut (
    .clk_logic, .rst_n, .div20,
    .j0 (johnson[0]), .j1 (johnson[1]), .j2 (johnson[2]), .j3 (johnson[3]), .j4 (johnson[4]),
    .l2, .e_imq, .e_ipq, .e_i, .sense, .bigger,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .band, .dac, .trim, .sd, .inj_en, .pd_clear, .pd_load, .locked, .lost, .cal_fail
  );

  // ----------------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------------

  localparam real CLK_PERIOD = 40.0;

  always #(CLK_PERIOD / 2) clk_logic = ~clk_logic;

  // div20 edges are placed on an absolute grid with optional jitter, so that
  // the edges can be put right on the clk_logic sampling edge.
  real div20_period = 10.0;
  real div20_offset = 3.0;
  real div20_jitter = 0.0;
  bit  div20_stopped = 1'b0;
  int  seed         = 17;

  initial begin
    real edge_time;
    real offset;
    real jitter;
    edge_time = div20_offset;
    offset    = div20_offset;
    forever begin
      jitter = div20_jitter * ($itor($urandom(seed) % 2001) / 1000.0 - 1.0);
      #(edge_time + jitter - $realtime);
      if (!div20_stopped) div20 = ~div20;
      edge_time = edge_time + div20_period / 2.0 + div20_offset - offset;
      offset    = div20_offset;
      seed      = seed + 1;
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

  // early and late as the detector shows them in sense 1 at the e_i = 1 lock point
  task automatic hold_early;
    sense = 1'b1;
    e_i   = 1'b1;
    e_imq = 1'b1;
  endtask

  task automatic hold_late;
    sense = 1'b1;
    e_i   = 1'b1;
    e_imq = 1'b0;
  endtask

  // dithering about the lock point, one update early and the next late
  logic alternate = 1'b0;

  always @(negedge clk_logic) if (alternate) e_imq = ~e_imq;

  task automatic warm_start(input logic [6:0] dac_code);
    reset_dut();
    write_reg(ADDR_BAND, 16'd9);
    write_reg(ADDR_DAC,  {9'd0, dac_code});
    write_reg(ADDR_TRIM, 16'd3);
    write_reg(ADDR_CTRL, 16'h0007);
  endtask

  logic [15:0] value;
  logic [12:0] accumulator_before;
  logic [6:0]  dac_before;
  int          locked_at;
  int          sum;

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // warm start, lock after the warm window
    alternate = 1'b1;
    warm_start(7'd70);
    check(band == 5'd9 && trim == 2'd3 && dac == 7'd70, "warm codes on the outputs");
    cycles(1);
    check(inj_en == 1'b1, "injection on at once in a warm start");
    locked_at = -1;
    for (int i = 0; i < 40; i++) begin
      @(posedge clk_logic);
      #1;
      if (locked && locked_at < 0) locked_at = i;
    end
    // armed on the second edge after entry, then sixteen updates
    check(locked_at == 1 + 16, $sformatf("locked after the warm window (cycle %0d)", locked_at));
    check(!lost, "no loss while dithering in lock");
    check(dac >= 7'd69 && dac <= 7'd71, "code held while dithering");
    alternate = 1'b0;

    // early held lowers the code by one LSB every 64 updates
    hold_early();
    cycles(4);
    read_reg(ADDR_CODE, value);
    accumulator_before = value[12:0];
    dac_before         = dac;
    cycles(255);
    read_reg(ADDR_CODE, value);
    check(value[12:0] == accumulator_before - 13'd256,
          $sformatf("early held: accumulator %0d after %0d", value[12:0], accumulator_before));
    check(dac <= dac_before - 7'd3, $sformatf("early held: code %0d after %0d", dac, dac_before));

    // late held raises it
    hold_late();
    cycles(4);
    read_reg(ADDR_CODE, value);
    accumulator_before = value[12:0];
    dac_before         = dac;
    cycles(255);
    read_reg(ADDR_CODE, value);
    check(value[12:0] == accumulator_before + 13'd256,
          $sformatf("late held: accumulator %0d after %0d", value[12:0], accumulator_before));
    check(dac >= dac_before + 7'd3, $sformatf("late held: code %0d after %0d", dac, dac_before));

    // the other sense takes early from I+Q, and the other lock point inverts it
    sense = 1'b0;
    e_imq = 1'b0;
    e_ipq = 1'b1;
    e_i   = 1'b0;
    cycles(4);
    read_reg(ADDR_CODE, value);
    accumulator_before = value[12:0];
    cycles(15);
    read_reg(ADDR_CODE, value);
    check(value[12:0] == accumulator_before + 13'd16,
          $sformatf("sense 0, I+Q high at the I low point is late: %0d after %0d",
                    value[12:0], accumulator_before));
    e_i = 1'b1;
    cycles(4);
    read_reg(ADDR_CODE, value);
    accumulator_before = value[12:0];
    cycles(15);
    read_reg(ADDR_CODE, value);
    check(value[12:0] == accumulator_before - 13'd16,
          $sformatf("sense 0, I+Q high at the I high point is early: %0d after %0d",
                    value[12:0], accumulator_before));

    // a warm start acquires at one LSB an update, an update every fourth cycle,
    // until the decision reverses
    hold_early();
    warm_start(7'd70);
    cycles(5);
    dac_before = dac;
    cycles(16);
    check(dac == dac_before - 7'd4, $sformatf("acquire: code %0d after %0d", dac, dac_before));
    hold_late();
    cycles(8);
    read_reg(ADDR_CODE, value);
    accumulator_before = value[12:0];
    cycles(15);
    read_reg(ADDR_CODE, value);
    check(value[12:0] == accumulator_before + 13'd16,
          $sformatf("tracking after the reversal: accumulator %0d after %0d", value[12:0],
                    accumulator_before));

    // sigma-delta mean equals the preset code and fraction over 64 updates,
    // with tracking off so that the accumulator holds
    for (int fraction = 0; fraction < 64; fraction += 21) begin
      reset_dut();
      write_reg(ADDR_DAC,  {2'd0, 6'(fraction), 1'b0, 7'd40});
      write_reg(ADDR_CTRL, 16'h0003);
      cycles(2);
      read_reg(ADDR_CODE, value);
      check(value[12:0] == {7'd40, 6'(fraction)},
            $sformatf("preset fraction %0d in the accumulator %0d", fraction, value[12:0]));
      sum = 0;
      for (int i = 0; i < 64; i++) begin
        @(posedge clk_logic);
        #1;
        sum += dac;
      end
      check(sum == 64 * 40 + fraction,
            $sformatf("dither sum %0d/64 against code 40 and fraction %0d", sum, fraction));
    end

    // div20 edges right on the sampling edge give no false slip
    div20_offset = 0.0;
    div20_jitter = 0.2;
    alternate    = 1'b1;
    warm_start(7'd64);
    cycles(300);
    check(locked && !lost, "no false slip with div20 edges on the sample edge");

    // a fast div20 slips the count
    div20_period = 9.0;
    cycles(12);
    check(lost && !locked, "lost and unlocked on a count slip");
    div20_period = 10.0;
    cycles(4);
    write_reg(ADDR_STATUS, 16'h0002);
    cycles(2);
    check(!lost, "lost cleared by a status write");
    cycles(40);
    check(locked && !lost, "locked again after the slip");
    div20_offset = 3.0;
    div20_jitter = 0.0;
    alternate    = 1'b0;

    // a code at a rail for the rail window is a loss
    warm_start(7'd1);
    hold_early();
    cycles(5 + 16);
    check(!lost, "no loss before the rail window");
    cycles(64);
    check(lost, "lost after 64 updates at the rail");

    // a divider that starts late delays the lock, one that never starts blocks it
    alternate     = 1'b1;
    div20_stopped = 1'b1;
    warm_start(7'd64);
    cycles(15);
    div20_stopped = 1'b0;
    cycles(40);
    check(locked && !lost, "lock without loss when div20 starts late");
    div20_stopped = 1'b1;
    warm_start(7'd64);
    cycles(60);
    check(!locked && !lost, "no lock while div20 is stopped");
    div20_stopped = 1'b0;
    alternate     = 1'b0;

    // cold start stays idle with injection off
    reset_dut();
    cycles(20);
    check(!inj_en && !locked && band == BAND_RESET && dac == DAC_RESET && trim == TRIM_RESET,
          "cold start idle at the reset codes");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $display("FAIL: timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
