// ==============================================================================
// sq_logic_cosim.sv: d_cosim wrapper of sq_logic for ngspice
// ==============================================================================

`timescale 1ps/1ps

module sq_logic_cosim (
  input  wire [13:0] din,
  output wire [19:0] dout
);

  wire [4:0] band;
  wire [6:0] dac;
  wire [1:0] trim;
  wire       inj_en, pd_clear, pd_load, locked, lost, cal_fail;

  sq_logic u_logic (
    .clk_logic (din[0]),
    .rst_n     (din[1]),
    .div20     (din[2]),
    .j0        (din[3]),
    .j1        (din[4]),
    .j2        (din[5]),
    .j3        (din[6]),
    .j4        (din[7]),
    .l2        (din[8]),
    .e_imq     (din[9]),
    .e_ipq     (din[10]),
    .e_i       (din[11]),
    .sense     (din[12]),
    .bigger    (din[13]),
    .reg_addr  (4'd0),
    .reg_wdata (16'd0),
    .reg_we    (1'b0),
    .reg_rdata (),
    .band      (band),
    .dac       (dac),
    .trim      (trim),
    .inj_en    (inj_en),
    .pd_clear  (pd_clear),
    .pd_load   (pd_load),
    .locked    (locked),
    .lost      (lost),
    .cal_fail  (cal_fail)
  );

  assign dout = {cal_fail, lost, locked, pd_load, pd_clear, inj_en, trim, dac, band};

  // ----------------------------------------------------------------------------
  // Warm-start backdoor
  // ----------------------------------------------------------------------------

  // Test shim only: the plusargs +band= +dac= +trim= +polarity= +pair_swap= and
  // +warm are written straight into the preset and control registers as reset
  // is released, because the loop run has no register port driver.
  integer value;

  always @(posedge din[1]) begin
    if ($value$plusargs("band=%d", value))      u_logic.u_regs.preset_band = value[4:0];
    if ($value$plusargs("dac=%d", value))       u_logic.u_regs.preset_dac  = value[6:0];
    if ($value$plusargs("trim=%d", value))      u_logic.u_regs.preset_trim = value[1:0];
    if ($value$plusargs("polarity=%d", value))  u_logic.u_regs.polarity    = value[0];
    if ($value$plusargs("pair_swap=%d", value)) u_logic.u_regs.pair_swap   = value[0];
    if ($test$plusargs("warm"))                 u_logic.u_regs.warm        = 1'b1;
  end

endmodule
