// Maystim model runs

`timescale 1ns/1ps

module ms_model_bench;

  localparam real LSB_COULOMBS = 200.0e-12;

  logic               CLK, RST_N, STIM, CAL_EN;
  logic        [7:0]  CATH_CODE, ANOD_CODE, PW, IPG;
  logic        [3:0]  BAL_CODE, BURST;
  logic        [1:0]  SAFE_SEL, UNSAFE_SEL;
  logic signed [8:0]  TRIM;
  logic signed [11:0] COUNT;
  logic               SAFE, CAL_DONE, BUSY, FAULT;
  real                V_ELEC, V_CAP;

  ms_channel_model dut (.*);

  // Run settings
  string scenario;
  int    mode;
  logic  calibrate;
  int    cathodic, anodic, last_pulse, limit_us;

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "bench: no +scenario given");
    if (scenario == "calibration") mode = 1;
    else if (scenario == "proof") mode = 2;
    else if (scenario == "recovery") mode = 3;
    else if (scenario == "linearity") mode = 4;
    else $fatal(1, "bench: unknown scenario %s", scenario);
    calibrate = mode == 1;
    if (!$value$plusargs("cath=%d", cathodic)) cathodic = 100;
    if (!$value$plusargs("anod=%d", anodic)) anodic = cathodic;
    if (!$value$plusargs("pulses=%d", last_pulse)) last_pulse = 20;
    if (!$value$plusargs("limit_us=%d", limit_us)) limit_us = 20000;
  end

  // Clock rising at 0.5 us + k, as in the channel deck
  initial begin
    CLK = 1'b0;
    #500;
    forever begin
      CLK = 1'b1;
      #500;
      CLK = 1'b0;
      #500;
    end
  end

  // Pins
  initial begin
    RST_N      = 1'b0;
    STIM       = 1'b0;
    CAL_EN     = 1'b0;
    CATH_CODE  = 8'(cathodic);
    ANOD_CODE  = 8'(anodic);
    PW         = 8'd50;
    IPG        = 8'd0;
    BAL_CODE   = 4'd15;
    BURST      = 4'd8;
    SAFE_SEL   = 2'b00;
    UNSAFE_SEL = 2'b01;
    #1;
    CATH_CODE = 8'(cathodic);
    ANOD_CODE = 8'(anodic);
    CAL_EN    = calibrate;
    #2999;
    RST_N = 1'b1;
  end

  // Pulse charges
  int  pulses;
  real sink_before, source_before, error_lsb;
  realtime anodic_end, first_sample;

  initial begin
    pulses     = 0;
    anodic_end = 0;
  end

  always @(posedge dut.controller.EN_C) begin
    pulses++;
    sink_before   = dut.charge_sink;
    source_before = dut.charge_source;
  end

  always @(negedge dut.controller.EN_A) if (pulses > 0) begin
    anodic_end = $realtime;
    #(100 + dut.shifter_ns);
    error_lsb = (dut.charge_source - source_before + dut.charge_sink - sink_before) / LSB_COULOMBS;
    if ($test$plusargs("verbose"))
      $display("pulse %0d at %0.1f us: TRIM %0d, anodic minus cathodic %0.4f LSB", pulses, $realtime / 1000.0, TRIM,
               error_lsb);
  end

  // Calibration bursts
  int bursts;
  string state_before;

  initial bursts = 0;

  always @(posedge CLK) begin
    #1;
    if (state_before == "DIVIDE" && dut.controller.state.name() != "DIVIDE") begin
      bursts++;
      $display("burst %0d: count %0d trim %0d", bursts, COUNT, TRIM);
    end
    state_before = dut.controller.state.name();
  end

  // Request one pulse when idle
  task automatic stimulate;
    wait (!BUSY);
    #20000;
    @(negedge CLK);
    STIM = 1'b1;
    #1000;
    STIM = 1'b0;
    wait (BUSY);
  endtask

  // Read the residual of a loop
  // Both DACs are off from the clock edge that opens a sample to its strobe, so a start read at the
  // strobe is the start at the edge.
  task automatic residual_after(input realtime start);
    real start_mv;
    if (start > $realtime) #(start - $realtime);
    dut.integrate();
    start_mv = V_CAP * 1.0e3;
    #(start + 150000 - $realtime);
    dut.integrate();
    $display("start_mv = %0.6f", start_mv);
    $display("residual_mv = %0.6f", V_CAP * 1.0e3);
    $display("pull_mv = %0.6f", dut.charge_pull / 100.0e-9 * 1.0e3);
    $display("push_mv = %0.6f", dut.charge_push / 100.0e-9 * 1.0e3);
  endtask

  // Scenarios
  initial begin
    #2;
    case (mode)
      1: begin
        wait (CAL_DONE || FAULT);
        while (pulses < last_pulse && !FAULT) stimulate();
        wait (!BUSY);
        #1000;
        $display("bursts = %0d", bursts);
        $display("trim = %0d", TRIM);
        $display("fault = %0d", FAULT);
        $display("pulses = %0d", pulses);
        if (pulses >= last_pulse) $display("trim_error_lsb = %0.6f", error_lsb);
        else $display("calibration: the channel stopped after %0d pulses", pulses);
      end
      2: begin
        #(10200 - $realtime);
        STIM = 1'b1;
        #1000;
        STIM = 1'b0;
        @(negedge dut.controller.EN_A);
        residual_after($realtime + 2000);
        $display("fault = %0d", FAULT);
      end
      3: begin
        @(posedge dut.controller.STROBE);
        first_sample = $realtime - 500;
        residual_after(first_sample);
        $display("fault = %0d", FAULT);
      end
      4: begin
        #100;
        for (int code = 0; code < 256; code++)
          $display("code %0d sink %0.9e source %0.9e", code, dut.sink_amps(8'(code)), dut.source_amps(8'(code)));
      end
    endcase
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #(limit_us * 1000.0);
    $fatal(1, "bench: no result within %0d us", limit_us);
  end

endmodule
