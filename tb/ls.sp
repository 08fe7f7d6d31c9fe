ms_ls delay and skew

.param vddl=1.2
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
vin in_src 0 pulse(0 {vddl} 100n 2n 2n 500n 1u)
rin in_src in 1k
xdut in out outb vddh vddl 0 ms_ls
cload out 0 50f
cloadb outb 0 50f

* power-up with VDDL absent
vddh_ramp vddh_up 0 pwl(0 0 10u {vdd})
rvddl_off vddl_off 0 10
vin_off in_off 0 0
rin_off in_off in_pu 1k
xpu in_pu out_pu outb_pu vddh_up vddl_off 0 ms_ls
cload_pu out_pu 0 50f
cloadb_pu outb_pu 0 50f

.tran 0.5n 12u
.control
run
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
meas tran powerup_out_max max v(out_pu) from=0 to=12u
echo "powerup_out_v = $&powerup_out_max"
.endc
.end
