ms_baldac push and pull charge at every code for the channel model

* Cells are connected by port name. The calibration and agreement benches order the ports from the
* cell's netlist when they build the deck, so a symbol whose pins are renamed or reordered keeps its wiring.

.param vddl=1.2

* supplies and the bias block, the DAC on its own VDDH source
vddh vddh 0 {vdd}
vddh_dac vddh_dac 0 {vdd}
vddl vddl 0 {vddl}
ibias_src vddh ibias 10u
xbias ms_bias IBIAS=ibias IN_IDAC=in_idac IP_IDAC=ip_idac IN_BAL=in_bal IP_BAL=ip_bal IP_Q=ip_q VDDH=vddh VSS=0

* load the other bias lines with their next stages' input diodes
xidac_diode_n in_idac in_idac 0 0 sg13_hv_nmos w=32u l=16u ng=1
xidac_diode_p ip_idac ip_idac vddh vddh sg13_hv_pmos w=30u l=6u ng=1
xquant_diode ip_q ip_q vddh vddh sg13_hv_pmos w=8u l=4u ng=1

* controller outputs with 2 ns edges
* Code k is held from 4k us to 4k + 4 us. The DAC pushes for the clock from 4k + 0.5 us and pulls for
* the clock from 4k + 2 us, so each clock's turn-off tail ends before the next one starts.
vb0_src b_0_src 0 pwl(0 0 4u 0 4.002u {vddl} 8u {vddl} 8.002u 0 12u 0 12.002u {vddl} 16u {vddl} 16.002u 0 20u 0 20.002u {vddl} 24u {vddl} 24.002u 0 28u 0 28.002u {vddl} 32u {vddl} 32.002u 0 36u 0 36.002u {vddl} 40u {vddl} 40.002u 0 44u 0 44.002u {vddl} 48u {vddl} 48.002u 0 52u 0 52.002u {vddl} 56u {vddl} 56.002u 0 60u 0 60.002u {vddl})
vb1_src b_1_src 0 pwl(0 0 8u 0 8.002u {vddl} 16u {vddl} 16.002u 0 24u 0 24.002u {vddl} 32u {vddl} 32.002u 0 40u 0 40.002u {vddl} 48u {vddl} 48.002u 0 56u 0 56.002u {vddl})
vb2_src b_2_src 0 pwl(0 0 16u 0 16.002u {vddl} 32u {vddl} 32.002u 0 48u 0 48.002u {vddl})
vb3_src b_3_src 0 pwl(0 0 32u 0 32.002u {vddl})
vpush_src push_src 0 pwl(0 0 0.5u 0 0.502u {vddl} 1.5u {vddl} 1.502u 0 4.5u 0 4.502u {vddl} 5.5u {vddl} 5.502u 0 8.5u 0 8.502u {vddl} 9.5u {vddl} 9.502u 0 12.5u 0 12.502u {vddl} 13.5u {vddl} 13.502u 0 16.5u 0 16.502u {vddl} 17.5u {vddl} 17.502u 0 20.5u 0 20.502u {vddl} 21.5u {vddl} 21.502u 0 24.5u 0 24.502u {vddl} 25.5u {vddl} 25.502u 0 28.5u 0 28.502u {vddl} 29.5u {vddl} 29.502u 0 32.5u 0 32.502u {vddl} 33.5u {vddl} 33.502u 0 36.5u 0 36.502u {vddl} 37.5u {vddl} 37.502u 0 40.5u 0 40.502u {vddl} 41.5u {vddl} 41.502u 0 44.5u 0 44.502u {vddl} 45.5u {vddl} 45.502u 0 48.5u 0 48.502u {vddl} 49.5u {vddl} 49.502u 0 52.5u 0 52.502u {vddl} 53.5u {vddl} 53.502u 0 56.5u 0 56.502u {vddl} 57.5u {vddl} 57.502u 0 60.5u 0 60.502u {vddl} 61.5u {vddl} 61.502u 0)
vpull_src pull_src 0 pwl(0 0 2u 0 2.002u {vddl} 3u {vddl} 3.002u 0 6u 0 6.002u {vddl} 7u {vddl} 7.002u 0 10u 0 10.002u {vddl} 11u {vddl} 11.002u 0 14u 0 14.002u {vddl} 15u {vddl} 15.002u 0 18u 0 18.002u {vddl} 19u {vddl} 19.002u 0 22u 0 22.002u {vddl} 23u {vddl} 23.002u 0 26u 0 26.002u {vddl} 27u {vddl} 27.002u 0 30u 0 30.002u {vddl} 31u {vddl} 31.002u 0 34u 0 34.002u {vddl} 35u {vddl} 35.002u 0 38u 0 38.002u {vddl} 39u {vddl} 39.002u 0 42u 0 42.002u {vddl} 43u {vddl} 43.002u 0 46u 0 46.002u {vddl} 47u {vddl} 47.002u 0 50u 0 50.002u {vddl} 51u {vddl} 51.002u 0 54u 0 54.002u {vddl} 55u {vddl} 55.002u 0 58u 0 58.002u {vddl} 59u {vddl} 59.002u 0 62u 0 62.002u {vddl} 63u {vddl} 63.002u 0)

* through their source impedance into the level shifters, as in the front end
rb0 b_0_src b_0 1k
rb1 b_1_src b_1 1k
rb2 b_2_src b_2 1k
rb3 b_3_src b_3 1k
rpush push_src push 1k
rpull pull_src pull 1k
xls_b0 ms_ls IN=b_0 OUT=b_0_h OUTB=b_0_hb VDDH=vddh VDDL=vddl VSS=0
xls_b1 ms_ls IN=b_1 OUT=b_1_h OUTB=b_1_hb VDDH=vddh VDDL=vddl VSS=0
xls_b2 ms_ls IN=b_2 OUT=b_2_h OUTB=b_2_hb VDDH=vddh VDDL=vddl VSS=0
xls_b3 ms_ls IN=b_3 OUT=b_3_h OUTB=b_3_hb VDDH=vddh VDDL=vddl VSS=0
xls_push ms_ls IN=push OUT=push_h OUTB=push_hb VDDH=vddh VDDL=vddl VSS=0
xls_pull ms_ls IN=pull OUT=pull_h OUTB=pull_hb VDDH=vddh VDDL=vddl VSS=0

* the DAC under test
xdut ms_baldac ELEC=elec IN_BAL=in_bal IP_BAL=ip_bal B_0_H=b_0_h B_1_H=b_1_h B_2_H=b_2_h B_3_H=b_3_h
+ B_0_HB=b_0_hb B_1_HB=b_1_hb B_2_HB=b_2_hb B_3_HB=b_3_hb
+ PUSH_H=push_h PUSH_HB=push_hb PULL_H=pull_h PULL_HB=pull_hb VDDH=vddh_dac VSS=0

* electrode held at 1.65 V through its 1 kOhm, with the electrode bus
xc_elec elec 0 cparasitic C=250f
relec elec elec_src 1k
velec elec_src 0 1.65

.save i(velec)
.tran 50n 64.5u

.control
run

* take push as current into ELEC and pull as current out of it, in uA
let ipush = i(velec) * 1e6
let ipull = -i(velec) * 1e6

* charge of one enabled clock, over the clock and its turn-off tail, as a mean current
meas tran q_push0 integ ipush from=0.5u to=2u
meas tran q_pull0 integ ipull from=2u to=3.5u
meas tran q_push1 integ ipush from=4.5u to=6u
meas tran q_pull1 integ ipull from=6u to=7.5u
meas tran q_push2 integ ipush from=8.5u to=10u
meas tran q_pull2 integ ipull from=10u to=11.5u
meas tran q_push3 integ ipush from=12.5u to=14u
meas tran q_pull3 integ ipull from=14u to=15.5u
meas tran q_push4 integ ipush from=16.5u to=18u
meas tran q_pull4 integ ipull from=18u to=19.5u
meas tran q_push5 integ ipush from=20.5u to=22u
meas tran q_pull5 integ ipull from=22u to=23.5u
meas tran q_push6 integ ipush from=24.5u to=26u
meas tran q_pull6 integ ipull from=26u to=27.5u
meas tran q_push7 integ ipush from=28.5u to=30u
meas tran q_pull7 integ ipull from=30u to=31.5u
meas tran q_push8 integ ipush from=32.5u to=34u
meas tran q_pull8 integ ipull from=34u to=35.5u
meas tran q_push9 integ ipush from=36.5u to=38u
meas tran q_pull9 integ ipull from=38u to=39.5u
meas tran q_push10 integ ipush from=40.5u to=42u
meas tran q_pull10 integ ipull from=42u to=43.5u
meas tran q_push11 integ ipush from=44.5u to=46u
meas tran q_pull11 integ ipull from=46u to=47.5u
meas tran q_push12 integ ipush from=48.5u to=50u
meas tran q_pull12 integ ipull from=50u to=51.5u
meas tran q_push13 integ ipush from=52.5u to=54u
meas tran q_pull13 integ ipull from=54u to=55.5u
meas tran q_push14 integ ipush from=56.5u to=58u
meas tran q_pull14 integ ipull from=58u to=59.5u
meas tran q_push15 integ ipush from=60.5u to=62u
meas tran q_pull15 integ ipull from=62u to=63.5u

* hand the figures to the parameter script only from a transient that reached its end
let tend = time[length(time) - 1]
if tend < 64.4u
  echo "baldac_codes: the transient stopped at $&tend s"
else
  echo "* push and pull charge a clock as a mean current" > baldac_codes.txt
  let push0_ua = q_push0 / 1u
  echo "push0_ua = $&push0_ua" >> baldac_codes.txt
  let pull0_ua = q_pull0 / 1u
  echo "pull0_ua = $&pull0_ua" >> baldac_codes.txt
  let push1_ua = q_push1 / 1u
  echo "push1_ua = $&push1_ua" >> baldac_codes.txt
  let pull1_ua = q_pull1 / 1u
  echo "pull1_ua = $&pull1_ua" >> baldac_codes.txt
  let push2_ua = q_push2 / 1u
  echo "push2_ua = $&push2_ua" >> baldac_codes.txt
  let pull2_ua = q_pull2 / 1u
  echo "pull2_ua = $&pull2_ua" >> baldac_codes.txt
  let push3_ua = q_push3 / 1u
  echo "push3_ua = $&push3_ua" >> baldac_codes.txt
  let pull3_ua = q_pull3 / 1u
  echo "pull3_ua = $&pull3_ua" >> baldac_codes.txt
  let push4_ua = q_push4 / 1u
  echo "push4_ua = $&push4_ua" >> baldac_codes.txt
  let pull4_ua = q_pull4 / 1u
  echo "pull4_ua = $&pull4_ua" >> baldac_codes.txt
  let push5_ua = q_push5 / 1u
  echo "push5_ua = $&push5_ua" >> baldac_codes.txt
  let pull5_ua = q_pull5 / 1u
  echo "pull5_ua = $&pull5_ua" >> baldac_codes.txt
  let push6_ua = q_push6 / 1u
  echo "push6_ua = $&push6_ua" >> baldac_codes.txt
  let pull6_ua = q_pull6 / 1u
  echo "pull6_ua = $&pull6_ua" >> baldac_codes.txt
  let push7_ua = q_push7 / 1u
  echo "push7_ua = $&push7_ua" >> baldac_codes.txt
  let pull7_ua = q_pull7 / 1u
  echo "pull7_ua = $&pull7_ua" >> baldac_codes.txt
  let push8_ua = q_push8 / 1u
  echo "push8_ua = $&push8_ua" >> baldac_codes.txt
  let pull8_ua = q_pull8 / 1u
  echo "pull8_ua = $&pull8_ua" >> baldac_codes.txt
  let push9_ua = q_push9 / 1u
  echo "push9_ua = $&push9_ua" >> baldac_codes.txt
  let pull9_ua = q_pull9 / 1u
  echo "pull9_ua = $&pull9_ua" >> baldac_codes.txt
  let push10_ua = q_push10 / 1u
  echo "push10_ua = $&push10_ua" >> baldac_codes.txt
  let pull10_ua = q_pull10 / 1u
  echo "pull10_ua = $&pull10_ua" >> baldac_codes.txt
  let push11_ua = q_push11 / 1u
  echo "push11_ua = $&push11_ua" >> baldac_codes.txt
  let pull11_ua = q_pull11 / 1u
  echo "pull11_ua = $&pull11_ua" >> baldac_codes.txt
  let push12_ua = q_push12 / 1u
  echo "push12_ua = $&push12_ua" >> baldac_codes.txt
  let pull12_ua = q_pull12 / 1u
  echo "pull12_ua = $&pull12_ua" >> baldac_codes.txt
  let push13_ua = q_push13 / 1u
  echo "push13_ua = $&push13_ua" >> baldac_codes.txt
  let pull13_ua = q_pull13 / 1u
  echo "pull13_ua = $&pull13_ua" >> baldac_codes.txt
  let push14_ua = q_push14 / 1u
  echo "push14_ua = $&push14_ua" >> baldac_codes.txt
  let pull14_ua = q_pull14 / 1u
  echo "pull14_ua = $&pull14_ua" >> baldac_codes.txt
  let push15_ua = q_push15 / 1u
  echo "push15_ua = $&push15_ua" >> baldac_codes.txt
  let pull15_ua = q_pull15 / 1u
  echo "pull15_ua = $&pull15_ua" >> baldac_codes.txt
end
.endc
.end
