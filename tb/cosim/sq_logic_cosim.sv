// ==============================================================================
// sq_logic_cosim.sv: d_cosim wrapper of sq_logic for ngspice
// ==============================================================================

`timescale 1ps/1ps

module sq_logic_cosim (
  input  wire [13:0] din,
  output wire [26:0] dout
);

  wire [4:0] band;
  wire [6:0] dac;
  wire [1:0] trim;
  wire [5:0] sd;
  wire       inj_en, pd_clear, pd_load, locked, lost, cal_fail;
  reg        balanced;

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
    .sd        (sd),
    .inj_en    (inj_en),
    .pd_clear  (pd_clear),
    .pd_load   (pd_load),
    .locked    (locked),
    .lost      (lost),
    .cal_fail  (cal_fail)
  );

  assign dout = {balanced, sd, cal_fail, lost, locked, pd_load, pd_clear, inj_en, trim, dac, band};

  // ----------------------------------------------------------------------------
  // Warm-start backdoor
  // ----------------------------------------------------------------------------

  // Test shim only: the plusargs are written straight into the preset and
  // control registers as reset is released, because the loop run has no
  // register port driver. +dac without +frac gives fraction 0.
  integer value;

  always @(posedge din[1]) begin
    if ($value$plusargs("band=%d", value))      u_logic.u_regs.preset_band     = value[4:0];
    if ($value$plusargs("dac=%d", value))       u_logic.u_regs.preset_dac      = value[6:0];
    if ($value$plusargs("frac=%d", value))      u_logic.u_regs.preset_fraction = value[5:0];
    if ($value$plusargs("trim=%d", value))      u_logic.u_regs.preset_trim     = value[1:0];
    if ($value$plusargs("sd=%d", value))        u_logic.u_regs.stored_sd       = value[5:0];
    if ($value$plusargs("polarity=%d", value))  u_logic.u_regs.polarity        = value[0];
    if ($value$plusargs("pair_swap=%d", value)) u_logic.u_regs.pair_swap       = value[0];
    if ($value$plusargs("bitcount=%d", value))  u_logic.u_regs.bit_count       = value[4:0];
    if ($value$plusargs("flush=%d", value))     u_logic.u_regs.flush           = value[2:0];
    if ($value$plusargs("firstbit=%d", value))  u_logic.u_regs.first_bit       = value[2:0];
    if ($value$plusargs("balance=%d", value))   u_logic.u_regs.balance         = value[4:0];
    if ($value$plusargs("nulllock=%d", value))  u_logic.u_regs.null_lock_cycles = value[5:0];
    if ($test$plusargs("nulltrim"))             u_logic.u_regs.null_trim       = 1'b1;
    if ($test$plusargs("warm"))                 u_logic.u_regs.warm            = 1'b1;
  end

  // ----------------------------------------------------------------------------
  // Balance after the null trim
  // ----------------------------------------------------------------------------

  // Bench output only: balanced rises once the last 32 decisions from the
  // null trim's balance check on hold early and late within 4 of each other,
  // with the trim passed and the logic tracking, and then stays high. The
  // check alternates the two codes round the null, so its decisions already
  // show the trimmed null.
  reg [31:0] decisions;
  reg [31:0] window;
  reg [5:0]  decided;
  reg        trimmed;

  // ivlng starts rst_n at 0 with no falling edge, so the flags start cleared
  initial begin
    decisions = 32'd0;
    decided   = 6'd0;
    trimmed   = 1'b0;
    balanced  = 1'b0;
  end

  always @(posedge din[0] or negedge din[1]) begin
    if (!din[1]) begin
      decisions <= 32'd0;
      decided   <= 6'd0;
      trimmed   <= 1'b0;
      balanced  <= 1'b0;
    end else begin
      if (u_logic.state == u_logic.SEQ_NULL_TRIM && u_logic.u_null.checking)
        trimmed <= 1'b1;
      if (trimmed && (u_logic.state == u_logic.SEQ_NULL_TRIM || u_logic.tracking)) begin
        window     = {decisions[30:0], u_logic.early};
        decisions <= window;
        if (decided != 6'd32)
          decided <= decided + 6'd1;
        if (decided >= 6'd31 && u_logic.tracking && $countones(window) >= 14
            && $countones(window) <= 18)
          balanced <= 1'b1;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Trace
  // ----------------------------------------------------------------------------

  reg [8*9-1:0] state_name;

  always @* begin
    case (u_logic.state)
      u_logic.SEQ_IDLE:      state_name = "idle";
      u_logic.SEQ_NULL_LOCK: state_name = "null_lock";
      u_logic.SEQ_NULL_TRIM: state_name = "null_trim";
      u_logic.SEQ_ACQUIRE:   state_name = "acquire";
      u_logic.SEQ_TRACK:     state_name = "track";
      u_logic.SEQ_FAIL:      state_name = "fail";
      default:               state_name = "unknown";
    endcase
  end

  // +trace writes the trace to standard output. +tracefilePATH writes it to a
  // file of its own, flushed every line, because under ngspice the simulator's
  // own messages split lines of standard output. The path follows the name
  // without an equals sign, which ngspice would read as a parameter.
  reg          trace;
  integer      trace_file;
  reg [8*512-1:0] trace_path;

  initial begin
    trace      = $test$plusargs("trace");
    trace_file = 0;
    if ($value$plusargs("tracefile%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "cannot open the trace file");
    end
  end

  always @(posedge din[0]) begin
    if (trace && din[1])
      $display("sq_trace t=%0d state=%0s sd=%0d early=%0d acc=%0d locked=%0d cal_fail=%0d",
               $time, state_name, sd, u_logic.early, u_logic.accumulator, locked, cal_fail);
    if (trace_file != 0 && din[1]) begin
      $fdisplay(trace_file,
                "sq_trace t=%0d state=%0s sd=%0d early=%0d acc=%0d locked=%0d cal_fail=%0d",
                $time, state_name, sd, u_logic.early, u_logic.accumulator, locked, cal_fail);
      $fflush(trace_file);
    end
  end

endmodule
