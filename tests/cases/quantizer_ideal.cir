* ideal comparators with known trip points, for the quantizer bench's search

.param vdd=3.3 vddl=1.2
.param trip_up=8.37 trip_sp=1.37 trip_sn=-2.43 trip_un=-9.9
.csparam supply={vdd}
.csparam cases=1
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

* outputs follow the electrode, so each holds the decision on the level applied before the read
bup up 0 v = (v(elec) - v(vmid)) * 1000 > trip_up ? vddl : 0
bsp sp 0 v = (v(elec) - v(vmid)) * 1000 > trip_sp ? vddl : 0
bsn sn 0 v = (v(elec) - v(vmid)) * 1000 < trip_sn ? vddl : 0
bun un 0 v = (v(elec) - v(vmid)) * 1000 < trip_un ? vddl : 0
rload_up up 0 1meg
rload_sp sp 0 1meg
rload_sn sn 0 1meg
rload_un un 0 1meg

.tran 50n 60u
