lecbiquad4 hd3: third harmonic of a 100 mVpp differential tone at fc/5 through the cascade
.param vdd=1.2 code=63 range=1 ramp=1u
.include ../spice/lecbiquad4.spice
.include common4.sp

vinp inp cm dc 0 ac 0.5 sin(0 25m 1meg)
vinn inn cm dc 0 ac -0.5 sin(0 25m 1meg 0 0 180)

.options method=gear reltol=1e-4

.control
set num_threads=1
* Gmin steps of 3: at slow_cold, code 63 of the low range, the default steps of 10 found no
* operating point for the tone's peaks, and ngspice went on from a dead circuit.
option gminfactor=3
op
* The supply and the common mode hold their operating point from the start of the transient.
let supply = v(vdd)
let common = v(cm)
set supply = "$&supply"
set common = "$&common"
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @vcm[pwl] = [ 0 $common 1 $common ]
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

* The run starts from the operating point, not from a supply ramp: the tone's own start decays
* within a few periods (the slowest pole pair has Q 1.3), and eight periods after four are measured.
let step = 1 / (128 * tonef)
let stop = 12 / tonef
set tstep = "$&step"
set tstop = "$&stop"
option reltol=1e-5
save v(outp) v(outn) v(inp) v(inn)
tran $tstep $tstop 0 $tstep
linearize v(outp) v(outn) v(inp) v(inn)
write hd3.raw v(outp) v(outn) v(inp) v(inn)
echo "tone_hz = $tone" > bench.txt
echo "window_periods = 8" >> bench.txt
.endc
.end
