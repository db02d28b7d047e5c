lecbiquad sat: least saturation margin at the peaks of a 100 mVpp differential input
.param vdd=1.2 code=63 range=1 ramp=1u
.include ../spice/lecbiquad.spice
.include common.sp

vinp inp cm 0
vinn inn cm 0
btemp celsius 0 v = temper
vcodecopy codecopy 0 {code}
vrangecopy rangecopy 0 {range}

.control
set num_threads=1

* M2 AT REST
* In common mode M2 is a diode, so VSG2 = VSD2 up to the drop of the segment switch; at
* code 32 and above the 32-unit segment is on and its drain is read, below it the base's.
* Loop values live in the constant plot, so that each op's new plot still sees them.
let high = 0
let msb = 0
let worst = 1
let peak = 0
op
let high = v(range) gt v(vdd) / 2
let msb = v(codecopy) gt 31.5
if high
  let vsg2 = v(xdut.bhp) - v(xdut.ahn)
  let drain = v(xdut.ahp)
  if msb
    let drain = v(xdut.xcore.dhp6)
  end
  let vsd2 = v(xdut.bhp) - drain
  let switch = drain - v(xdut.ahp)
else
  let vsg2 = v(xdut.blp) - v(xdut.aln)
  let drain = v(xdut.alp)
  if msb
    let drain = v(xdut.xcore.dlp6)
  end
  let vsd2 = v(xdut.blp) - drain
  let switch = drain - v(xdut.alp)
end
let vsg2 = vsg2 * 1000
let vsd2 = vsd2 * 1000
let switch = switch * 1000
echo "vsg2_mv = $&vsg2"
echo "vsd2_mv = $&vsd2"
echo "switch_mv = $&switch"

while peak < 2
  let swing = 25m * (1 - 2 * peak)
  alter vinp dc = swing
  alter vinn dc = -swing
  op
  let ut = 8.617333e-5 * (v(celsius) + 273.15)
  let supply = v(vdd)
  if high
    let ap = v(xdut.ahp)
    let an = v(xdut.ahn)
    let bp = v(xdut.bhp)
    let bn = v(xdut.bhn)
    let dp = ap
    let dn = an
    if msb
      let dp = v(xdut.xcore.dhp6)
      let dn = v(xdut.xcore.dhn6)
    end
  else
    let ap = v(xdut.alp)
    let an = v(xdut.aln)
    let bp = v(xdut.blp)
    let bn = v(xdut.bln)
    let dp = ap
    let dn = an
    if msb
      let dp = v(xdut.xcore.dlp6)
      let dn = v(xdut.xcore.dln6)
    end
  end
* Every core device runs below IC 0.1 (under 11 nA per square against Ispec near
* 170 nA per square at slow_cold), so VDSsat is 4 UT there. The buffer sink (hv NMOS,
* 90 squares, Ispec near 175 nA per square) and the DAC unit (1/30 square at Iu) take
* 2 UT sqrt(IC) + 4 UT above IC 0.1.
  let unit = (5.556e-9 + 50.0e-9 * v(rangecopy)) * (v(celsius) + 273.15) / 300.15
  let icsink = 9 * (v(codecopy) + 1) * unit / (90 * 175e-9)
  let icunit = unit * 30 / 170e-9
  let vdssat = 4 * ut
  let sinksat = 4 * ut
  if icsink > 0.1
    let sinksat = 2 * ut * sqrt(icsink) + 4 * ut
  end
  let unitsat = 4 * ut
  if icunit > 0.1
    let unitsat = 2 * ut * sqrt(icunit) + 4 * ut
  end
  let margins = vector(9)
  let margins[0] = supply - bp - vdssat
  let margins[1] = supply - bn - vdssat
  let margins[2] = bp - dp - vdssat
  let margins[3] = bn - dn - vdssat
  let margins[4] = ap - vdssat
  let margins[5] = an - vdssat
  let margins[6] = v(outp) - sinksat
  let margins[7] = v(outn) - sinksat
  let margins[8] = supply - v(xdut.xdac.xfixed.tail) - unitsat
  echo peak $&peak margins m0p m0n m2p m2n m1p m1n sinkp sinkn unit: $&margins
  if vecmin(margins) < worst
    let worst = vecmin(margins)
  end
  let peak = peak + 1
end
let margin = worst * 1000
echo "margin_mv = $&margin"
.endc
.end
