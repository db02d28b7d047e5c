sg13_lv_nmos follower, bulk on source inside an isolbox: drain current against VGS
.lib cornerMOSlv.lib {corner}
.include diodes.lib
.temp {temp}

vdd d 0 1.2
vg g 0 0.4
xm d g 0 0 sg13_lv_nmos w={width} l={length} ng=1
xiso 0 d 0 isolbox l=16u w=9u

.control
set num_threads=1
set wr_singlescale
dc vg -0.2 0.9 0.0025
wrdata {out} i(vdd)
.endc
.end
