lecbiquad hd3: third harmonic of a 100 mVpp differential tone at fc/5
.param vdd=1.2 code=63 range=1 ramp=1u
.include ../spice/lecbiquad.spice
.include common.sp

vinp inp cm dc 0 ac 0.5 sin(0 25m 1meg)
vinn inn cm dc 0 ac -0.5 sin(0 25m 1meg 0 0 180)

.control
set num_threads=1
op
ac dec 20 100 1e9
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let edge = gain[0] - 3.0103
meas ac fc when gain=edge
if fc <= 0
  quit 1
end

let tonef = floor(fc / 5 / 100) * 100
set tone = "$&tonef"
alter @vinp[sin] = [ 0 25m $tone ]
alter @vinn[sin] = [ 0 25m $tone 0 0 180 ]

* The bias settles for the hold of common.sp, then eight periods are measured.
let settle = floor(hold * tonef) + 1
let step = 1 / (128 * tonef)
let stop = (settle + 8) / tonef
set tstep = "$&step"
set tstop = "$&stop"
option reltol=1e-5
alter vdd dc = 0
alter vcm dc = 0
* Only the figure nodes are kept, as in tran.sp, where every node of a 45 us run took 1.3 GB.
save v(outp) v(outn) v(inp) v(inn)
tran $tstep $tstop 0 $tstep
linearize v(outp) v(outn) v(inp) v(inn)
write hd3.raw v(outp) v(outn) v(inp) v(inn)
echo "tone_hz = $tone" > bench.txt
echo "window_periods = 8" >> bench.txt
.endc
.end
