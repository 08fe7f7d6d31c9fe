// Controller case: calibration ignores the pulse and balancing pins

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  initial begin
    bench.begin_case("ctrl_calibration_pins");

    // Calibrate at -4 % with other pulse and balancing settings on the pins
    bench.anodic_gain = 0.96;
    bench.pw = 8'd20;
    bench.ipg = 8'd7;
    bench.bal_code = 4'd3;
    bench.cal_en = 1'b1;
    bench.clear_log();
    bench.power_up(3000);
    bench.parse_calibration(100);
    bench.print_log(16);
    bench.check(bench.cal_shape_errors == 0,
                $sformatf("PW 50, IPG 0, 16 rest clocks and B = 15 despite the pins (%0d errors)",
                          bench.cal_shape_errors));
    bench.check(bench.cal_bursts == 2 && bench.cal_count[0] == -188 && bench.cal_count[1] == -8,
                $sformatf("same counts as with the default pins, -188 and -8 (%0d bursts, %0d, %0d)",
                          bench.cal_bursts, bench.cal_count[0], bench.cal_count[1]));
    bench.check(bench.trim == 4, $sformatf("TRIM = +4 (%0d)", bench.trim));
    bench.check(bench.trim == bench.expected_trim(),
                $sformatf("TRIM is minus the sum of round(count / 50) (%0d, %0d)", bench.trim, bench.expected_trim()));
    bench.check(bench.cal_done === 1'b1 && bench.fault === 1'b0, "CAL_DONE set, FAULT clear");

    // Fire a normal pulse that follows the pins again
    bench.cal_en = 1'b0;
    bench.set_residue_mv(6.0);
    bench.pulse_and_balance(600, "pulse at the pins' settings");
    bench.print_log(10);
    bench.check_pulse(20, 7, 100, 104);
    bench.check(bench.clocks_of("P") > 50 && bench.balance_runs_not_at(3) == 0,
                $sformatf("balancing at B = 3 (%0d pull clocks, %0d runs at another code)",
                          bench.clocks_of("P"), bench.balance_runs_not_at(3)));
    bench.check(bench.count == bench.clocks_of("P"), $sformatf("COUNT = %0d (%0d)", bench.clocks_of("P"), bench.count));
    bench.check(bench.residue_mv() < 2.5 && bench.residue_mv() > -2.5,
                $sformatf("residue %0.3f mV inside the safe window", bench.residue_mv()));
    bench.check(bench.trim == 4 && bench.cal_done === 1'b1, "TRIM and CAL_DONE held");

    bench.end_case();
  end

endmodule
