// Controller case: idle watch and STIM handling

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  initial begin
    bench.begin_case("ctrl_idle_watch");
    bench.power_up(20);
    bench.wait_clocks(3);
    bench.check(bench.safe === 1'b1, "SAFE set on an uncharged electrode");

    // Hold the last sample in idle, with no strobe and no current
    bench.clear_log();
    bench.strobes = 0;
    bench.set_residue_mv(4.0);
    bench.wait_clocks(3);
    bench.check(bench.safe === 1'b1 && bench.busy === 1'b0, "SAFE holds the last sample at +4 mV in idle");
    bench.set_residue_mv(-9.0);
    bench.wait_clocks(3);
    bench.check(bench.safe === 1'b1, "SAFE still holds at -9 mV in idle");
    bench.check(bench.strobes == 0, $sformatf("no strobe in idle (%0d)", bench.strobes));
    bench.check(bench.log_count == 1 && bench.log_kind[0] == "Q", "no current in idle");

    // Fire once for a STIM held high
    bench.set_residue_mv(0.0);
    bench.clear_log();
    @(negedge bench.clk);
    bench.stim = 1'b1;
    bench.wait_clocks(1000);
    bench.check(bench.runs_of("C", 0) == 1 && bench.runs_of("A", 0) == 1,
                $sformatf("one pulse while STIM stays high (%0d)", bench.runs_of("C", 0)));

    // Fire again after STIM returns low
    @(negedge bench.clk);
    bench.stim = 1'b0;
    bench.clear_log();
    @(negedge bench.clk);
    bench.stim = 1'b1;
    bench.wait_clocks(300);
    bench.stim = 1'b0;
    bench.check(bench.runs_of("C", 0) == 1, "a second pulse after STIM falls and rises");

    // Keep a request made while busy
    bench.anod_code = 8'd105;
    bench.clear_log();
    bench.fire();
    @(posedge bench.pull);
    @(negedge bench.clk);
    bench.stim = 1'b1;
    bench.wait_idle(300, "balancing of the first pulse");
    bench.wait_clocks(200);
    bench.stim = 1'b0;
    bench.check(bench.runs_of("C", 0) == 2, $sformatf("STIM raised during balancing fires after it (%0d pulses)",
                                                     bench.runs_of("C", 0)));

    // Sample without current for PW = 0
    bench.pw = 8'd0;
    bench.set_residue_mv(0.0);
    bench.wait_idle(300, "second pulse");
    bench.clear_log();
    bench.pulse_and_balance(50, "pulse with PW = 0");
    bench.check(bench.clocks_of("C") + bench.clocks_of("A") + bench.clocks_of("P") + bench.clocks_of("U") == 0,
                "PW = 0 drives no current");
    bench.check(bench.safe === 1'b1 && bench.count == 0, "PW = 0 ends safe with COUNT 0");

    bench.end_case();
  end

endmodule
