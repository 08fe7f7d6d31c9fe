ms_quantizer threshold errors from rest

.param vddl=1.2 tstop=60u
.csparam cases=1
.include quantizer_core.sp
.end
