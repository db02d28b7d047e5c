lecbiquad mono: cutoff at every code of both ranges on one mismatch sample
.param vdd=1.2 code=0 range=0 ramp=1u
.include ../spice/lecbiquad.spice
.include common.sp

vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5

* The pins are stepped with alter and the circuit is never reset, so every code sees
* the same mismatch draw; code 31 of the low range is run again at the end to show it.
* 50 points a decade: the MSB step is 3 % of fc, and straight-line interpolation on the
* 10 a decade grid moved a cutoff by up to 1.3 % with its place between grid points. Each
* sweep spans 0.1 to 3 times the law's cutoff of its code (34 kHz and 360 kHz a unit at tt),
* which holds every corner's cutoff (0.95 to 1.35 times the law) and puts the first point,
* the DC reference, 0.1 mdB below DC.

.control
set num_threads=1
* Every code's operating point is found by dynamic gmin stepping, after a direct attempt
* that fails. Steps of 3 in place of ngspice's 10 take 13 to 29 % fewer iterations (samples
* 1 at tt and fast_hot and 3 at slow_cold), with every cutoff within 6e-5 of the default's.
* A code whose operating point comes out dead (DC gain below -6 dB, as when every stepping
* fails and ngspice falls back on a transient) is run again with the default steps.
option gminfactor=3
* Only the four figure nodes are kept, and each code's plot is destroyed once written:
* 128 plots of every node of the extracted core reached 3.5 GB a sample, and eight
* samples at once ran the machine out of memory.
save v(outp) v(outn) v(inp) v(inn)
let bank = 0
let step = 0
while bank < 2
  alter erange gain = bank
  let step = 0
  while step < 64
    alter ed5 gain = (floor(step / 32) - 2 * floor(step / 64))
    alter ed4 gain = (floor(step / 16) - 2 * floor(step / 32))
    alter ed3 gain = (floor(step / 8) - 2 * floor(step / 16))
    alter ed2 gain = (floor(step / 4) - 2 * floor(step / 8))
    alter ed1 gain = (floor(step / 2) - 2 * floor(step / 4))
    alter ed0 gain = (step - 2 * floor(step / 2))
    let unit = 34e3 + bank * 326e3
    let low = 0.1 * unit * (step + 1)
    let high = 3 * unit * (step + 1)
    set fstart = "$&low"
    set fstop = "$&high"
    ac dec 50 $fstart $fstop
    let dcgain = db((v(outp)[0] - v(outn)[0]) / (v(inp)[0] - v(inn)[0]))
    if dcgain < -6
      echo "mono: range $&bank code $&step came out at $&dcgain dB, run again with gminfactor = 10"
      option gminfactor=10
      ac dec 50 $fstart $fstop
      option gminfactor=3
    end
    set file = mono_r{$&bank}_c{$&step}.raw
    write $file v(outp) v(outn) v(inp) v(inn)
    destroy all
    let step = step + 1
  end
  let bank = bank + 1
end

alter erange gain = 0
alter ed5 gain = 0
alter ed4 gain = 1
alter ed3 gain = 1
alter ed2 gain = 1
alter ed1 gain = 1
alter ed0 gain = 1
ac dec 50 108.8e3 3.264e6
write mono_repeat.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
