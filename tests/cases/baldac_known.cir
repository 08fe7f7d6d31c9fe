* ideal balancing currents with known charges, for the baldac bench's measures

.param vddl=1.2 vdd=3.3
.param push15=16.3 pull15=15.8 push0=0.97 pull0=1.02 push15_settled=16.0 pull15_settled=15.9 rest=1.5

* current into ELEC, positive while pushing, 1 us of charge a clock with 10 ns edges, in the bench's windows
velec elec_src 0 0
idac 0 elec_src pwl(0 0
+ 2u 0 2.01u {push15 * 1u} 3u {push15 * 1u} 3.01u 0
+ 4u 0 4.01u {-pull15 * 1u} 5u {-pull15 * 1u} 5.01u 0
+ 6u 0 6.01u {push15_settled * 1u} 9u {push15_settled * 1u} 9.01u 0
+ 10u 0 10.01u {-pull15_settled * 1u} 13u {-pull15_settled * 1u} 13.01u 0
+ 15u 0 15.01u {push0 * 1u} 16u {push0 * 1u} 16.01u 0
+ 17u 0 17.01u {-pull0 * 1u} 18u {-pull0 * 1u} 18.01u 0)

* the DAC's own VDDH current at rest
vddh_dac vddh_dac 0 {vdd}
irest vddh_dac 0 {rest * 1u}

.tran 50n 19u
