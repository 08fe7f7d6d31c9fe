// Controller bench around the channel model

`timescale 1ns/1ps

module ctrl_model_bench;

  localparam real PERIOD_NS = 1000.0;
  localparam int  MAX_RUNS  = 4096;
  localparam int  OUTPUTS   = 15;

  // Channel pins
  logic               CLK = 1'b0;
  logic               RST_N = 1'b1;
  logic               STIM = 1'b0;
  logic               CAL_EN = 1'b0;
  logic        [7:0]  CATH_CODE = 8'd100;
  logic        [7:0]  ANOD_CODE = 8'd105;
  logic        [7:0]  PW = 8'd50;
  logic        [7:0]  IPG = 8'd0;
  logic        [3:0]  BAL_CODE = 4'd15;
  logic        [3:0]  BURST = 4'd8;
  logic        [1:0]  SAFE_SEL;
  logic        [1:0]  UNSAFE_SEL;
  logic signed [8:0]  TRIM;
  logic signed [11:0] COUNT;
  logic               SAFE, CAL_DONE, BUSY, FAULT;
  real                V_ELEC, V_CAP;

  ms_channel_model dut (.*);

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  // Check bookkeeping
  string scenario;
  int    failures = 0;
  int    passes = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passes++;
      $display("PASS %s", what);
    end else begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // Clock-by-clock watch
  // Each broken rule counts once a clock as a failure, and the first ten are printed.
  bit     reset_seen = 1'b0;
  int     violations = 0;
  longint clock_index = 0;

  task automatic violation(input string what);
    violations++;
    failures++;
    if (violations <= 10) $display("FAIL %s at %0.0f ns", what, $realtime);
  endtask

  always @(negedge RST_N) reset_seen = 1'b1;

  always @(posedge CLK) clock_index++;

  // STROBE is the whole low phase of a clock
  realtime strobe_rise = 0.0;

  always @(posedge dut.controller.STROBE) begin
    strobe_rise = $realtime;
    if (CLK !== 1'b0) violation("STROBE rose outside the clock's low phase");
  end

  always @(negedge dut.controller.STROBE)
    if (RST_N === 1'b1 && $realtime - strobe_rise != PERIOD_NS / 2.0)
      violation($sformatf("STROBE pulse of %0.1f ns", $realtime - strobe_rise));

  always @(negedge CLK) begin
    #3;
    if (reset_seen && RST_N === 1'b1) begin
      if (dut.controller.STROBE && (dut.controller.EN_C || dut.controller.EN_A || dut.controller.PUSH
                                    || dut.controller.PULL))
        violation("STROBE while DAC current flows");
      if (dut.controller.EN_C && dut.controller.EN_A) violation("EN_C and EN_A together");
      if (dut.controller.PUSH && dut.controller.PULL) violation("PUSH and PULL together");
    end
    if (reset_seen && RST_N === 1'b0 && {dut.controller.EN_C, dut.controller.EN_A, dut.controller.PUSH,
                                         dut.controller.PULL, dut.controller.STROBE} !== 5'b00000)
      violation("front end driven during reset");
  end

  // Unknown outputs
  // One bit an output: the controller's seven front-end controls, the six status ports and the two
  // voltages (unknown when not a number).
  function automatic logic [OUTPUTS-1:0] unknown_outputs();
    return {(^dut.controller.D) === 1'bx, (^dut.controller.EN_C) === 1'bx, (^dut.controller.EN_A) === 1'bx,
            (^dut.controller.B) === 1'bx, (^dut.controller.PUSH) === 1'bx, (^dut.controller.PULL) === 1'bx,
            (^dut.controller.STROBE) === 1'bx, (^TRIM) === 1'bx, (^COUNT) === 1'bx, (^SAFE) === 1'bx,
            (^CAL_DONE) === 1'bx, (^BUSY) === 1'bx, (^FAULT) === 1'bx, V_ELEC != V_ELEC, V_CAP != V_CAP};
  endfunction

  // Front-end activity, one run of equal clocks an entry
  // Kinds: C cathodic, A anodic, P pull, U push, S sample (strobe without DAC current), Q quiet.
  byte    log_kind [MAX_RUNS];
  int     log_length [MAX_RUNS];
  int     log_code [MAX_RUNS];
  int     log_count = 0;
  bit     after_anodic = 1'b0;
  longint first_sample_clock = -1;
  longint last_sample_clock = -1;
  real    start_mv = 0.0;
  real    residual_mv = 0.0;
  bit     residual_taken = 1'b0;

  task automatic clear_log();
    log_count = 0;
    first_sample_clock = -1;
    last_sample_clock = -1;
    residual_taken = 1'b0;
  endtask

  always @(negedge CLK) begin : activity
    byte kind;
    int  code;
    #5;
    if (reset_seen && RST_N === 1'b1) begin
      kind = "Q";
      code = 0;
      if (dut.controller.EN_C === 1'b1) begin kind = "C"; code = dut.controller.D; end
      else if (dut.controller.EN_A === 1'b1) begin kind = "A"; code = dut.controller.D; end
      else if (dut.controller.PULL === 1'b1) begin kind = "P"; code = dut.controller.B; end
      else if (dut.controller.PUSH === 1'b1) begin kind = "U"; code = dut.controller.B; end
      else if (dut.controller.STROBE === 1'b1) kind = "S";

      if (log_count > 0 && log_kind[log_count - 1] == kind && log_code[log_count - 1] == code)
        log_length[log_count - 1]++;
      else if (log_count < MAX_RUNS) begin
        log_kind[log_count] = kind;
        log_length[log_count] = 1;
        log_code[log_count] = code;
        log_count++;
      end else
        violation("activity log full");

      // Take the start at the first sample after a pulse, and the residual 150 clocks later
      if (kind == "C" || kind == "A") after_anodic = 1'b1;
      if (kind == "S") begin
        if (after_anodic || first_sample_clock < 0) begin
          first_sample_clock = clock_index;
          start_mv = 1.0e3 * V_CAP;
          residual_taken = 1'b0;
        end
        last_sample_clock = clock_index;
        after_anodic = 1'b0;
      end
      if (first_sample_clock >= 0 && clock_index == first_sample_clock + 150) begin
        residual_mv = 1.0e3 * V_CAP;
        residual_taken = 1'b1;
      end
    end
  end

  // Log queries
  function automatic int runs_of(input byte kind, input int length);
    int total = 0;
    for (int i = 0; i < log_count; i++)
      if (log_kind[i] == kind && (length == 0 || log_length[i] == length)) total++;
    return total;
  endfunction

  function automatic int clocks_of(input byte kind);
    int total = 0;
    for (int i = 0; i < log_count; i++)
      if (log_kind[i] == kind) total += log_length[i];
    return total;
  endfunction

  // Runs of a kind whose length or code differs from the given ones (0 allows any length)
  function automatic int runs_not(input byte kind, input int length, input int code);
    int total = 0;
    for (int i = 0; i < log_count; i++)
      if (log_kind[i] == kind && ((length != 0 && log_length[i] != length) || log_code[i] != code)) total++;
    return total;
  endfunction

  function automatic int first_run(input byte kind);
    for (int i = 0; i < log_count; i++)
      if (log_kind[i] == kind) return i;
    return -1;
  endfunction

  function automatic string log_text(input int limit);
    string text = "";
    for (int i = 0; i < log_count && i < limit; i++)
      text = {text, $sformatf(" %c%0d", log_kind[i], log_length[i])};
    return {text, log_count > limit ? " ..." : ""};
  endfunction

  // Stimulus
  task automatic wait_clocks(input int clocks);
    repeat (clocks) @(posedge CLK);
  endtask

  task automatic apply_reset();
    @(negedge CLK);
    #100 RST_N = 1'b0;
    wait_clocks(3);
    #300 RST_N = 1'b1;
  endtask

  // Poll BUSY at mid-cycle, where it is stable
  task automatic wait_idle(input int limit, input string what);
    int waited = 0;
    @(negedge CLK);
    while (BUSY !== 1'b0 && waited < limit) begin
      @(negedge CLK);
      waited++;
    end
    check(BUSY === 1'b0, $sformatf("%s ends within %0d clocks (%0d)", what, limit, waited));
  endtask

  task automatic power_up(input int limit);
    apply_reset();
    wait_idle(limit, "start-up");
  endtask

  // Hold STIM low across one rising edge first, because a request is taken only after STIM was seen low
  task automatic fire();
    @(negedge CLK);
    STIM = 1'b0;
    @(negedge CLK);
    STIM = 1'b1;
    fork
      @(posedge BUSY or posedge FAULT);
      wait_clocks(20);
    join_any
    disable fork;
    @(negedge CLK);
    STIM = 1'b0;
  endtask

  real before_mv = 0.0;

  task automatic pulse(input int limit, input string what);
    clear_log();
    before_mv = 1.0e3 * V_CAP;
    fire();
    wait_idle(limit, what);
    $display("log:%s", log_text(24));
  endtask

  // Check one pulse's phases: cathodic, gap, anodic, two settling clocks, then a sample
  task automatic check_shape(input int width, input int gap, input int cathodic, input int anodic);
    int i;
    i = first_run("C");
    check(i >= 0 && i + 3 < log_count && log_length[i] == width && log_code[i] == cathodic
          && (gap == 0 || (log_kind[i + 1] == "Q" && log_length[i + 1] == gap))
          && log_kind[i + 1 + (gap != 0)] == "A" && log_length[i + 1 + (gap != 0)] == width
          && log_code[i + 1 + (gap != 0)] == anodic
          && log_kind[i + 2 + (gap != 0)] == "Q" && log_length[i + 2 + (gap != 0)] == 2
          && log_kind[i + 3 + (gap != 0)] == "S",
          $sformatf("C%0d at %0d, gap %0d, A%0d at %0d, 2 settling clocks, a sample (%s)",
                    width, cathodic, gap, width, anodic, log_text(6)));
  endtask

  // Window edges of the selects, in mV
  function automatic real safe_edge();
    case (SAFE_SEL)
      2'd0:    return 2.5;
      2'd1:    return 3.0;
      2'd2:    return 4.0;
      default: return 5.0;
    endcase
  endfunction

  function automatic real unsafe_edge();
    case (UNSAFE_SEL)
      2'd0:    return 6.0;
      2'd1:    return 8.0;
      2'd2:    return 10.0;
      default: return 12.0;
    endcase
  endfunction

  // Reference loop from the first sample: bursts outside the unsafe window, steps between the windows,
  // (BAL_CODE + 1) uA on 100 nF for each clock
  int burst_length, step_length, bursts_expected, steps_expected;

  task automatic expect_loop(input real start);
    real volts_mv, clock_mv;
    burst_length = (BURST == 4'd0) ? 1 : BURST;
    step_length  = (BURST < 4'd4) ? 1 : (BURST >= 4'd8) ? 4 : BURST / 2;
    clock_mv     = 0.01 * (BAL_CODE + 1);
    volts_mv     = start;
    bursts_expected = 0;
    steps_expected  = 0;
    while ((volts_mv > safe_edge() || volts_mv < -safe_edge()) && bursts_expected + steps_expected < 1000) begin
      if (volts_mv > unsafe_edge() || volts_mv < -unsafe_edge()) begin
        volts_mv -= (volts_mv > 0.0 ? 1.0 : -1.0) * burst_length * clock_mv;
        bursts_expected++;
      end else begin
        volts_mv -= (volts_mv > 0.0 ? 1.0 : -1.0) * step_length * clock_mv;
        steps_expected++;
      end
    end
  endtask

  // Check a balanced pulse against the reference loop: one direction at BAL_CODE, ending inside the
  // safe window, with COUNT equal to the signed clocks
  task automatic check_balance(input byte kind);
    byte   other;
    string what;
    other = (kind == "P") ? "U" : "P";
    what  = (kind == "P") ? "pull" : "push";
    expect_loop(start_mv);
    check(runs_of(other, 0) == 0, $sformatf("no %s clock", other == "P" ? "pull" : "push"));
    if (burst_length == step_length)
      check(runs_of(kind, burst_length) == bursts_expected + steps_expected && runs_not(kind, burst_length, BAL_CODE) == 0,
            $sformatf("%0d runs of %0d %s clocks at B = %0d from %0.3f mV (%s)", bursts_expected + steps_expected,
                      burst_length, what, BAL_CODE, start_mv, log_text(40)));
    else
      check(runs_of(kind, burst_length) == bursts_expected && runs_of(kind, step_length) == steps_expected
            && runs_of(kind, 0) == bursts_expected + steps_expected && runs_not(kind, 0, BAL_CODE) == 0,
            $sformatf("%0d bursts of %0d and %0d steps of %0d %s clocks at B = %0d from %0.3f mV (%s)",
                      bursts_expected, burst_length, steps_expected, step_length, what, BAL_CODE, start_mv,
                      log_text(40)));
    check(COUNT == ((kind == "P") ? 1 : -1) * clocks_of(kind),
          $sformatf("COUNT %0d equals the signed balancing clocks (%0d)", COUNT, clocks_of(kind)));
    check(V_CAP * 1.0e3 < safe_edge() && V_CAP * 1.0e3 > -safe_edge() && SAFE === 1'b1 && FAULT === 1'b0,
          $sformatf("loop ends at %0.3f mV inside +-%0.1f mV with SAFE set", 1.0e3 * V_CAP, safe_edge()));
  endtask

  // Wait for the voltage 150 clocks after the first sample
  task automatic check_residual();
    repeat (200) if (!residual_taken) @(negedge CLK);
    check(residual_taken && residual_mv < 2.5 && residual_mv > -2.5,
          $sformatf("residual %0.3f mV inside +-2.5 mV 150 clocks after the first sample", residual_mv));
  endtask

  // Return to a known state
  // A reset leaves the electrode as it is when inside the safe window, so each pulse is judged by its
  // own charge, the first sample less the voltage before it.
  task automatic restart(input string what);
    $display("step %s", what);
    release dut.UP;
    release dut.SP;
    release dut.SN;
    release dut.UN;
    CATH_CODE = 8'd100;
    ANOD_CODE = 8'd100;
    PW = 8'd50;
    IPG = 8'd0;
    BAL_CODE = 4'd15;
    BURST = 4'd8;
    SAFE_SEL = 2'b00;
    UNSAFE_SEL = 2'b01;
    power_up(20000);
  endtask

  // Proof pulse, push direction, steps and windows
  task automatic run_loop_cases();
    // Proof pulse into the uncharged electrode: two bursts of 8 and eight steps of 4
    restart("proof pulse");
    CATH_CODE = 8'd100;
    ANOD_CODE = 8'd105;
    pulse(400, "proof pulse and its balancing");
    check_shape(50, 0, 100, 105);
    check(before_mv == 0.0 && start_mv > 9.9 && start_mv < 10.1, $sformatf("first sample at %0.3f mV (10 mV)", start_mv));
    check_balance("P");
    check(runs_of("P", 8) == 2 && runs_of("P", 4) == 8 && COUNT == 48,
          $sformatf("two bursts, eight steps, COUNT %0d (48)", COUNT));
    check(last_sample_clock - first_sample_clock <= 150,
          $sformatf("safe window reached %0d clocks after the first sample", last_sample_clock - first_sample_clock));
    check_residual();

    // Cathodic code 6 LSB above the anodic one: push, in bursts from beyond -8 mV whatever the last
    // residual left
    restart("cathodic code above the anodic code");
    CATH_CODE = 8'd106;
    ANOD_CODE = 8'd100;
    pulse(400, "pulse with the cathodic code 6 LSB above");
    check(start_mv - before_mv < -11.9 && start_mv - before_mv > -12.1,
          $sformatf("pulse moves the electrode by %0.3f mV (-12 mV)", start_mv - before_mv));
    check_balance("U");
    check(runs_of("U", 8) > 0 && runs_of("U", 4) > 0, "push bursts and push steps");
    check_residual();

    // Single steps below a burst of 4
    restart("BURST = 3");
    ANOD_CODE = 8'd105;
    BURST = 4'd3;
    pulse(400, "proof pulse with BURST = 3");
    check_balance("P");

    // Shortest burst: BURST = 0 counts as 1
    restart("BURST = 0");
    ANOD_CODE = 8'd105;
    BURST = 4'd0;
    pulse(400, "proof pulse with BURST = 0");
    check_balance("P");

    // Longest burst
    restart("BURST = 15");
    ANOD_CODE = 8'd105;
    BURST = 4'd15;
    pulse(400, "proof pulse with BURST = 15");
    check_balance("P");

    // Narrowest windows, 2.5 and 6 mV
    restart("windows 2.5 and 6 mV");
    ANOD_CODE = 8'd105;
    SAFE_SEL = 2'b00;
    UNSAFE_SEL = 2'b00;
    pulse(400, "proof pulse inside 2.5 and 6 mV");
    check_balance("P");

    // Widest windows, 5 and 12 mV, with 4 LSB (8 mV) so that the first sample lies between them
    restart("windows 5 and 12 mV");
    ANOD_CODE = 8'd104;
    SAFE_SEL = 2'b11;
    UNSAFE_SEL = 2'b11;
    pulse(400, "pulse of 4 LSB inside 5 and 12 mV");
    check_balance("P");
    check(start_mv > 5.0 && start_mv < 12.0 && runs_of("P", 8) == 0 && runs_of("P", 4) > 0,
          $sformatf("steps only from %0.3f mV, between the windows", start_mv));
  endtask

  // Phase, gap, code and balancing-current pins at both ends of their ranges
  task automatic run_pin_cases();
    restart("PW = 0");
    PW = 8'd0;
    pulse(100, "pulse with PW = 0");
    check(runs_of("C", 0) == 0 && runs_of("A", 0) == 0 && runs_of("S", 0) == 1 && FAULT === 1'b0,
          $sformatf("no DAC current and one sample (%s)", log_text(6)));

    restart("PW = 1 at codes 255");
    PW = 8'd1;
    CATH_CODE = 8'd255;
    ANOD_CODE = 8'd255;
    pulse(100, "pulse with PW = 1");
    check_shape(1, 0, 255, 255);
    check(runs_of("P", 0) + runs_of("U", 0) == 0, "no balancing after an even pulse");

    restart("PW = 255, IPG = 255 at codes 0");
    PW = 8'd255;
    IPG = 8'd255;
    CATH_CODE = 8'd0;
    ANOD_CODE = 8'd0;
    pulse(1000, "pulse with PW = 255 and IPG = 255");
    check_shape(255, 255, 0, 0);

    restart("PW = 255, IPG = 255 at code 10");
    PW = 8'd255;
    IPG = 8'd255;
    CATH_CODE = 8'd10;
    ANOD_CODE = 8'd10;
    pulse(1000, "long pulse at code 10");
    check_shape(255, 255, 10, 10);
    check(V_CAP * 1.0e3 < 2.5 && V_CAP * 1.0e3 > -2.5 && FAULT === 1'b0,
          $sformatf("long pulse ends at %0.3f mV", 1.0e3 * V_CAP));

    // The weakest balancing current, after 3 LSB of 25 us (3 mV)
    restart("BAL_CODE = 0");
    PW = 8'd25;
    ANOD_CODE = 8'd103;
    BAL_CODE = 4'd0;
    pulse(400, "pulse with BAL_CODE = 0");
    check_balance("P");
  endtask

  // Contradiction, clock limit and reset during a pulse
  task automatic run_fault_cases();
    restart("contradiction");
    force dut.SP = 1'b1;
    force dut.SN = 1'b1;
    pulse(400, "pulse into SP and SN together");
    check(FAULT === 1'b1 && runs_of("P", 0) + runs_of("U", 0) == 0 && BUSY === 1'b0,
          $sformatf("FAULT without balancing (%s)", log_text(8)));
    clear_log();
    STIM = 1'b0;
    wait_clocks(2);
    STIM = 1'b1;
    wait_clocks(60);
    STIM = 1'b0;
    check(runs_of("C", 0) == 0 && FAULT === 1'b1 && BUSY === 1'b0, "no pulse while FAULT holds");

    // Hold a decision between the windows so that the loop never ends
    restart("clock limit");
    force dut.UP = 1'b0;
    force dut.SP = 1'b1;
    force dut.SN = 1'b0;
    force dut.UN = 1'b0;
    pulse(2000, "pulse with SP held");
    check(FAULT === 1'b1 && clocks_of("P") == 1000 && runs_of("U", 0) == 0 && COUNT == 1000,
          $sformatf("FAULT after 1000 pull clocks (%0d, COUNT %0d)", clocks_of("P"), COUNT));

    // Reset 30 clocks into the cathodic phase, which leaves about -120 mV
    restart("reset during a pulse");
    BAL_CODE = 4'd3;
    clear_log();
    fork
      fire();
      begin
        @(posedge dut.controller.EN_C);
        wait_clocks(30);
        #200 RST_N = 1'b0;
      end
    join
    wait_clocks(3);
    start_mv = 1.0e3 * V_CAP;
    #300 RST_N = 1'b1;
    clear_log();
    wait_idle(20000, "recovery after a reset during the cathodic phase");
    check(start_mv < -100.0, $sformatf("reset left %0.1f mV", start_mv));
    check(clocks_of("U") > 700 && runs_of("P", 0) == 0 && runs_not("U", 0, 15) == 0,
          $sformatf("recovery pushes at B = 15 whatever BAL_CODE holds (%0d clocks)", clocks_of("U")));
    check(V_CAP * 1.0e3 < 2.5 && V_CAP * 1.0e3 > -2.5 && SAFE === 1'b1 && FAULT === 1'b0 && COUNT == 0,
          $sformatf("recovery ends at %0.3f mV, SAFE set, no count", 1.0e3 * V_CAP));
  endtask

  // Calibration record
  // The trim and count are taken at each cathodic phase of the first pulse of a burst and at the end,
  // so each step of TRIM can be set against the count that the burst before it left.
  localparam int MAX_BURSTS = 16;
  int cal_trim [MAX_BURSTS];
  int cal_count [MAX_BURSTS];
  int cal_clocks [MAX_BURSTS];
  int cal_records = 0;
  int cal_pulses = 0;
  int burst_clocks = 0;
  bit calibrating = 1'b0;

  always @(posedge dut.controller.EN_C) begin
    if (calibrating) begin
      if (cal_pulses % 4 == 0 && cal_records < MAX_BURSTS) begin
        cal_trim[cal_records] = TRIM;
        cal_count[cal_records] = COUNT;
        cal_clocks[cal_records] = burst_clocks;
        cal_records++;
        burst_clocks = 0;
      end
      cal_pulses++;
    end
  end

  always @(negedge CLK)
    if (calibrating) begin
      #5;
      if (dut.controller.PULL === 1'b1) burst_clocks++;
      if (dut.controller.PUSH === 1'b1) burst_clocks--;
    end

  function automatic int rounded(input int count);
    return (count >= 0) ? (count + 25) / 50 : -((-count + 25) / 50);
  endfunction

  task automatic run_calibration(input real error);
    int expected, steps_wrong;

    $display("step calibration with the anodic source %+0.1f %%", 100.0 * error);
    CATH_CODE = 8'd100;
    ANOD_CODE = 8'd100;
    CAL_EN = 1'b1;
    calibrating = 1'b1;
    cal_records = 0;
    cal_pulses = 0;
    burst_clocks = 0;
    apply_reset();
    wait_idle(20000, "calibration");
    calibrating = 1'b0;
    if (cal_records < MAX_BURSTS) begin
      cal_trim[cal_records] = TRIM;
      cal_count[cal_records] = COUNT;
      cal_clocks[cal_records] = burst_clocks;
    end
    CAL_EN = 1'b0;

    // Nearest code: 100 / (1 + error)
    expected = $rtoi($floor(100.0 / (1.0 + error) + 0.5)) - 100;
    check(CAL_DONE === 1'b1 && FAULT === 1'b0 && cal_pulses == 4 * cal_records && cal_records >= 1,
          $sformatf("CAL_DONE after %0d bursts of four pulses (%0d pulses)", cal_records, cal_pulses));
    check(TRIM == expected, $sformatf("TRIM %0d (%0d)", TRIM, expected));
    steps_wrong = 0;
    for (int k = 1; k <= cal_records && k < MAX_BURSTS; k++) begin
      $display("burst %0d: COUNT %0d, balancing clocks %0d, TRIM %0d", k, cal_count[k], cal_clocks[k], cal_trim[k]);
      if (cal_count[k] != cal_clocks[k] || cal_trim[k] - cal_trim[k - 1] != -rounded(cal_count[k])) steps_wrong++;
    end
    check(cal_trim[0] == 0 && steps_wrong == 0,
          "each burst's COUNT equals its signed clocks and TRIM moves by -round(COUNT / 50)");
    steps_wrong = 0;
    for (int k = 1; k < cal_records && k < MAX_BURSTS; k++)
      if (rounded(cal_count[k]) == 0) steps_wrong++;
    check(rounded(cal_count[cal_records]) == 0 && steps_wrong == 0,
          "calibration ends at the first burst that rounds to zero");

    // A pulse at the trimmed code
    PW = 8'd50;
    pulse(400, "pulse after calibration");
    check_shape(50, 0, 100, 100 + expected);
    check(start_mv - before_mv < 2.0 && start_mv - before_mv > -2.0,
          $sformatf("pulse after calibration moves the electrode by %0.3f mV, under 1 LSB", start_mv - before_mv));
  endtask

  // ANOD_CODE + TRIM at either end of the code range, in short pulses
  task automatic check_saturation(input int anodic, input int cathodic);
    int sum, code, i;
    sum  = anodic + TRIM;
    code = (sum < 0) ? 0 : (sum > 255) ? 255 : sum;
    ANOD_CODE = 8'(anodic);
    CATH_CODE = 8'(cathodic);
    PW = 8'd2;
    pulse(400, $sformatf("pulse at ANOD_CODE %0d", anodic));
    i = first_run("A");
    check(runs_of("A", 2) == 1 && runs_not("A", 2, code) == 0,
          $sformatf("ANOD_CODE %0d with TRIM %0d drives code %0d (%0d, %s)", anodic, TRIM,
                    i >= 0 ? log_code[i] : -1, code, log_text(4)));
  endtask

  // Reset test
  // Every output is sampled at both clock phases from 1 ns after RST_N falls to the end.
  logic [OUTPUTS-1:0] unknown = '0;
  int                 points = 0;
  bit                 watching = 1'b0;

  always @(CLK) begin
    #2;
    if (watching) begin
      unknown = unknown | unknown_outputs();
      points++;
    end
  end

  task automatic check_reset_values(input string when);
    unknown = unknown | unknown_outputs();
    points++;
    check(dut.controller.D === 8'd0 && {dut.controller.EN_C, dut.controller.EN_A} === 2'b00
          && dut.controller.B === 4'd0 && {dut.controller.PUSH, dut.controller.PULL, dut.controller.STROBE} === 3'b000
          && TRIM === 9'sd0 && COUNT === 12'sd0 && {SAFE, CAL_DONE, BUSY, FAULT} === 4'b0010,
          $sformatf("reset values %s", when));
  endtask

  task automatic run_reset_test();
    // Hold every input unknown through reset
    {CATH_CODE, ANOD_CODE, PW, IPG, BAL_CODE, BURST, SAFE_SEL, UNSAFE_SEL} = 'x;
    {STIM, CAL_EN} = 2'bxx;
    #1;
    check(unknown_outputs() != '0, "outputs unknown before the first reset");
    #1099;
    RST_N = 1'b0;
    #1;
    watching = 1'b1;
    check_reset_values("1 ns after RST_N falls, before a clock edge");
    repeat (6) begin
      @(CLK);
      #3;
      check_reset_values($sformatf("with CLK %b and unknown inputs", CLK));
    end

    // Release with known inputs between clock edges, into a calibration
    CATH_CODE = 8'd100;
    ANOD_CODE = 8'd105;
    PW = 8'd50;
    IPG = 8'd3;
    BAL_CODE = 4'd15;
    BURST = 4'd8;
    SAFE_SEL = 2'b00;
    UNSAFE_SEL = 2'b01;
    STIM = 1'b0;
    CAL_EN = 1'b1;
    #237 RST_N = 1'b1;
    wait_idle(20000, "start-up with calibration");
    check(CAL_DONE === 1'b1 && FAULT === 1'b0, "CAL_DONE set, FAULT clear");
    CAL_EN = 1'b0;

    // Reset asynchronously in the middle of a push
    CATH_CODE = 8'd105;
    ANOD_CODE = 8'd100;
    fork
      fire();
      begin
        @(posedge dut.controller.PUSH);
        #300 RST_N = 1'b0;
        #1;
        check_reset_values("1 ns after RST_N falls during a push");
        wait_clocks(3);
        #123 RST_N = 1'b1;
      end
    join
    wait_idle(20000, "recovery after a reset during a push");
    check(FAULT === 1'b0 && SAFE === 1'b1 && V_CAP * 1.0e3 < 2.5 && V_CAP * 1.0e3 > -2.5,
          $sformatf("recovery ends safe at %0.3f mV", 1.0e3 * V_CAP));
    wait_clocks(20);
    watching = 1'b0;

    $display("reset points = %0d, unknown mask %b", points, unknown);
    $display("reset_unknowns = %0d", $countones(unknown));
  endtask

  // Scenarios
  initial begin : main
    real error;

    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "ctrl_model_bench: no +scenario given");
    $display("scenario %s", scenario);

    // Set the selects after time zero, so that the model's threshold block sees them change
    #1;
    SAFE_SEL = 2'b00;
    UNSAFE_SEL = 2'b01;
    if (scenario == "loop") begin
      run_loop_cases();
      run_pin_cases();
      run_fault_cases();
    end else if (scenario == "calibration") begin
      if (!$value$plusargs("anod_error=%f", error)) $fatal(1, "ctrl_model_bench: no +anod_error given");
      run_calibration(error);
      check(TRIM != 0, "a trim to saturate against");
      if (TRIM < 0) begin
        check_saturation(5, 0);
        check_saturation(4, 0);
        check_saturation(3, 0);
        check_saturation(0, 0);
      end else begin
        check_saturation(250, 255);
        check_saturation(251, 255);
        check_saturation(252, 255);
        check_saturation(255, 255);
      end
    end else if (scenario == "reset") begin
      run_reset_test();
    end else
      $fatal(1, "ctrl_model_bench: unknown scenario %s", scenario);

    if (violations == 0) check(1'b1, "clock-by-clock rules");
    $display("failures = %0d", failures);
    $display("%s %s (%0d of %0d checks failed)", failures == 0 ? "PASS" : "FAIL", scenario, failures,
             failures + passes);
    $finish;
  end

  // Stop a run that hangs, counting it as a failure
  initial begin
    #(400_000 * PERIOD_NS);
    failures++;
    $display("FAIL %s did not finish within 400000 clocks", scenario);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
