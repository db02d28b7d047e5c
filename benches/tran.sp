lecbiquad tran: an in-band and a stopband tone through the whole filter from a supply ramp
.param vdd=1.2 code=31 range=1 ramp=1u points=16
.include ../spice/lecbiquad.spice
.include common.sp
.include tran_run.sp
