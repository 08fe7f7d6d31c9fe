// Controller case: calibration with +4 % anodic gain

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  initial begin
    bench.begin_case("ctrl_calibration_plus");

    // Calibrate at code 100 with the anodic source 4 % strong
    bench.anodic_gain = 1.04;
    bench.cal_en = 1'b1;
    bench.clear_log();
    bench.power_up(3000);
    bench.parse_calibration(100);
    bench.print_log(16);
    bench.check(bench.cal_shape_errors == 0,
                $sformatf("bursts of four 50-clock pulses, no gap, 16 rest clocks, B = 15 (%0d errors)",
                          bench.cal_shape_errors));
    bench.check(bench.cal_bursts == 2, $sformatf("two bursts (%0d)", bench.cal_bursts));
    bench.check(bench.cal_count[0] == 188, $sformatf("first burst counts 188 (%0d)", bench.cal_count[0]));
    bench.check(bench.cal_anodic_code[1] == 96,
                $sformatf("second burst fires anodic code 96 (%0d)", bench.cal_anodic_code[1]));
    bench.check(bench.cal_count[1] == 0, $sformatf("second burst counts 0 (%0d)", bench.cal_count[1]));
    bench.check(bench.count == 0, $sformatf("COUNT holds the last burst, 0 (%0d)", bench.count));
    bench.check(bench.trim == -4, $sformatf("TRIM = -4 (%0d)", bench.trim));
    bench.check(bench.trim == bench.expected_trim(),
                $sformatf("TRIM is minus the sum of round(count / 50) (%0d, %0d)", bench.trim, bench.expected_trim()));
    bench.check(bench.cal_done === 1'b1 && bench.fault === 1'b0, "CAL_DONE set, FAULT clear");

    // Measure the trimmed pulse from an uncharged electrode
    bench.cal_en = 1'b0;
    bench.set_residue_mv(0.0);
    bench.pulse_and_balance(300, "trimmed pulse");
    bench.check_pulse(50, 0, 100, 96);
    bench.check(bench.first_sample_mv < 2.0 && bench.first_sample_mv > -2.0,
                $sformatf("trimmed pulse leaves %0.2f mV, within 1 LSB (2 mV)", bench.first_sample_mv));

    bench.end_case();
  end

endmodule
