ms_baldac balancing currents at codes 15 and 0

.param vddl=1.2

* supplies and the bias block, the DAC on its own VDDH source
vddh vddh 0 {vdd}
vddh_dac vddh_dac 0 {vdd}
vddl vddl 0 {vddl}
ibias_src vddh ibias 10u
xbias ibias in_idac ip_idac in_bal ip_bal ip_q vddh 0 ms_bias

* load the other bias lines with their next stages' input diodes
xidac_diode_n in_idac in_idac 0 0 sg13_hv_nmos w=32u l=16u ng=1
xidac_diode_p ip_idac ip_idac vddh vddh sg13_hv_pmos w=30u l=6u ng=1
xquant_diode ip_q ip_q vddh vddh sg13_hv_pmos w=8u l=4u ng=1

* controller outputs with 2 ns edges
* Code 15 until 14 us, then code 0. The DAC pushes for one clock and pulls for one clock at each code,
* and at code 15 it also pushes and pulls for three clocks so that the settled currents can be read.
vb_src b_src 0 pwl(0 {vddl} 14u {vddl} 14.002u 0)
vpush_src push_src 0 pwl(0 0 2u 0 2.002u {vddl} 3u {vddl} 3.002u 0
+ 6u 0 6.002u {vddl} 9u {vddl} 9.002u 0
+ 15u 0 15.002u {vddl} 16u {vddl} 16.002u 0)
vpull_src pull_src 0 pwl(0 0 4u 0 4.002u {vddl} 5u {vddl} 5.002u 0
+ 10u 0 10.002u {vddl} 13u {vddl} 13.002u 0
+ 17u 0 17.002u {vddl} 18u {vddl} 18.002u 0)

* through their source impedance into the level shifters, as in the front end
rb_0 b_src b_0 1k
rb_1 b_src b_1 1k
rb_2 b_src b_2 1k
rb_3 b_src b_3 1k
rpush push_src push 1k
rpull pull_src pull 1k
xls_b_0 b_0 b_0_h b_0_hb vddh vddl 0 ms_ls
xls_b_1 b_1 b_1_h b_1_hb vddh vddl 0 ms_ls
xls_b_2 b_2 b_2_h b_2_hb vddh vddl 0 ms_ls
xls_b_3 b_3 b_3_h b_3_hb vddh vddl 0 ms_ls
xls_push push push_h push_hb vddh vddl 0 ms_ls
xls_pull pull pull_h pull_hb vddh vddl 0 ms_ls

* the DAC under test
xdut elec in_bal ip_bal b_3_h b_2_h b_1_h b_0_h b_3_hb b_2_hb b_1_hb b_0_hb push_h push_hb pull_h pull_hb
+ vddh_dac 0 ms_baldac

* electrode held at 1.65 V through its 1 kOhm, with the electrode bus
xc_elec elec 0 cparasitic C=250f
relec elec elec_src 1k
velec elec_src 0 1.65

.save i(velec) i(vddh_dac) v(elec)
.tran 50n 19u

.control
run

* take push as current into ELEC and pull as current out of it, in uA
let ipush = i(velec) * 1e6
let ipull = -i(velec) * 1e6
let idac = -i(vddh_dac) * 1e6

* charge of one enabled clock, over the clock and its turn-off tail, as a mean current
meas tran q_push15 integ ipush from=2u to=3.5u
meas tran q_pull15 integ ipull from=4u to=5.5u
meas tran q_push0 integ ipush from=15u to=16.5u
meas tran q_pull0 integ ipull from=17u to=18.5u
let push15_ua = q_push15 / 1u
let pull15_ua = q_pull15 / 1u
let push0_ua = q_push0 / 1u
let pull0_ua = q_pull0 / 1u
echo "push15_ua = $&push15_ua"
echo "pull15_ua = $&pull15_ua"
echo "push0_ua = $&push0_ua"
echo "pull0_ua = $&pull0_ua"

* settled currents over the last clock of the longer enables
meas tran push15_settled_ua avg ipush from=8u to=9u
meas tran pull15_settled_ua avg ipull from=12u to=13u

* VDDH current of the DAC at rest, without the 1 uA that ms_bias sends into IN_BAL
meas tran rest_ua avg idac from=1u to=2u
.endc
.end
