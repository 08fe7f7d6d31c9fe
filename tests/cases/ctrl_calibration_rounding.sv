// Controller case: rounding of the calibration count

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  int targets [5] = '{25, -75, 74, -26, 24};
  int corrections [5] = '{-1, 2, -1, 1, 0};
  int balanced;

  // Script the comparators so that each burst balances exactly its target count with single clocks
  initial begin
    bench.override = 1'b1;
    bench.override_value = 4'b0000;
    for (int k = 0; k < 5; k++) begin
      repeat (4) @(negedge bench.en_a);
      bench.override_value = (targets[k] > 0) ? 4'b0100 : 4'b0010;
      balanced = 0;
      while (balanced < (targets[k] > 0 ? targets[k] : -targets[k])) begin
        @(posedge bench.clk);
        #1;
        if (bench.push === 1'b1 || bench.pull === 1'b1) balanced++;
      end
      bench.override_value = 4'b0000;
    end
  end

  initial begin
    bench.begin_case("ctrl_calibration_rounding");

    // Step single clocks between the windows (BURST below 4), so the script can stop on any count
    bench.burst = 4'd3;
    bench.cal_en = 1'b1;
    bench.clear_log();
    bench.power_up(5000);
    bench.parse_calibration(100);
    bench.print_log(16);
    bench.check(bench.cal_shape_errors == 0, $sformatf("calibration bursts well formed (%0d errors)", bench.cal_shape_errors));
    bench.check(bench.cal_bursts == 5, $sformatf("five bursts (%0d)", bench.cal_bursts));
    for (int k = 0; k < 5; k++)
      bench.check(bench.cal_count[k] == targets[k],
                  $sformatf("burst %0d counts %0d (%0d)", k + 1, targets[k], bench.cal_count[k]));
    // Expect codes 100, 99, 101, 100 and 101 from the running trim
    bench.check(bench.cal_anodic_code[0] == 100 && bench.cal_anodic_code[1] == 100 + corrections[0]
                && bench.cal_anodic_code[2] == 100 + corrections[0] + corrections[1]
                && bench.cal_anodic_code[3] == 100 + corrections[0] + corrections[1] + corrections[2]
                && bench.cal_anodic_code[4] == 100 + corrections[0] + corrections[1] + corrections[2] + corrections[3],
                $sformatf("anodic codes follow the trim (%0d %0d %0d %0d %0d)", bench.cal_anodic_code[0],
                          bench.cal_anodic_code[1], bench.cal_anodic_code[2], bench.cal_anodic_code[3],
                          bench.cal_anodic_code[4]));
    bench.check(bench.trim == 1, $sformatf("TRIM = +1 (%0d)", bench.trim));
    bench.check(bench.trim == bench.expected_trim(),
                $sformatf("TRIM is minus the sum of round(count / 50) (%0d, %0d)", bench.trim, bench.expected_trim()));
    bench.check(bench.count == 24 && bench.cal_done === 1'b1 && bench.fault === 1'b0,
                $sformatf("COUNT = 24 (%0d), CAL_DONE set, FAULT clear", bench.count));

    bench.end_case();
  end

endmodule
