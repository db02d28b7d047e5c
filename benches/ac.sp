lecbiquad ac: cutoff, DC gain and peaking
.param vdd=1.2 code=31 range=1 ramp=1u
.include ../spice/lecbiquad.spice
.include common.sp

vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5

.control
set num_threads=1
op
ac dec 20 100 1e9
write ac.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
