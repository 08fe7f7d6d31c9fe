// Controller case: first sample between the windows

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  initial begin
    bench.begin_case("ctrl_between_windows");
    bench.power_up(20);

    // Leave +6 mV with 3 LSB of extra anodic charge
    bench.cath_code = 8'd100;
    bench.anod_code = 8'd103;
    bench.pulse_and_balance(300, "+6 mV pulse and its balancing");
    bench.print_log(10);
    bench.check_pulse(50, 0, 100, 103);
    bench.check(bench.first_sample_mv > 5.9 && bench.first_sample_mv < 6.1,
                $sformatf("first sample at %0.2f mV", bench.first_sample_mv));
    bench.check(bench.runs_of("P", 4) == 6 && bench.clocks_of("P") == 24,
                $sformatf("six half-burst steps, 24 pull clocks (%0d runs, %0d clocks)", bench.runs_of("P", 0), bench.clocks_of("P")));
    bench.check(bench.clocks_of("U") == 0, "no push");
    bench.check(bench.count == 24, $sformatf("COUNT = 24 (%0d)", bench.count));
    bench.check(bench.residue_mv() < 2.5 && bench.residue_mv() > 2.0,
                $sformatf("residue %0.3f mV just inside the safe window", bench.residue_mv()));
    bench.check(bench.safe === 1'b1 && bench.fault === 1'b0, "SAFE set, FAULT clear");

    // Leave -6 mV from an uncharged electrode
    bench.set_residue_mv(0.0);
    bench.anod_code = 8'd97;
    bench.pulse_and_balance(300, "-6 mV pulse and its balancing");
    bench.print_log(10);
    bench.check(bench.runs_of("U", 4) == 6 && bench.clocks_of("U") == 24,
                $sformatf("six half-burst steps, 24 push clocks (%0d runs, %0d clocks)", bench.runs_of("U", 0), bench.clocks_of("U")));
    bench.check(bench.clocks_of("P") == 0, "no pull");
    bench.check(bench.count == -24, $sformatf("COUNT = -24 (%0d)", bench.count));
    bench.check(bench.residue_mv() > -2.5 && bench.residue_mv() < -2.0,
                $sformatf("residue %0.3f mV just inside the safe window", bench.residue_mv()));

    // Step 7 clocks with BURST = 15 and single clocks with BURST = 1 from +6 mV
    bench.set_residue_mv(0.0);
    bench.anod_code = 8'd103;
    bench.burst = 4'd15;
    bench.pulse_and_balance(300, "+6 mV pulse with BURST = 15");
    bench.check(bench.runs_of("P", 7) == 4 && bench.clocks_of("P") == 28,
                $sformatf("four steps of 7, 28 pull clocks (%0d runs, %0d clocks)", bench.runs_of("P", 0), bench.clocks_of("P")));
    bench.set_residue_mv(0.0);
    bench.burst = 4'd1;
    bench.pulse_and_balance(300, "+6 mV pulse with BURST = 1");
    bench.check(bench.runs_of("P", 1) == 22 && bench.clocks_of("P") == 22,
                $sformatf("22 single pull clocks (%0d runs, %0d clocks)", bench.runs_of("P", 0), bench.clocks_of("P")));
    bench.burst = 4'd8;

    // Leave +2 mV, inside the safe window
    bench.set_residue_mv(0.0);
    bench.anod_code = 8'd101;
    bench.pulse_and_balance(300, "+2 mV pulse");
    bench.check(bench.clocks_of("P") + bench.clocks_of("U") == 0, "no balancing inside the safe window");
    bench.check(bench.count == 0, $sformatf("COUNT = 0 (%0d)", bench.count));
    bench.check(bench.safe === 1'b1, "SAFE set");

    bench.end_case();
  end

endmodule
