lecbiquad noise: differential output noise from 10 Hz to fc
.param vdd=1.2 code=63 range=1 ramp=1u
.include ../spice/lecbiquad.spice
.include common.sp
.include noise_run.sp
