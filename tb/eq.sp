ms_eq set and release delays

.param vddl=1.2

* supplies
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}

* an enable from the controller through its source impedance and a level shifter, as in the front end
* The enable rises at 0.2 us and falls at 2.2 us; its complement reaches ms_eq's EN_C_HB input.
vin in_src 0 pulse(0 {vddl} 200n 2n 2n 2u 10u)
rin in_src in 1k
xls in en_c_h en_c_hb vddh vddl 0 ms_ls
xcload_ls en_c_h 0 cparasitic C=140f

* the other three complements held high, their DACs off
ren_a vddh en_a_hb 10k
rpush vddh push_hb 10k
rpull vddh pull_hb 10k
xdut en_c_hb en_a_hb push_hb pull_hb eq_h vddh 0 ms_eq

* load EQ_H with the eight switch gates of the four comparators, across nodes near 0.8 V, and the wire
vsw sw_src 0 0.8
rsw sw_src sw 10k
xsw1 sw eq_h sw 0 sg13_hv_nmos w=0.5u l=0.45u
xsw2 sw eq_h sw 0 sg13_hv_nmos w=0.5u l=0.45u
xsw3 sw eq_h sw 0 sg13_hv_nmos w=0.5u l=0.45u
xsw4 sw eq_h sw 0 sg13_hv_nmos w=0.5u l=0.45u
xsw5 sw eq_h sw 0 sg13_hv_nmos w=0.5u l=0.45u
xsw6 sw eq_h sw 0 sg13_hv_nmos w=0.5u l=0.45u
xsw7 sw eq_h sw 0 sg13_hv_nmos w=0.5u l=0.45u
xsw8 sw eq_h sw 0 sg13_hv_nmos w=0.5u l=0.45u
xwire eq_h 0 cparasitic C=30f

.save v(vddh) v(en_c_hb) v(eq_h)
.tran 1n 4u

.control
run

* delays from the complement's half swing at ms_eq's input to EQ_H's half swing
let half = v(vddh)[0] / 2
meas tran t_set trig v(en_c_hb) val=$&half fall=1 targ v(eq_h) val=$&half rise=1
meas tran t_release trig v(en_c_hb) val=$&half rise=1 targ v(eq_h) val=$&half fall=1
let set_ns = t_set * 1e9
let release_ns = t_release * 1e9
echo "set_ns = $&set_ns"
echo "release_ns = $&release_ns"
.endc
.end
