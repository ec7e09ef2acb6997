// ==============================================================================
// reset_test.sv: unknown outputs of sq_logic after reset
// ==============================================================================

`timescale 1ns/1ps

module reset_test;

  logic        clk_logic = 1'b0;
  logic        rst_n;
  logic        div20, div20_level, div20_flip, j0, j1, j2, j3, j4, l2, e_imq, e_ipq, e_i, sense, bigger;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [6:0]  dac;
  logic [1:0]  trim;
  logic [5:0]  sd;
  logic        inj_en, pd_clear, pd_load, locked, lost, cal_fail;

  sq_logic dut (
    .clk_logic, .rst_n, .div20, .j0, .j1, .j2, .j3, .j4, .l2,
    .e_imq, .e_ipq, .e_i, .sense, .bigger,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .band, .dac, .trim, .sd, .inj_en, .pd_clear, .pd_load, .locked, .lost, .cal_fail
  );

  // ----------------------------------------------------------------------------
  // Inputs and outputs as vectors
  // ----------------------------------------------------------------------------

  localparam int ASYNC_BITS  = 12;
  localparam int INPUT_BITS  = ASYNC_BITS + 21;
  localparam int OUTPUT_BITS = 42;

  logic [INPUT_BITS-1:0]  inputs;
  logic [OUTPUT_BITS-1:0] outputs;

  assign {reg_we, reg_wdata, reg_addr,
          bigger, sense, e_i, e_ipq, e_imq, l2, j4, j3, j2, j1, j0, div20_level} = inputs;
  assign div20   = div20_level ^ div20_flip;
  assign outputs = {reg_rdata, band, dac, trim, sd, inj_en, pd_clear, pd_load, locked, lost, cal_fail};

  int unknowns = 0;
  int checks   = 0;

  task automatic check_outputs(input string when);
    int found;
    found = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    if (found > 0) $display("unknown outputs %b %s", outputs, when);
    unknowns += found;
    checks++;
  endtask

  // ----------------------------------------------------------------------------
  // One pattern
  // ----------------------------------------------------------------------------

  // Reset is applied with the asynchronous inputs unknown, which only the
  // synchronisers see. The pattern is then held through reset release and
  // 24 clk_logic cycles, and the clock is parked low and high.
  task automatic run_pattern(input logic [INPUT_BITS-1:0] pattern, input bit toggle_div20);
    rst_n  = 1'b0;
    inputs = {pattern[INPUT_BITS-1:ASYNC_BITS], {ASYNC_BITS{1'bx}}};
    #1;
    check_outputs("at reset assertion");
    repeat (2) begin
      #20 clk_logic = 1'b1;
      #20 clk_logic = 1'b0;
    end
    check_outputs("in reset");

    inputs     = pattern;
    div20_flip = 1'b0;
    #5 rst_n = 1'b1;
    #1 check_outputs("at reset release");
    for (int cycle = 0; cycle < 24; cycle++) begin
      #14 clk_logic = 1'b1;
      #1  check_outputs($sformatf("after rising edge %0d", cycle));
      if (toggle_div20) begin
        #5 div20_flip = ~div20_flip;
        #10 div20_flip = ~div20_flip;
      end else begin
        #15;
      end
      clk_logic = 1'b0;
      #5 check_outputs($sformatf("after falling edge %0d", cycle));
      if (toggle_div20) div20_flip = ~div20_flip;
    end
    #100 check_outputs("clock parked low");
    clk_logic = 1'b1;
    #100 check_outputs("clock parked high");
    clk_logic = 1'b0;
  endtask

  // ----------------------------------------------------------------------------
  // Patterns
  // ----------------------------------------------------------------------------

  int seed = 2026;

  initial begin
    logic [INPUT_BITS-1:0] pattern;

    rst_n = 1'b0;
    #1 check_outputs("at the first reset");

    run_pattern('0, 1'b0);
    run_pattern('1, 1'b0);
    run_pattern('0, 1'b1);
    run_pattern('1, 1'b1);
    for (int i = 0; i < INPUT_BITS; i++) begin
      run_pattern(INPUT_BITS'(1) << i, 1'b0);
      run_pattern(~(INPUT_BITS'(1) << i), 1'b0);
    end
    for (int i = 0; i < 32; i++) begin
      pattern = {$random(seed), $random(seed)};
      run_pattern(pattern, i[0]);
    end

    $display("reset test: %0d checks of %0d outputs", checks, OUTPUT_BITS);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
