lecbiquad4 noise: differential output noise from 10 Hz to fc
.param vdd=1.2 code=63 range=1 ramp=1u
.include ../spice/lecbiquad4.spice
.include common4.sp
.include noise_run.sp
