Maystim channel, proof pulse with the codes exchanged

* 105 LSB cathodic and 100 anodic leave about -10 mV, so the loop must push.
.param cath=105 anod=100 pw=50 ipg=0 bal=15 burst=8 ssel=0 usel=1 residue=0
.param tstim=10.2u tstop=270u
.include channel_core.sp
.end
