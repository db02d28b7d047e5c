v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=INL}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=INH}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=VBN}
T {FOLLOWERS} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MFH l=0.5u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=INH}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 60 30 0 1 {name=l4 sig_type=std_logic lab=OUT}
T {50/0.5: pole above 3.4 fc, gain above -0.4 dB} 130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 120 0 0 {name=MFL l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=INL}
C {devices/lab_pin.sym} 60 90 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 120 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 60 150 0 1 {name=l8 sig_type=std_logic lab=OUT}
T {MFH / 10: same density, same OUT level} 130 110 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 60 300 0 0 {name=D1 model=isolbox l=16u w=9u spiceprefix=X}
C {devices/lab_pin.sym} 60 240 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 60 300 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 360 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {16 x 9 um holds both followers: both bulks are OUT} 150 290 0 0 0.2 0.2 {}
T {SINK} 0 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 520 0 0 {name=MS[8:0] l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 490 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 60 520 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 550 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {copies of the replica diode: 9 x IOUT, HV for low gds} 130 510 0 0 0.2 0.2 {}
