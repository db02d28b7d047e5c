v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -380 -360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -330 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -300 0 0 {name=p3 lab=VBL}
C {devices/ipin.sym} -380 -270 0 0 {name=p4 lab=VBH}
C {devices/ipin.sym} -380 -240 0 0 {name=p5 lab=RANGE}
C {devices/ipin.sym} -380 -210 0 0 {name=p6 lab=D5}
C {devices/ipin.sym} -380 -180 0 0 {name=p7 lab=D4}
C {devices/ipin.sym} -380 -150 0 0 {name=p8 lab=D3}
C {devices/ipin.sym} -380 -120 0 0 {name=p9 lab=D2}
C {devices/ipin.sym} -380 -90 0 0 {name=p10 lab=D1}
C {devices/ipin.sym} -380 -60 0 0 {name=p11 lab=D0}
C {devices/ipin.sym} -380 -30 0 0 {name=p12 lab=INP}
C {devices/ipin.sym} -380 0 0 0 {name=p13 lab=INN}
C {devices/opin.sym} -380 30 0 0 {name=p14 lab=BLP}
C {devices/opin.sym} -380 60 0 0 {name=p15 lab=BLN}
C {devices/opin.sym} -380 90 0 0 {name=p16 lab=BHP}
C {devices/opin.sym} -380 120 0 0 {name=p17 lab=BHN}
C {devices/iopin.sym} -380 150 0 0 {name=p18 lab=ALP}
C {devices/iopin.sym} -380 180 0 0 {name=p19 lab=ALN}
C {devices/iopin.sym} -380 210 0 0 {name=p20 lab=AHP}
C {devices/iopin.sym} -380 240 0 0 {name=p21 lab=AHN}
T {A ports only carry the n-well estimate of the level above} -400 280 0 0 0.2 0.2 {}
T {Written by lecbiquad_core.py from its size table: edit the script, not this file} -400 310 0 0 0.2 0.2 {}
T {BANK H (RANGE = 1)} 100 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M0HP l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l1 lab=VBH}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l4 lab=BHP}
T {L 0.5 um: weak inversion at code 63, VSDsat 4 UT} 140 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -150 0 0 {name=M1HP l=0.18u w=380u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l5 lab=INP}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l6 lab=AHP}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l7 lab=AHP}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l8 lab=VSS}
T {width goes to M1: VSG1 + VSG2 hangs on W1 W2, Cgs1 is neutralised} 140 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M2HP0 l=0.18u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l9 lab=AHN}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l10 lab=BHP}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l11 lab=BHP}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l12 lab=AHP}
T {64 units of 2.2 um: VSG2 near 6 UT at fast_hot, every code} 440 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M2HP1 l=0.18u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l13 lab=AHN}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l14 lab=BHP}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l15 lab=BHP}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l16 lab=DHP1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=SWHP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l17 lab=DB0}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l18 lab=DHP1}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l19 lab=DHP1}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l20 lab=AHP}
T {a few mV at 64 nA per unit, fast_hot} 640 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M2HP2 l=0.18u w=4.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l21 lab=AHN}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l22 lab=BHP}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l23 lab=BHP}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l24 lab=DHP2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=SWHP2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l25 lab=DB1}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l26 lab=DHP2}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l27 lab=DHP2}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l28 lab=AHP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M2HP3 l=0.18u w=8.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l29 lab=AHN}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l30 lab=BHP}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l31 lab=BHP}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l32 lab=DHP3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=SWHP3 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l33 lab=DB2}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l34 lab=DHP3}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l35 lab=DHP3}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l36 lab=AHP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M2HP4 l=0.18u w=17.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l37 lab=AHN}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l38 lab=BHP}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l39 lab=BHP}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l40 lab=DHP4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=SWHP4 l=0.13u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l41 lab=DB3}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l42 lab=DHP4}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l43 lab=DHP4}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l44 lab=AHP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M2HP5 l=0.18u w=35.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l45 lab=AHN}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l46 lab=BHP}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l47 lab=BHP}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l48 lab=DHP5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=SWHP5 l=0.13u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l49 lab=DB4}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l50 lab=DHP5}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l51 lab=DHP5}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l52 lab=AHP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M2HP6 l=0.18u w=70.4u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l53 lab=AHN}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l54 lab=BHP}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l55 lab=BHP}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l56 lab=DHP6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=SWHP6 l=0.13u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l57 lab=DB5}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l58 lab=DHP6}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l59 lab=DHP6}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l60 lab=AHP}
C {sg13g2_pr/cap_cmim.sym} 1900 -150 0 0 {name=C2HP[3:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -180 0 0 {name=l61 lab=BHP}
C {devices/lab_pin.sym} 1900 -120 0 0 {name=l62 lab=VSS}
T {B total near 0.55 pF with wires and wells, Q near 0.71 at code 63} 1920 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=CN1HP[3:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l63 lab=AHP}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l64 lab=INN}
T {cancels Cgs1, bottom plate on the opposite input} 1920 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 150 0 0 {name=CN2HP[2:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 120 0 0 {name=l65 lab=BHP}
C {devices/lab_pin.sym} 1900 180 0 0 {name=l66 lab=AHP}
T {cancels Cgs2 of M2} 1920 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 350 0 0 {name=M0HN l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 350 0 0 {name=l67 lab=VBH}
C {devices/lab_pin.sym} 120 320 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 120 350 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 120 380 0 0 {name=l70 lab=BHN}
T {as M0HP} 140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=M1HN l=0.18u w=380u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 500 0 0 {name=l71 lab=INN}
C {devices/lab_pin.sym} 120 470 0 0 {name=l72 lab=AHN}
C {devices/lab_pin.sym} 120 500 0 0 {name=l73 lab=AHN}
C {devices/lab_pin.sym} 120 530 0 0 {name=l74 lab=VSS}
T {as M1HP} 140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 350 0 0 {name=M2HN0 l=0.18u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 350 0 0 {name=l75 lab=AHP}
C {devices/lab_pin.sym} 420 320 0 0 {name=l76 lab=BHN}
C {devices/lab_pin.sym} 420 350 0 0 {name=l77 lab=BHN}
C {devices/lab_pin.sym} 420 380 0 0 {name=l78 lab=AHN}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 350 0 0 {name=M2HN1 l=0.18u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 350 0 0 {name=l79 lab=AHP}
C {devices/lab_pin.sym} 620 320 0 0 {name=l80 lab=BHN}
C {devices/lab_pin.sym} 620 350 0 0 {name=l81 lab=BHN}
C {devices/lab_pin.sym} 620 380 0 0 {name=l82 lab=DHN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=SWHN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 500 0 0 {name=l83 lab=DB0}
C {devices/lab_pin.sym} 620 470 0 0 {name=l84 lab=DHN1}
C {devices/lab_pin.sym} 620 500 0 0 {name=l85 lab=DHN1}
C {devices/lab_pin.sym} 620 530 0 0 {name=l86 lab=AHN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 350 0 0 {name=M2HN2 l=0.18u w=4.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 350 0 0 {name=l87 lab=AHP}
C {devices/lab_pin.sym} 820 320 0 0 {name=l88 lab=BHN}
C {devices/lab_pin.sym} 820 350 0 0 {name=l89 lab=BHN}
C {devices/lab_pin.sym} 820 380 0 0 {name=l90 lab=DHN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=SWHN2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 500 0 0 {name=l91 lab=DB1}
C {devices/lab_pin.sym} 820 470 0 0 {name=l92 lab=DHN2}
C {devices/lab_pin.sym} 820 500 0 0 {name=l93 lab=DHN2}
C {devices/lab_pin.sym} 820 530 0 0 {name=l94 lab=AHN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=M2HN3 l=0.18u w=8.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 350 0 0 {name=l95 lab=AHP}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l96 lab=BHN}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l97 lab=BHN}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l98 lab=DHN3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=SWHN3 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 500 0 0 {name=l99 lab=DB2}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l100 lab=DHN3}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l101 lab=DHN3}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l102 lab=AHN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 350 0 0 {name=M2HN4 l=0.18u w=17.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l103 lab=AHP}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l104 lab=BHN}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l105 lab=BHN}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l106 lab=DHN4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=SWHN4 l=0.13u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l107 lab=DB3}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l108 lab=DHN4}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l109 lab=DHN4}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l110 lab=AHN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 350 0 0 {name=M2HN5 l=0.18u w=35.2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l111 lab=AHP}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l112 lab=BHN}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l113 lab=BHN}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l114 lab=DHN5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=SWHN5 l=0.13u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l115 lab=DB4}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l116 lab=DHN5}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l117 lab=DHN5}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l118 lab=AHN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 350 0 0 {name=M2HN6 l=0.18u w=70.4u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l119 lab=AHP}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l120 lab=BHN}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l121 lab=BHN}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l122 lab=DHN6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=SWHN6 l=0.13u w=16u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l123 lab=DB5}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l124 lab=DHN6}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l125 lab=DHN6}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l126 lab=AHN}
C {sg13g2_pr/cap_cmim.sym} 1900 500 0 0 {name=C2HN[3:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 470 0 0 {name=l127 lab=BHN}
C {devices/lab_pin.sym} 1900 530 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 650 0 0 {name=CN1HN[3:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 620 0 0 {name=l129 lab=AHN}
C {devices/lab_pin.sym} 1900 680 0 0 {name=l130 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 1900 800 0 0 {name=CN2HN[2:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 770 0 0 {name=l131 lab=BHN}
C {devices/lab_pin.sym} 1900 830 0 0 {name=l132 lab=AHN}
T {BANK L (RANGE = 0)} 100 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1100 0 0 {name=M0LP l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l133 lab=VBL}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 120 1100 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l136 lab=BLP}
T {a tenth of bank H: same density at a tenth of the current} 140 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1250 0 0 {name=M1LP l=0.18u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1250 0 0 {name=l137 lab=INP}
C {devices/lab_pin.sym} 120 1220 0 0 {name=l138 lab=ALP}
C {devices/lab_pin.sym} 120 1250 0 0 {name=l139 lab=ALP}
C {devices/lab_pin.sym} 120 1280 0 0 {name=l140 lab=VSS}
T {twice a tenth of M1H: headroom, MIM pays for it} 140 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=M2LP0 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l141 lab=ALN}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l142 lab=BLP}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l143 lab=BLP}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l144 lab=ALP}
T {64 units of 0.3 um, near the least width} 440 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=M2LP1 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l145 lab=ALN}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l146 lab=BLP}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l147 lab=BLP}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l148 lab=DLP1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=SWLP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l149 lab=DB0}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l150 lab=DLP1}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l151 lab=DLP1}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l152 lab=ALP}
T {least size, 6 nA per unit} 640 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=M2LP2 l=0.18u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l153 lab=ALN}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l154 lab=BLP}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l155 lab=BLP}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l156 lab=DLP2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1250 0 0 {name=SWLP2 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l157 lab=DB1}
C {devices/lab_pin.sym} 820 1220 0 0 {name=l158 lab=DLP2}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l159 lab=DLP2}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l160 lab=ALP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=M2LP3 l=0.18u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l161 lab=ALN}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l162 lab=BLP}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l163 lab=BLP}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l164 lab=DLP3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1250 0 0 {name=SWLP3 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1250 0 0 {name=l165 lab=DB2}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l166 lab=DLP3}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l167 lab=DLP3}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l168 lab=ALP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=M2LP4 l=0.18u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l169 lab=ALN}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l170 lab=BLP}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l171 lab=BLP}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l172 lab=DLP4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=SWLP4 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l173 lab=DB3}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l174 lab=DLP4}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l175 lab=DLP4}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l176 lab=ALP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=M2LP5 l=0.18u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l177 lab=ALN}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l178 lab=BLP}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l179 lab=BLP}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l180 lab=DLP5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1250 0 0 {name=SWLP5 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l181 lab=DB4}
C {devices/lab_pin.sym} 1420 1220 0 0 {name=l182 lab=DLP5}
C {devices/lab_pin.sym} 1420 1250 0 0 {name=l183 lab=DLP5}
C {devices/lab_pin.sym} 1420 1280 0 0 {name=l184 lab=ALP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=M2LP6 l=0.18u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l185 lab=ALN}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l186 lab=BLP}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l187 lab=BLP}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l188 lab=DLP6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1250 0 0 {name=SWLP6 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l189 lab=DB5}
C {devices/lab_pin.sym} 1620 1220 0 0 {name=l190 lab=DLP6}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l191 lab=DLP6}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=l192 lab=ALP}
C {sg13g2_pr/cap_cmim.sym} 1900 1100 0 0 {name=C1LP[23:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1070 0 0 {name=l193 lab=ALP}
C {devices/lab_pin.sym} 1900 1130 0 0 {name=l194 lab=VSS}
T {A total near 1.0 pF with wires and wells} 1920 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1250 0 0 {name=C2LP[11:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1220 0 0 {name=l195 lab=BLP}
C {devices/lab_pin.sym} 1900 1280 0 0 {name=l196 lab=VSS}
T {B total near 0.5 pF with wires and wells} 1920 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1750 0 0 {name=M0LN l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1750 0 0 {name=l197 lab=VBL}
C {devices/lab_pin.sym} 120 1720 0 0 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 120 1750 0 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 120 1780 0 0 {name=l200 lab=BLN}
T {as M0LP} 140 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1900 0 0 {name=M1LN l=0.18u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1900 0 0 {name=l201 lab=INN}
C {devices/lab_pin.sym} 120 1870 0 0 {name=l202 lab=ALN}
C {devices/lab_pin.sym} 120 1900 0 0 {name=l203 lab=ALN}
C {devices/lab_pin.sym} 120 1930 0 0 {name=l204 lab=VSS}
T {as M1LP} 140 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1750 0 0 {name=M2LN0 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1750 0 0 {name=l205 lab=ALP}
C {devices/lab_pin.sym} 420 1720 0 0 {name=l206 lab=BLN}
C {devices/lab_pin.sym} 420 1750 0 0 {name=l207 lab=BLN}
C {devices/lab_pin.sym} 420 1780 0 0 {name=l208 lab=ALN}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1750 0 0 {name=M2LN1 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l209 lab=ALP}
C {devices/lab_pin.sym} 620 1720 0 0 {name=l210 lab=BLN}
C {devices/lab_pin.sym} 620 1750 0 0 {name=l211 lab=BLN}
C {devices/lab_pin.sym} 620 1780 0 0 {name=l212 lab=DLN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=SWLN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l213 lab=DB0}
C {devices/lab_pin.sym} 620 1870 0 0 {name=l214 lab=DLN1}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l215 lab=DLN1}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l216 lab=ALN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1750 0 0 {name=M2LN2 l=0.18u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1750 0 0 {name=l217 lab=ALP}
C {devices/lab_pin.sym} 820 1720 0 0 {name=l218 lab=BLN}
C {devices/lab_pin.sym} 820 1750 0 0 {name=l219 lab=BLN}
C {devices/lab_pin.sym} 820 1780 0 0 {name=l220 lab=DLN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1900 0 0 {name=SWLN2 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l221 lab=DB1}
C {devices/lab_pin.sym} 820 1870 0 0 {name=l222 lab=DLN2}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l223 lab=DLN2}
C {devices/lab_pin.sym} 820 1930 0 0 {name=l224 lab=ALN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1750 0 0 {name=M2LN3 l=0.18u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1750 0 0 {name=l225 lab=ALP}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l226 lab=BLN}
C {devices/lab_pin.sym} 1020 1750 0 0 {name=l227 lab=BLN}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l228 lab=DLN3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1900 0 0 {name=SWLN3 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l229 lab=DB2}
C {devices/lab_pin.sym} 1020 1870 0 0 {name=l230 lab=DLN3}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l231 lab=DLN3}
C {devices/lab_pin.sym} 1020 1930 0 0 {name=l232 lab=ALN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1750 0 0 {name=M2LN4 l=0.18u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l233 lab=ALP}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l234 lab=BLN}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l235 lab=BLN}
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l236 lab=DLN4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=SWLN4 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l237 lab=DB3}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l238 lab=DLN4}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l239 lab=DLN4}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l240 lab=ALN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1750 0 0 {name=M2LN5 l=0.18u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1750 0 0 {name=l241 lab=ALP}
C {devices/lab_pin.sym} 1420 1720 0 0 {name=l242 lab=BLN}
C {devices/lab_pin.sym} 1420 1750 0 0 {name=l243 lab=BLN}
C {devices/lab_pin.sym} 1420 1780 0 0 {name=l244 lab=DLN5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1900 0 0 {name=SWLN5 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1900 0 0 {name=l245 lab=DB4}
C {devices/lab_pin.sym} 1420 1870 0 0 {name=l246 lab=DLN5}
C {devices/lab_pin.sym} 1420 1900 0 0 {name=l247 lab=DLN5}
C {devices/lab_pin.sym} 1420 1930 0 0 {name=l248 lab=ALN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1750 0 0 {name=M2LN6 l=0.18u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1750 0 0 {name=l249 lab=ALP}
C {devices/lab_pin.sym} 1620 1720 0 0 {name=l250 lab=BLN}
C {devices/lab_pin.sym} 1620 1750 0 0 {name=l251 lab=BLN}
C {devices/lab_pin.sym} 1620 1780 0 0 {name=l252 lab=DLN6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1900 0 0 {name=SWLN6 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1900 0 0 {name=l253 lab=DB5}
C {devices/lab_pin.sym} 1620 1870 0 0 {name=l254 lab=DLN6}
C {devices/lab_pin.sym} 1620 1900 0 0 {name=l255 lab=DLN6}
C {devices/lab_pin.sym} 1620 1930 0 0 {name=l256 lab=ALN}
C {sg13g2_pr/cap_cmim.sym} 1900 1750 0 0 {name=C1LN[23:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1720 0 0 {name=l257 lab=ALN}
C {devices/lab_pin.sym} 1900 1780 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 1900 0 0 {name=C2LN[11:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1870 0 0 {name=l259 lab=BLN}
C {devices/lab_pin.sym} 1900 1930 0 0 {name=l260 lab=VSS}
T {MIM unit 4.2 x 4.2 um: 26.5 fF, one unit for every MIM of the core} 1900 -420 0 0 0.2 0.2 {}
T {BIT INVERTERS AND BANK SELECT} 2700 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MBP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l261 lab=D0}
C {devices/lab_pin.sym} 2720 -330 0 0 {name=l262 lab=VDD}
C {devices/lab_pin.sym} 2720 -300 0 0 {name=l263 lab=VDD}
C {devices/lab_pin.sym} 2720 -270 0 0 {name=l264 lab=DB0}
T {least size: static} 2740 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -180 0 0 {name=MBN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 -180 0 0 {name=l265 lab=D0}
C {devices/lab_pin.sym} 2720 -210 0 0 {name=l266 lab=DB0}
C {devices/lab_pin.sym} 2720 -180 0 0 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 2720 -150 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MBP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l269 lab=D1}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l270 lab=VDD}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l272 lab=DB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 120 0 0 {name=MBN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 120 0 0 {name=l273 lab=D1}
C {devices/lab_pin.sym} 2720 90 0 0 {name=l274 lab=DB1}
C {devices/lab_pin.sym} 2720 120 0 0 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 2720 150 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 300 0 0 {name=MBP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l277 lab=D2}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l278 lab=VDD}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l279 lab=VDD}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l280 lab=DB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 420 0 0 {name=MBN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 420 0 0 {name=l281 lab=D2}
C {devices/lab_pin.sym} 2720 390 0 0 {name=l282 lab=DB2}
C {devices/lab_pin.sym} 2720 420 0 0 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 2720 450 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=MBP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l285 lab=D3}
C {devices/lab_pin.sym} 2720 570 0 0 {name=l286 lab=VDD}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l287 lab=VDD}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l288 lab=DB3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 720 0 0 {name=MBN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 720 0 0 {name=l289 lab=D3}
C {devices/lab_pin.sym} 2720 690 0 0 {name=l290 lab=DB3}
C {devices/lab_pin.sym} 2720 720 0 0 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 2720 750 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 900 0 0 {name=MBP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 900 0 0 {name=l293 lab=D4}
C {devices/lab_pin.sym} 2720 870 0 0 {name=l294 lab=VDD}
C {devices/lab_pin.sym} 2720 900 0 0 {name=l295 lab=VDD}
C {devices/lab_pin.sym} 2720 930 0 0 {name=l296 lab=DB4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1020 0 0 {name=MBN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1020 0 0 {name=l297 lab=D4}
C {devices/lab_pin.sym} 2720 990 0 0 {name=l298 lab=DB4}
C {devices/lab_pin.sym} 2720 1020 0 0 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 2720 1050 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=MBP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1200 0 0 {name=l301 lab=D5}
C {devices/lab_pin.sym} 2720 1170 0 0 {name=l302 lab=VDD}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 2720 1230 0 0 {name=l304 lab=DB5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1320 0 0 {name=MBN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1320 0 0 {name=l305 lab=D5}
C {devices/lab_pin.sym} 2720 1290 0 0 {name=l306 lab=DB5}
C {devices/lab_pin.sym} 2720 1320 0 0 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 2720 1350 0 0 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1600 0 0 {name=MSELP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1600 0 0 {name=l309 lab=RANGE}
C {devices/lab_pin.sym} 2720 1570 0 0 {name=l310 lab=VDD}
C {devices/lab_pin.sym} 2720 1600 0 0 {name=l311 lab=VDD}
C {devices/lab_pin.sym} 2720 1630 0 0 {name=l312 lab=RANGEB}
T {static inverter, least size} 2740 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1720 0 0 {name=MSELN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1720 0 0 {name=l313 lab=RANGE}
C {devices/lab_pin.sym} 2720 1690 0 0 {name=l314 lab=RANGEB}
C {devices/lab_pin.sym} 2720 1720 0 0 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 2720 1750 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1900 0 0 {name=MCLAMPHP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 1900 0 0 {name=l317 lab=RANGEB}
C {devices/lab_pin.sym} 2720 1870 0 0 {name=l318 lab=BHP}
C {devices/lab_pin.sym} 2720 1900 0 0 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 2720 1930 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2050 0 0 {name=MCLAMPHN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 2050 0 0 {name=l321 lab=RANGEB}
C {devices/lab_pin.sym} 2720 2020 0 0 {name=l322 lab=BHN}
C {devices/lab_pin.sym} 2720 2050 0 0 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 2720 2080 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2200 0 0 {name=MCLAMPLP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 2200 0 0 {name=l325 lab=RANGE}
C {devices/lab_pin.sym} 2720 2170 0 0 {name=l326 lab=BLP}
C {devices/lab_pin.sym} 2720 2200 0 0 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 2720 2230 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2350 0 0 {name=MCLAMPLN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 2350 0 0 {name=l329 lab=RANGE}
C {devices/lab_pin.sym} 2720 2320 0 0 {name=l330 lab=BLN}
C {devices/lab_pin.sym} 2720 2350 0 0 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 2720 2380 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2500 0 0 {name=MCLAMPAHP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 2500 0 0 {name=l333 lab=RANGEB}
C {devices/lab_pin.sym} 2720 2470 0 0 {name=l334 lab=AHP}
C {devices/lab_pin.sym} 2720 2500 0 0 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 2720 2530 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2650 0 0 {name=MCLAMPAHN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 2650 0 0 {name=l337 lab=RANGEB}
C {devices/lab_pin.sym} 2720 2620 0 0 {name=l338 lab=AHN}
C {devices/lab_pin.sym} 2720 2650 0 0 {name=l339 lab=VSS}
C {devices/lab_pin.sym} 2720 2680 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2800 0 0 {name=MCLAMPALP l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 2800 0 0 {name=l341 lab=RANGE}
C {devices/lab_pin.sym} 2720 2770 0 0 {name=l342 lab=ALP}
C {devices/lab_pin.sym} 2720 2800 0 0 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 2720 2830 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2950 0 0 {name=MCLAMPALN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 2950 0 0 {name=l345 lab=RANGE}
C {devices/lab_pin.sym} 2720 2920 0 0 {name=l346 lab=ALN}
C {devices/lab_pin.sym} 2720 2950 0 0 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 2720 2980 0 0 {name=l348 lab=VSS}
T {thick oxide: 2 pA off at fast_hot against 0.2 nA thin, beside 6 nA of code 0} 2740 1870 0 0 0.2 0.2 {}
T {A clamps: the idle bank's A nodes would float on leakage alone} 2740 2470 0 0 0.2 0.2 {}
