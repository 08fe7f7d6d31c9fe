// Controller case: contradictory comparator outputs

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  // Force one comparator pattern on every strobe, fire a pulse and expect FAULT at the first sample
  task automatic expect_fault(input logic [3:0] pattern, input string name);
    bench.override = 1'b0;
    bench.power_up(20);
    bench.override = 1'b1;
    bench.override_value = pattern;
    bench.pulse_and_balance(300, $sformatf("pulse with %s", name));
    bench.check(bench.fault === 1'b1, $sformatf("%s raises FAULT", name));
    bench.check(bench.clocks_of("P") + bench.clocks_of("U") == 0, $sformatf("%s balances nothing", name));
    bench.check(bench.safe === 1'b0 && bench.busy === 1'b0 && bench.count == 0,
                $sformatf("%s leaves SAFE clear, BUSY clear and COUNT 0", name));

    // Ignore STIM once faulted
    bench.clear_log();
    bench.stim = 1'b1;
    bench.wait_clocks(10);
    bench.stim = 1'b0;
    bench.wait_clocks(10);
    bench.stim = 1'b1;
    bench.wait_clocks(200);
    bench.stim = 1'b0;
    bench.check(bench.runs_of("C", 0) + bench.runs_of("A", 0) + bench.runs_of("P", 0) + bench.runs_of("U", 0) == 0,
                $sformatf("%s: no current until reset", name));
  endtask

  initial begin
    bench.begin_case("ctrl_contradiction");

    // Patterns are {UP, SP, SN, UN}
    expect_fault(4'b0110, "SP and SN");
    expect_fault(4'b1111, "all four comparators");
    expect_fault(4'b1001, "UP and UN");
    expect_fault(4'b1010, "UP and SN");

    // Clear FAULT with a reset
    bench.override = 1'b0;
    bench.power_up(20);
    bench.check(bench.fault === 1'b0 && bench.busy === 1'b0, "reset clears FAULT");

    bench.end_case();
  end

endmodule
