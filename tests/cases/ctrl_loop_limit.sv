// Controller case: balancing clock limit

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  initial begin
    bench.begin_case("ctrl_loop_limit");
    bench.power_up(20);

    // Hold UP and SP so that the loop never sees the safe window
    bench.override = 1'b1;
    bench.override_value = 4'b1100;
    bench.pulse_and_balance(2000, "pulse with UP and SP stuck");
    bench.print_log(8);
    bench.check(bench.fault === 1'b1, "FAULT set");
    bench.check(bench.clocks_of("P") == 1000 && bench.clocks_of("U") == 0,
                $sformatf("exactly 1000 pull clocks (%0d)", bench.clocks_of("P")));
    bench.check(bench.runs_of("P", 8) == 125, $sformatf("in 125 bursts of 8 (%0d)", bench.runs_of("P", 8)));
    bench.check(bench.count == 1000, $sformatf("COUNT = 1000 (%0d)", bench.count));

    // Stop at the limit inside a burst when 1000 is no multiple of BURST
    bench.override = 1'b0;
    bench.burst = 4'd7;
    bench.power_up(3000);
    bench.override = 1'b1;
    bench.pulse_and_balance(2000, "pulse with bursts of 7");
    bench.check(bench.fault === 1'b1 && bench.clocks_of("P") == 1000,
                $sformatf("FAULT after exactly 1000 pull clocks (%0d)", bench.clocks_of("P")));
    bench.check(bench.runs_of("P", 7) == 142 && bench.runs_of("P", 6) == 1,
                $sformatf("142 bursts of 7 and a last one of 6 (%0d, %0d)", bench.runs_of("P", 7), bench.runs_of("P", 6)));

    // Treat BURST = 0 as single clocks
    bench.override = 1'b0;
    bench.burst = 4'd0;
    bench.power_up(3000);
    bench.override = 1'b1;
    bench.pulse_and_balance(3000, "pulse with BURST = 0");
    bench.check(bench.fault === 1'b1 && bench.clocks_of("P") == 1000 && bench.runs_of("P", 1) == 1000,
                $sformatf("1000 single pull clocks (%0d clocks, %0d runs)", bench.clocks_of("P"), bench.runs_of("P", 0)));

    bench.end_case();
  end

endmodule
