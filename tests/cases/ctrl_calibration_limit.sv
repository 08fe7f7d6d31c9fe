// Controller case: calibration that cannot converge

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  initial begin
    bench.begin_case("ctrl_calibration_limit");

    // Ask for more than code 255 can give
    bench.cath_code = 8'd255;
    bench.anod_code = 8'd255;
    bench.anodic_gain = 0.99;
    bench.cal_en = 1'b1;
    bench.clear_log();
    bench.power_up(10000);
    bench.parse_calibration(255);
    bench.print_log(16);
    bench.check(bench.cal_shape_errors == 0, $sformatf("calibration bursts well formed (%0d errors)", bench.cal_shape_errors));
    bench.check(bench.cal_bursts == 8, $sformatf("eight bursts (%0d)", bench.cal_bursts));
    for (int k = 0; k < 8; k++)
      bench.check(bench.cal_anodic_code[k] == 255,
                  $sformatf("burst %0d fires anodic code 255 (%0d, count %0d)", k + 1,
                            bench.cal_anodic_code[k], bench.cal_count[k]));
    bench.check(bench.fault === 1'b1 && bench.cal_done === 1'b0, "FAULT set, CAL_DONE clear");
    bench.check(bench.trim == 23, $sformatf("TRIM = +23 after eight bursts (%0d)", bench.trim));
    bench.check(bench.trim == bench.expected_trim(),
                $sformatf("TRIM is minus the sum of round(count / 50) (%0d, %0d)", bench.trim, bench.expected_trim()));

    // Refuse to stimulate after the fault
    bench.clear_log();
    bench.stim = 1'b1;
    bench.wait_clocks(200);
    bench.stim = 1'b0;
    bench.check(bench.runs_of("C", 0) + bench.runs_of("A", 0) == 0 && bench.busy === 1'b0,
                "no pulse while FAULT is set");

    bench.end_case();
  end

endmodule
