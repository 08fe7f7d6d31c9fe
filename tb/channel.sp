Maystim channel, proof pulse

.param cath=100 anod=105 pw=50 ipg=0 bal=15 burst=8 ssel=0 usel=1 residue=0
.param tstim=10.2u tstop=270u
.include channel_core.sp
.end
