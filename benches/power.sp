lecbiquad power: supply power after a ramp and settling, no signal
.param vdd=1.2 code=63 range=1 ramp=1u
.include ../spice/lecbiquad.spice
.include common.sp
.include power_run.sp
