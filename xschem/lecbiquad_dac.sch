v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1300 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1300 -340 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -1300 -310 0 0 {name=p4 lab=D5}
C {devices/ipin.sym} -1300 -280 0 0 {name=p5 lab=D4}
C {devices/ipin.sym} -1300 -250 0 0 {name=p6 lab=D3}
C {devices/ipin.sym} -1300 -220 0 0 {name=p7 lab=D2}
C {devices/ipin.sym} -1300 -190 0 0 {name=p8 lab=D1}
C {devices/ipin.sym} -1300 -160 0 0 {name=p9 lab=D0}
C {devices/ipin.sym} -1300 -130 0 0 {name=p10 lab=RANGE}
C {devices/ipin.sym} -1300 -100 0 0 {name=p12 lab=HALF}
C {devices/opin.sym} -1300 -70 0 0 {name=p11 lab=IOUT}
C {devices/opin.sym} -1300 -40 0 0 {name=p13 lab=REFN}
T {REFERENCE: IREF/18 per NMOS unit into ten PMOS unit copies, Iu = IREF/18 at RANGE=1 and IREF/180 at RANGE=0} -1000 -700 0 0 0.3 0.3 {}
T {A 1 x 30 um NMOS gains 10 % from 0.27 V to 0.83 V of drain voltage, so the mirror is cascoded: MTOP biases the cascode gates} -1000 -670 0 0 0.25 0.25 {}
T {and every mirror drain sits at V(REFN), the diode voltage.} -1000 -645 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -560 0 0 {name=MTOP[17:0] l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -590 2 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -720 -560 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} -680 -530 2 0 {name=l3 lab=REFN}
C {devices/lab_pin.sym} -680 -560 2 0 {name=l4 lab=VSS}
T {18 x (1 x 2 um): cascode gate bias at the cascode density} -610 -580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -440 0 0 {name=MDIODE[17:0] l=30u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -470 2 0 {name=l5 lab=REFN}
C {devices/lab_pin.sym} -720 -440 0 0 {name=l6 lab=REFN}
C {devices/lab_pin.sym} -680 -410 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -680 -440 2 0 {name=l8 lab=VSS}
T {18 x (1 x 30 um), 30 um2: about 1 % ratio match, low gm/Id} -610 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -320 0 0 {name=MLOW l=30u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -350 2 0 {name=l9 lab=LOW}
C {devices/lab_pin.sym} -720 -320 0 0 {name=l10 lab=REFN}
C {devices/lab_pin.sym} -680 -290 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -680 -320 2 0 {name=l12 lab=VSS}
T {1 NMOS unit: IREF/18 into the reference at both ranges} -610 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -200 0 0 {name=MCASLOW l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -230 2 0 {name=l13 lab=BIAS}
C {devices/lab_pin.sym} -720 -200 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} -680 -170 2 0 {name=l15 lab=LOW}
C {devices/lab_pin.sym} -680 -200 2 0 {name=l16 lab=VSS}
T {cascode unit, 1 x 2 um} -610 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -80 0 0 {name=MHIGH[8:0] l=30u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -110 2 0 {name=l17 lab=CASCODE}
C {devices/lab_pin.sym} -720 -80 0 0 {name=l18 lab=MIDH}
C {devices/lab_pin.sym} -680 -50 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -680 -80 2 0 {name=l20 lab=VSS}
T {9 NMOS units: 9 IREF/18 more at RANGE=1} -610 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 40 0 0 {name=MCASHIGH[8:0] l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 10 2 0 {name=l21 lab=HIGH}
C {devices/lab_pin.sym} -720 40 0 0 {name=l22 lab=IREF}
C {devices/lab_pin.sym} -680 70 2 0 {name=l23 lab=CASCODE}
C {devices/lab_pin.sym} -680 40 2 0 {name=l24 lab=VSS}
T {9 cascode units} -610 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 160 0 0 {name=MRANGE l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 130 2 0 {name=l25 lab=BIAS}
C {devices/lab_pin.sym} -720 160 0 0 {name=l26 lab=RANGE}
C {devices/lab_pin.sym} -680 190 2 0 {name=l27 lab=HIGH}
C {devices/lab_pin.sym} -680 160 2 0 {name=l28 lab=VSS}
T {2 x 0.5 um: 3 mV drop at 0.6 uA} -610 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 280 0 0 {name=MPULL l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 310 2 0 {name=l29 lab=HIGH}
C {devices/lab_pin.sym} -720 280 0 0 {name=l30 lab=RANGE}
C {devices/lab_pin.sym} -680 250 2 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} -680 280 2 0 {name=l32 lab=VDD}
T {0.5 x 0.5 um: carries only the leakage of the off MHIGH} -610 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -80 0 0 {name=MPASS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -110 2 0 {name=l33 lab=REFN}
C {devices/lab_pin.sym} -220 -80 0 0 {name=l34 lab=RANGE}
C {devices/lab_pin.sym} -180 -50 2 0 {name=l35 lab=MIDH}
C {devices/lab_pin.sym} -180 -80 2 0 {name=l36 lab=VSS}
T {0.5 x 0.5 um: gate switch, no DC current} -110 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=MOFF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 10 2 0 {name=l37 lab=MIDH}
C {devices/lab_pin.sym} -220 40 0 0 {name=l38 lab=RANGE_B}
C {devices/lab_pin.sym} -180 70 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -180 40 2 0 {name=l40 lab=VSS}
T {0.5 x 0.5 um: holds MHIGH off at RANGE=0} -110 20 0 0 0.25 0.25 {}
C {lecbiquad_dac_inv.sym} -160 180 0 0 {name=XINVRANGE}
C {devices/lab_pin.sym} -220 180 0 0 {name=l41 lab=RANGE}
C {devices/lab_pin.sym} -100 180 2 0 {name=l42 lab=RANGE_B}
C {devices/lab_pin.sym} -160 140 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} -160 220 0 0 {name=l44 lab=VSS}
T {At RANGE=0 MPULL lifts HIGH to VDD so that MRANGE sees a negative VGS: a 2 x 0.5 um lv NMOS at VGS = 0 leaks} -1000 350 0 0 0.25 0.25 {}
T {2 % of IREF/18 at tt 27 C and more when hot. What the off MHIGH still leak is drawn from VDD, not from BIAS.} -1000 375 0 0 0.25 0.25 {}
C {lecbiquad_dac_unit.sym} -600 500 0 0 {name=XREF[9:0]}
C {devices/lab_pin.sym} -680 470 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -680 490 0 0 {name=l46 lab=BIAS}
C {devices/lab_pin.sym} -680 510 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} -680 530 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} -520 490 2 0 {name=l49 lab=BIAS}
C {devices/lab_pin.sym} -520 510 2 0 {name=l50 lab=VSS}
T {ten unit copies as the PMOS reference diode; the on switch drops a few mV} -440 485 0 0 0.25 0.25 {}
T {SWITCH DRIVE} 100 -420 0 0 0.3 0.3 {}
C {lecbiquad_dac_inv.sym} 200 -340 0 0 {name=XINV5}
C {devices/lab_pin.sym} 140 -340 0 0 {name=l51 lab=D5}
C {devices/lab_pin.sym} 260 -340 2 0 {name=l52 lab=D5_B}
C {devices/lab_pin.sym} 200 -380 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l54 lab=VSS}
C {lecbiquad_dac_inv.sym} 200 -220 0 0 {name=XINV4}
C {devices/lab_pin.sym} 140 -220 0 0 {name=l55 lab=D4}
C {devices/lab_pin.sym} 260 -220 2 0 {name=l56 lab=D4_B}
C {devices/lab_pin.sym} 200 -260 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l58 lab=VSS}
C {lecbiquad_dac_inv.sym} 200 -100 0 0 {name=XINV3}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l59 lab=D3}
C {devices/lab_pin.sym} 260 -100 2 0 {name=l60 lab=D3_B}
C {devices/lab_pin.sym} 200 -140 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l62 lab=VSS}
C {lecbiquad_dac_inv.sym} 200 20 0 0 {name=XINV2}
C {devices/lab_pin.sym} 140 20 0 0 {name=l63 lab=D2}
C {devices/lab_pin.sym} 260 20 2 0 {name=l64 lab=D2_B}
C {devices/lab_pin.sym} 200 -20 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 200 60 0 0 {name=l66 lab=VSS}
C {lecbiquad_dac_inv.sym} 200 140 0 0 {name=XINV1}
C {devices/lab_pin.sym} 140 140 0 0 {name=l67 lab=D1}
C {devices/lab_pin.sym} 260 140 2 0 {name=l68 lab=D1_B}
C {devices/lab_pin.sym} 200 100 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 200 180 0 0 {name=l70 lab=VSS}
C {lecbiquad_dac_inv.sym} 200 260 0 0 {name=XINV0}
C {devices/lab_pin.sym} 140 260 0 0 {name=l71 lab=D0}
C {devices/lab_pin.sym} 260 260 2 0 {name=l72 lab=D0_B}
C {devices/lab_pin.sym} 200 220 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 200 300 0 0 {name=l74 lab=VSS}
T {UNITS: bit k is 2^k unit instances, one unit always on} 600 -420 0 0 0.3 0.3 {}
C {lecbiquad_dac_half.sym} 700 -340 0 0 {name=XFIXED}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l76 lab=BIAS}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 620 -310 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 780 -350 2 0 {name=l79 lab=IOUT}
C {devices/lab_pin.sym} 780 -330 2 0 {name=l80 lab=VSS}
T {always on: half of IOUT(code 0) = Iu} 860 -355 0 0 0.25 0.25 {}
C {lecbiquad_dac_half.sym} 700 -540 0 0 {name=XHALF}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 620 -550 0 0 {name=l202 lab=BIAS}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l203 lab=HALF_B}
C {devices/lab_pin.sym} 620 -510 0 0 {name=l204 lab=HALF}
C {devices/lab_pin.sym} 780 -550 2 0 {name=l205 lab=IOUT}
C {devices/lab_pin.sym} 780 -530 2 0 {name=l206 lab=VSS}
T {the other half of IOUT(code 0), steered to the dump while HALF is high, so that a search trial} 860 -565 0 0 0.25 0.25 {}
T {runs at code + 0.5 and the search's boundary falls midway between two codes} 860 -545 0 0 0.25 0.25 {}
C {lecbiquad_dac_inv.sym} 200 -460 0 0 {name=XINVHALF}
C {devices/lab_pin.sym} 140 -460 0 0 {name=l207 lab=HALF}
C {devices/lab_pin.sym} 260 -460 2 0 {name=l208 lab=HALF_B}
C {devices/lab_pin.sym} 200 -500 0 0 {name=l209 lab=VDD}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l210 lab=VSS}
T {The reference diode's gate is a port (REFN) for the tone injector's copies} -1000 -400 0 0 0.25 0.25 {}
C {lecbiquad_dac_unit.sym} 700 -240 0 0 {name=XBIT0}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l82 lab=BIAS}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l83 lab=D0}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l84 lab=D0_B}
C {devices/lab_pin.sym} 780 -250 2 0 {name=l85 lab=IOUT}
C {devices/lab_pin.sym} 780 -230 2 0 {name=l86 lab=VSS}
T {bit 0: 1 unit} 860 -255 0 0 0.25 0.25 {}
C {lecbiquad_dac_unit.sym} 700 -140 0 0 {name=XBIT1[1:0]}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l88 lab=BIAS}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l89 lab=D1}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l90 lab=D1_B}
C {devices/lab_pin.sym} 780 -150 2 0 {name=l91 lab=IOUT}
C {devices/lab_pin.sym} 780 -130 2 0 {name=l92 lab=VSS}
T {bit 1: 2 units} 860 -155 0 0 0.25 0.25 {}
C {lecbiquad_dac_unit.sym} 700 -40 0 0 {name=XBIT2[3:0]}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l94 lab=BIAS}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l95 lab=D2}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l96 lab=D2_B}
C {devices/lab_pin.sym} 780 -50 2 0 {name=l97 lab=IOUT}
C {devices/lab_pin.sym} 780 -30 2 0 {name=l98 lab=VSS}
T {bit 2: 4 units} 860 -55 0 0 0.25 0.25 {}
C {lecbiquad_dac_unit.sym} 700 60 0 0 {name=XBIT3[7:0]}
C {devices/lab_pin.sym} 620 30 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 620 50 0 0 {name=l100 lab=BIAS}
C {devices/lab_pin.sym} 620 70 0 0 {name=l101 lab=D3}
C {devices/lab_pin.sym} 620 90 0 0 {name=l102 lab=D3_B}
C {devices/lab_pin.sym} 780 50 2 0 {name=l103 lab=IOUT}
C {devices/lab_pin.sym} 780 70 2 0 {name=l104 lab=VSS}
T {bit 3: 8 units} 860 45 0 0 0.25 0.25 {}
C {lecbiquad_dac_unit.sym} 700 160 0 0 {name=XBIT4[15:0]}
C {devices/lab_pin.sym} 620 130 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 620 150 0 0 {name=l106 lab=BIAS}
C {devices/lab_pin.sym} 620 170 0 0 {name=l107 lab=D4}
C {devices/lab_pin.sym} 620 190 0 0 {name=l108 lab=D4_B}
C {devices/lab_pin.sym} 780 150 2 0 {name=l109 lab=IOUT}
C {devices/lab_pin.sym} 780 170 2 0 {name=l110 lab=VSS}
T {bit 4: 16 units} 860 145 0 0 0.25 0.25 {}
C {lecbiquad_dac_unit.sym} 700 260 0 0 {name=XBIT5[31:0]}
C {devices/lab_pin.sym} 620 230 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 620 250 0 0 {name=l112 lab=BIAS}
C {devices/lab_pin.sym} 620 270 0 0 {name=l113 lab=D5}
C {devices/lab_pin.sym} 620 290 0 0 {name=l114 lab=D5_B}
C {devices/lab_pin.sym} 780 250 2 0 {name=l115 lab=IOUT}
C {devices/lab_pin.sym} 780 270 2 0 {name=l116 lab=VSS}
T {bit 5: 32 units} 860 245 0 0 0.25 0.25 {}
