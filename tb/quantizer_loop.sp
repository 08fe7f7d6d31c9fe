ms_quantizer threshold errors from rest and as the loop reaches them

.param vddl=1.2 tstop=600u
.csparam cases=3
.include quantizer_core.sp
.end
