// Maystim channel real-number model

`timescale 1ns/1ps

module ms_channel_model (
  input  logic               CLK, RST_N, STIM, CAL_EN,
  input  logic        [7:0]  CATH_CODE, ANOD_CODE, PW, IPG,
  input  logic        [3:0]  BAL_CODE, BURST,
  input  logic        [1:0]  SAFE_SEL, UNSAFE_SEL,
  output logic signed [8:0]  TRIM,
  output logic signed [11:0] COUNT,
  output logic               SAFE, CAL_DONE, BUSY, FAULT,
  output real                V_ELEC,
  output real                V_CAP
);

  localparam real SERIES_OHMS = 1.0e3;
  localparam real FARADS      = 100.0e-9;
  localparam int  NAMES       = 57;

  // Parameters from the block runs
  real sink_bit_ua [0:7];
  real source_bit_ua [0:7];
  real push_ua [0:15];
  real pull_ua [0:15];
  real error_up_mv, error_sp_mv, error_sn_mv, error_un_mv;
  real shifter_ns, sink_lost_ns, source_lost_ns, sink_offset_ua, source_offset_ua;
  real anod_error;

  // Comparator decisions, held until the next strobe
  logic UP, SP, SN, UN;

  // Controller outputs
  logic [7:0] D;
  logic       EN_C, EN_A, PUSH, PULL, STROBE;
  logic [3:0] B;

  ms_ctrl controller (
    .CLK      (CLK),
    .RST_N    (RST_N),
    .CATH_CODE(CATH_CODE),
    .ANOD_CODE(ANOD_CODE),
    .PW       (PW),
    .IPG      (IPG),
    .BAL_CODE (BAL_CODE),
    .BURST    (BURST),
    .STIM     (STIM),
    .CAL_EN   (CAL_EN),
    .UP       (UP),
    .SP       (SP),
    .SN       (SN),
    .UN       (UN),
    .D        (D),
    .EN_C     (EN_C),
    .EN_A     (EN_A),
    .B        (B),
    .PUSH     (PUSH),
    .PULL     (PULL),
    .STROBE   (STROBE),
    .TRIM     (TRIM),
    .COUNT    (COUNT),
    .SAFE     (SAFE),
    .CAL_DONE (CAL_DONE),
    .BUSY     (BUSY),
    .FAULT    (FAULT)
  );

  // Parameter names
  function automatic string parameter_name(input int index);
    if (index < 8)       return $sformatf("sink_bit%0d_ua", index);
    else if (index < 16) return $sformatf("source_bit%0d_ua", index - 8);
    else if (index < 32) return $sformatf("push%0d_ua", index - 16);
    else if (index < 48) return $sformatf("pull%0d_ua", index - 32);
    case (index)
      48:      return "error_up_mv";
      49:      return "error_sp_mv";
      50:      return "error_sn_mv";
      51:      return "error_un_mv";
      52:      return "shifter_ns";
      53:      return "sink_lost_ns";
      54:      return "source_lost_ns";
      55:      return "sink_offset_ua";
      56:      return "source_offset_ua";
      default: return "unused";
    endcase
  endfunction

  real  values [0:NAMES-1];
  logic given [0:NAMES-1];

  // Read the parameter file
  initial begin : read_parameters
    string path, name, text, rest;
    reg [8*400:1] line;
    int handle, fields, number, index, found;
    real value;

    anod_error = 0.0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "ms_channel_model: no +params=FILE given");
    if ($test$plusargs("anod_error=") && !$value$plusargs("anod_error=%f", anod_error))
      $fatal(1, "ms_channel_model: +anod_error does not parse");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "ms_channel_model: cannot open %s", path);
    for (index = 0; index < NAMES; index++) given[index] = 1'b0;

    number = 0;
    while ($fgets(line, handle) != 0) begin
      number++;
      name = "";
      text = "";
      rest = "";
      fields = $sscanf(line, "%s %s %s", name, text, rest);
      if (fields <= 0) continue;
      if (fields != 2) $fatal(1, "ms_channel_model: %s:%0d is not a 'name value' line", path, number);
      if ($sscanf(text, "%f%s", value, rest) != 1 || value != value)
        $fatal(1, "ms_channel_model: %s:%0d: '%s' is not a number", path, number, text);
      found = -1;
      for (index = 0; index < NAMES; index++)
        if (parameter_name(index) == name) found = index;
      if (found < 0) $fatal(1, "ms_channel_model: %s:%0d: unknown name '%s'", path, number, name);
      if (given[found]) $fatal(1, "ms_channel_model: %s:%0d: '%s' given twice", path, number, name);
      values[found] = value;
      given[found]  = 1'b1;
    end
    $fclose(handle);

    for (index = 0; index < NAMES; index++)
      if (!given[index]) $fatal(1, "ms_channel_model: %s has no '%s'", path, parameter_name(index));

    for (index = 0; index < 8; index++) begin
      sink_bit_ua[index]   = values[index];
      source_bit_ua[index] = values[8 + index];
    end
    for (index = 0; index < 16; index++) begin
      push_ua[index] = values[16 + index];
      pull_ua[index] = values[32 + index];
    end
    error_up_mv      = values[48];
    error_sp_mv      = values[49];
    error_sn_mv      = values[50];
    error_un_mv      = values[51];
    shifter_ns       = values[52];
    sink_lost_ns     = values[53];
    source_lost_ns   = values[54];
    sink_offset_ua   = values[55];
    source_offset_ua = values[56];
    if (shifter_ns < 0.0) $fatal(1, "ms_channel_model: shifter_ns %g is negative", shifter_ns);
  end

  // Starting charge
  real v_start;

  initial begin
    v_start = 0.0;
    if ($test$plusargs("v_start=") && !$value$plusargs("v_start=%f", v_start))
      $fatal(1, "ms_channel_model: +v_start does not parse");
  end

  // Level shifters
  // Every control crosses with the same delay, so their order within a clock edge is kept.
  logic [7:0] d_high;
  logic       en_c_high, en_a_high, push_high, pull_high, strobe_high;
  logic [3:0] b_high;

  initial begin
    d_high      = 8'd0;
    en_c_high   = 1'b0;
    en_a_high   = 1'b0;
    push_high   = 1'b0;
    pull_high   = 1'b0;
    strobe_high = 1'b0;
    b_high      = 4'd0;
  end

  always @(D)      d_high      <= #(shifter_ns) D;
  always @(EN_C)   en_c_high   <= #(shifter_ns) EN_C;
  always @(EN_A)   en_a_high   <= #(shifter_ns) EN_A;
  always @(PUSH)   push_high   <= #(shifter_ns) PUSH;
  always @(PULL)   pull_high   <= #(shifter_ns) PULL;
  always @(B)      b_high      <= #(shifter_ns) B;
  always @(STROBE) strobe_high <= #(shifter_ns) STROBE;

  // DAC currents
  function automatic real sink_amps(input logic [7:0] code);
    real total = sink_offset_ua;
    for (int k = 0; k < 8; k++) if (code[k]) total += sink_bit_ua[k];
    return total * 1.0e-6;
  endfunction

  function automatic real source_amps(input logic [7:0] code);
    real total = source_offset_ua;
    for (int k = 0; k < 8; k++) if (code[k]) total += source_bit_ua[k];
    return (1.0 + anod_error) * total * 1.0e-6;
  endfunction

  // Electrode state
  // Currents are positive into ELEC. The capacitor integrates exactly between current changes.
  real i_sink, i_source, i_push, i_pull, i_total;
  real charge_sink, charge_source, charge_push, charge_pull;
  realtime last_update;

  initial begin
    i_sink        = 0.0;
    i_source      = 0.0;
    i_push        = 0.0;
    i_pull        = 0.0;
    i_total       = 0.0;
    charge_sink   = 0.0;
    charge_source = 0.0;
    charge_push   = 0.0;
    charge_pull   = 0.0;
    last_update   = 0.0;
    #0 V_CAP      = v_start;
    V_ELEC        = V_CAP;
  end

  task automatic integrate;
    real seconds;
    seconds = ($realtime - last_update) * 1.0e-9;
    V_CAP         += i_total * seconds / FARADS;
    charge_sink   += i_sink * seconds;
    charge_source += i_source * seconds;
    charge_push   += i_push * seconds;
    charge_pull   += i_pull * seconds;
    last_update    = $realtime;
    V_ELEC         = V_CAP + i_total * SERIES_OHMS;
  endtask

  // Apply new currents
  // Wait one delta so that every control of the edge has crossed. An IDAC's turn-on charge error,
  // measured as time lost against its settled current, is settled when the phase ends.
  always @(d_high or en_c_high or en_a_high or push_high or pull_high or b_high) begin
    real sink_next, source_next, lost;
    #0;
    integrate();
    sink_next   = en_c_high ? -sink_amps(d_high) : 0.0;
    source_next = en_a_high ? source_amps(d_high) : 0.0;
    if (i_sink != 0.0 && sink_next == 0.0) begin
      lost = -i_sink * sink_lost_ns * 1.0e-9;
      V_CAP       += lost / FARADS;
      charge_sink += lost;
    end
    if (i_source != 0.0 && source_next == 0.0) begin
      lost = -i_source * source_lost_ns * 1.0e-9;
      V_CAP         += lost / FARADS;
      charge_source += lost;
    end
    i_sink   = sink_next;
    i_source = source_next;
    i_push   = push_high ? push_ua[b_high] * 1.0e-6 : 0.0;
    i_pull   = pull_high ? -pull_ua[b_high] * 1.0e-6 : 0.0;
    i_total  = i_sink + i_source + i_push + i_pull;
    V_ELEC   = V_CAP + i_total * SERIES_OHMS;
  end

  // Refresh the outputs between current changes
  always #100 integrate();

  // Trip points about V_MID
  real safe_mv, unsafe_mv, trip_up_mv, trip_sp_mv, trip_sn_mv, trip_un_mv;

  always_comb begin
    case (SAFE_SEL)
      2'd0:    safe_mv = 2.5;
      2'd1:    safe_mv = 3.0;
      2'd2:    safe_mv = 4.0;
      default: safe_mv = 5.0;
    endcase
    case (UNSAFE_SEL)
      2'd0:    unsafe_mv = 6.0;
      2'd1:    unsafe_mv = 8.0;
      2'd2:    unsafe_mv = 10.0;
      default: unsafe_mv = 12.0;
    endcase
    trip_up_mv = unsafe_mv + error_up_mv;
    trip_sp_mv = safe_mv + error_sp_mv;
    trip_sn_mv = -safe_mv + error_sn_mv;
    trip_un_mv = -unsafe_mv + error_un_mv;
  end

  // Comparators
  // Each decides at the strobe's rise and its SR latch holds the decision until the next strobe.
  initial begin
    UP = 1'b0;
    SP = 1'b0;
    SN = 1'b0;
    UN = 1'b0;
  end

  always @(posedge strobe_high) begin
    real elec_mv;
    integrate();
    elec_mv = V_ELEC * 1.0e3;
    UP = elec_mv > trip_up_mv;
    SP = elec_mv > trip_sp_mv;
    SN = elec_mv < trip_sn_mv;
    UN = elec_mv < trip_un_mv;
  end

endmodule
