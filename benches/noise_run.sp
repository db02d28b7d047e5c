vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5

.control
set num_threads=1
op
ac dec 20 100 1e9
write ac.raw v(outp) v(outn) v(inp) v(inn)
noise v(outp, outn) vinp dec 20 10 1e9
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
