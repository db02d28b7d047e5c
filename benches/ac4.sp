lecbiquad4 ac: cutoff, DC gain, peaking, attenuation and each section's fitted Q
.param vdd=1.2 code=31 range=1 ramp=1u
.include ../spice/lecbiquad4.spice
.include common4.sp

vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
vrangecopy rangecopy 0 {range}

.control
set num_threads=1
let high = 0
op
let high = v(rangecopy)

* Branch currents of the active bank, side P, by device probes: the sections are schematic.
if high > 0.5
  let ia = abs(@n.xdut.xa.xm0hp.nsg13_lv_pmos[ids]) * 1e6
  let ib = abs(@n.xdut.xb.xm0hp.nsg13_hv_nmos[ids]) * 1e6
else
  let ia = abs(@n.xdut.xa.xm0lp.nsg13_lv_pmos[ids]) * 1e6
  let ib = abs(@n.xdut.xb.xm0lp.nsg13_hv_nmos[ids]) * 1e6
end
echo "ia_ua = $&ia"
echo "ib_ua = $&ib"
ac dec 20 100 1e9

* B nodes of the active bank of each section, for their own Q and w0
if high > 0.5
  let ap = v(xdut.bahp)
  let an = v(xdut.bahn)
  let bp = v(xdut.bbhp)
  let bn = v(xdut.bbhn)
else
  let ap = v(xdut.balp)
  let an = v(xdut.baln)
  let bp = v(xdut.bblp)
  let bn = v(xdut.bbln)
end
write ac4.raw v(outp) v(outn) v(inp) v(inn) v(gp) v(gn) ap an bp bn
.endc
.end
