lecbiquad4 sat: least saturation margin of both sections and the buffers at the peaks of a 100 mVpp differential input
.param vdd=1.2 code=63 range=1 ramp=1u
.include ../spice/lecbiquad4.spice
.include common4.sp

vinp inp cm 0
vinn inn cm 0
btemp celsius 0 v = temper
vcodecopy codecopy 0 {code}
vrangecopy rangecopy 0 {range}

.control
set num_threads=1
* Gmin steps of 3: at slow_cold, code 63 of the low range, the default steps of 10 found no
* operating point for the tone's peaks, and ngspice went on from a dead circuit.
option gminfactor=3
let high = 0
let msb = 0
let worst = 1
let peak = 0
op
let high = v(range) gt v(vdd) / 2
let msb = v(codecopy) gt 31.5

while peak < 2
  let swing = 25m * (1 - 2 * peak)
  alter vinp dc = swing
  alter vinn dc = -swing
  op
  let ut = 8.617333e-5 * (v(celsius) + 273.15)
  let supply = v(vdd)

  * NODES OF THE ACTIVE BANK
  * At code 32 and above the 32-unit segments of M2 (both sections) and M1 (section b) are on,
  * and their own drains are read; below, the base's.
  if high
    let aap = v(xdut.aahp)
    let aan = v(xdut.aahn)
    let bap = v(xdut.bahp)
    let ban = v(xdut.bahn)
    let abp = v(xdut.abhp)
    let abn = v(xdut.abhn)
    let bbp = v(xdut.bbhp)
    let bbn = v(xdut.bbhn)
    let dap = aap
    let dan = aan
    let dbp = abp
    let dbn = abn
    let ep = supply
    let en = supply
    if msb
      let dap = v(xdut.xa.dhp6)
      let dan = v(xdut.xa.dhn6)
      let dbp = v(xdut.xb.dhp6)
      let dbn = v(xdut.xb.dhn6)
      let ep = v(xdut.xb.ehp6)
      let en = v(xdut.xb.ehn6)
    end
  else
    let aap = v(xdut.aalp)
    let aan = v(xdut.aaln)
    let bap = v(xdut.balp)
    let ban = v(xdut.baln)
    let abp = v(xdut.ablp)
    let abn = v(xdut.abln)
    let bbp = v(xdut.bblp)
    let bbn = v(xdut.bbln)
    let dap = aap
    let dan = aan
    let dbp = abp
    let dbn = abn
    let ep = supply
    let en = supply
    if msb
      let dap = v(xdut.xa.dlp6)
      let dan = v(xdut.xa.dln6)
      let dbp = v(xdut.xb.dlp6)
      let dbn = v(xdut.xb.dln6)
      let ep = v(xdut.xb.elp6)
      let en = v(xdut.xb.eln6)
    end
  end

  * VDSSAT
  * Section a and the sinks of section b run below IC 0.1 (4 UT). Section b's M1 and M2 run up
  * to about 450 nA per square against Ispec near 1 uA per square: IC 0.5 is taken. The buffer's
  * PMOS sources carry 9 x IOUT in 60 squares against Ispec near 170 nA per square, and the DAC
  * unit is taken as in sat.sp.
  let unit = (5.556e-9 + 50.0e-9 * v(rangecopy)) * (v(celsius) + 273.15) / 300.15
  let icsource = 9 * (v(codecopy) + 1) * unit / (60 * 170e-9)
  let icunit = unit * 30 / 170e-9
  let vdssat = 4 * ut
  let moderate = 2 * ut * sqrt(0.5) + 4 * ut
  let sourcesat = 4 * ut
  if icsource > 0.1
    let sourcesat = 2 * ut * sqrt(icsource) + 4 * ut
  end
  let unitsat = 4 * ut
  if icunit > 0.1
    let unitsat = 2 * ut * sqrt(icunit) + 4 * ut
  end
  let margins = vector(17)
  let margins[0] = supply - bap - vdssat
  let margins[1] = supply - ban - vdssat
  let margins[2] = bap - dap - vdssat
  let margins[3] = ban - dan - vdssat
  let margins[4] = aap - vdssat
  let margins[5] = aan - vdssat
  let margins[6] = bbp - vdssat
  let margins[7] = bbn - vdssat
  let margins[8] = dbp - bbp - moderate
  let margins[9] = dbn - bbn - moderate
  let margins[10] = ep - abp - moderate
  let margins[11] = en - abn - moderate
  let margins[12] = supply - v(outp) - sourcesat
  let margins[13] = supply - v(outn) - sourcesat
  let margins[14] = v(outp) - vdssat
  let margins[15] = v(outn) - vdssat
  let margins[16] = supply - v(xdut.xdac.xfixed.tail) - unitsat
  echo peak $&peak margins a:m0p m0n m2p m2n m1p m1n b:m0p m0n m2p m2n m1p m1n buffer:sourcep sourcen followerp followern unit: $&margins
  if vecmin(margins) < worst
    let worst = vecmin(margins)
  end
  let peak = peak + 1
end
let margin = worst * 1000
echo "margin_mv = $&margin"
.endc
.end
