sg13_lv_pmos, bulk on source: drain current and gate capacitance against VSG
.lib cornerMOSlv.lib {corner}
.temp {temp}

vs s 0 1.2
vg g 0 dc 0.8 ac 1
vd d 0 0.6
xm d g s s sg13_lv_pmos w={width} l={length} ng=1

.control
set num_threads=1
set wr_singlescale
dc vg 1.2 0.3 -0.0025
wrdata {out} -i(vs)
foreach vsg 0.2 0.3 0.4 0.5
  let vgate = 1.2 - $vsg
  alter vg dc = vgate
  ac lin 1 1e6 1e6
  let cgs = -imag(i(vs)) / (2 * pi * 1e6)
  let cgd = -imag(i(vd)) / (2 * pi * 1e6)
  echo cap $vsg $&cgs $&cgd
end
.endc
.end
