// Controller case: proof pulse with its codes exchanged

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  initial begin
    bench.begin_case("ctrl_exchanged_codes");
    bench.power_up(20);

    // Fire 105 LSB cathodic and 100 LSB anodic
    bench.cath_code = 8'd105;
    bench.anod_code = 8'd100;
    bench.pulse_and_balance(400, "pulse and its balancing");
    bench.print_log(12);
    bench.check_pulse(50, 0, 105, 100);
    bench.check(bench.first_sample_mv > -10.1 && bench.first_sample_mv < -9.9,
                $sformatf("first sample at %0.2f mV", bench.first_sample_mv));
    bench.check(bench.runs_of("U", 8) == 2, $sformatf("two coarse push bursts of 8 (%0d)", bench.runs_of("U", 8)));
    bench.check(bench.runs_of("U", 4) == 8, $sformatf("eight half-burst push steps of 4 (%0d)", bench.runs_of("U", 4)));
    bench.check(bench.clocks_of("P") == 0, "no pull");
    bench.check(bench.count == -48, $sformatf("COUNT = -48 (%0d)", bench.count));
    bench.check(bench.safe_clock - bench.first_sample_clock >= 56 && bench.safe_clock - bench.first_sample_clock <= 62,
                $sformatf("safe window reached %0d clocks after the first sample",
                          bench.safe_clock - bench.first_sample_clock));
    bench.check(bench.residue_mv() > -2.5 && bench.residue_mv() < 2.5,
                $sformatf("residue %0.3f mV inside the safe window", bench.residue_mv()));
    bench.check(bench.safe === 1'b1 && bench.fault === 1'b0, "SAFE set, FAULT clear");

    bench.end_case();
  end

endmodule
