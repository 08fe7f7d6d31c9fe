// Controller case: reset test

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  logic [12:0] unknown = 13'd0;
  int          points = 0;

  // Record unknown outputs and check the reset values
  task automatic check_reset_values(input string when);
    unknown = unknown | bench.unknown_ports();
    points++;
    bench.check(bench.d === 8'd0 && bench.en_c === 1'b0 && bench.en_a === 1'b0 && bench.b === 4'd0
                && bench.push === 1'b0 && bench.pull === 1'b0 && bench.strobe === 1'b0
                && bench.trim === 9'sd0 && bench.count === 12'sd0 && bench.safe === 1'b0
                && bench.cal_done === 1'b0 && bench.busy === 1'b1 && bench.fault === 1'b0,
                $sformatf("reset values %s", when));
  endtask

  // Sample every output at both clock phases after reset
  always @(bench.clk) begin
    #2;
    if (bench.reset_seen) begin
      unknown = unknown | bench.unknown_ports();
      points++;
    end
  end

  initial begin
    bench.begin_case("ctrl_reset");

    // Hold every input unknown through reset
    {bench.cath_code, bench.anod_code, bench.pw, bench.ipg, bench.bal_code, bench.burst} = 'x;
    {bench.stim, bench.cal_en} = 2'bxx;
    #1;
    bench.check(bench.unknown_ports() != 13'd0, "outputs unknown before the first reset");
    #1099;
    bench.rst_n = 1'b0;
    #1;
    check_reset_values("1 ns after RST_N falls, no clock edge yet");
    repeat (6) begin
      @(bench.clk);
      #3;
      check_reset_values($sformatf("with CLK %b and unknown inputs", bench.clk));
    end

    // Release with known inputs between clock edges
    bench.cath_code = 8'd100;
    bench.anod_code = 8'd105;
    bench.pw = 8'd50;
    bench.ipg = 8'd3;
    bench.bal_code = 4'd15;
    bench.burst = 4'd8;
    bench.stim = 1'b0;
    bench.cal_en = 1'b1;
    #237;
    bench.rst_n = 1'b1;
    bench.wait_idle(3000, "start-up with calibration");
    bench.check(bench.cal_done === 1'b1 && bench.fault === 1'b0, "CAL_DONE set, FAULT clear");
    bench.cal_en = 1'b0;
    bench.pulse_and_balance(400, "pulse after calibration");

    // Reset asynchronously in the middle of a push
    bench.cath_code = 8'd105;
    bench.anod_code = 8'd100;
    fork
      bench.fire();
      begin
        @(posedge bench.push);
        #(300);
        bench.rst_n = 1'b0;
        #1;
        check_reset_values("1 ns after RST_N falls during a push");
        bench.wait_clocks(3);
        #(123);
        bench.rst_n = 1'b1;
      end
    join
    bench.wait_idle(3000, "recovery after the second reset");
    bench.check(bench.fault === 1'b0 && bench.safe === 1'b1, "recovery after the second reset ends safe");

    $display("reset_unknowns = %0d", $countones(unknown));
    bench.check(unknown == 13'd0, $sformatf("no unknown output at %0d sample points after reset (mask %b)", points, unknown));
    bench.end_case();
  end

endmodule
