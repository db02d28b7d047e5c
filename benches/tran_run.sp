* Two tones in series on each side, 10 mV peak each; their frequencies are set below from the AC run.
vinp inp tonep dc 0 ac 0.5 sin(0 10m 1meg)
vinp2 tonep cm dc 0 sin(0 10m 40meg)
vinn inn tonen dc 0 ac -0.5 sin(0 10m 1meg 0 0 180)
vinn2 tonen cm dc 0 sin(0 10m 40meg 0 0 180)

* Time points per period of the stopband tone, from the deck's parameter points
.csparam points = {points}

.options method=gear reltol=1e-4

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

* Tones on a 100 Hz grid, so that the printed frequency is the simulated one.
let passf = floor(fc / 10 / 100) * 100
let rejectf = 40 * passf
set pass = "$&passf"
set reject = "$&rejectf"
alter @vinp[sin] = [ 0 10m $pass ]
alter @vinn[sin] = [ 0 10m $pass 0 0 180 ]
alter @vinp2[sin] = [ 0 10m $reject ]
alter @vinn2[sin] = [ 0 10m $reject 0 0 180 ]

* The bias settles for the hold of source.sp, then four periods of the pass tone are measured.
let settle = floor(hold * passf) + 1
let step = 1 / (points * rejectf)
let stop = (settle + 4) / passf
set tstep = "$&step"
set tstop = "$&stop"
alter vdd dc = 0
alter vcm dc = 0
* Only the figure nodes are kept: with every node, a 45 us run took 1.3 GB and four times the CPU.
save v(outp) v(outn) v(inp) v(inn)
tran $tstep $tstop 0 $tstep
linearize v(outp) v(outn) v(inp) v(inn)
write tran.raw v(outp) v(outn) v(inp) v(inn)
echo "pass_hz = $pass" > bench.txt
echo "reject_hz = $reject" >> bench.txt
echo "window_periods = 4" >> bench.txt
.endc
.end
