// Controller case: d_cosim wrapper bit map

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  // Drive the wrapper from the bench's pins in the documented vector order
  wire [47:0] din = {bench.rst_n, bench.clk, bench.stim, bench.cal_en, bench.up, bench.sp, bench.sn, bench.un,
                     bench.cath_code, bench.anod_code, bench.pw, bench.ipg, bench.bal_code, bench.burst};
  wire [41:0] expected = {bench.d, bench.en_c, bench.en_a, bench.b, bench.push, bench.pull, bench.strobe,
                          bench.trim, bench.count, bench.safe, bench.cal_done, bench.busy, bench.fault};
  wire [9:0]  dout_high;
  wire [31:0] dout_low;

  ms_ctrl_cosim wrapper (
    .din_high (din[47:32]),
    .din_low  (din[31:0]),
    .dout_high(dout_high),
    .dout_low (dout_low)
  );

  int compared = 0;
  int mismatches = 0;

  // Compare at both clock phases once the first reset is in
  always @(bench.clk) begin
    #3;
    if (bench.reset_seen) begin
      compared++;
      if ({dout_high, dout_low} !== expected) begin
        mismatches++;
        if (mismatches <= 5) $display("FAIL wrapper %b, direct %b at %0d ns", {dout_high, dout_low}, expected, $time);
      end
    end
  end

  initial begin
    bench.begin_case("ctrl_cosim_map");

    // Run calibration, a pulse with balancing and a fault through both instances
    bench.cath_code = 8'd100;
    bench.anod_code = 8'd103;
    bench.ipg = 8'd4;
    bench.bal_code = 4'd9;
    bench.burst = 4'd5;
    bench.anodic_gain = 0.97;
    bench.cal_en = 1'b1;
    bench.power_up(5000);
    bench.cal_en = 1'b0;
    bench.set_residue_mv(-7.0);
    bench.pulse_and_balance(1000, "pulse");
    bench.override = 1'b1;
    bench.override_value = 4'b0110;
    bench.pulse_and_balance(1000, "pulse into a contradiction");
    bench.check(bench.fault === 1'b1, "FAULT seen through both instances");

    bench.check(mismatches == 0 && compared > 1000,
                $sformatf("wrapper matches the direct instance bit for bit (%0d mismatches in %0d)", mismatches, compared));
    bench.end_case();
  end

endmodule
