v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BANK H (RANGE = 1)} 100 -420 0 0 0.4 0.4 {}
T {BANK L (RANGE = 0)} 100 180 0 0 0.4 0.4 {}
T {PORTS} -400 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -330 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -300 0 0 {name=p3 lab=VBL}
C {devices/ipin.sym} -380 -270 0 0 {name=p4 lab=VBH}
C {devices/ipin.sym} -380 -240 0 0 {name=p5 lab=RANGE}
C {devices/ipin.sym} -380 -210 0 0 {name=p6 lab=INP}
C {devices/ipin.sym} -380 -180 0 0 {name=p7 lab=INN}
C {devices/opin.sym} -380 -150 0 0 {name=p8 lab=BLP}
C {devices/opin.sym} -380 -120 0 0 {name=p9 lab=BLN}
C {devices/opin.sym} -380 -90 0 0 {name=p10 lab=BHP}
C {devices/opin.sym} -380 -60 0 0 {name=p11 lab=BHN}
C {devices/iopin.sym} -380 -30 0 0 {name=p12 lab=ALP}
C {devices/iopin.sym} -380 0 0 0 {name=p13 lab=ALN}
C {devices/iopin.sym} -380 30 0 0 {name=p14 lab=AHP}
C {devices/iopin.sym} -380 60 0 0 {name=p15 lab=AHN}
T {A ports only carry the n-well estimate of the level above} -400 90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M0HP l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l1 lab=VBH}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l4 lab=BHP}
T {L 0.5 um: weak inversion, VSDsat 4 UT at code 63} 240 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=M2HP l=0.18u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l5 lab=AHN}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l6 lab=BHP}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l7 lab=BHP}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l8 lab=AHP}
T {W 60 um: a third of M1, keeps VSG2 up and Cgs2 off node B} 240 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1HP l=0.18u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=INP}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 lab=AHP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l11 lab=AHP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l12 lab=VSS}
T {W 200 um, L 0.18 um: 3 nA/sq at code 63 for headroom, least Cgs} 240 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -300 0 0 {name=C2HP model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -330 0 0 {name=l13 lab=BHP}
C {devices/lab_pin.sym} 560 -270 0 0 {name=l14 lab=VSS}
T {0.25 pF: B totals 0.46 pF} 580 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -150 0 0 {name=C1HP model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -180 0 0 {name=l15 lab=AHP}
C {devices/lab_pin.sym} 560 -120 0 0 {name=l16 lab=VSS}
T {0.40 pF: A totals 0.92 pF} 580 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CN1HP model=cap_cmim w=8.9e-6 l=8.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l17 lab=AHP}
C {devices/lab_pin.sym} 560 30 0 0 {name=l18 lab=INN}
T {120 fF: cancels Cgs1, bottom plate on the driven input} 580 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 120 0 0 {name=CN2HP model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 90 0 0 {name=l19 lab=BHP}
C {devices/lab_pin.sym} 560 150 0 0 {name=l20 lab=AHP}
T {35 fF: cancels Cgs2 of M2HP} 580 110 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M0HN l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l21 lab=VBH}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l24 lab=BHN}
T {as M0HP} 1040 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=M2HN l=0.18u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l25 lab=AHP}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l26 lab=BHN}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l27 lab=BHN}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l28 lab=AHN}
T {as M2HP} 1040 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M1HN l=0.18u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l29 lab=INN}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l30 lab=AHN}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l31 lab=AHN}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l32 lab=VSS}
T {as M1HP} 1040 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -300 0 0 {name=C2HN model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -330 0 0 {name=l33 lab=BHN}
C {devices/lab_pin.sym} 1360 -270 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1360 -150 0 0 {name=C1HN model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -180 0 0 {name=l35 lab=AHN}
C {devices/lab_pin.sym} 1360 -120 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=CN1HN model=cap_cmim w=8.9e-6 l=8.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l37 lab=AHN}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l38 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 1360 120 0 0 {name=CN2HN model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 90 0 0 {name=l39 lab=BHN}
C {devices/lab_pin.sym} 1360 150 0 0 {name=l40 lab=AHN}
T {as the P side} 1380 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M0LP l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 300 0 0 {name=l41 lab=VBL}
C {devices/lab_pin.sym} 220 270 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 220 300 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 220 330 0 0 {name=l44 lab=BLP}
T {a tenth of bank H: same density at a tenth of the current} 240 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 450 0 0 {name=M2LP l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 450 0 0 {name=l45 lab=ALN}
C {devices/lab_pin.sym} 220 420 0 0 {name=l46 lab=BLP}
C {devices/lab_pin.sym} 220 450 0 0 {name=l47 lab=BLP}
C {devices/lab_pin.sym} 220 480 0 0 {name=l48 lab=ALP}
T {a tenth of M2HP} 240 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M1LP l=0.18u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l49 lab=INP}
C {devices/lab_pin.sym} 220 570 0 0 {name=l50 lab=ALP}
C {devices/lab_pin.sym} 220 600 0 0 {name=l51 lab=ALP}
C {devices/lab_pin.sym} 220 630 0 0 {name=l52 lab=VSS}
T {a tenth of M1HP} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 300 0 0 {name=C2LP model=cap_cmim w=17.3e-6 l=17.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 270 0 0 {name=l53 lab=BLP}
C {devices/lab_pin.sym} 560 330 0 0 {name=l54 lab=VSS}
T {0.45 pF: devices add little in bank L} 580 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 450 0 0 {name=C1LP model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 420 0 0 {name=l55 lab=ALP}
C {devices/lab_pin.sym} 560 480 0 0 {name=l56 lab=VSS}
T {0.80 pF: no neutralisation, Cgs is 1 % of the node} 580 440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M0LN l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l57 lab=VBL}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l60 lab=BLN}
T {as M0LP} 1040 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=M2LN l=0.18u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 450 0 0 {name=l61 lab=ALP}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l62 lab=BLN}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l63 lab=BLN}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l64 lab=ALN}
T {as M2LP} 1040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M1LN l=0.18u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 600 0 0 {name=l65 lab=INN}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l66 lab=ALN}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l67 lab=ALN}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l68 lab=VSS}
T {as M1LP} 1040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 300 0 0 {name=C2LN model=cap_cmim w=17.3e-6 l=17.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 270 0 0 {name=l69 lab=BLN}
C {devices/lab_pin.sym} 1360 330 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1360 450 0 0 {name=C1LN model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 420 0 0 {name=l71 lab=ALN}
C {devices/lab_pin.sym} 1360 480 0 0 {name=l72 lab=VSS}
T {as the P side} 1380 290 0 0 0.2 0.2 {}

T {BANK SELECT} 1700 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MSELP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l73 lab=RANGE}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l76 lab=RANGEB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -180 0 0 {name=MSELN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l77 lab=RANGE}
C {devices/lab_pin.sym} 1820 -210 0 0 {name=l78 lab=RANGEB}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l80 lab=VSS}
T {static inverter, least size} 1840 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MCLAMPHP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l81 lab=RANGEB}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l82 lab=BHP}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l84 lab=VSS}
T {thick oxide: 2 pA off at fast_hot against 0.2 nA thin, beside 6 nA of code 0} 1840 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 120 0 0 {name=MCLAMPHN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l85 lab=RANGEB}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l86 lab=BHN}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=MCLAMPLP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l89 lab=RANGE}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l90 lab=BLP}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 420 0 0 {name=MCLAMPLN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l93 lab=RANGE}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l94 lab=BLN}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l96 lab=VSS}
