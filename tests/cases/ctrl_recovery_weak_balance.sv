// Controller case: recovery with a weak balancing current

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  real held_mv;

  initial begin
    bench.begin_case("ctrl_recovery_weak_balance");

    // Balance 10 % low and sink 5 % high
    bench.balance_unit = 0.9e-6;
    bench.cathodic_gain = 1.05;
    bench.power_up(20);

    // Cut the largest phase 100 ns before its end
    bench.cath_code = 8'd255;
    bench.anod_code = 8'd255;
    bench.pw = 8'd255;
    bench.clear_log();
    fork
      bench.fire();
      begin
        @(posedge bench.en_c);
        repeat (254) @(posedge bench.clk);
        #(900);
        bench.rst_n = 1'b0;
        #1;
        held_mv = bench.residue_mv();
        bench.wait_clocks(3);
        #(300);
        bench.rst_n = 1'b1;
      end
    join
    bench.check(held_mv < -2720.0, $sformatf("about -2731 mV left on the electrode (%0.1f)", held_mv));

    // Recover without a fault
    bench.clear_log();
    bench.wait_idle(30000, "recovery at 14.4 uA");
    bench.check(bench.fault === 1'b0, "no FAULT");
    bench.check(bench.clocks_of("U") > 18900 && bench.clocks_of("U") < 24576,
                $sformatf("recovery pushes %0d clocks, within 24576", bench.clocks_of("U")));
    bench.check(bench.residue_mv() < 2.5 && bench.residue_mv() > -2.5,
                $sformatf("residue %0.3f mV inside the safe window", bench.residue_mv()));

    bench.end_case();
  end

endmodule
