* ideal comparators that see the electrode through a 0.2 us lag, for the bench's search after a step

.param vdd=3.3 vddl=1.2
.param trip_up=8.37 trip_sp=1.37 trip_sn=-2.43 trip_un=-9.9
.csparam supply={vdd}
.csparam cases=3
vddl vddl 0 {vddl}
vmid vmid_src 0 1.65
rmid vmid_src vmid 10
velec elec_src 0 dc 1.6580
relec elec_src elec 1k

* the strobe enable and the equalizing enable, which these comparators ignore
ven strobe_en_src 0 dc {vdd}
ren strobe_en_src 0 100k
veq eq_src 0 dc 0
req eq_src 0 100k

* lag the electrode by 200 kOhm into 1 pF, read without loading it
belec_copy elec_copy 0 v = v(elec)
rlag elec_copy lagged 200k
clag lagged 0 1p

* outputs follow the lagged electrode and hold nothing
bup up 0 v = (v(lagged) - v(vmid)) * 1000 > trip_up ? vddl : 0
bsp sp 0 v = (v(lagged) - v(vmid)) * 1000 > trip_sp ? vddl : 0
bsn sn 0 v = (v(lagged) - v(vmid)) * 1000 < trip_sn ? vddl : 0
bun un 0 v = (v(lagged) - v(vmid)) * 1000 < trip_un ? vddl : 0
rload_up up 0 1meg
rload_sp sp 0 1meg
rload_sn sn 0 1meg
rload_un un 0 1meg

* A step grid of 20 ns lands on the pause times, and ngspice can step over a stop there.
.tran 50n 600u 0 17n
