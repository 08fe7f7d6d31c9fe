// Controller case: response to each comparator pattern

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  // Force a pattern on the first sample only, then let the uncharged electrode answer
  task automatic first_sample(input logic [3:0] pattern, input byte kind, input int length, input string name);
    string expected;
    expected = "no balancing";
    if (length != 0) expected = $sformatf("one %c run of %0d", kind, length);
    bench.set_residue_mv(0.0);
    bench.override = 1'b1;
    bench.override_value = pattern;
    fork
      bench.pulse_and_balance(300, name);
      begin
        @(posedge bench.push or posedge bench.pull or negedge bench.busy);
        bench.override = 1'b0;
      end
    join
    bench.check(bench.log_count > 0 && (length == 0 || bench.runs_of(kind, length) == 1)
                && bench.clocks_of("P") + bench.clocks_of("U") == length,
                $sformatf("%s gives %s (P %0d, U %0d)", name, expected,
                          bench.clocks_of("P"), bench.clocks_of("U")));
  endtask

  initial begin
    bench.begin_case("ctrl_window_codes");
    bench.cath_code = 8'd100;
    bench.anod_code = 8'd100;
    bench.power_up(20);

    // Patterns are {UP, SP, SN, UN}
    first_sample(4'b1100, "P", 8, "UP and SP");
    first_sample(4'b1000, "P", 8, "UP without SP");
    first_sample(4'b0100, "P", 4, "SP alone");
    first_sample(4'b0011, "U", 8, "UN and SN");
    first_sample(4'b0001, "U", 8, "UN without SN");
    first_sample(4'b0010, "U", 4, "SN alone");
    first_sample(4'b0000, "Q", 0, "no comparator");
    bench.check(bench.fault === 1'b0, "FAULT clear");

    bench.end_case();
  end

endmodule
