ms_idac unit, bit and compliance currents

.param vddl=1.2

* supplies and bias
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
ibias_src vddh ibias 10u
xbias ibias in_idac ip_idac in_bal ip_bal ip_q vddh 0 ms_bias

* next stages of the bias block, their input diodes
xbal_diode_n in_bal in_bal 0 0 sg13_hv_nmos w=1.8u l=36u ng=1
xbal_diode_p ip_bal ip_bal vddh vddh sg13_hv_pmos w=2u l=2u ng=1
xquant_diode ip_q ip_q vddh vddh sg13_hv_pmos w=8u l=4u ng=1

* Each array runs for one 210 us period. The bits turn on one at a time, LSB first,
* every 16 us (codes 0, 1, 3, 7 ... 255), so each step adds one bit current. Code 255
* is then held while ELEC is swept from 0.9 to 2.2 V, and at 190 us the lower seven bits
* turn off, leaving code 128 alone until 206 us. Edges are 20 ns.
vd_0_src d_0_src 0 pwl(0 0 20u 0 20.02u {vddl} 189.98u {vddl} 190u 0 210u 0) r=0
vd_1_src d_1_src 0 pwl(0 0 36u 0 36.02u {vddl} 189.98u {vddl} 190u 0 210u 0) r=0
vd_2_src d_2_src 0 pwl(0 0 52u 0 52.02u {vddl} 189.98u {vddl} 190u 0 210u 0) r=0
vd_3_src d_3_src 0 pwl(0 0 68u 0 68.02u {vddl} 189.98u {vddl} 190u 0 210u 0) r=0
vd_4_src d_4_src 0 pwl(0 0 84u 0 84.02u {vddl} 189.98u {vddl} 190u 0 210u 0) r=0
vd_5_src d_5_src 0 pwl(0 0 100u 0 100.02u {vddl} 189.98u {vddl} 190u 0 210u 0) r=0
vd_6_src d_6_src 0 pwl(0 0 116u 0 116.02u {vddl} 189.98u {vddl} 190u 0 210u 0) r=0
vd_7_src d_7_src 0 pwl(0 0 132u 0 132.02u {vddl} 205.98u {vddl} 206u 0 210u 0) r=0
ven_c_src en_c_src 0 pwl(0 0 5u 0 5.02u {vddl} 205.98u {vddl} 206u 0)
ven_a_src en_a_src 0 pwl(0 0 215u 0 215.02u {vddl} 415.98u {vddl} 416u 0)

* controller outputs through their source impedance into the level shifters
rd_0 d_0_src d_0_l 1k
rd_1 d_1_src d_1_l 1k
rd_2 d_2_src d_2_l 1k
rd_3 d_3_src d_3_l 1k
rd_4 d_4_src d_4_l 1k
rd_5 d_5_src d_5_l 1k
rd_6 d_6_src d_6_l 1k
rd_7 d_7_src d_7_l 1k
ren_c en_c_src en_c_l 1k
ren_a en_a_src en_a_l 1k
xls_d_0 d_0_l d_0_h d_0_hb vddh vddl 0 ms_ls
xls_d_1 d_1_l d_1_h d_1_hb vddh vddl 0 ms_ls
xls_d_2 d_2_l d_2_h d_2_hb vddh vddl 0 ms_ls
xls_d_3 d_3_l d_3_h d_3_hb vddh vddl 0 ms_ls
xls_d_4 d_4_l d_4_h d_4_hb vddh vddl 0 ms_ls
xls_d_5 d_5_l d_5_h d_5_hb vddh vddl 0 ms_ls
xls_d_6 d_6_l d_6_h d_6_hb vddh vddl 0 ms_ls
xls_d_7 d_7_l d_7_h d_7_hb vddh vddl 0 ms_ls
xls_en_c en_c_l en_c_h en_c_hb vddh vddl 0 ms_ls
xls_en_a en_a_l en_a_h en_a_hb vddh vddl 0 ms_ls

* electrode held through 10 Ohm, swept after code 255 has settled
velec elec_src 0 pwl(0 1.65 148u 1.65 151u 0.9 154u 0.9 184u 2.2 187u 1.65 210u 1.65) r=0
relec elec_src elec 10

xdut elec in_idac ip_idac d_7_h d_6_h d_5_h d_4_h d_3_h d_2_h d_1_h d_0_h
+ d_7_hb d_6_hb d_5_hb d_4_hb d_3_hb d_2_hb d_1_hb d_0_hb en_c_h en_c_hb en_a_h en_a_hb vddh 0 ms_idac

* Tighten the local truncation control. With the default trtol of 7 the step across a
* level-shifter flip is long enough for Newton to diverge in some mismatch samples, and
* the run then stops with 'timestep too small'.
.option trtol=1
.tran 50n 420u 0 0.5u
.save i(velec) v(elec)

.control
run

* take the sink as positive current out of ELEC, the source as positive into it
let isink = -i(velec)
let isource = i(velec)

* keep the waveform for the datasheet's transfer and compliance plots
wrdata idac_wave.txt v(elec) isink

* average the last 3 us of each held code
meas tran sink_c0 avg isink from=17u to=20u
meas tran sink_c1 avg isink from=33u to=36u
meas tran sink_c3 avg isink from=49u to=52u
meas tran sink_c7 avg isink from=65u to=68u
meas tran sink_c15 avg isink from=81u to=84u
meas tran sink_c31 avg isink from=97u to=100u
meas tran sink_c63 avg isink from=113u to=116u
meas tran sink_c127 avg isink from=129u to=132u
meas tran sink_c255 avg isink from=145u to=148u
meas tran sink_max max isink from=154u to=184u
meas tran sink_c128 avg isink from=203u to=206u
meas tran sink_min min isink from=154u to=184u
meas tran source_c0 avg isource from=227u to=230u
meas tran source_c1 avg isource from=243u to=246u
meas tran source_c3 avg isource from=259u to=262u
meas tran source_c7 avg isource from=275u to=278u
meas tran source_c15 avg isource from=291u to=294u
meas tran source_c31 avg isource from=307u to=310u
meas tran source_c63 avg isource from=323u to=326u
meas tran source_c127 avg isource from=339u to=342u
meas tran source_c255 avg isource from=355u to=358u
meas tran source_max max isource from=364u to=394u
meas tran source_c128 avg isource from=413u to=416u
meas tran source_min min isource from=364u to=394u

* hand the currents to the INL script only from a transient that reached its end
let tend = time[length(time) - 1]
if tend < 419.9u
  echo "idac: the transient stopped at $&tend s"
else
  print sink_c0 > idac_currents.txt
  print sink_c1 >> idac_currents.txt
  print sink_c3 >> idac_currents.txt
  print sink_c7 >> idac_currents.txt
  print sink_c15 >> idac_currents.txt
  print sink_c31 >> idac_currents.txt
  print sink_c63 >> idac_currents.txt
  print sink_c127 >> idac_currents.txt
  print sink_c128 >> idac_currents.txt
  print sink_c255 >> idac_currents.txt
  print sink_max >> idac_currents.txt
  print sink_min >> idac_currents.txt
  print source_c0 >> idac_currents.txt
  print source_c1 >> idac_currents.txt
  print source_c3 >> idac_currents.txt
  print source_c7 >> idac_currents.txt
  print source_c15 >> idac_currents.txt
  print source_c31 >> idac_currents.txt
  print source_c63 >> idac_currents.txt
  print source_c127 >> idac_currents.txt
  print source_c128 >> idac_currents.txt
  print source_c255 >> idac_currents.txt
  print source_max >> idac_currents.txt
  print source_min >> idac_currents.txt
end
.endc
.end
