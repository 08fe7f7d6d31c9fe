ms_ls delay, static current and power-up without VDDL

.param vddl=1.2

* supplies, the shifter under test on its own VDDH source
vddh vddh 0 {vdd}
vddh_dut vddh_dut 0 {vdd}
vddl vddl 0 {vddl}

* drive the input through the controller's source impedance
* The input rises at 0.2 us and falls at 2.2 us, so each static window follows an edge that set the state.
vin in_src 0 pulse(0 {vddl} 200n 2n 2n 2u 10u)
rin in_src in 1k
xdut in out outb vddh_dut vddl 0 ms_ls

* load both outputs like the strobe line, four comparators' latch clocks and wire
xcload out 0 cparasitic C=140f
xcloadb outb 0 cparasitic C=140f

* ramp VDDH with VDDL absent, from 10 ns to 10 us, input held low by the unpowered controller
rvddl_off vddl_off 0 10
vin_off in_off 0 0
vramp1 vddh_10n 0 pwl(0 0 10n {vdd})
vramp2 vddh_100n 0 pwl(0 0 100n {vdd})
vramp3 vddh_1u 0 pwl(0 0 1u {vdd})
vramp4 vddh_10u 0 pwl(0 0 10u {vdd})
rin1 in_off in1 1k
rin2 in_off in2 1k
rin3 in_off in3 1k
rin4 in_off in4 1k
xpu1 in1 out1 outb1 vddh_10n vddl_off 0 ms_ls
xpu2 in2 out2 outb2 vddh_100n vddl_off 0 ms_ls
xpu3 in3 out3 outb3 vddh_1u vddl_off 0 ms_ls
xpu4 in4 out4 outb4 vddh_10u vddl_off 0 ms_ls
xcload1 out1 0 cparasitic C=140f
xcload2 out2 0 cparasitic C=140f
xcload3 out3 0 cparasitic C=140f
xcload4 out4 0 cparasitic C=140f
xcloadb1 outb1 0 cparasitic C=140f
xcloadb2 outb2 0 cparasitic C=140f
xcloadb3 outb3 0 cparasitic C=140f
xcloadb4 outb4 0 cparasitic C=140f

* repeat the fastest and slowest ramps with the lightest load, a bit line's gates
* A light output has less charge to hold it down while VDDH outruns the latch.
rin5 in_off in5 1k
rin6 in_off in6 1k
xpu5 in5 out5 outb5 vddh_10n vddl_off 0 ms_ls
xpu6 in6 out6 outb6 vddh_10u vddl_off 0 ms_ls
xcload5 out5 0 cparasitic C=10f
xcload6 out6 0 cparasitic C=10f

* bring VDDL up after VDDH with the input high, so the shifter must let go of its output
vddl_late vddl_late 0 pwl(0 0 1u 0 9u {vddl})
xrel vddl_late out_rel outb_rel vddh vddl_late 0 ms_ls
xcload_rel out_rel 0 cparasitic C=140f

.save v(vddh) v(vddl) v(in) v(out) v(vddl_late) v(out_rel) i(vddh_dut)
+ v(out1) v(out2) v(out3) v(out4) v(out5) v(out6)
.tran 100n 11u

.control
run

* delays from the input's half swing to the output's half swing
let half_in = v(vddl)[0] / 2
let half_out = v(vddh)[0] / 2
meas tran t_rise trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran t_fall trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
let rise_ns = t_rise * 1e9
let fall_ns = t_fall * 1e9
let skew = abs(rise_ns - fall_ns)
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"
echo "skew_ns = $&skew"

* static VDDH current, input held high and then held low
meas tran i_high avg i(vddh_dut) from=1.2u to=2.2u
meas tran i_low avg i(vddh_dut) from=3.2u to=4.2u
let static_high_ua = -i_high * 1e6
let static_low_ua = -i_low * 1e6
let static_ua = (static_high_ua + static_low_ua + abs(static_high_ua - static_low_ua)) / 2
echo "static_high_ua = $&static_high_ua"
echo "static_low_ua = $&static_low_ua"
echo "static_ua = $&static_ua"

* worst output peak over the ramps with VDDL absent
meas tran peak1 max v(out1) from=0 to=11u
meas tran peak2 max v(out2) from=0 to=11u
meas tran peak3 max v(out3) from=0 to=11u
meas tran peak4 max v(out4) from=0 to=11u
meas tran peak5 max v(out5) from=0 to=11u
meas tran peak6 max v(out6) from=0 to=11u

* take the larger of each pair, so that a peak that was not measured leaves no figure
let top12 = (peak1 + peak2 + abs(peak1 - peak2)) / 2
let top34 = (peak3 + peak4 + abs(peak3 - peak4)) / 2
let top56 = (peak5 + peak6 + abs(peak5 - peak6)) / 2
let top14 = (top12 + top34 + abs(top12 - top34)) / 2
let powerup_out_v = (top14 + top56 + abs(top14 - top56)) / 2
echo "powerup_out_v = $&powerup_out_v"

* VDDL at which the shifter follows its input again
meas tran release_vddl_v find v(vddl_late) when v(out_rel)=$&half_out rise=1
.endc
.end
