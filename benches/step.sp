lecbiquad step: start-up from a supply ramp, then a 50 mV differential step
.param vdd=1.2 code=31 range=1 ramp=1u
.include ../spice/lecbiquad.spice
.include common.sp
.include step_run.sp
