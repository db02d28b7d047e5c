lecbiquad ac: cutoff, DC gain, peaking and the core's fitted Q
.param vdd=1.2 code=31 range=1 ramp=1u
.include ../spice/lecbiquad.spice
.include common.sp

vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
vrangecopy rangecopy 0 {range}

.control
set num_threads=1
let high = 0
op
let high = v(rangecopy)
ac dec 20 100 1e9

* B nodes of the active bank, for the core's own Q; the buffers' pole would pull a fit on
* the outputs down by about 0.1
if high > 0.5
  let corep = v(xdut.bhp)
  let coren = v(xdut.bhn)
else
  let corep = v(xdut.blp)
  let coren = v(xdut.bln)
end
write ac.raw v(outp) v(outn) v(inp) v(inn) v(gp) v(gn) corep coren
.endc
.end
