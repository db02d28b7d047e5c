lecbiquad4 tran: an in-band and a stopband tone through the cascade from a supply ramp
.param vdd=1.2 code=31 range=1 ramp=1u points=8
.include ../spice/lecbiquad4.spice
.include common4.sp
.include tran_run.sp

* Trapezoidal steps of an eighth of the stopband period: at code 31 of the high range, tt, they
* gave the pass and reject figures of gear steps of a sixteenth within 0.0001 and 0.13 dB in
* about half the time. Gear at an eighth damps the stopband tone and read 1.7 dB more.
.options method=trap
