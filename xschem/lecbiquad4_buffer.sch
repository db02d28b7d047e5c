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
C {sg13g2_pr/sg13_lv_pmos.sym} 40 0 0 0 {name=MFH l=0.25u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=INH}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 60 30 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {80/0.25: pole above 4 fc, gain above -0.25 dB; L short since the idle bank gate loads OUT} 130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 120 0 0 {name=MFL l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=INL}
C {devices/lab_pin.sym} 60 90 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 60 120 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 60 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MFH / 10: same density, same OUT level} 130 110 0 0 0.2 0.2 {}
T {both followers share one n-well on OUT; its capacitance to the substrate is not in the models} 0 190 0 0 0.2 0.2 {}
T {BIAS} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 340 0 0 {name=MB[2:0] l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 340 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 310 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 60 340 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 370 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {copies of the replica diode: 3 x IOUT into MD, HV for low gds} 130 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 460 0 0 {name=MD l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 460 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 60 430 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 460 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 490 0 1 {name=l16 sig_type=std_logic lab=vbp}
T {20/1, moderate inversion: VSDsat near 4 UT, small gate so vbp settles with VBN} 130 450 0 0 0.2 0.2 {}
T {SOURCE} 0 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 640 0 0 {name=MS[2:0] l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 640 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 60 610 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 640 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 670 0 1 {name=l20 sig_type=std_logic lab=OUT}
T {three MD units: 9 x IOUT into OUT} 130 630 0 0 0.2 0.2 {}
