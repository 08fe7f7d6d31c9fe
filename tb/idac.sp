ms_idac unit, bit and compliance currents

.param vddl=1.2

* supplies and bias
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}
ibias_src vddh ibias 10u
xbias ibias in_idac ip_idac in_bal ip_bal ip_q vddh 0 ms_bias

* next stages of the bias block
xbal elec in_bal ip_bal 0 0 0 0 vddh vddh vddh vddh 0 vddh 0 vddh vddh 0 ms_baldac
xquant_diode ip_q ip_q vddh vddh sg13_hv_pmos w=8u l=4u ng=1

* Each array runs for one 260 us period: code 0, one-hot codes 1 to 128,
* code 255 at 1.65 V, then code 255 with ELEC swept from 0.9 to 2.2 V.
* Step edges are 20 ns and every code is held for 20 us so the cascode bias settles.
vd0_src d0_src 0 pwl(0 0 25u 0 25.02u {vddl} 45u {vddl} 45.02u 0 185u 0 185.02u {vddl} 259.98u {vddl} 260u 0) r=0
vd1_src d1_src 0 pwl(0 0 45u 0 45.02u {vddl} 65u {vddl} 65.02u 0 185u 0 185.02u {vddl} 259.98u {vddl} 260u 0) r=0
vd2_src d2_src 0 pwl(0 0 65u 0 65.02u {vddl} 85u {vddl} 85.02u 0 185u 0 185.02u {vddl} 259.98u {vddl} 260u 0) r=0
vd3_src d3_src 0 pwl(0 0 85u 0 85.02u {vddl} 105u {vddl} 105.02u 0 185u 0 185.02u {vddl} 259.98u {vddl} 260u 0) r=0
vd4_src d4_src 0 pwl(0 0 105u 0 105.02u {vddl} 125u {vddl} 125.02u 0 185u 0 185.02u {vddl} 259.98u {vddl} 260u 0) r=0
vd5_src d5_src 0 pwl(0 0 125u 0 125.02u {vddl} 145u {vddl} 145.02u 0 185u 0 185.02u {vddl} 259.98u {vddl} 260u 0) r=0
vd6_src d6_src 0 pwl(0 0 145u 0 145.02u {vddl} 165u {vddl} 165.02u 0 185u 0 185.02u {vddl} 259.98u {vddl} 260u 0) r=0
vd7_src d7_src 0 pwl(0 0 165u 0 165.02u {vddl} 259.98u {vddl} 260u 0) r=0
ven_c_src en_c_src 0 pwl(0 0 5u 0 5.02u {vddl} 260u {vddl} 260.02u 0)
ven_a_src en_a_src 0 pwl(0 0 265u 0 265.02u {vddl} 520u {vddl} 520.02u 0)

* controller outputs through their source impedance into the level shifters
rd0 d0_src d0_l 1k
rd1 d1_src d1_l 1k
rd2 d2_src d2_l 1k
rd3 d3_src d3_l 1k
rd4 d4_src d4_l 1k
rd5 d5_src d5_l 1k
rd6 d6_src d6_l 1k
rd7 d7_src d7_l 1k
ren_c en_c_src en_c_l 1k
ren_a en_a_src en_a_l 1k
xls_d0 d0_l d0 d0b vddh vddl 0 ms_ls
xls_d1 d1_l d1 d1b vddh vddl 0 ms_ls
xls_d2 d2_l d2 d2b vddh vddl 0 ms_ls
xls_d3 d3_l d3 d3b vddh vddl 0 ms_ls
xls_d4 d4_l d4 d4b vddh vddl 0 ms_ls
xls_d5 d5_l d5 d5b vddh vddl 0 ms_ls
xls_d6 d6_l d6 d6b vddh vddl 0 ms_ls
xls_d7 d7_l d7 d7b vddh vddl 0 ms_ls
xls_en_c en_c_l en_c en_cb vddh vddl 0 ms_ls
xls_en_a en_a_l en_a en_ab vddh vddl 0 ms_ls

* electrode held through 10 Ohm, swept during the last 55 us of each period
velec elec_src 0 pwl(0 1.65 205u 1.65 210u 0.9 215u 0.9 255u 2.2 260u 1.65) r=0
relec elec_src elec 10

xdut elec in_idac ip_idac d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b
+ en_c en_cb en_a en_ab vddh 0 ms_idac

.tran 50n 520u 0 0.5u
.save i(velec)

.control
run

* take the sink as positive current out of ELEC, the source as positive into it
let isink = -i(velec)
let isource = i(velec)

* average the last 4 us of each held code
meas tran sink_c0 avg isink from=21u to=25u
meas tran sink_c1 avg isink from=41u to=45u
meas tran sink_c2 avg isink from=61u to=65u
meas tran sink_c4 avg isink from=81u to=85u
meas tran sink_c8 avg isink from=101u to=105u
meas tran sink_c16 avg isink from=121u to=125u
meas tran sink_c32 avg isink from=141u to=145u
meas tran sink_c64 avg isink from=161u to=165u
meas tran sink_c128 avg isink from=181u to=185u
meas tran sink_c255 avg isink from=201u to=205u
meas tran sink_max max isink from=215u to=255u
meas tran sink_min min isink from=215u to=255u
meas tran source_c0 avg isource from=281u to=285u
meas tran source_c1 avg isource from=301u to=305u
meas tran source_c2 avg isource from=321u to=325u
meas tran source_c4 avg isource from=341u to=345u
meas tran source_c8 avg isource from=361u to=365u
meas tran source_c16 avg isource from=381u to=385u
meas tran source_c32 avg isource from=401u to=405u
meas tran source_c64 avg isource from=421u to=425u
meas tran source_c128 avg isource from=441u to=445u
meas tran source_c255 avg isource from=461u to=465u
meas tran source_max max isource from=475u to=515u
meas tran source_min min isource from=475u to=515u

* hand the currents to the INL script only from a transient that reached its end
let tend = time[length(time) - 1]
if tend < 519.9u
  echo "idac: the transient stopped at $&tend s"
else
  print sink_c0 > idac_currents.txt
  print sink_c1 >> idac_currents.txt
  print sink_c2 >> idac_currents.txt
  print sink_c4 >> idac_currents.txt
  print sink_c8 >> idac_currents.txt
  print sink_c16 >> idac_currents.txt
  print sink_c32 >> idac_currents.txt
  print sink_c64 >> idac_currents.txt
  print sink_c128 >> idac_currents.txt
  print sink_c255 >> idac_currents.txt
  print sink_max >> idac_currents.txt
  print sink_min >> idac_currents.txt
  print source_c0 >> idac_currents.txt
  print source_c1 >> idac_currents.txt
  print source_c2 >> idac_currents.txt
  print source_c4 >> idac_currents.txt
  print source_c8 >> idac_currents.txt
  print source_c16 >> idac_currents.txt
  print source_c32 >> idac_currents.txt
  print source_c64 >> idac_currents.txt
  print source_c128 >> idac_currents.txt
  print source_c255 >> idac_currents.txt
  print source_max >> idac_currents.txt
  print source_min >> idac_currents.txt
end
.endc
.end
