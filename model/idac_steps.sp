ms_idac bit currents and pulse charge for the channel model

* Cells are connected by port name. The calibration and agreement benches order the ports from the
* cell's netlist when they build the deck, so a symbol whose pins are renamed or reordered keeps its wiring.

.param vddl=1.2

* supplies and bias
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
ibias_src vddh ibias 10u
xbias ms_bias IBIAS=ibias IN_IDAC=in_idac IP_IDAC=ip_idac IN_BAL=in_bal IP_BAL=ip_bal IP_Q=ip_q VDDH=vddh VSS=0

* next stages of the bias block, their input diodes
xbal_diode_n in_bal in_bal 0 0 sg13_hv_nmos w=1.8u l=36u ng=1
xbal_diode_p ip_bal ip_bal vddh vddh sg13_hv_pmos w=2u l=2u ng=1
xquant_diode ip_q ip_q vddh vddh sg13_hv_pmos w=8u l=4u ng=1

* Each array runs for 140 us. Its bits turn on one at a time, LSB first, every 8 us from 8 us
* (codes 0, 1, 3, 7 ... 255), then everything turns off at 72 us. At 80 us code 100 and the
* enable rise together for 50 us, as the controller drives a phase. The source repeats it from 140 us.
vd0_src d_0_src 0 pwl(0 0 8u 0 8.02u {vddl} 71.98u {vddl} 72u 0 148u 0 148.02u {vddl} 211.98u {vddl} 212u 0)
vd1_src d_1_src 0 pwl(0 0 16u 0 16.02u {vddl} 71.98u {vddl} 72u 0 156u 0 156.02u {vddl} 211.98u {vddl} 212u 0)
vd2_src d_2_src 0 pwl(0 0 24u 0 24.02u {vddl} 71.98u {vddl} 72u 0 80u 0 80.02u {vddl} 129.98u {vddl} 130u 0 164u 0 164.02u {vddl} 211.98u {vddl} 212u 0 220u 0 220.02u {vddl} 269.98u {vddl} 270u 0)
vd3_src d_3_src 0 pwl(0 0 32u 0 32.02u {vddl} 71.98u {vddl} 72u 0 172u 0 172.02u {vddl} 211.98u {vddl} 212u 0)
vd4_src d_4_src 0 pwl(0 0 40u 0 40.02u {vddl} 71.98u {vddl} 72u 0 180u 0 180.02u {vddl} 211.98u {vddl} 212u 0)
vd5_src d_5_src 0 pwl(0 0 48u 0 48.02u {vddl} 71.98u {vddl} 72u 0 80u 0 80.02u {vddl} 129.98u {vddl} 130u 0 188u 0 188.02u {vddl} 211.98u {vddl} 212u 0 220u 0 220.02u {vddl} 269.98u {vddl} 270u 0)
vd6_src d_6_src 0 pwl(0 0 56u 0 56.02u {vddl} 71.98u {vddl} 72u 0 80u 0 80.02u {vddl} 129.98u {vddl} 130u 0 196u 0 196.02u {vddl} 211.98u {vddl} 212u 0 220u 0 220.02u {vddl} 269.98u {vddl} 270u 0)
vd7_src d_7_src 0 pwl(0 0 64u 0 64.02u {vddl} 71.98u {vddl} 72u 0 204u 0 204.02u {vddl} 211.98u {vddl} 212u 0)
ven_c_src en_c_src 0 pwl(0 0 2u 0 2.02u {vddl} 71.98u {vddl} 72u 0 80u 0 80.02u {vddl} 129.98u {vddl} 130u 0)
ven_a_src en_a_src 0 pwl(0 0 142u 0 142.02u {vddl} 211.98u {vddl} 212u 0 220u 0 220.02u {vddl} 269.98u {vddl} 270u 0)

* controller outputs through their source impedance into the level shifters
rd0 d_0_src d_0_l 1k
rd1 d_1_src d_1_l 1k
rd2 d_2_src d_2_l 1k
rd3 d_3_src d_3_l 1k
rd4 d_4_src d_4_l 1k
rd5 d_5_src d_5_l 1k
rd6 d_6_src d_6_l 1k
rd7 d_7_src d_7_l 1k
ren_c en_c_src en_c_l 1k
ren_a en_a_src en_a_l 1k
xls_d0 ms_ls IN=d_0_l OUT=d_0_h OUTB=d_0_hb VDDH=vddh VDDL=vddl VSS=0
xls_d1 ms_ls IN=d_1_l OUT=d_1_h OUTB=d_1_hb VDDH=vddh VDDL=vddl VSS=0
xls_d2 ms_ls IN=d_2_l OUT=d_2_h OUTB=d_2_hb VDDH=vddh VDDL=vddl VSS=0
xls_d3 ms_ls IN=d_3_l OUT=d_3_h OUTB=d_3_hb VDDH=vddh VDDL=vddl VSS=0
xls_d4 ms_ls IN=d_4_l OUT=d_4_h OUTB=d_4_hb VDDH=vddh VDDL=vddl VSS=0
xls_d5 ms_ls IN=d_5_l OUT=d_5_h OUTB=d_5_hb VDDH=vddh VDDL=vddl VSS=0
xls_d6 ms_ls IN=d_6_l OUT=d_6_h OUTB=d_6_hb VDDH=vddh VDDL=vddl VSS=0
xls_d7 ms_ls IN=d_7_l OUT=d_7_h OUTB=d_7_hb VDDH=vddh VDDL=vddl VSS=0
xls_en_c ms_ls IN=en_c_l OUT=en_c_h OUTB=en_c_hb VDDH=vddh VDDL=vddl VSS=0
xls_en_a ms_ls IN=en_a_l OUT=en_a_h OUTB=en_a_hb VDDH=vddh VDDL=vddl VSS=0

* electrode held at 1.65 V through 10 Ohm
velec elec_src 0 1.65
relec elec_src elec 10

xdut ms_idac ELEC=elec IN_IDAC=in_idac IP_IDAC=ip_idac D_0_H=d_0_h D_1_H=d_1_h D_2_H=d_2_h D_3_H=d_3_h D_4_H=d_4_h D_5_H=d_5_h D_6_H=d_6_h D_7_H=d_7_h
+ D_0_HB=d_0_hb D_1_HB=d_1_hb D_2_HB=d_2_hb D_3_HB=d_3_hb D_4_HB=d_4_hb D_5_HB=d_5_hb D_6_HB=d_6_hb D_7_HB=d_7_hb
+ EN_C_H=en_c_h EN_C_HB=en_c_hb EN_A_H=en_a_h EN_A_HB=en_a_hb VDDH=vddh VSS=0

* Keep the idac bench's truncation control, which avoids a time step too small at a shifter flip.
.option trtol=1
.tran 50n 280u 0 0.5u
.save i(velec) v(vddh) v(vddl) v(en_c_l) v(en_c_h)

.control
run

* take the sink as positive current out of ELEC, the source as positive into it
let isink = -i(velec)
let isource = i(velec)

* average each held code over 3 us, ending 0.1 us before the next step
meas tran sink_c0 avg isink from=4.9u to=7.9u
meas tran sink_c1 avg isink from=12.9u to=15.9u
meas tran sink_c3 avg isink from=20.9u to=23.9u
meas tran sink_c7 avg isink from=28.9u to=31.9u
meas tran sink_c15 avg isink from=36.9u to=39.9u
meas tran sink_c31 avg isink from=44.9u to=47.9u
meas tran sink_c63 avg isink from=52.9u to=55.9u
meas tran sink_c127 avg isink from=60.9u to=63.9u
meas tran sink_c255 avg isink from=68.9u to=71.9u
meas tran source_c0 avg isource from=144.9u to=147.9u
meas tran source_c1 avg isource from=152.9u to=155.9u
meas tran source_c3 avg isource from=160.9u to=163.9u
meas tran source_c7 avg isource from=168.9u to=171.9u
meas tran source_c15 avg isource from=176.9u to=179.9u
meas tran source_c31 avg isource from=184.9u to=187.9u
meas tran source_c63 avg isource from=192.9u to=195.9u
meas tran source_c127 avg isource from=200.9u to=203.9u
meas tran source_c255 avg isource from=208.9u to=211.9u

* charge of one 50 us phase at code 100, its edges and tails included
meas tran sink_q100 integ isink from=79u to=134u
meas tran source_q100 integ isource from=219u to=274u

* level-shifter delay of the enables, rising and falling
let half_low = v(vddl)[0] / 2
let half_high = v(vddh)[0] / 2
meas tran shift_rise trig v(en_c_l) val=$&half_low rise=2 targ v(en_c_h) val=$&half_high rise=2
meas tran shift_fall trig v(en_c_l) val=$&half_low fall=2 targ v(en_c_h) val=$&half_high fall=2
let shifter_ns = (shift_rise + shift_fall) / 2 * 1e9

* hand the figures to the parameter script only from a transient that reached its end
let tend = time[length(time) - 1]
if tend < 279.9u
  echo "idac_steps: the transient stopped at $&tend s"
else
  print sink_c0 > idac_steps.txt
  print sink_c1 >> idac_steps.txt
  print sink_c3 >> idac_steps.txt
  print sink_c7 >> idac_steps.txt
  print sink_c15 >> idac_steps.txt
  print sink_c31 >> idac_steps.txt
  print sink_c63 >> idac_steps.txt
  print sink_c127 >> idac_steps.txt
  print sink_c255 >> idac_steps.txt
  print source_c0 >> idac_steps.txt
  print source_c1 >> idac_steps.txt
  print source_c3 >> idac_steps.txt
  print source_c7 >> idac_steps.txt
  print source_c15 >> idac_steps.txt
  print source_c31 >> idac_steps.txt
  print source_c63 >> idac_steps.txt
  print source_c127 >> idac_steps.txt
  print source_c255 >> idac_steps.txt
  print sink_q100 >> idac_steps.txt
  print source_q100 >> idac_steps.txt
  print shifter_ns >> idac_steps.txt
end
.endc
.end
