// Controller case: saturation of the trimmed anodic code

`timescale 1ns/1ps

module ctrl_case;

  ctrl_bench bench ();

  // Fire one pulse from an uncharged electrode and check the anodic code it used
  task automatic fire_anodic(input int nominal, input int expected);
    bench.set_residue_mv(0.0);
    bench.anod_code = nominal[7:0];
    bench.pulse_and_balance(2000, $sformatf("pulse at ANOD_CODE %0d", nominal));
    bench.check(bench.log_kind[bench.first_run("A")] == "A" && bench.log_code[bench.first_run("A")] == expected,
                $sformatf("ANOD_CODE %0d with TRIM %0d fires code %0d (%0d)", nominal, bench.trim, expected,
                          bench.log_code[bench.first_run("A")]));
  endtask

  initial begin
    bench.begin_case("ctrl_anodic_saturation");

    // Trim to -4 with a 4 % strong anodic source
    bench.anodic_gain = 1.04;
    bench.cal_en = 1'b1;
    bench.power_up(3000);
    bench.cal_en = 1'b0;
    bench.check(bench.trim == -4 && bench.cal_done === 1'b1, $sformatf("TRIM = -4 (%0d)", bench.trim));

    // Saturate at code 0
    bench.cath_code = 8'd2;
    fire_anodic(2, 0);
    fire_anodic(4, 0);
    fire_anodic(5, 1);
    fire_anodic(0, 0);

    // Trim to +10 with the anodic source 1/1.1 of nominal
    bench.cath_code = 8'd100;
    bench.anod_code = 8'd100;
    bench.anodic_gain = 1.0 / 1.1;
    bench.cal_en = 1'b1;
    bench.power_up(6000);
    bench.cal_en = 1'b0;
    bench.check(bench.trim == 10 && bench.cal_done === 1'b1, $sformatf("TRIM = +10 (%0d)", bench.trim));

    // Saturate at code 255
    bench.cath_code = 8'd230;
    fire_anodic(250, 255);
    fire_anodic(245, 255);
    fire_anodic(244, 254);
    fire_anodic(255, 255);
    bench.check(bench.fault === 1'b0, "FAULT clear");

    bench.end_case();
  end

endmodule
