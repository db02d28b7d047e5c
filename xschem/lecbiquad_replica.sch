v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=IOUT}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=RANGE}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=VBL}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=VBH}
T {IOUT DIODE AND 1:1 MIRROR} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 0 0 0 {name=MD l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l2 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 30 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {HV, W/L 10: a lv diode falls under 4 UT at ff; IOUT is also the sinks' gate line, 0.27 to 0.71 V} 130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 120 0 0 {name=MM l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 60 90 0 1 {name=l6 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 60 120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {copy of MD: the M0 copy gets IOUT 1:1} 130 110 0 0 0.2 0.2 {}
T {BANK SELECT} 0 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 420 0 0 {name=MSH l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l13 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 60 390 0 1 {name=l14 sig_type=std_logic lab=VBH}
C {devices/lab_pin.sym} 60 420 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 450 0 1 {name=l16 sig_type=std_logic lab=mirror}
T {2/0.5: a few mV at 4 uA} 130 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 540 0 0 {name=MSL l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 540 0 0 {name=l17 sig_type=std_logic lab=range_b}
C {devices/lab_pin.sym} 60 510 0 1 {name=l18 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 60 540 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 570 0 1 {name=l20 sig_type=std_logic lab=mirror}
T {as MSH} 130 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 660 0 0 {name=MUH l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 660 0 0 {name=l21 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 60 630 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 660 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 690 0 1 {name=l24 sig_type=std_logic lab=VBH}
T {L 2 um: off leakage far below 5.6 nA at ff 70 C} 130 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 780 0 0 {name=MUL l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 780 0 0 {name=l25 sig_type=std_logic lab=range_b}
C {devices/lab_pin.sym} 60 750 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 780 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 810 0 1 {name=l28 sig_type=std_logic lab=VBL}
T {as MUH} 130 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 900 0 0 {name=MRI l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 900 0 0 {name=l29 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 60 870 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 900 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 930 0 1 {name=l32 sig_type=std_logic lab=range_b}
T {static inverter, small} 130 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1020 0 0 {name=MNI l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l33 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 60 990 0 1 {name=l34 sig_type=std_logic lab=range_b}
C {devices/lab_pin.sym} 60 1020 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 1050 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {L 1 um: lv NMOS leaks at VGS = 0 at ff} 130 1010 0 0 0.2 0.2 {}
T {M0 COPIES} 0 1110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1200 0 0 {name=M0H l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l37 sig_type=std_logic lab=VBH}
C {devices/lab_pin.sym} 60 1170 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 1230 0 1 {name=l40 sig_type=std_logic lab=VBH}
T {core M0 of bank H, 10 um fingers} 130 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1320 0 0 {name=M0L l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l41 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 60 1290 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 1320 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 1350 0 1 {name=l44 sig_type=std_logic lab=VBL}
T {core M0 of bank L} 130 1310 0 0 0.2 0.2 {}
