// Maystim channel controller

`timescale 1ns/1ps

module ms_ctrl (
  input  logic               CLK,
  input  logic               RST_N,
  input  logic        [7:0]  CATH_CODE,
  input  logic        [7:0]  ANOD_CODE,
  input  logic        [7:0]  PW,
  input  logic        [7:0]  IPG,
  input  logic        [3:0]  BAL_CODE,
  input  logic        [3:0]  BURST,
  input  logic               STIM,
  input  logic               CAL_EN,
  input  logic               UP,
  input  logic               SP,
  input  logic               SN,
  input  logic               UN,
  output logic        [7:0]  D,
  output logic               EN_C,
  output logic               EN_A,
  output logic        [3:0]  B,
  output logic               PUSH,
  output logic               PULL,
  output logic               STROBE,
  output logic signed [8:0]  TRIM,
  output logic signed [11:0] COUNT,
  output logic               SAFE,
  output logic               CAL_DONE,
  output logic               BUSY,
  output logic               FAULT
);

  localparam logic [7:0]  SETTLE_CLOCKS  = 8'd2;
  localparam logic [7:0]  REST_CLOCKS    = 8'd16;
  localparam logic [7:0]  CAL_WIDTH      = 8'd50;
  localparam logic [1:0]  CAL_LAST_PULSE = 2'd3;
  localparam logic [2:0]  CAL_LAST_BURST = 3'd7;
  localparam logic [10:0] CAL_DIVISOR    = 11'd50;
  localparam logic [10:0] CAL_HALF       = 11'd25;
  localparam logic [14:0] LOOP_LIMIT     = 15'd1000;
  // The largest phase (code 255 for 255 clocks, cathodic gain 5 % high) needs 18,967 clocks at a
  // balancing current 10 % low, so the recovery limit leaves room down to 11 uA.
  localparam logic [14:0] RECOVERY_LIMIT = 15'd24576;
  localparam logic [3:0]  FULL_BALANCE   = 4'd15;

  typedef enum logic [3:0] {
    IDLE,
    CATHODIC,
    GAP,
    ANODIC,
    SETTLE,
    REST,
    SAMPLE,
    BALANCE,
    DIVIDE,
    HALT
  } state_t;

  // Reset synchronizer
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Request synchronizers
  logic [1:0] stim_sync, cal_en_sync;
  logic       stim, cal_en;

  // STIM reads as high until it has been seen low after reset, so a request held through reset
  // never fires a pulse.
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      stim_sync   <= 2'b11;
      cal_en_sync <= 2'b00;
    end else begin
      stim_sync   <= {stim_sync[0], STIM};
      cal_en_sync <= {cal_en_sync[0], CAL_EN};
    end
  end

  assign stim   = stim_sync[1];
  assign cal_en = cal_en_sync[1];

  // Sequencer state
  state_t             state, state_next;
  logic        [7:0]  timer, timer_next;
  logic        [7:0]  width, width_next;
  logic        [1:0]  pulse_index, pulse_index_next;
  logic        [2:0]  burst_index, burst_index_next;
  logic               recovering, recovering_next;
  logic               calibrating, calibrating_next;
  logic               armed, armed_next;

  // Balancing loop state
  logic               pull, pull_next;
  logic        [14:0] clocks, clocks_next;
  logic signed [11:0] tally, tally_next;

  // Trim division state
  logic        [10:0] remainder, remainder_next;
  logic        [4:0]  quotient, quotient_next;
  logic               negative, negative_next;

  // Registered outputs
  logic               strobe_enable, strobe_enable_next;
  logic        [7:0]  d_next;
  logic               en_c_next, en_a_next, push_next, pull_out_next;
  logic        [3:0]  b_next;
  logic signed [8:0]  trim_next;
  logic signed [11:0] count_next;
  logic               safe_next, cal_done_next, busy_next, fault_next;

  // Window decisions
  // UP, SP, SN and UN are read without a synchronizer. Their SR latches settle at STROBE's rise,
  // half a clock before the rising edge that reads them, and hold until the next strobe.
  logic pull_request, push_request, outside_safe, outside_unsafe, contradiction;

  assign pull_request   = UP | SP;
  assign push_request   = UN | SN;
  assign outside_safe   = pull_request | push_request;
  assign outside_unsafe = UP | UN;
  assign contradiction  = pull_request & push_request;

  // Trimmed anodic code
  logic signed [9:0] anodic_sum;
  logic        [7:0] anodic_code;

  assign anodic_sum  = $signed({2'b00, ANOD_CODE}) + TRIM;
  assign anodic_code = (anodic_sum < 10'sd0)   ? 8'd0
                     : (anodic_sum > 10'sd255) ? 8'd255
                     : anodic_sum[7:0];

  // Trim update
  logic        [10:0] magnitude;
  logic signed [5:0]  correction;
  logic               tally_negative;

  assign tally_negative  = tally[11];
  assign magnitude       = tally_negative ? 11'(-tally) : 11'(tally);
  assign correction      = negative ? -$signed({1'b0, quotient}) : $signed({1'b0, quotient});

  // Forced pulse and loop settings
  logic [7:0]  gap_width, burst_length, step_length, pulse_width;
  logic [14:0] loop_limit;

  assign gap_width    = calibrating ? 8'd0 : IPG;
  assign burst_length = (BURST == 4'd0) ? 8'd1 : {4'd0, BURST};
  // Half a burst between the windows, at most 4 clocks, so a step stays under the narrowest safe
  // window that comparators 2 mV off can leave at 16 uA on 100 nF.
  assign step_length  = (BURST < 4'd4) ? 8'd1 : (BURST >= 4'd8) ? 8'd4 : {5'd0, BURST[3:1]};
  assign loop_limit   = recovering ? RECOVERY_LIMIT : LOOP_LIMIT;

  // Next state
  logic start_pulse, end_loop;

  always_comb begin
    state_next       = state;
    timer_next       = (timer == 8'd0) ? 8'd0 : timer - 8'd1;
    width_next       = width;
    pulse_index_next = pulse_index;
    burst_index_next = burst_index;
    recovering_next  = recovering;
    calibrating_next = calibrating;
    armed_next       = armed;
    pull_next        = pull;
    clocks_next      = clocks;
    tally_next       = tally;
    remainder_next   = remainder;
    quotient_next    = quotient;
    negative_next    = negative;
    trim_next        = TRIM;
    count_next       = COUNT;
    cal_done_next    = CAL_DONE;
    fault_next       = FAULT;
    start_pulse      = 1'b0;
    end_loop         = 1'b0;
    pulse_width      = PW;

    case (state)
      IDLE:
        if (stim && armed) begin
          start_pulse = 1'b1;
          armed_next  = 1'b0;
        end

      CATHODIC:
        if (timer == 8'd0) begin
          if (gap_width != 8'd0) begin
            state_next = GAP;
            timer_next = gap_width - 8'd1;
          end else begin
            state_next = ANODIC;
            timer_next = width - 8'd1;
          end
        end

      GAP:
        if (timer == 8'd0) begin
          state_next = ANODIC;
          timer_next = width - 8'd1;
        end

      ANODIC:
        if (timer == 8'd0) begin
          if (calibrating && pulse_index != CAL_LAST_PULSE) begin
            state_next       = REST;
            timer_next       = REST_CLOCKS - 8'd1;
            pulse_index_next = pulse_index + 2'd1;
          end else begin
            state_next = SETTLE;
            timer_next = SETTLE_CLOCKS - 8'd1;
          end
        end

      REST:
        if (timer == 8'd0) start_pulse = 1'b1;

      SETTLE: begin
        clocks_next = 15'd0;
        tally_next  = 12'sd0;
        if (timer == 8'd0) state_next = SAMPLE;
      end

      SAMPLE:
        if (contradiction || (outside_safe && clocks == loop_limit)) begin
          state_next = HALT;
          fault_next = 1'b1;
          if (!recovering) count_next = tally;
        end else if (!outside_safe) begin
          end_loop = 1'b1;
        end else begin
          state_next = BALANCE;
          pull_next  = pull_request;
          timer_next = outside_unsafe ? burst_length - 8'd1 : step_length - 8'd1;
        end

      BALANCE: begin
        clocks_next = clocks + 15'd1;
        if (!recovering) tally_next = pull ? tally + 12'sd1 : tally - 12'sd1;
        if (timer == 8'd0 || clocks_next == loop_limit) state_next = SAMPLE;
      end

      DIVIDE:
        if (remainder >= CAL_DIVISOR) begin
          remainder_next = remainder - CAL_DIVISOR;
          quotient_next  = quotient + 5'd1;
        end else begin
          // TRIM cannot overflow: eight bursts of at most 20 LSB each reach 160.
          trim_next = TRIM - correction;
          if (quotient == 5'd0) begin
            state_next       = IDLE;
            calibrating_next = 1'b0;
            cal_done_next    = 1'b1;
          end else if (burst_index == CAL_LAST_BURST) begin
            state_next       = HALT;
            calibrating_next = 1'b0;
            fault_next       = 1'b1;
          end else begin
            burst_index_next = burst_index + 3'd1;
            pulse_index_next = 2'd0;
            start_pulse      = 1'b1;
          end
        end

      HALT: ;

      default: begin
        state_next = HALT;
        fault_next = 1'b1;
      end
    endcase

    // Close the loop
    if (end_loop) begin
      if (recovering) begin
        recovering_next = 1'b0;
        if (cal_en) begin
          calibrating_next = 1'b1;
          burst_index_next = 3'd0;
          pulse_index_next = 2'd0;
          start_pulse      = 1'b1;
        end else begin
          state_next = IDLE;
        end
      end else begin
        count_next = tally;
        if (calibrating) begin
          state_next     = DIVIDE;
          remainder_next = magnitude + CAL_HALF;
          quotient_next  = 5'd0;
          negative_next  = tally_negative;
        end else begin
          state_next = IDLE;
        end
      end
    end

    // Open a pulse
    if (start_pulse) begin
      if (calibrating_next) pulse_width = CAL_WIDTH;
      width_next = pulse_width;
      if (pulse_width == 8'd0) begin
        state_next = SETTLE;
        timer_next = SETTLE_CLOCKS - 8'd1;
      end else begin
        state_next = CATHODIC;
        timer_next = pulse_width - 8'd1;
      end
    end

    if (!stim) armed_next = 1'b1;
  end

  // Output decode
  always_comb begin
    en_c_next     = state_next == CATHODIC;
    en_a_next     = state_next == ANODIC;
    push_next     = state_next == BALANCE && !pull_next;
    pull_out_next = state_next == BALANCE && pull_next;

    if (en_c_next)      d_next = (state == CATHODIC) ? D : CATH_CODE;
    else if (en_a_next) d_next = (state == ANODIC) ? D : anodic_code;
    else                d_next = 8'd0;

    b_next = (recovering_next || calibrating_next) ? FULL_BALANCE : BAL_CODE;

    strobe_enable_next = state_next == SAMPLE;
    safe_next          = strobe_enable ? !outside_safe : SAFE;
    busy_next          = !(state_next == IDLE || state_next == HALT);
  end

  // Registers
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      state         <= SETTLE;
      timer         <= SETTLE_CLOCKS - 8'd1;
      width         <= 8'd0;
      pulse_index   <= 2'd0;
      burst_index   <= 3'd0;
      recovering    <= 1'b1;
      calibrating   <= 1'b0;
      armed         <= 1'b0;
      pull          <= 1'b0;
      clocks        <= 15'd0;
      tally         <= 12'sd0;
      remainder     <= 11'd0;
      quotient      <= 5'd0;
      negative      <= 1'b0;
      strobe_enable <= 1'b0;
      D             <= 8'd0;
      EN_C          <= 1'b0;
      EN_A          <= 1'b0;
      B             <= 4'd0;
      PUSH          <= 1'b0;
      PULL          <= 1'b0;
      TRIM          <= 9'sd0;
      COUNT         <= 12'sd0;
      SAFE          <= 1'b0;
      CAL_DONE      <= 1'b0;
      BUSY          <= 1'b1;
      FAULT         <= 1'b0;
    end else begin
      state         <= state_next;
      timer         <= timer_next;
      width         <= width_next;
      pulse_index   <= pulse_index_next;
      burst_index   <= burst_index_next;
      recovering    <= recovering_next;
      calibrating   <= calibrating_next;
      armed         <= armed_next;
      pull          <= pull_next;
      clocks        <= clocks_next;
      tally         <= tally_next;
      remainder     <= remainder_next;
      quotient      <= quotient_next;
      negative      <= negative_next;
      strobe_enable <= strobe_enable_next;
      D             <= d_next;
      EN_C          <= en_c_next;
      EN_A          <= en_a_next;
      B             <= b_next;
      PUSH          <= push_next;
      PULL          <= pull_out_next;
      TRIM          <= trim_next;
      COUNT         <= count_next;
      SAFE          <= safe_next;
      CAL_DONE      <= cal_done_next;
      BUSY          <= busy_next;
      FAULT         <= fault_next;
    end
  end

  // Comparator strobe
  // The kit's integrated clock gate, fed the inverted clock, holds the enable in its latch while CLK is
  // low and passes that low phase as STROBE. Its Liberty view carries the gate's setup and hold checks,
  // so the flow times the enable against the clock. STROBE is also held low by RST_N, because the gate's
  // latch keeps an unknown state until the first high phase of the clock after power-up.
  logic clock_n, strobe_gated;

  assign clock_n = ~CLK;

  sg13g2_lgcp_1 strobe_gate (
    .CLK (clock_n),
    .GATE(strobe_enable),
    .GCLK(strobe_gated)
  );

  assign STROBE = strobe_gated & RST_N;

endmodule

`ifndef SYNTHESIS
// Kit clock gate for simulation
// The function of sg13g2_lgcp_1 as the kit's Verilog view gives it: a latch open while CLK is low and
// the AND of CLK with the latched enable. The kit's Verilog file does not compile in Icarus as a whole.
module sg13g2_lgcp_1 (
  output logic GCLK,
  input  logic CLK,
  input  logic GATE
);

  logic enable;

  always_latch begin
    if (!CLK) enable <= GATE;
  end

  assign GCLK = CLK & enable;

endmodule
`endif
