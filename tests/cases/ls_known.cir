* ideal level-shifter signals with known delays, currents and peaks, for the ls bench's measures

.param vdd=3.3 vddl=1.2
.param rise_ns=7 fall_ns=3 i_high_ua=0.03 i_low_ua=0.07
.param peak1=0.05 peak2=0.06 peak3=0.21 peak4=0.07 peak5=0.08 peak6=0.09 release_v=0.8
vddh vddh 0 {vdd}
vddl vddl 0 {vddl}

* the bench's input: half swing at 201 ns rising and 2.203 us falling
vin in 0 pulse(0 {vddl} 200n 2n 2n 2u 10u)

* output crossing half of VDDH the given delays after the input
vout out 0 pwl(0 0 {201n + rise_ns * 1n - 1n} 0 {201n + rise_ns * 1n + 1n} {vdd}
+ {2.203u + fall_ns * 1n - 1n} {vdd} {2.203u + fall_ns * 1n + 1n} 0)

* VDDH current of the shifter, input high from 0.2 to 2.2 us and low after
vddh_dut vddh_dut 0 {vdd}
idraw vddh_dut 0 pwl(0 0 200n 0 201n {i_high_ua * 1u} 2.2u {i_high_ua * 1u} 2.201u {i_low_ua * 1u})

* power-up outputs, each a triangle with the given peak
vout1 out1 0 pwl(0 0 5n {peak1} 50n 0)
vout2 out2 0 pwl(0 0 50n {peak2} 300n 0)
vout3 out3 0 pwl(0 0 500n {peak3} 2u 0)
vout4 out4 0 pwl(0 0 5u {peak4} 10.5u 0)
vout5 out5 0 pwl(0 0 5n {peak5} 50n 0)
vout6 out6 0 pwl(0 0 5u {peak6} 10.5u 0)

* late VDDL ramp, 0 to 1.2 V from 1 to 9 us, output released at the given level
vddl_late vddl_late 0 pwl(0 0 1u 0 9u {vddl})
vout_rel out_rel 0 pwl(0 0 {1u + 8u * release_v / vddl - 1n} 0 {1u + 8u * release_v / vddl + 1n} {vdd})

.tran 100n 11u
