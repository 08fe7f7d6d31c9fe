// Controller case: proof pulse

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  initial begin
    bench.begin_case("ctrl_proof_pulse");

    // Reset into an uncharged electrode
    bench.cath_code = 8'd100;
    bench.anod_code = 8'd105;
    bench.power_up(20);
    bench.check(bench.fault === 1'b0 && bench.count == 0, "start-up leaves no fault and no count");

    // Fire the proof pulse
    bench.pulse_and_balance(400, "proof pulse and its balancing");
    bench.print_log(12);
    bench.check_pulse(50, 0, 100, 105);
    bench.check(bench.runs_of("P", 8) == 2, $sformatf("two coarse bursts of 8 (%0d)", bench.runs_of("P", 8)));
    bench.check(bench.runs_of("P", 4) == 8, $sformatf("eight half-burst steps of 4 (%0d)", bench.runs_of("P", 4)));
    bench.check(bench.runs_of("U", 0) == 0, "no push");
    bench.check(bench.balance_runs_not_at(15) == 0, "balancing at B = 15");
    bench.check(bench.count == 48, $sformatf("COUNT = 48 (%0d)", bench.count));
    bench.check(bench.safe_clock - bench.first_sample_clock >= 56 && bench.safe_clock - bench.first_sample_clock <= 62,
                $sformatf("safe window reached %0d clocks after the first sample (about 59)",
                          bench.safe_clock - bench.first_sample_clock));
    bench.check(bench.residue_mv() < 2.5 && bench.residue_mv() > -2.5,
                $sformatf("residue %0.3f mV inside the safe window", bench.residue_mv()));
    bench.check(bench.safe === 1'b1 && bench.fault === 1'b0, "SAFE set, FAULT clear");

    bench.end_case();
  end

endmodule
