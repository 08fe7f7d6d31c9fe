Maystim channel, codes exchanged after a pulse that left a residue

* 105 LSB cathodic and 100 anodic, with -0.15 mV left on the capacitor by an earlier pulse
.param cath=105 anod=100 pw=50 ipg=0 bal=15 burst=8 ssel=0 usel=1 residue=-0.15m
.param tstim=10.2u tstop=270u
.include channel_core.sp
.end
