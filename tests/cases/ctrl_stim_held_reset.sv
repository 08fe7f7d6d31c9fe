// Controller case: STIM held high through reset

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  int bursts;

  initial begin
    bench.begin_case("ctrl_stim_held_reset");

    // Hold STIM high through reset and the recovery
    bench.stim = 1'b1;
    bench.clear_log();
    bench.power_up(3000);
    bench.wait_clocks(200);
    bench.print_log(8);
    bench.check(bench.runs_of("C", 0) == 0 && bench.runs_of("A", 0) == 0,
                $sformatf("no pulse while STIM stays high after reset (%0d cathodic runs)", bench.runs_of("C", 0)));

    // Release STIM, then request one pulse
    bench.clear_log();
    bench.pulse_and_balance(300, "pulse after STIM was seen low");
    bench.check(bench.runs_of("C", 0) == 1, $sformatf("exactly one pulse (%0d)", bench.runs_of("C", 0)));

    // Calibrate with STIM held high through reset and past CAL_DONE
    bench.anodic_gain = 1.04;
    bench.cal_en = 1'b1;
    bench.stim = 1'b1;
    bench.set_residue_mv(0.0);
    bench.clear_log();
    bench.power_up(3000);
    bench.wait_clocks(200);
    bench.parse_calibration(100);
    bench.print_log(16);
    bench.check(bench.cal_done === 1'b1 && bench.fault === 1'b0, "CAL_DONE set, FAULT clear");
    bench.check(bench.cal_shape_errors == 0,
                $sformatf("only whole bursts of four pulses (%0d errors)", bench.cal_shape_errors));
    bench.check(bench.runs_of("C", 0) == 4 * bench.cal_bursts,
                $sformatf("%0d pulses for %0d bursts, none after CAL_DONE", bench.runs_of("C", 0), bench.cal_bursts));

    bench.end_case();
  end

endmodule
