v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=CLK}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=OUT}
T {Written by lecbiquad_comparator.py from its size table: edit the script, not this file} -400 40 0 0 0.2 0.2 {}
T {CLOCK DRIVER} -60 -420 0 0 0.3 0.3 {}
T {Same two inverters as the tone injector's phase driver, so that the strobe and the tone} -60 -390 0 0 0.2 0.2 {}
T {see equal delays. CLKD drives the sampling switches and one small inverter.} -60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPDRV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l3 lab=CLKB}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l4 lab=VDD}
T {1 x 0.13 um: injector driver copy} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MNDRV1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 2 0 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -180 2 0 {name=l8 lab=VSS}
T {0.5 x 0.13 um: injector driver copy} 90 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPDRV2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 2 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 lab=CLKB}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l11 lab=CLKD}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l12 lab=VDD}
T {1 x 0.13 um: injector driver copy} 90 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNDRV2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l13 lab=CLKD}
C {devices/lab_pin.sym} -20 60 0 0 {name=l14 lab=CLKB}
C {devices/lab_pin.sym} 20 90 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 60 2 0 {name=l16 lab=VSS}
T {0.5 x 0.13 um: injector driver copy} 90 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MPCLK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 180 0 0 {name=l18 lab=CLKD}
C {devices/lab_pin.sym} 20 210 2 0 {name=l19 lab=CLKDB}
C {devices/lab_pin.sym} 20 180 2 0 {name=l20 lab=VDD}
T {0.3 x 0.13 um: light load on CLKD} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNCLK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l21 lab=CLKDB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=CLKD}
C {devices/lab_pin.sym} 20 330 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 300 2 0 {name=l24 lab=VSS}
T {0.15 x 0.13 um: minimum} 90 280 0 0 0.2 0.2 {}
T {DECISION DELAY} 540 -420 0 0 0.3 0.3 {}
T {DELAY falls when the preamplifier has settled on the held G nodes, and the latch fires then.} 540 -390 0 0 0.2 0.2 {}
T {DELAY2 falls after the decision and ends the window. Long channels set both delays without} 540 -370 0 0 0.2 0.2 {}
T {static current.} 540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -280 0 0 {name=MPDLY1 l=3.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -310 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l26 lab=CLKDB}
C {devices/lab_pin.sym} 620 -250 2 0 {name=l27 lab=DLY1}
C {devices/lab_pin.sym} 620 -280 2 0 {name=l28 lab=VDD}
T {0.15 x 3.5 um: sets the settling time} 690 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -160 0 0 {name=MNDLY1 l=3.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 2 0 {name=l29 lab=DLY1}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l30 lab=CLKDB}
C {devices/lab_pin.sym} 620 -130 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 -160 2 0 {name=l32 lab=VSS}
T {0.15 x 3.5 um} 690 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -40 0 0 {name=MPDLY2 l=3.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l34 lab=DLY1}
C {devices/lab_pin.sym} 620 -10 2 0 {name=l35 lab=DLY2}
C {devices/lab_pin.sym} 620 -40 2 0 {name=l36 lab=VDD}
T {0.15 x 3.5 um: sets the settling time} 690 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=MNDLY2 l=3.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 50 2 0 {name=l37 lab=DLY2}
C {devices/lab_pin.sym} 580 80 0 0 {name=l38 lab=DLY1}
C {devices/lab_pin.sym} 620 110 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 80 2 0 {name=l40 lab=VSS}
T {0.15 x 3.5 um} 690 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPDLY3 l=3.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 2 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 lab=DLY2}
C {devices/lab_pin.sym} 620 230 2 0 {name=l43 lab=DELAY}
C {devices/lab_pin.sym} 620 200 2 0 {name=l44 lab=VDD}
T {0.15 x 3.5 um: sets the settling time} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=MNDLY3 l=3.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 290 2 0 {name=l45 lab=DELAY}
C {devices/lab_pin.sym} 580 320 0 0 {name=l46 lab=DLY2}
C {devices/lab_pin.sym} 620 350 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 320 2 0 {name=l48 lab=VSS}
T {0.15 x 3.5 um} 690 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=MPDLYB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 410 2 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 580 440 0 0 {name=l50 lab=DELAY}
C {devices/lab_pin.sym} 620 470 2 0 {name=l51 lab=DELAY_B}
C {devices/lab_pin.sym} 620 440 2 0 {name=l52 lab=VDD}
T {minimum} 690 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=MNDLYB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 530 2 0 {name=l53 lab=DELAY_B}
C {devices/lab_pin.sym} 580 560 0 0 {name=l54 lab=DELAY}
C {devices/lab_pin.sym} 620 590 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 620 560 2 0 {name=l56 lab=VSS}
T {minimum} 690 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 680 0 0 {name=MPDLY4 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 650 2 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 580 680 0 0 {name=l58 lab=DELAY}
C {devices/lab_pin.sym} 620 710 2 0 {name=l59 lab=DLY4}
C {devices/lab_pin.sym} 620 680 2 0 {name=l60 lab=VDD}
T {0.15 x 1.5 um: regeneration time} 690 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNDLY4 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 2 0 {name=l61 lab=DLY4}
C {devices/lab_pin.sym} 580 800 0 0 {name=l62 lab=DELAY}
C {devices/lab_pin.sym} 620 830 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 620 800 2 0 {name=l64 lab=VSS}
T {0.15 x 1.5 um} 690 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 920 0 0 {name=MPDLY5 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 890 2 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 580 920 0 0 {name=l66 lab=DLY4}
C {devices/lab_pin.sym} 620 950 2 0 {name=l67 lab=DELAY2}
C {devices/lab_pin.sym} 620 920 2 0 {name=l68 lab=VDD}
T {0.15 x 1.5 um: regeneration time} 690 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MNDLY5 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 2 0 {name=l69 lab=DELAY2}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l70 lab=DLY4}
C {devices/lab_pin.sym} 620 1070 2 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 620 1040 2 0 {name=l72 lab=VSS}
T {0.15 x 1.5 um} 690 1020 0 0 0.2 0.2 {}
T {WINDOW LOGIC} 1140 -420 0 0 0.3 0.3 {}
T {WINDOW opens the input switches at CLK falling, and FIRE starts the latch when DELAY falls.} 1140 -390 0 0 0.2 0.2 {}
T {GATE_N and GATE_P ramp together and slowly, so that the input switches turn off with S on B.} 1140 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPWINA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 2 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l74 lab=CLKDB}
C {devices/lab_pin.sym} 1220 -270 2 0 {name=l75 lab=WINDOW_B}
C {devices/lab_pin.sym} 1220 -300 2 0 {name=l76 lab=VDD}
T {0.3 x 0.13 um: minimum NAND} 1290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -180 0 0 {name=MPWINB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -210 2 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l78 lab=DELAY2}
C {devices/lab_pin.sym} 1220 -150 2 0 {name=l79 lab=WINDOW_B}
C {devices/lab_pin.sym} 1220 -180 2 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -60 0 0 {name=MNWINA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 2 0 {name=l81 lab=WINDOW_B}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l82 lab=CLKDB}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l83 lab=WINMID}
C {devices/lab_pin.sym} 1220 -60 2 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MNWINB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l85 lab=WINMID}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l86 lab=DELAY2}
C {devices/lab_pin.sym} 1220 90 2 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1220 60 2 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 180 0 0 {name=MPWIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 150 2 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l90 lab=WINDOW_B}
C {devices/lab_pin.sym} 1220 210 2 0 {name=l91 lab=WINDOW}
C {devices/lab_pin.sym} 1220 180 2 0 {name=l92 lab=VDD}
T {minimum} 1290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNWIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l93 lab=WINDOW}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l94 lab=WINDOW_B}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l96 lab=VSS}
T {minimum} 1290 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 420 0 0 {name=MPGATEN l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 390 2 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l98 lab=WINDOW}
C {devices/lab_pin.sym} 1220 450 2 0 {name=l99 lab=GATE_N}
C {devices/lab_pin.sym} 1220 420 2 0 {name=l100 lab=VDD}
T {slow edge on the NMOS input switches} 1290 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 540 0 0 {name=MNGATEN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 510 2 0 {name=l101 lab=GATE_N}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l102 lab=WINDOW}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1220 540 2 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MPGATEP l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l106 lab=WINDOW_B}
C {devices/lab_pin.sym} 1220 690 2 0 {name=l107 lab=GATE_P}
C {devices/lab_pin.sym} 1220 660 2 0 {name=l108 lab=VDD}
T {slow edge on the PMOS input switches, starts with GATE_N} 1290 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MNGATEP l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 2 0 {name=l109 lab=GATE_P}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l110 lab=WINDOW_B}
C {devices/lab_pin.sym} 1220 810 2 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1220 780 2 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPFIREA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 2 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l114 lab=WINDOW}
C {devices/lab_pin.sym} 1220 930 2 0 {name=l115 lab=FIRE_B}
C {devices/lab_pin.sym} 1220 900 2 0 {name=l116 lab=VDD}
T {0.3 x 0.13 um: minimum NAND} 1290 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1020 0 0 {name=MPFIREB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 990 2 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1180 1020 0 0 {name=l118 lab=DELAY_B}
C {devices/lab_pin.sym} 1220 1050 2 0 {name=l119 lab=FIRE_B}
C {devices/lab_pin.sym} 1220 1020 2 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=MNFIREA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1110 2 0 {name=l121 lab=FIRE_B}
C {devices/lab_pin.sym} 1180 1140 0 0 {name=l122 lab=WINDOW}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l123 lab=FIREMID}
C {devices/lab_pin.sym} 1220 1140 2 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1260 0 0 {name=MNFIREB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l125 lab=FIREMID}
C {devices/lab_pin.sym} 1180 1260 0 0 {name=l126 lab=DELAY_B}
C {devices/lab_pin.sym} 1220 1290 2 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1220 1260 2 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1380 0 0 {name=MPFIRE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1350 2 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1180 1380 0 0 {name=l130 lab=FIRE_B}
C {devices/lab_pin.sym} 1220 1410 2 0 {name=l131 lab=FIRE}
C {devices/lab_pin.sym} 1220 1380 2 0 {name=l132 lab=VDD}
T {2 x 0.13 um: latch tail and precharge} 1290 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MNFIRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 2 0 {name=l133 lab=FIRE}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l134 lab=FIRE_B}
C {devices/lab_pin.sym} 1220 1530 2 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1220 1500 2 0 {name=l136 lab=VSS}
T {1 x 0.13 um} 1290 1480 0 0 0.2 0.2 {}
T {SAMPLING P} 1740 -420 0 0 0.3 0.3 {}
T {G follows the preamplifier's own drain while CLK is low and floats from CLKD rising} 1740 -390 0 0 0.2 0.2 {}
T {until DELAY2 falls after the decision. Both sides are identical, so the switch charge is common mode.} 1740 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MNTGP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 2 0 {name=l137 lab=INP}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l138 lab=GATE_N}
C {devices/lab_pin.sym} 1820 -270 2 0 {name=l139 lab=SP}
C {devices/lab_pin.sym} 1820 -300 2 0 {name=l140 lab=VSS}
T {0.15 x 0.13 um: minimum, fF-level load on B} 1890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -180 0 0 {name=MPTGP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -210 2 0 {name=l141 lab=INP}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l142 lab=GATE_P}
C {devices/lab_pin.sym} 1820 -150 2 0 {name=l143 lab=SP}
C {devices/lab_pin.sym} 1820 -180 2 0 {name=l144 lab=VDD}
T {0.15 x 0.13 um: conducts at B near 0.95 V} 1890 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -60 0 0 {name=CSP model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -90 2 0 {name=l145 lab=SP}
C {devices/lab_pin.sym} 1800 -30 2 0 {name=l146 lab=GP}
T {2 x 2 um, 6 fF: input load under 10 fF with the switch at cap_wcs} 1890 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 60 0 0 {name=MPAZGP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 2 0 {name=l147 lab=AZP}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l148 lab=DELAY2}
C {devices/lab_pin.sym} 1820 90 2 0 {name=l149 lab=GP}
C {devices/lab_pin.sym} 1820 60 2 0 {name=l150 lab=VDD}
T {0.15 x 0.13 um: G stays floating until DELAY2 falls} 1890 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 180 0 0 {name=MPAZDP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 150 2 0 {name=l151 lab=AM}
C {devices/lab_pin.sym} 1780 180 0 0 {name=l152 lab=CLKD}
C {devices/lab_pin.sym} 1820 210 2 0 {name=l153 lab=AZP}
C {devices/lab_pin.sym} 1820 180 2 0 {name=l154 lab=VDD}
T {0.15 x 0.13 um: opens at CLKD rising, the sample} 1890 160 0 0 0.2 0.2 {}
T {SAMPLING N} 2340 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=MNTGN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 2 0 {name=l155 lab=INN}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l156 lab=GATE_N}
C {devices/lab_pin.sym} 2420 -270 2 0 {name=l157 lab=SN}
C {devices/lab_pin.sym} 2420 -300 2 0 {name=l158 lab=VSS}
T {0.15 x 0.13 um: minimum, fF-level load on B} 2490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -180 0 0 {name=MPTGN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -210 2 0 {name=l159 lab=INN}
C {devices/lab_pin.sym} 2380 -180 0 0 {name=l160 lab=GATE_P}
C {devices/lab_pin.sym} 2420 -150 2 0 {name=l161 lab=SN}
C {devices/lab_pin.sym} 2420 -180 2 0 {name=l162 lab=VDD}
T {0.15 x 0.13 um: conducts at B near 0.95 V} 2490 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -60 0 0 {name=CSN model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -90 2 0 {name=l163 lab=SN}
C {devices/lab_pin.sym} 2400 -30 2 0 {name=l164 lab=GN}
T {2 x 2 um, 6 fF: input load under 10 fF with the switch at cap_wcs} 2490 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 60 0 0 {name=MPAZGN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 2 0 {name=l165 lab=AZN}
C {devices/lab_pin.sym} 2380 60 0 0 {name=l166 lab=DELAY2}
C {devices/lab_pin.sym} 2420 90 2 0 {name=l167 lab=GN}
C {devices/lab_pin.sym} 2420 60 2 0 {name=l168 lab=VDD}
T {0.15 x 0.13 um: G stays floating until DELAY2 falls} 2490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 180 0 0 {name=MPAZDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 150 2 0 {name=l169 lab=AP}
C {devices/lab_pin.sym} 2380 180 0 0 {name=l170 lab=CLKD}
C {devices/lab_pin.sym} 2420 210 2 0 {name=l171 lab=AZN}
C {devices/lab_pin.sym} 2420 180 2 0 {name=l172 lab=VDD}
T {0.15 x 0.13 um: opens at CLKD rising, the sample} 2490 160 0 0 0.2 0.2 {}
T {FIRST STAGE} 2940 -420 0 0 0.3 0.3 {}
T {Pair and loads in weak inversion. While CLK is low GP and GN sit on AM and AP, and Cs stores} 2940 -390 0 0 0.2 0.2 {}
T {B against this stage's own offset. EN low turns the tail off and pulls both stages and,} 2940 -370 0 0 0.2 0.2 {}
T {through the auto-zero switches, the G and H nodes to VDD.} 2940 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -280 0 0 {name=MNBIAS1 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -310 2 0 {name=l173 lab=TAIL1}
C {devices/lab_pin.sym} 2980 -280 0 0 {name=l174 lab=EN}
C {devices/lab_pin.sym} 3020 -250 2 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 3020 -280 2 0 {name=l176 lab=VSS}
T {0.15 x 12 um: long-channel tail, about 1 uA} 3090 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -160 0 0 {name=MNFIRSTP l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -190 2 0 {name=l177 lab=AM}
C {devices/lab_pin.sym} 2980 -160 0 0 {name=l178 lab=GP}
C {devices/lab_pin.sym} 3020 -130 2 0 {name=l179 lab=TAIL1}
C {devices/lab_pin.sym} 3020 -160 2 0 {name=l180 lab=VSS}
T {1 x 0.2 um: small Miller load on G} 3090 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -40 0 0 {name=MNFIRSTN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -70 2 0 {name=l181 lab=AP}
C {devices/lab_pin.sym} 2980 -40 0 0 {name=l182 lab=GN}
C {devices/lab_pin.sym} 3020 -10 2 0 {name=l183 lab=TAIL1}
C {devices/lab_pin.sym} 3020 -40 2 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 80 0 0 {name=MPLOADAM l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 50 2 0 {name=l185 lab=VDD}
C {devices/lab_pin.sym} 2980 80 0 0 {name=l186 lab=AM}
C {devices/lab_pin.sym} 3020 110 2 0 {name=l187 lab=AM}
C {devices/lab_pin.sym} 3020 80 2 0 {name=l188 lab=VDD}
T {0.6 x 0.3 um: diode load} 3090 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MPLOADAP l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 2 0 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l190 lab=AP}
C {devices/lab_pin.sym} 3020 230 2 0 {name=l191 lab=AP}
C {devices/lab_pin.sym} 3020 200 2 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 320 0 0 {name=MPPOSAM l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 290 2 0 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 2980 320 0 0 {name=l194 lab=AP}
C {devices/lab_pin.sym} 3020 350 2 0 {name=l195 lab=AM}
C {devices/lab_pin.sym} 3020 320 2 0 {name=l196 lab=VDD}
T {0.5 x 0.3 um: 5/6 of the diode, gain about 6} 3090 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 440 0 0 {name=MPPOSAP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 410 2 0 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 2980 440 0 0 {name=l198 lab=AM}
C {devices/lab_pin.sym} 3020 470 2 0 {name=l199 lab=AP}
C {devices/lab_pin.sym} 3020 440 2 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 560 0 0 {name=MPOFFAM l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 530 2 0 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 2980 560 0 0 {name=l202 lab=EN}
C {devices/lab_pin.sym} 3020 590 2 0 {name=l203 lab=AM}
C {devices/lab_pin.sym} 3020 560 2 0 {name=l204 lab=VDD}
T {minimum: holds the node with EN low} 3090 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 680 0 0 {name=MPOFFAP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 650 2 0 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 2980 680 0 0 {name=l206 lab=EN}
C {devices/lab_pin.sym} 3020 710 2 0 {name=l207 lab=AP}
C {devices/lab_pin.sym} 3020 680 2 0 {name=l208 lab=VDD}
T {SECOND STAGE} 3540 -420 0 0 0.3 0.3 {}
T {AM and AP reach the second stage through CC, and HP and HN sit on the second stage's own} 3540 -390 0 0 0.2 0.2 {}
T {outputs while CLK is low. The latch then sees only this stage's offset divided by both gains.} 3540 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -300 0 0 {name=CCP model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -330 2 0 {name=l209 lab=AM}
C {devices/lab_pin.sym} 3600 -270 2 0 {name=l210 lab=HP}
T {2.5 x 2.5 um, 10 fF: stores the first stage's output offset} 3690 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -180 0 0 {name=MPAZHP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -210 2 0 {name=l211 lab=AZHP}
C {devices/lab_pin.sym} 3580 -180 0 0 {name=l212 lab=DELAY2}
C {devices/lab_pin.sym} 3620 -150 2 0 {name=l213 lab=HP}
C {devices/lab_pin.sym} 3620 -180 2 0 {name=l214 lab=VDD}
T {0.15 x 0.13 um: as on G} 3690 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -60 0 0 {name=MPAZCP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -90 2 0 {name=l215 lab=CP}
C {devices/lab_pin.sym} 3580 -60 0 0 {name=l216 lab=CLKD}
C {devices/lab_pin.sym} 3620 -30 2 0 {name=l217 lab=AZHP}
C {devices/lab_pin.sym} 3620 -60 2 0 {name=l218 lab=VDD}
T {0.15 x 0.13 um: opens with the G side} 3690 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 60 0 0 {name=CCN model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 30 2 0 {name=l219 lab=AP}
C {devices/lab_pin.sym} 3600 90 2 0 {name=l220 lab=HN}
T {2.5 x 2.5 um, 10 fF: stores the first stage's output offset} 3690 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 180 0 0 {name=MPAZHN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 150 2 0 {name=l221 lab=AZHN}
C {devices/lab_pin.sym} 3580 180 0 0 {name=l222 lab=DELAY2}
C {devices/lab_pin.sym} 3620 210 2 0 {name=l223 lab=HN}
C {devices/lab_pin.sym} 3620 180 2 0 {name=l224 lab=VDD}
T {0.15 x 0.13 um: as on G} 3690 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 300 0 0 {name=MPAZCN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 270 2 0 {name=l225 lab=CN}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l226 lab=CLKD}
C {devices/lab_pin.sym} 3620 330 2 0 {name=l227 lab=AZHN}
C {devices/lab_pin.sym} 3620 300 2 0 {name=l228 lab=VDD}
T {0.15 x 0.13 um: opens with the G side} 3690 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 420 0 0 {name=MNBIAS2 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 390 2 0 {name=l229 lab=TAIL2}
C {devices/lab_pin.sym} 3580 420 0 0 {name=l230 lab=EN}
C {devices/lab_pin.sym} 3620 450 2 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 3620 420 2 0 {name=l232 lab=VSS}
T {0.15 x 12 um: long-channel tail, about 1 uA} 3690 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 540 0 0 {name=MNSECONDP l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 510 2 0 {name=l233 lab=CP}
C {devices/lab_pin.sym} 3580 540 0 0 {name=l234 lab=HP}
C {devices/lab_pin.sym} 3620 570 2 0 {name=l235 lab=TAIL2}
C {devices/lab_pin.sym} 3620 540 2 0 {name=l236 lab=VSS}
T {2 x 0.3 um: offset divided by the first gain} 3690 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 660 0 0 {name=MNSECONDN l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 630 2 0 {name=l237 lab=CN}
C {devices/lab_pin.sym} 3580 660 0 0 {name=l238 lab=HN}
C {devices/lab_pin.sym} 3620 690 2 0 {name=l239 lab=TAIL2}
C {devices/lab_pin.sym} 3620 660 2 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 780 0 0 {name=MPLOADCP l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 750 2 0 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 3580 780 0 0 {name=l242 lab=CP}
C {devices/lab_pin.sym} 3620 810 2 0 {name=l243 lab=CP}
C {devices/lab_pin.sym} 3620 780 2 0 {name=l244 lab=VDD}
T {0.6 x 0.3 um: diode load} 3690 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 900 0 0 {name=MPLOADCN l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 870 2 0 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 3580 900 0 0 {name=l246 lab=CN}
C {devices/lab_pin.sym} 3620 930 2 0 {name=l247 lab=CN}
C {devices/lab_pin.sym} 3620 900 2 0 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1020 0 0 {name=MPPOSCP l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 990 2 0 {name=l249 lab=VDD}
C {devices/lab_pin.sym} 3580 1020 0 0 {name=l250 lab=CN}
C {devices/lab_pin.sym} 3620 1050 2 0 {name=l251 lab=CP}
C {devices/lab_pin.sym} 3620 1020 2 0 {name=l252 lab=VDD}
T {0.5 x 0.3 um: 5/6 of the diode, gain about 7} 3690 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1140 0 0 {name=MPPOSCN l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1110 2 0 {name=l253 lab=VDD}
C {devices/lab_pin.sym} 3580 1140 0 0 {name=l254 lab=CP}
C {devices/lab_pin.sym} 3620 1170 2 0 {name=l255 lab=CN}
C {devices/lab_pin.sym} 3620 1140 2 0 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1260 0 0 {name=MPOFFCP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1230 2 0 {name=l257 lab=VDD}
C {devices/lab_pin.sym} 3580 1260 0 0 {name=l258 lab=EN}
C {devices/lab_pin.sym} 3620 1290 2 0 {name=l259 lab=CP}
C {devices/lab_pin.sym} 3620 1260 2 0 {name=l260 lab=VDD}
T {minimum: holds the node with EN low} 3690 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1380 0 0 {name=MPOFFCN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 1350 2 0 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 3580 1380 0 0 {name=l262 lab=EN}
C {devices/lab_pin.sym} 3620 1410 2 0 {name=l263 lab=CN}
C {devices/lab_pin.sym} 3620 1380 2 0 {name=l264 lab=VDD}
T {STRONGARM LATCH} 4140 -420 0 0 0.3 0.3 {}
T {Fires on the preamplifier's outputs, so that its offset and kickback are divided by both gains.} 4140 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -300 0 0 {name=MNTAIL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -330 2 0 {name=l265 lab=TAIL}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l266 lab=FIRE}
C {devices/lab_pin.sym} 4220 -270 2 0 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 4220 -300 2 0 {name=l268 lab=VSS}
T {2 x 0.13 um: fast tail} 4290 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -180 0 0 {name=MNINP l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -210 2 0 {name=l269 lab=XP}
C {devices/lab_pin.sym} 4180 -180 0 0 {name=l270 lab=CP}
C {devices/lab_pin.sym} 4220 -150 2 0 {name=l271 lab=TAIL}
C {devices/lab_pin.sym} 4220 -180 2 0 {name=l272 lab=VSS}
T {1 x 0.4 um: input pair} 4290 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -60 0 0 {name=MNINN l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -90 2 0 {name=l273 lab=XN}
C {devices/lab_pin.sym} 4180 -60 0 0 {name=l274 lab=CN}
C {devices/lab_pin.sym} 4220 -30 2 0 {name=l275 lab=TAIL}
C {devices/lab_pin.sym} 4220 -60 2 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 60 0 0 {name=MNCROSSP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 30 2 0 {name=l277 lab=OM}
C {devices/lab_pin.sym} 4180 60 0 0 {name=l278 lab=OP}
C {devices/lab_pin.sym} 4220 90 2 0 {name=l279 lab=XP}
C {devices/lab_pin.sym} 4220 60 2 0 {name=l280 lab=VSS}
T {1 x 0.3 um: regeneration} 4290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 180 0 0 {name=MNCROSSN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 150 2 0 {name=l281 lab=OP}
C {devices/lab_pin.sym} 4180 180 0 0 {name=l282 lab=OM}
C {devices/lab_pin.sym} 4220 210 2 0 {name=l283 lab=XN}
C {devices/lab_pin.sym} 4220 180 2 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 300 0 0 {name=MPCROSSP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 270 2 0 {name=l285 lab=VDD}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l286 lab=OP}
C {devices/lab_pin.sym} 4220 330 2 0 {name=l287 lab=OM}
C {devices/lab_pin.sym} 4220 300 2 0 {name=l288 lab=VDD}
T {1 x 0.3 um: regeneration} 4290 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 420 0 0 {name=MPCROSSN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 390 2 0 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 4180 420 0 0 {name=l290 lab=OM}
C {devices/lab_pin.sym} 4220 450 2 0 {name=l291 lab=OP}
C {devices/lab_pin.sym} 4220 420 2 0 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 540 0 0 {name=MPPREOM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 510 2 0 {name=l293 lab=VDD}
C {devices/lab_pin.sym} 4180 540 0 0 {name=l294 lab=FIRE}
C {devices/lab_pin.sym} 4220 570 2 0 {name=l295 lab=OM}
C {devices/lab_pin.sym} 4220 540 2 0 {name=l296 lab=VDD}
T {0.3 x 0.13 um: precharge} 4290 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 660 0 0 {name=MPPREOP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 630 2 0 {name=l297 lab=VDD}
C {devices/lab_pin.sym} 4180 660 0 0 {name=l298 lab=FIRE}
C {devices/lab_pin.sym} 4220 690 2 0 {name=l299 lab=OP}
C {devices/lab_pin.sym} 4220 660 2 0 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 780 0 0 {name=MPPREXP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 750 2 0 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 4180 780 0 0 {name=l302 lab=FIRE}
C {devices/lab_pin.sym} 4220 810 2 0 {name=l303 lab=XP}
C {devices/lab_pin.sym} 4220 780 2 0 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 900 0 0 {name=MPPREXN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 870 2 0 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 4180 900 0 0 {name=l306 lab=FIRE}
C {devices/lab_pin.sym} 4220 930 2 0 {name=l307 lab=XN}
C {devices/lab_pin.sym} 4220 900 2 0 {name=l308 lab=VDD}
T {OUTPUT LATCH} 4740 -420 0 0 0.3 0.3 {}
T {Equal inverters load OM and OP, so that the latch state does not bias the decision.} 4740 -390 0 0 0.2 0.2 {}
T {OUT holds the last decision while OM and OP are precharged high.} 4740 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -300 0 0 {name=MPSET l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -330 2 0 {name=l309 lab=VDD}
C {devices/lab_pin.sym} 4780 -300 0 0 {name=l310 lab=OM}
C {devices/lab_pin.sym} 4820 -270 2 0 {name=l311 lab=SET}
C {devices/lab_pin.sym} 4820 -300 2 0 {name=l312 lab=VDD}
T {minimum, equal loads} 4890 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -180 0 0 {name=MNSET l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -210 2 0 {name=l313 lab=SET}
C {devices/lab_pin.sym} 4780 -180 0 0 {name=l314 lab=OM}
C {devices/lab_pin.sym} 4820 -150 2 0 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 4820 -180 2 0 {name=l316 lab=VSS}
T {minimum} 4890 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -60 0 0 {name=MPCLEAR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -90 2 0 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 4780 -60 0 0 {name=l318 lab=OP}
C {devices/lab_pin.sym} 4820 -30 2 0 {name=l319 lab=CLEAR}
C {devices/lab_pin.sym} 4820 -60 2 0 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 60 0 0 {name=MNCLEAR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 30 2 0 {name=l321 lab=CLEAR}
C {devices/lab_pin.sym} 4780 60 0 0 {name=l322 lab=OP}
C {devices/lab_pin.sym} 4820 90 2 0 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 4820 60 2 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 180 0 0 {name=MPQBA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 150 2 0 {name=l325 lab=VDD}
C {devices/lab_pin.sym} 4780 180 0 0 {name=l326 lab=SET}
C {devices/lab_pin.sym} 4820 210 2 0 {name=l327 lab=QBMID}
C {devices/lab_pin.sym} 4820 180 2 0 {name=l328 lab=VDD}
T {0.6 x 0.13 um: NOR pull-up pair} 4890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 300 0 0 {name=MPQBB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 270 2 0 {name=l329 lab=QBMID}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l330 lab=Q}
C {devices/lab_pin.sym} 4820 330 2 0 {name=l331 lab=QB}
C {devices/lab_pin.sym} 4820 300 2 0 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 420 0 0 {name=MNQBA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 390 2 0 {name=l333 lab=QB}
C {devices/lab_pin.sym} 4780 420 0 0 {name=l334 lab=SET}
C {devices/lab_pin.sym} 4820 450 2 0 {name=l335 lab=VSS}
C {devices/lab_pin.sym} 4820 420 2 0 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 540 0 0 {name=MNQBB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 510 2 0 {name=l337 lab=QB}
C {devices/lab_pin.sym} 4780 540 0 0 {name=l338 lab=Q}
C {devices/lab_pin.sym} 4820 570 2 0 {name=l339 lab=VSS}
C {devices/lab_pin.sym} 4820 540 2 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 660 0 0 {name=MPQA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 630 2 0 {name=l341 lab=VDD}
C {devices/lab_pin.sym} 4780 660 0 0 {name=l342 lab=CLEAR}
C {devices/lab_pin.sym} 4820 690 2 0 {name=l343 lab=QMID}
C {devices/lab_pin.sym} 4820 660 2 0 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 780 0 0 {name=MPQB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 750 2 0 {name=l345 lab=QMID}
C {devices/lab_pin.sym} 4780 780 0 0 {name=l346 lab=QB}
C {devices/lab_pin.sym} 4820 810 2 0 {name=l347 lab=Q}
C {devices/lab_pin.sym} 4820 780 2 0 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 900 0 0 {name=MNQA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 870 2 0 {name=l349 lab=Q}
C {devices/lab_pin.sym} 4780 900 0 0 {name=l350 lab=CLEAR}
C {devices/lab_pin.sym} 4820 930 2 0 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 4820 900 2 0 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1020 0 0 {name=MNQB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 990 2 0 {name=l353 lab=Q}
C {devices/lab_pin.sym} 4780 1020 0 0 {name=l354 lab=QB}
C {devices/lab_pin.sym} 4820 1050 2 0 {name=l355 lab=VSS}
C {devices/lab_pin.sym} 4820 1020 2 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1140 0 0 {name=MPIDLE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 1110 2 0 {name=l357 lab=VDD}
C {devices/lab_pin.sym} 4780 1140 0 0 {name=l358 lab=EN}
C {devices/lab_pin.sym} 4820 1170 2 0 {name=l359 lab=QB}
C {devices/lab_pin.sym} 4820 1140 2 0 {name=l360 lab=VDD}
T {0.6 x 0.13 um: holds QB high with EN low, so the latch has one state at rest and an operating point} 4890 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1260 0 0 {name=MPOUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 1230 2 0 {name=l361 lab=VDD}
C {devices/lab_pin.sym} 4780 1260 0 0 {name=l362 lab=QB}
C {devices/lab_pin.sym} 4820 1290 2 0 {name=l363 lab=OUT}
C {devices/lab_pin.sym} 4820 1260 2 0 {name=l364 lab=VDD}
T {1 x 0.13 um: drives the logic} 4890 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1380 0 0 {name=MNOUT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 1350 2 0 {name=l365 lab=OUT}
C {devices/lab_pin.sym} 4780 1380 0 0 {name=l366 lab=QB}
C {devices/lab_pin.sym} 4820 1410 2 0 {name=l367 lab=VSS}
C {devices/lab_pin.sym} 4820 1380 2 0 {name=l368 lab=VSS}
T {0.5 x 0.13 um} 4890 1360 0 0 0.2 0.2 {}
