lecbiquad4 vds: VDS2 = VGS2 of section b and its B level at rest, at every code of one range
.param vdd=1.2 code=0 range=0 ramp=1u
.include ../spice/lecbiquad4.spice
.include common4.sp

vinp inp cm 0
vinn inn cm 0
btemp celsius 0 v = temper

* Section b's M2 is a diode in common mode, so VDS2 = VGS2 up to its switch's drop. The on
* segment with the least VDS is the base below code 32 and the 32-unit segment above, read at
* its own drain. Loop values live in the constant plot, so that each op's new plot still sees them.
.control
set num_threads=1
* Gmin steps of 3: at slow_cold, code 63 of the low range, the default steps of 10 found no
* operating point for the tone's peaks, and ngspice went on from a dead circuit.
option gminfactor=3
let step = 0
let least = 100
let lowest = 10
let worstcode = 0
let high = 0
let msb = 0
op
let high = v(range) gt v(vdd) / 2
while step < 64
  alter ed5 gain = (floor(step / 32) - 2 * floor(step / 64))
  alter ed4 gain = (floor(step / 16) - 2 * floor(step / 32))
  alter ed3 gain = (floor(step / 8) - 2 * floor(step / 16))
  alter ed2 gain = (floor(step / 4) - 2 * floor(step / 8))
  alter ed1 gain = (floor(step / 2) - 2 * floor(step / 4))
  alter ed0 gain = (step - 2 * floor(step / 2))
  let msb = step gt 31.5
  op
  let ut = 8.617333e-5 * (v(celsius) + 273.15)
  if high
    let level = v(xdut.bbhp)
    let vds2 = (v(xdut.abhp) - level) / ut
    if msb
      let vds2 = (v(xdut.xb.dhp6) - level) / ut
    end
  else
    let level = v(xdut.bblp)
    let vds2 = (v(xdut.ablp) - level) / ut
    if msb
      let vds2 = (v(xdut.xb.dlp6) - level) / ut
    end
  end
  if vds2 lt least
    let least = vds2
    let worstcode = step
  end
  if level lt lowest
    let lowest = level
  end
  let step = step + 1
end
let bmv = lowest * 1000
echo "vds2_ut = $&least"
echo "vds2_code = $&worstcode"
echo "b_mv = $&bmv"
.endc
.end
