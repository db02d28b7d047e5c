lecbiquad caps: differential capacitance of the active bank's A and B nodes
.param vdd=1.2 code=63 range=1
.include ../spice/lecbiquad.spice

* The core alone, biased as the replica would bias it: (code + 1) units of PTAT current
* through a copy of each bank's M0. The idle bank's copy carries nothing, so its VB sits
* near VDD.
vdd vdd 0 {vdd}
vrange range 0 {vdd * range}
vd5 d5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vd4 d4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vd3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd0 d0 0 {vdd * (code - 2 * floor(code / 2))}
.param units = {code + 1}
bbiash vbh 0 i = range * units * 55.56n * (temper + 273.15) / 300.15
bbiasl vbl 0 i = (1 - range) * units * 5.556n * (temper + 273.15) / 300.15
xcopyh vbh vbh vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20
xcopyl vbl vbl vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
vcm cm 0 0.25
rsp cm gp 1k
rsn cm gn 1k
xcore vdd 0 vbl vbh range d5 d4 d3 d2 d1 d0 gp gn blp bln bhp bhn alp aln ahp ahn lecbiquad_core
xwells 0 alp aln ahp ahn blp bln bhp bhn lecbiquad_wells

* The calibration's front end, idle: the injector off at the inputs and each bank's comparator
* on its B nodes with its clock low.
xinject vdd 0 0 0 0 0 gp gn lecbiquad_injector
xcompareh vdd 0 0 bhp bhn 0 cmph lecbiquad_comparator
xcomparel vdd 0 0 blp bln 0 cmpl lecbiquad_comparator

* Antiphase test currents, switched onto one node pair at a time.
iahp 0 ahp dc 0 ac 0
iahn 0 ahn dc 0 ac 0
ibhp 0 bhp dc 0 ac 0
ibhn 0 bhn dc 0 ac 0
ialp 0 alp dc 0 ac 0
ialn 0 aln dc 0 ac 0
iblp 0 blp dc 0 ac 0
ibln 0 bln dc 0 ac 0
vsupplycopy rangecopy 0 {range}
vcodecopy codecopy 0 {code}

.control
set num_threads=1
let high = 0
let probe = 0
op
let high = v(rangecopy)

* The test runs at 20 times the design cutoff of the code, where each node is capacitive
* to within a few percent. At a fixed frequency far above a low code's cutoff, the open
* segments' drains and the dummies' switches no longer follow, and A reads low.
let probe = (1 + 9 * high) * 50e6 * (v(codecopy) + 1) / 64
set frequency = "$&probe"
if high > 0.5
  alter @iahp[acmag] = 1
  alter @iahn[acmag] = -1
  ac lin 1 $frequency $frequency
  let cap = imag(2 / (v(ahp) - v(ahn))) / (2 * pi * probe) * 1e12
  echo "c_a_pf = $&cap"
  alter @iahp[acmag] = 0
  alter @iahn[acmag] = 0
  alter @ibhp[acmag] = 1
  alter @ibhn[acmag] = -1
  ac lin 1 $frequency $frequency
  let cap = imag(2 / (v(bhp) - v(bhn))) / (2 * pi * probe) * 1e12
  echo "c_b_pf = $&cap"
else
  alter @ialp[acmag] = 1
  alter @ialn[acmag] = -1
  ac lin 1 $frequency $frequency
  let cap = imag(2 / (v(alp) - v(aln))) / (2 * pi * probe) * 1e12
  echo "c_a_pf = $&cap"
  alter @ialp[acmag] = 0
  alter @ialn[acmag] = 0
  alter @iblp[acmag] = 1
  alter @ibln[acmag] = -1
  ac lin 1 $frequency $frequency
  let cap = imag(2 / (v(blp) - v(bln))) / (2 * pi * probe) * 1e12
  echo "c_b_pf = $&cap"
end
.endc
.end
