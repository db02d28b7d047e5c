v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=BIAS}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=ON}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=ONB}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=DUMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MSOURCE l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -120 2 0 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=BIAS}
C {devices/lab_pin.sym} 20 -180 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l4 lab=VDD}
T {1 x 30 um: half of a unit, for the search's trials} 90 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=MOUT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 30 2 0 {name=l5 lab=OUT}
C {devices/lab_pin.sym} -120 0 0 0 {name=l6 lab=ONB}
C {devices/lab_pin.sym} -80 -30 2 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} -80 0 2 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MDUMP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 2 0 {name=l9 lab=DUMP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=ON}
C {devices/lab_pin.sym} 220 -30 2 0 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 220 0 2 0 {name=l12 lab=VDD}
T {0.15 x 0.13 um switches, the minimum: gate and drain leakage into OUT stays at 0.4 % of Iu at code 0, ff 70 C (1.4 % at 0.3 um wide)} -100 70 0 0 0.25 0.25 {}
T {ONB low steers the unit to OUT, ON low steers it to DUMP} -100 100 0 0 0.25 0.25 {}
