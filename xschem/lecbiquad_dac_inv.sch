v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=A}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l4 lab=VDD}
T {1 x 0.5 um: static switch drive, 0.5 um cuts leakage at ff 70 C} 90 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l5 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 30 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l8 lab=VSS}
T {0.5 x 0.5 um: static switch drive} 90 -20 0 0 0.25 0.25 {}
