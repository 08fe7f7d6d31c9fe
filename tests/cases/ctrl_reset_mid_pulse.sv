// Controller case: reset during a pulse

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  real held_mv;

  // Reset 100 ns before the cathodic phase ends, hold it 5 clocks, then release
  task automatic reset_in_cathodic(input int width);
    @(posedge bench.en_c);
    repeat (width - 1) @(posedge bench.clk);
    #(900);
    bench.rst_n = 1'b0;
    #1;
    bench.check(bench.en_c === 1'b0 && bench.en_a === 1'b0 && bench.push === 1'b0 && bench.pull === 1'b0
                && bench.strobe === 1'b0, "reset stops the DAC currents at once");
    held_mv = bench.residue_mv();
    bench.wait_clocks(5);
    bench.check(bench.residue_mv() == held_mv, $sformatf("electrode holds %0.1f mV while reset is low", held_mv));
    #(300);
    bench.rst_n = 1'b1;
  endtask

  initial begin
    bench.begin_case("ctrl_reset_mid_pulse");

    // Start uncalibrated, balancing at 4 uA
    bench.bal_code = 4'd3;
    bench.power_up(20);

    // Cut a code 100 pulse at the end of its cathodic phase
    bench.cath_code = 8'd100;
    bench.anod_code = 8'd100;
    bench.clear_log();
    fork
      bench.fire();
      reset_in_cathodic(50);
    join
    bench.check(held_mv < -199.0 && held_mv > -201.0, $sformatf("about -200 mV left on the electrode (%0.2f)", held_mv));
    bench.clear_log();
    bench.wait_idle(3000, "recovery");
    bench.print_log(8);
    bench.check(bench.fault === 1'b0, "no FAULT");
    bench.check(bench.clocks_of("U") > 1000 && bench.clocks_of("P") == 0,
                $sformatf("recovery pushes %0d clocks, beyond the loop's 1000", bench.clocks_of("U")));
    bench.check(bench.balance_runs_not_at(15) == 0, "recovery balances at B = 15 despite BAL_CODE = 3");
    bench.check(bench.runs_of("U", 8) >= 140, $sformatf("coarse bursts of 8 (%0d)", bench.runs_of("U", 8)));
    bench.check(bench.count == 0 && bench.trim == 0, $sformatf("nothing counted (COUNT %0d, TRIM %0d)", bench.count, bench.trim));
    bench.check(bench.residue_mv() < 2.5 && bench.residue_mv() > -2.5,
                $sformatf("residue %0.3f mV inside the safe window", bench.residue_mv()));
    bench.check(bench.safe === 1'b1, "SAFE set");

    // Return to normal balancing after the recovery
    bench.set_residue_mv(0.0);
    bench.anod_code = 8'd103;
    bench.pulse_and_balance(2000, "pulse after the recovery");
    bench.check(bench.clocks_of("P") > 0 && bench.balance_runs_not_at(3) == 0,
                $sformatf("normal balancing at B = 3 again (%0d clocks)", bench.clocks_of("P")));
    bench.check(bench.count == bench.clocks_of("P"), $sformatf("COUNT = %0d (%0d)", bench.clocks_of("P"), bench.count));

    // Cut the largest phase, code 255 for 255 clocks
    bench.set_residue_mv(0.0);
    bench.cath_code = 8'd255;
    bench.pw = 8'd255;
    fork
      bench.fire();
      reset_in_cathodic(255);
    join
    bench.check(held_mv < -2590.0, $sformatf("about -2600 mV left on the electrode (%0.1f)", held_mv));
    bench.clear_log();
    bench.wait_idle(30000, "recovery from the largest phase");
    bench.check(bench.fault === 1'b0, "no FAULT");
    bench.check(bench.clocks_of("U") > 16000 && bench.clocks_of("U") <= 24576,
                $sformatf("recovery pushes %0d clocks, within 24576", bench.clocks_of("U")));
    bench.check(bench.residue_mv() < 2.5 && bench.residue_mv() > -2.5,
                $sformatf("residue %0.3f mV inside the safe window", bench.residue_mv()));

    // Exceed the recovery limit with a charge no phase can leave
    bench.rst_n = 1'b0;
    bench.set_residue_mv(-4500.0);
    bench.clear_log();
    #(2300);
    bench.rst_n = 1'b1;
    bench.wait_idle(30000, "recovery from -4500 mV");
    bench.check(bench.fault === 1'b1, "FAULT set");
    bench.check(bench.clocks_of("U") == 24576, $sformatf("exactly 24576 recovery clocks (%0d)", bench.clocks_of("U")));
    bench.check(bench.count == 0, $sformatf("nothing counted (COUNT %0d)", bench.count));

    bench.end_case();
  end

endmodule
