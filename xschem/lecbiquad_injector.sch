v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1300 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1300 -340 0 0 {name=p3 lab=REFN}
C {devices/ipin.sym} -1300 -310 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -1300 -280 0 0 {name=p5 lab=TP}
C {devices/ipin.sym} -1300 -250 0 0 {name=p6 lab=TN}
C {devices/iopin.sym} -1300 -220 0 0 {name=p7 lab=INP}
C {devices/iopin.sym} -1300 -190 0 0 {name=p8 lab=INN}
T {Written by lecbiquad_injector.py from its size table: edit the script, not this file} -1300 -130 0 0 0.25 0.25 {}
T {INPUT DRIVERS} -1000 -720 0 0 0.3 0.3 {}
T {The comparator clock passes through exactly this two-inverter driver, so the tone and the strobe match.} -1000 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -600 0 0 {name=MP1EN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -630 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -1020 -600 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} -980 -570 2 0 {name=l3 lab=EN_MID}
C {devices/lab_pin.sym} -980 -600 2 0 {name=l4 lab=VDD}
T {1 x 0.13 um: strobe driver size} -910 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -500 0 0 {name=MN1EN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -530 2 0 {name=l5 lab=EN_MID}
C {devices/lab_pin.sym} -1020 -500 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} -980 -470 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -980 -500 2 0 {name=l8 lab=VSS}
T {0.5 x 0.13 um: strobe driver size} -910 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -380 0 0 {name=MP2EN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -410 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -1020 -380 0 0 {name=l10 lab=EN_MID}
C {devices/lab_pin.sym} -980 -350 2 0 {name=l11 lab=EN_BUF}
C {devices/lab_pin.sym} -980 -380 2 0 {name=l12 lab=VDD}
T {1 x 0.13 um: strobe driver size} -910 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -280 0 0 {name=MN2EN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -310 2 0 {name=l13 lab=EN_BUF}
C {devices/lab_pin.sym} -1020 -280 0 0 {name=l14 lab=EN_MID}
C {devices/lab_pin.sym} -980 -250 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -980 -280 2 0 {name=l16 lab=VSS}
T {0.5 x 0.13 um: strobe driver size} -910 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -600 0 0 {name=MP1TP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -630 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -520 -600 0 0 {name=l18 lab=TP}
C {devices/lab_pin.sym} -480 -570 2 0 {name=l19 lab=TP_MID}
C {devices/lab_pin.sym} -480 -600 2 0 {name=l20 lab=VDD}
T {1 x 0.13 um: strobe driver size} -410 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -500 0 0 {name=MN1TP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -530 2 0 {name=l21 lab=TP_MID}
C {devices/lab_pin.sym} -520 -500 0 0 {name=l22 lab=TP}
C {devices/lab_pin.sym} -480 -470 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -480 -500 2 0 {name=l24 lab=VSS}
T {0.5 x 0.13 um: strobe driver size} -410 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -380 0 0 {name=MP2TP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -410 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -520 -380 0 0 {name=l26 lab=TP_MID}
C {devices/lab_pin.sym} -480 -350 2 0 {name=l27 lab=TP_BUF}
C {devices/lab_pin.sym} -480 -380 2 0 {name=l28 lab=VDD}
T {1 x 0.13 um: strobe driver size} -410 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -280 0 0 {name=MN2TP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -310 2 0 {name=l29 lab=TP_BUF}
C {devices/lab_pin.sym} -520 -280 0 0 {name=l30 lab=TP_MID}
C {devices/lab_pin.sym} -480 -250 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -480 -280 2 0 {name=l32 lab=VSS}
T {0.5 x 0.13 um: strobe driver size} -410 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP1TN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l34 lab=TN}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l35 lab=TN_MID}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l36 lab=VDD}
T {1 x 0.13 um: strobe driver size} 90 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MN1TN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 2 0 {name=l37 lab=TN_MID}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l38 lab=TN}
C {devices/lab_pin.sym} 20 -470 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 -500 2 0 {name=l40 lab=VSS}
T {0.5 x 0.13 um: strobe driver size} 90 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MP2TN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l42 lab=TN_MID}
C {devices/lab_pin.sym} 20 -350 2 0 {name=l43 lab=TN_BUF}
C {devices/lab_pin.sym} 20 -380 2 0 {name=l44 lab=VDD}
T {1 x 0.13 um: strobe driver size} 90 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MN2TN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 2 0 {name=l45 lab=TN_BUF}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l46 lab=TN_MID}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 20 -280 2 0 {name=l48 lab=VSS}
T {0.5 x 0.13 um: strobe driver size} 90 -300 0 0 0.25 0.25 {}
T {SWITCH GATES} -1000 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -50 0 0 {name=MPTPBA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -80 2 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -1020 -50 0 0 {name=l50 lab=TP_BUF}
C {devices/lab_pin.sym} -980 -20 2 0 {name=l51 lab=TP_B}
C {devices/lab_pin.sym} -980 -50 2 0 {name=l52 lab=VDD}
T {1 x 0.13 um: fast edge} -910 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -50 0 0 {name=MPTPBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -80 2 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} -720 -50 0 0 {name=l54 lab=EN_BUF}
C {devices/lab_pin.sym} -680 -20 2 0 {name=l55 lab=TP_B}
C {devices/lab_pin.sym} -680 -50 2 0 {name=l56 lab=VDD}
T {1 x 0.13 um: fast edge} -610 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 50 0 0 {name=MNTPBA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 20 2 0 {name=l57 lab=TP_B}
C {devices/lab_pin.sym} -1020 50 0 0 {name=l58 lab=TP_BUF}
C {devices/lab_pin.sym} -980 80 2 0 {name=l59 lab=TP_B_STACK}
C {devices/lab_pin.sym} -980 50 2 0 {name=l60 lab=VSS}
T {1 x 0.13 um: twice the inverter for the stack} -910 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 150 0 0 {name=MNTPBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 120 2 0 {name=l61 lab=TP_B_STACK}
C {devices/lab_pin.sym} -1020 150 0 0 {name=l62 lab=EN_BUF}
C {devices/lab_pin.sym} -980 180 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} -980 150 2 0 {name=l64 lab=VSS}
T {1 x 0.13 um: twice the inverter for the stack} -910 130 0 0 0.25 0.25 {}
T {TP_BUF and TN_BUF drive the top NMOS of their NAND, which gives the shorter path.} -1000 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -50 0 0 {name=MPTNBA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -80 2 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -320 -50 0 0 {name=l66 lab=TN_BUF}
C {devices/lab_pin.sym} -280 -20 2 0 {name=l67 lab=TN_B}
C {devices/lab_pin.sym} -280 -50 2 0 {name=l68 lab=VDD}
T {1 x 0.13 um: fast edge} -210 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MPTNBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 2 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l70 lab=EN_BUF}
C {devices/lab_pin.sym} 20 -20 2 0 {name=l71 lab=TN_B}
C {devices/lab_pin.sym} 20 -50 2 0 {name=l72 lab=VDD}
T {1 x 0.13 um: fast edge} 90 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 50 0 0 {name=MNTNBA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 20 2 0 {name=l73 lab=TN_B}
C {devices/lab_pin.sym} -320 50 0 0 {name=l74 lab=TN_BUF}
C {devices/lab_pin.sym} -280 80 2 0 {name=l75 lab=TN_B_STACK}
C {devices/lab_pin.sym} -280 50 2 0 {name=l76 lab=VSS}
T {1 x 0.13 um: twice the inverter for the stack} -210 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=MNTNBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 120 2 0 {name=l77 lab=TN_B_STACK}
C {devices/lab_pin.sym} -320 150 0 0 {name=l78 lab=EN_BUF}
C {devices/lab_pin.sym} -280 180 2 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} -280 150 2 0 {name=l80 lab=VSS}
T {1 x 0.13 um: twice the inverter for the stack} -210 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=MPACTIVEA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 2 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l82 lab=TP_B}
C {devices/lab_pin.sym} 420 -20 2 0 {name=l83 lab=ACTIVE}
C {devices/lab_pin.sym} 420 -50 2 0 {name=l84 lab=VDD}
T {1 x 0.13 um: fast edge} 490 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -50 0 0 {name=MPACTIVEB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -80 2 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l86 lab=TN_B}
C {devices/lab_pin.sym} 720 -20 2 0 {name=l87 lab=ACTIVE}
C {devices/lab_pin.sym} 720 -50 2 0 {name=l88 lab=VDD}
T {1 x 0.13 um: fast edge} 790 -70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MNACTIVEA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 20 2 0 {name=l89 lab=ACTIVE}
C {devices/lab_pin.sym} 380 50 0 0 {name=l90 lab=TP_B}
C {devices/lab_pin.sym} 420 80 2 0 {name=l91 lab=ACTIVE_STACK}
C {devices/lab_pin.sym} 420 50 2 0 {name=l92 lab=VSS}
T {1 x 0.13 um: twice the inverter for the stack} 490 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MNACTIVEB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 120 2 0 {name=l93 lab=ACTIVE_STACK}
C {devices/lab_pin.sym} 380 150 0 0 {name=l94 lab=TN_B}
C {devices/lab_pin.sym} 420 180 2 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 420 150 2 0 {name=l96 lab=VSS}
T {1 x 0.13 um: twice the inverter for the stack} 490 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 300 0 0 {name=MPTPON l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 270 2 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -1020 300 0 0 {name=l98 lab=TP_B}
C {devices/lab_pin.sym} -980 330 2 0 {name=l99 lab=TP_ON}
C {devices/lab_pin.sym} -980 300 2 0 {name=l100 lab=VDD}
T {1 x 0.13 um: fast edge} -910 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 400 0 0 {name=MNTPON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 370 2 0 {name=l101 lab=TP_ON}
C {devices/lab_pin.sym} -1020 400 0 0 {name=l102 lab=TP_B}
C {devices/lab_pin.sym} -980 430 2 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} -980 400 2 0 {name=l104 lab=VSS}
T {0.5 x 0.13 um: fast edge} -910 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 300 0 0 {name=MPTNON l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 270 2 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} -620 300 0 0 {name=l106 lab=TN_B}
C {devices/lab_pin.sym} -580 330 2 0 {name=l107 lab=TN_ON}
C {devices/lab_pin.sym} -580 300 2 0 {name=l108 lab=VDD}
T {1 x 0.13 um: fast edge} -510 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 400 0 0 {name=MNTNON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 370 2 0 {name=l109 lab=TN_ON}
C {devices/lab_pin.sym} -620 400 0 0 {name=l110 lab=TN_B}
C {devices/lab_pin.sym} -580 430 2 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} -580 400 2 0 {name=l112 lab=VSS}
T {0.5 x 0.13 um: fast edge} -510 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MPZERO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 270 2 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} -220 300 0 0 {name=l114 lab=ACTIVE}
C {devices/lab_pin.sym} -180 330 2 0 {name=l115 lab=ZERO}
C {devices/lab_pin.sym} -180 300 2 0 {name=l116 lab=VDD}
T {1 x 0.13 um: fast edge} -110 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=MNZERO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 370 2 0 {name=l117 lab=ZERO}
C {devices/lab_pin.sym} -220 400 0 0 {name=l118 lab=ACTIVE}
C {devices/lab_pin.sym} -180 430 2 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} -180 400 2 0 {name=l120 lab=VSS}
T {0.5 x 0.13 um: fast edge} -110 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPENB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 2 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 180 300 0 0 {name=l122 lab=EN_BUF}
C {devices/lab_pin.sym} 220 330 2 0 {name=l123 lab=EN_B}
C {devices/lab_pin.sym} 220 300 2 0 {name=l124 lab=VDD}
T {1 x 0.13 um: fast edge} 290 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNENB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 2 0 {name=l125 lab=EN_B}
C {devices/lab_pin.sym} 180 400 0 0 {name=l126 lab=EN_BUF}
C {devices/lab_pin.sym} 220 430 2 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 220 400 2 0 {name=l128 lab=VSS}
T {0.5 x 0.13 um: fast edge} 290 380 0 0 0.25 0.25 {}
T {BIAS} 1200 -720 0 0 0.3 0.3 {}
T {REFN is copied once, PMOS x16 into an NMOS diode, x10 into the sink and x1, x10 into the source. BIAS_P carries} 1200 -690 0 0 0.25 0.25 {}
T {only IREF/18, so the currents need about 2 us after EN rises to settle within 0.1 %.} 1200 -665 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -580 0 0 {name=MCOPY l=30u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -610 2 0 {name=l129 lab=COPY}
C {devices/lab_pin.sym} 1280 -580 0 0 {name=l130 lab=REFN}
C {devices/lab_pin.sym} 1320 -550 2 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1320 -580 2 0 {name=l132 lab=VSS}
T {1 x 30 um, exactly the DAC unit: smaller sizes spread 10 to 40 % over corners in weak inversion. Puts 220 fF on REFN.} 1390 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -460 0 0 {name=MENABLE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -490 2 0 {name=l133 lab=BIAS_P}
C {devices/lab_pin.sym} 1280 -460 0 0 {name=l134 lab=EN_BUF}
C {devices/lab_pin.sym} 1320 -430 2 0 {name=l135 lab=COPY}
C {devices/lab_pin.sym} 1320 -460 2 0 {name=l136 lab=VSS}
T {0.5 x 0.13 um: series switch, leaves REFN a gate only} 1390 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -340 0 0 {name=MPDIODE l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -370 2 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1280 -340 0 0 {name=l138 lab=BIAS_P}
C {devices/lab_pin.sym} 1320 -310 2 0 {name=l139 lab=BIAS_P}
C {devices/lab_pin.sym} 1320 -340 2 0 {name=l140 lab=VDD}
T {1 x 2 um PMOS unit} 1390 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -220 0 0 {name=MPHOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -250 2 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1280 -220 0 0 {name=l142 lab=EN_BUF}
C {devices/lab_pin.sym} 1320 -190 2 0 {name=l143 lab=BIAS_P}
C {devices/lab_pin.sym} 1320 -220 2 0 {name=l144 lab=VDD}
T {0.5 x 0.13 um: BIAS_P to VDD at EN low} 1390 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MPFEED[15:0] l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 2 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l146 lab=BIAS_P}
C {devices/lab_pin.sym} 1320 -70 2 0 {name=l147 lab=BIAS_N}
C {devices/lab_pin.sym} 1320 -100 2 0 {name=l148 lab=VDD}
T {16 PMOS units: about 1 uA into the NMOS diode} 1390 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 20 0 0 {name=MNDIODE l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -10 2 0 {name=l149 lab=DIODE_LOW}
C {devices/lab_pin.sym} 1280 20 0 0 {name=l150 lab=BIAS_N}
C {devices/lab_pin.sym} 1320 50 2 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1320 20 2 0 {name=l152 lab=VSS}
T {1 x 8 um NMOS unit: long L for less DIBL} 1390 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 20 0 0 {name=MNDROP l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -10 2 0 {name=l153 lab=BIAS_N}
C {devices/lab_pin.sym} 780 20 0 0 {name=l154 lab=BIAS_N}
C {devices/lab_pin.sym} 820 50 2 0 {name=l155 lab=DIODE_LOW}
C {devices/lab_pin.sym} 820 20 2 0 {name=l156 lab=VSS}
T {8 x 0.5 um: low VGS, sets the diode drain near the sink drain (0.17 to 0.25 V)} 890 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 140 0 0 {name=MNHOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 110 2 0 {name=l157 lab=BIAS_N}
C {devices/lab_pin.sym} 1280 140 0 0 {name=l158 lab=EN_B}
C {devices/lab_pin.sym} 1320 170 2 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1320 140 2 0 {name=l160 lab=VSS}
T {0.5 x 0.13 um: BIAS_N to VSS at EN low} 1390 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MSINK[9:0] l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 2 0 {name=l161 lab=SINK}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l162 lab=BIAS_N}
C {devices/lab_pin.sym} 1320 290 2 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1320 260 2 0 {name=l164 lab=VSS}
T {10 NMOS units: 10 uA at tt} 1390 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 380 0 0 {name=MNFEED l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 350 2 0 {name=l165 lab=FEED_LOW}
C {devices/lab_pin.sym} 1280 380 0 0 {name=l166 lab=BIAS_N}
C {devices/lab_pin.sym} 1320 410 2 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1320 380 2 0 {name=l168 lab=VSS}
T {NMOS unit} 1390 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 380 0 0 {name=MNCASCODE l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 350 2 0 {name=l169 lab=BIAS_S}
C {devices/lab_pin.sym} 780 380 0 0 {name=l170 lab=BIAS_N}
C {devices/lab_pin.sym} 820 410 2 0 {name=l171 lab=FEED_LOW}
C {devices/lab_pin.sym} 820 380 2 0 {name=l172 lab=VSS}
T {as MNDROP: MNFEED sees the diode drain voltage} 890 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MPSDIODE l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 2 0 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l174 lab=BIAS_S}
C {devices/lab_pin.sym} 1320 530 2 0 {name=l175 lab=BIAS_S}
C {devices/lab_pin.sym} 1320 500 2 0 {name=l176 lab=VDD}
T {1 x 2 um PMOS unit} 1390 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 620 0 0 {name=MPSHOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 590 2 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l178 lab=EN_BUF}
C {devices/lab_pin.sym} 1320 650 2 0 {name=l179 lab=BIAS_S}
C {devices/lab_pin.sym} 1320 620 2 0 {name=l180 lab=VDD}
T {0.5 x 0.13 um: BIAS_S to VDD at EN low} 1390 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 740 0 0 {name=MSOURCE[9:0] l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 710 2 0 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 1280 740 0 0 {name=l182 lab=BIAS_S}
C {devices/lab_pin.sym} 1320 770 2 0 {name=l183 lab=SOURCE}
C {devices/lab_pin.sym} 1320 740 2 0 {name=l184 lab=VDD}
T {10 PMOS units: 10 uA at tt} 1390 720 0 0 0.25 0.25 {}
T {STEERING} 2300 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MPINP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 2 0 {name=l185 lab=SOURCE}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l186 lab=TP_B}
C {devices/lab_pin.sym} 2420 -570 2 0 {name=l187 lab=INP}
C {devices/lab_pin.sym} 2420 -600 2 0 {name=l188 lab=VDD}
T {1 x 0.13 um: saturated into 0.25 V and into VSS, so SOURCE holds its level} 2490 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -480 0 0 {name=MPINN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -510 2 0 {name=l189 lab=SOURCE}
C {devices/lab_pin.sym} 2380 -480 0 0 {name=l190 lab=TN_B}
C {devices/lab_pin.sym} 2420 -450 2 0 {name=l191 lab=INN}
C {devices/lab_pin.sym} 2420 -480 2 0 {name=l192 lab=VDD}
T {as MPINP} 2490 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -360 0 0 {name=MPDUMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -390 2 0 {name=l193 lab=SOURCE}
C {devices/lab_pin.sym} 2380 -360 0 0 {name=l194 lab=ACTIVE}
C {devices/lab_pin.sym} 2420 -330 2 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 2420 -360 2 0 {name=l196 lab=VDD}
T {as MPINP} 2490 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -240 0 0 {name=MNINN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -270 2 0 {name=l197 lab=INN}
C {devices/lab_pin.sym} 2380 -240 0 0 {name=l198 lab=TP_ON}
C {devices/lab_pin.sym} 2420 -210 2 0 {name=l199 lab=SINK}
C {devices/lab_pin.sym} 2420 -240 2 0 {name=l200 lab=VSS}
T {0.6 x 0.13 um: 20 mV drop at 10 uA} 2490 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -120 0 0 {name=MNINP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -150 2 0 {name=l201 lab=INP}
C {devices/lab_pin.sym} 2380 -120 0 0 {name=l202 lab=TN_ON}
C {devices/lab_pin.sym} 2420 -90 2 0 {name=l203 lab=SINK}
C {devices/lab_pin.sym} 2420 -120 2 0 {name=l204 lab=VSS}
T {as MNINN} 2490 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNDUMP l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 2 0 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l206 lab=ZERO}
C {devices/lab_pin.sym} 2420 30 2 0 {name=l207 lab=SINK}
C {devices/lab_pin.sym} 2420 0 2 0 {name=l208 lab=VSS}
T {0.15 x 1 um: weak on purpose} 2490 -20 0 0 0.25 0.25 {}
T {A strong dump lifts SINK to VDD - VT at the zero level, and its return kicks BIAS_N through the sink} 2400 60 0 0 0.25 0.25 {}
T {overlap and dumps a 60 uA spike into the input. The weak one holds SINK within 0.15 V of its injecting level.} 2400 85 0 0 0.25 0.25 {}
