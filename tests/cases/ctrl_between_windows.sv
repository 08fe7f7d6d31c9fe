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

    // Step at most 4 clocks with BURST = 15, and single clocks with BURST = 1, from +6 mV
    bench.set_residue_mv(0.0);
    bench.anod_code = 8'd103;
    bench.burst = 4'd15;
    bench.pulse_and_balance(300, "+6 mV pulse with BURST = 15");
    bench.check(bench.runs_of("P", 4) == 6 && bench.clocks_of("P") == 24,
                $sformatf("six steps of 4, 24 pull clocks (%0d runs, %0d clocks)", bench.runs_of("P", 0), bench.clocks_of("P")));
    bench.burst = 4'd6;
    bench.set_residue_mv(0.0);
    bench.pulse_and_balance(300, "+6 mV pulse with BURST = 6");
    bench.check(bench.runs_of("P", 3) == 8 && bench.clocks_of("P") == 24,
                $sformatf("eight steps of 3, 24 pull clocks (%0d runs, %0d clocks)", bench.runs_of("P", 0), bench.clocks_of("P")));
    bench.set_residue_mv(0.0);
    bench.burst = 4'd1;
    bench.pulse_and_balance(300, "+6 mV pulse with BURST = 1");
    bench.check(bench.runs_of("P", 1) == 22 && bench.clocks_of("P") == 22,
                $sformatf("22 single pull clocks (%0d runs, %0d clocks)", bench.runs_of("P", 0), bench.clocks_of("P")));
    bench.burst = 4'd8;

    // Narrow the safe window to +-0.55 mV, as two comparators 1.95 mV inward would, and start
    // at -9.68 mV with BURST = 15: no step may jump the window and oscillate into FAULT
    bench.safe_mv = 0.55;
    bench.burst = 4'd15;
    bench.cath_code = 8'd105;
    bench.anod_code = 8'd100;
    bench.set_residue_mv(0.32);
    bench.pulse_and_balance(1500, "pulse to -9.68 mV with a +-0.55 mV window");
    bench.check(bench.first_sample_mv > -9.7 && bench.first_sample_mv < -9.66,
                $sformatf("first sample at %0.2f mV", bench.first_sample_mv));
    bench.check(bench.fault === 1'b0 && bench.residue_mv() > -0.55 && bench.residue_mv() < 0.55,
                $sformatf("ends at %0.3f mV without FAULT", bench.residue_mv()));
    bench.check(bench.clocks_of("P") == 0, $sformatf("no step jumps the window, so nothing pulls (%0d pull clocks)",
                                                        bench.clocks_of("P")));
    bench.safe_mv = 2.5;
    bench.burst = 4'd8;
    bench.cath_code = 8'd100;
    bench.anod_code = 8'd100;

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
