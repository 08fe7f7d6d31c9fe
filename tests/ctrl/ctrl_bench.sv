// Controller testbench with an electrode model

`timescale 1ns/1ps

module ctrl_bench;

  localparam real PERIOD_NS = 1000.0;
  localparam int  MAX_RUNS  = 16384;

  // Electrode and front end
  real capacitance   = 100e-9;
  real series_r      = 1e3;
  real stim_lsb      = 4e-6;
  real balance_unit  = 1e-6;
  real cathodic_gain = 1.0;
  real anodic_gain   = 1.0;
  real safe_mv       = 2.5;
  real unsafe_mv     = 8.0;

  // Controller pins
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] cath_code = 8'd100;
  logic [7:0] anod_code = 8'd100;
  logic [7:0] pw = 8'd50;
  logic [7:0] ipg = 8'd0;
  logic [3:0] bal_code = 4'd15;
  logic [3:0] burst = 4'd8;
  logic       stim = 1'b0;
  logic       cal_en = 1'b0;
  logic       up = 1'bx, sp = 1'bx, sn = 1'bx, un = 1'bx;

  logic        [7:0]  d;
  logic               en_c, en_a, push, pull, strobe;
  logic        [3:0]  b;
  logic signed [8:0]  trim;
  logic signed [11:0] count;
  logic               safe, cal_done, busy, fault;

  ms_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .CATH_CODE(cath_code), .ANOD_CODE(anod_code), .PW(pw), .IPG(ipg),
    .BAL_CODE(bal_code), .BURST(burst), .STIM(stim), .CAL_EN(cal_en),
    .UP(up), .SP(sp), .SN(sn), .UN(un),
    .D(d), .EN_C(en_c), .EN_A(en_a), .B(b), .PUSH(push), .PULL(pull), .STROBE(strobe),
    .TRIM(trim), .COUNT(count), .SAFE(safe), .CAL_DONE(cal_done), .BUSY(busy), .FAULT(fault)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // Electrode charge
  real vc = 0.0;
  real current = 0.0;
  real t_last = 0.0;

  function automatic real dac_current();
    real total;
    total = 0.0;
    if (en_c === 1'b1) total = total - stim_lsb * cathodic_gain * d;
    if (en_a === 1'b1) total = total + stim_lsb * anodic_gain * d;
    if (push === 1'b1) total = total + balance_unit * (b + 1);
    if (pull === 1'b1) total = total - balance_unit * (b + 1);
    return total;
  endfunction

  always @(d or en_c or en_a or b or push or pull) begin
    vc      = vc + current * ($realtime - t_last) * 1e-9 / capacitance;
    t_last  = $realtime;
    current = dac_current();
  end

  function automatic real residue_mv();
    return 1e3 * (vc + current * ($realtime - t_last) * 1e-9 / capacitance);
  endfunction

  function automatic real electrode_mv();
    return residue_mv() + 1e3 * current * series_r;
  endfunction

  task automatic set_residue_mv(input real value);
    vc     = value * 1e-3;
    t_last = $realtime;
  endtask

  // Window comparators
  logic override = 1'b0;
  logic [3:0] override_value = 4'b0000;

  always @(posedge strobe) begin : comparators
    real v;
    v = electrode_mv();
    if (override) {up, sp, sn, un} = override_value;
    else begin
      up = v > unsafe_mv;
      sp = v > safe_mv;
      sn = v < -safe_mv;
      un = v < -unsafe_mv;
    end
  end

  // Check bookkeeping
  string case_name = "ctrl";
  int    failures = 0;
  int    passes = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passes = passes + 1;
      $display("PASS %s", what);
    end else begin
      failures = failures + 1;
      $display("FAIL %s", what);
    end
  endtask

  // Reduce with XOR because Icarus 13 reports a known concatenation holding a signed vector as
  // unknown in $isunknown.
  function automatic bit outputs_known();
    return (^{d, en_c, en_a, b, push, pull, strobe, trim, count, safe, cal_done, busy, fault}) !== 1'bx;
  endfunction

  // One bit an output port that holds an unknown or floating bit
  function automatic logic [12:0] unknown_ports();
    return {(^d) === 1'bx, (^en_c) === 1'bx, (^en_a) === 1'bx, (^b) === 1'bx, (^push) === 1'bx,
            (^pull) === 1'bx, (^strobe) === 1'bx, (^trim) === 1'bx, (^count) === 1'bx, (^safe) === 1'bx,
            (^cal_done) === 1'bx, (^busy) === 1'bx, (^fault) === 1'bx};
  endfunction

  // Clock watch
  int  edges_since_release = 0;
  bit  reset_seen = 1'b0;
  real strobe_rise = 0.0;
  int  strobes = 0;
  int  violations = 0;
  longint clock_index = 0;

  task automatic violation(input string what);
    violations = violations + 1;
    failures = failures + 1;
    if (violations <= 10) $display("FAIL %s at %0d ns", what, $time);
  endtask

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    edges_since_release = 0;
  end

  always @(posedge clk) begin
    clock_index = clock_index + 1;
    if (rst_n === 1'b1) edges_since_release = edges_since_release + 1;
  end

  always @(posedge strobe) begin
    strobe_rise = $realtime;
    strobes = strobes + 1;
    if (clk !== 1'b0) violation("STROBE rose outside the clock's low phase");
  end

  always @(negedge strobe) begin
    if ($realtime - strobe_rise != PERIOD_NS / 2.0 && rst_n === 1'b1)
      violation($sformatf("STROBE pulse of %0.1f ns", $realtime - strobe_rise));
  end

  // Check every clock at mid-cycle once STROBE has settled
  always @(negedge clk) begin
    #1;
    if (reset_seen && !outputs_known())
      violation($sformatf("unknown output (D %b EN_C %b EN_A %b B %b PUSH %b PULL %b STROBE %b TRIM %b COUNT %b %b%b%b%b)",
                          d, en_c, en_a, b, push, pull, strobe, trim, count, safe, cal_done, busy, fault));
    if (reset_seen && rst_n === 1'b1) begin
      if (strobe && (en_c || en_a || push || pull)) violation("STROBE while DAC current flows");
      if (en_c && en_a) violation("EN_C and EN_A together");
      if (push && pull) violation("PUSH and PULL together");
    end
    if (rst_n === 1'b0 && (en_c !== 1'b0 || en_a !== 1'b0 || push !== 1'b0 || pull !== 1'b0 || strobe !== 1'b0))
      violation("front end driven during reset");
  end

  // Front-end activity log, one run of equal clocks an entry
  // Kinds: C cathodic, A anodic, P pull, U push, Q no DAC current.
  byte    log_kind [MAX_RUNS];
  int     log_length [MAX_RUNS];
  int     log_code [MAX_RUNS];
  int     log_count = 0;
  longint first_sample_clock = 0;
  longint safe_clock = 0;
  real    first_sample_mv = 0.0;
  bit     after_anodic = 1'b0;

  task automatic clear_log();
    log_count = 0;
  endtask

  always @(negedge clk) begin : activity
    byte kind;
    int  code;
    #2;
    if (rst_n === 1'b1 && reset_seen) begin
      kind = "Q";
      code = 0;
      if (en_c === 1'b1) begin kind = "C"; code = d; end
      else if (en_a === 1'b1) begin kind = "A"; code = d; end
      else if (pull === 1'b1) begin kind = "P"; code = b; end
      else if (push === 1'b1) begin kind = "U"; code = b; end

      if (log_count > 0 && log_kind[log_count - 1] == kind && log_code[log_count - 1] == code)
        log_length[log_count - 1] = log_length[log_count - 1] + 1;
      else if (log_count < MAX_RUNS) begin
        log_kind[log_count] = kind;
        log_length[log_count] = 1;
        log_code[log_count] = code;
        log_count = log_count + 1;
      end else
        violation("activity log full");

      if (kind == "A") after_anodic = 1'b1;
      else if (after_anodic) begin
        after_anodic = 1'b0;
        first_sample_clock = clock_index + 2;
        safe_clock = 0;
      end
      if (clock_index == first_sample_clock) first_sample_mv = residue_mv();
      if (safe_clock == 0 && clock_index >= first_sample_clock
          && residue_mv() < safe_mv && residue_mv() > -safe_mv)
        safe_clock = clock_index;
    end
  end

  function automatic int first_run(input byte kind);
    for (int i = 0; i < log_count; i++)
      if (log_kind[i] == kind) return i;
    return log_count;
  endfunction

  function automatic int runs_of(input byte kind, input int length);
    int total;
    total = 0;
    for (int i = 0; i < log_count; i++)
      if (log_kind[i] == kind && (length == 0 || log_length[i] == length)) total = total + 1;
    return total;
  endfunction

  function automatic int clocks_of(input byte kind);
    int total;
    total = 0;
    for (int i = 0; i < log_count; i++)
      if (log_kind[i] == kind) total = total + log_length[i];
    return total;
  endfunction

  // Balancing runs that used another current than the given code
  function automatic int balance_runs_not_at(input int code);
    int total;
    total = 0;
    for (int i = 0; i < log_count; i++)
      if ((log_kind[i] == "P" || log_kind[i] == "U") && log_code[i] != code) total = total + 1;
    return total;
  endfunction

  // Check the first pulse in the log and the quiet clocks before its balancing
  task automatic check_pulse(input int width, input int gap, input int cathodic_code, input int anodic_code);
    int i;
    i = first_run("C");
    check(i < log_count && log_length[i] == width && log_code[i] == cathodic_code,
          $sformatf("cathodic phase of %0d clocks at code %0d (%0d at %0d)", width, cathodic_code,
                    log_length[i], log_code[i]));
    i = i + 1;
    if (gap != 0) begin
      check(log_kind[i] == "Q" && log_length[i] == gap,
            $sformatf("gap of %0d clocks (%c%0d)", gap, log_kind[i], log_length[i]));
      i = i + 1;
    end
    check(log_kind[i] == "A" && log_length[i] == width && log_code[i] == anodic_code,
          $sformatf("anodic phase of %0d clocks at code %0d (%c%0d at %0d)", width, anodic_code,
                    log_kind[i], log_length[i], log_code[i]));
    i = i + 1;
    if (i + 1 < log_count)
      check(log_kind[i] == "Q" && log_length[i] == 3,
            $sformatf("two settling clocks and one sample before balancing (%c%0d)", log_kind[i], log_length[i]));
  endtask

  // Calibration record taken from the log
  localparam int MAX_BURSTS = 16;
  int cal_bursts = 0;
  int cal_count [MAX_BURSTS];
  int cal_anodic_code [MAX_BURSTS];
  int cal_shape_errors = 0;

  // Walk the log from the first cathodic phase. Every pulse must be 50 clocks a phase with no gap,
  // the first three of a burst must be followed by exactly 16 quiet clocks, and every balancing run
  // must use B = 15.
  task automatic parse_calibration(input int cathodic_code);
    int pulses, i;
    pulses = 0;
    cal_bursts = 0;
    cal_shape_errors = 0;
    for (int k = 0; k < MAX_BURSTS; k++) begin
      cal_count[k] = 0;
      cal_anodic_code[k] = -1;
    end
    i = first_run("C");
    while (i < log_count) begin
      if (log_kind[i] == "C") begin
        if (log_length[i] != 50 || log_code[i] != cathodic_code) cal_shape_errors++;
        if (i + 1 >= log_count || log_kind[i + 1] != "A" || log_length[i + 1] != 50) cal_shape_errors++;
        else if (pulses % 4 == 0 && cal_bursts < MAX_BURSTS) cal_anodic_code[cal_bursts] = log_code[i + 1];
        else if (cal_bursts < MAX_BURSTS && log_code[i + 1] != cal_anodic_code[cal_bursts]) cal_shape_errors++;
        pulses++;
        if (pulses % 4 == 0) cal_bursts++;
        else if (i + 2 >= log_count || log_kind[i + 2] != "Q" || log_length[i + 2] != 16
                 || i + 3 >= log_count || log_kind[i + 3] != "C") cal_shape_errors++;
        i = i + 2;
      end else begin
        if (log_kind[i] == "P" || log_kind[i] == "U") begin
          if (log_code[i] != 15) cal_shape_errors++;
          if (pulses % 4 != 0 || pulses == 0) cal_shape_errors++;
          else if (cal_bursts - 1 < MAX_BURSTS)
            cal_count[cal_bursts - 1] += (log_kind[i] == "P") ? log_length[i] : -log_length[i];
        end
        i = i + 1;
      end
    end
    if (pulses % 4 != 0) cal_shape_errors++;
  endtask

  // Trim expected from the burst counts, rounding half away from zero
  function automatic int expected_trim();
    int total;
    total = 0;
    for (int k = 0; k < cal_bursts && k < MAX_BURSTS; k++)
      if (cal_count[k] >= 0) total = total - $rtoi($floor(cal_count[k] / 50.0 + 0.5));
      else total = total + $rtoi($floor(-cal_count[k] / 50.0 + 0.5));
    return total;
  endfunction

  // Print the log compactly for a failing case
  task automatic print_log(input int limit);
    string line;
    line = "";
    for (int i = 0; i < log_count && i < limit; i++)
      line = {line, $sformatf(" %c%0d", log_kind[i], log_length[i])};
    $display("log:%s%s", line, log_count > limit ? " ..." : "");
  endtask

  // Stimulus
  task automatic wait_clocks(input int clocks);
    repeat (clocks) @(posedge clk);
  endtask

  task automatic apply_reset();
    @(negedge clk);
    #100 rst_n = 1'b0;
    wait_clocks(3);
    #300 rst_n = 1'b1;
  endtask

  // Poll BUSY at mid-cycle, where it is stable
  task automatic wait_idle(input int limit, input string what);
    int waited;
    waited = 0;
    @(negedge clk);
    while (busy !== 1'b0 && waited < limit) begin
      @(negedge clk);
      waited = waited + 1;
    end
    check(busy === 1'b0, $sformatf("%s ends within %0d clocks (%0d)", what, limit, waited));
  endtask

  task automatic power_up(input int limit);
    apply_reset();
    wait_idle(limit, "start-up");
  endtask

  // Hold STIM low across one rising edge first, because a request is taken only after STIM was seen low
  task automatic fire();
    @(negedge clk);
    stim = 1'b0;
    @(negedge clk);
    stim = 1'b1;
    @(posedge busy or posedge fault);
    @(negedge clk);
    stim = 1'b0;
  endtask

  task automatic pulse_and_balance(input int limit, input string what);
    clear_log();
    fire();
    wait_idle(limit, what);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    $display("case %s", name);
  endtask

  // Each violation already counts as a failure
  task automatic end_case();
    if (violations == 0) check(1'b1, "clock-by-clock checks");
    else $display("FAIL clock-by-clock checks (%0d violations)", violations);
    $display("failures = %0d", failures);
    if (failures == 0) $display("PASS %s (%0d checks)", case_name, passes);
    else $display("FAIL %s (%0d of %0d checks failed)", case_name, failures, failures + passes);
    $finish;
  endtask

  // Hard limit on simulated time
  initial begin
    #(200_000 * PERIOD_NS);
    $display("FAIL %s did not finish within 200000 clocks", case_name);
    $finish;
  end

endmodule
