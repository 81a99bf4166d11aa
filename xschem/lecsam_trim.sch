v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lecsam_trim} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=outp}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=outn}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=vcm}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=phi1}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=phi2b}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=t0}
C {ipin.sym} 0 -80 0 0 {name=p7 lab=t1}
C {ipin.sym} 0 -60 0 0 {name=p8 lab=t2}
C {ipin.sym} 0 -40 0 0 {name=p9 lab=t3}
C {ipin.sym} 0 -20 0 0 {name=p10 lab=t4}
C {iopin.sym} 0 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} 0 20 0 0 {name=p12 lab=vss}
T {bit 0: 1 LSB plate a side, A samples vcm, B samples vss} 260 -60 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C0A0 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l1 sig_type=std_logic lab=a0}
C {lab_pin.sym} 300 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {1.16 um square: 2.20 fF, about 2.5 fF with the switches; 1.14 um square is below the 1.3 um2 of MIM.f} 330 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 0 0 0 {name=C0B0 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l3 sig_type=std_logic lab=b0}
C {lab_pin.sym} 580 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {matched to C0A0} 610 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=M0A1 l=0.13u w=0.30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -30 0 1 {name=l5 sig_type=std_logic lab=a0}
C {lab_pin.sym} 880 30 0 1 {name=l6 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 840 0 0 0 {name=l7 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 880 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2 fingers of 0.15 um, drain on the plate: every plate-side diffusion is an inner one, so it scales with the bit; 0.3 um: 10 kohm at slow, 25 ps with its plate} 900 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=M0B1 l=0.13u w=0.30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 1 {name=l9 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1160 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 0 0 {name=l11 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1160 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {matched to M0A1} 1180 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 110 0 0 {name=M0AS l=0.13u w=0.30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 80 0 1 {name=l13 sig_type=std_logic lab=a0}
C {lab_pin.sym} 320 140 0 1 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 110 0 0 {name=l15 sig_type=std_logic lab=s0}
C {lab_pin.sym} 320 110 0 1 {name=l16 sig_type=std_logic lab=vss}
T {straight, matched to M0A1} 340 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 110 0 0 {name=M0BS l=0.13u w=0.30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 80 0 1 {name=l17 sig_type=std_logic lab=b0}
C {lab_pin.sym} 600 140 0 1 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 560 110 0 0 {name=l19 sig_type=std_logic lab=s0}
C {lab_pin.sym} 600 110 0 1 {name=l20 sig_type=std_logic lab=vss}
T {straight, matched to M0A1} 620 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 110 0 0 {name=M0AX l=0.13u w=0.30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 80 0 1 {name=l21 sig_type=std_logic lab=a0}
C {lab_pin.sym} 880 140 0 1 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 840 110 0 0 {name=l23 sig_type=std_logic lab=x0}
C {lab_pin.sym} 880 110 0 1 {name=l24 sig_type=std_logic lab=vss}
T {crossed, matched to M0A1} 900 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 110 0 0 {name=M0BX l=0.13u w=0.30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 80 0 1 {name=l25 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1160 140 0 1 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 110 0 0 {name=l27 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1160 110 0 1 {name=l28 sig_type=std_logic lab=vss}
T {crossed, matched to M0A1} 1180 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M0IN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l29 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 320 250 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l31 sig_type=std_logic lab=t0}
C {lab_pin.sym} 320 220 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum: drives one NOR input} 340 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 220 0 0 {name=M0IP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 190 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 250 0 1 {name=l34 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 560 220 0 0 {name=l35 sig_type=std_logic lab=t0}
C {lab_pin.sym} 600 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 220 0 0 {name=M0SNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 190 0 1 {name=l37 sig_type=std_logic lab=s0}
C {lab_pin.sym} 880 250 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 220 0 0 {name=l39 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 880 220 0 1 {name=l40 sig_type=std_logic lab=vss}
T {drives 2 switch gates, at most 9.6 um together} 900 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 220 0 0 {name=M0SNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 190 0 1 {name=l41 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1160 250 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 220 0 0 {name=l43 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1160 220 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 330 0 0 {name=M0SPA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 300 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 360 0 1 {name=l46 sig_type=std_logic lab=M0S_x}
C {lab_pin.sym} 280 330 0 0 {name=l47 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 330 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 330 0 0 {name=M0SPB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 300 0 1 {name=l49 sig_type=std_logic lab=M0S_x}
C {lab_pin.sym} 600 360 0 1 {name=l50 sig_type=std_logic lab=s0}
C {lab_pin.sym} 560 330 0 0 {name=l51 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 600 330 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 330 0 0 {name=M0XNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 1 {name=l53 sig_type=std_logic lab=x0}
C {lab_pin.sym} 880 360 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 330 0 0 {name=l55 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 880 330 0 1 {name=l56 sig_type=std_logic lab=vss}
T {matched to M0S} 900 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 330 0 0 {name=M0XNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 300 0 1 {name=l57 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1160 360 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 330 0 0 {name=l59 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1160 330 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=M0XPA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 470 0 1 {name=l62 sig_type=std_logic lab=M0X_x}
C {lab_pin.sym} 280 440 0 0 {name=l63 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 440 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 440 0 0 {name=M0XPB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 410 0 1 {name=l65 sig_type=std_logic lab=M0X_x}
C {lab_pin.sym} 600 470 0 1 {name=l66 sig_type=std_logic lab=x0}
C {lab_pin.sym} 560 440 0 0 {name=l67 sig_type=std_logic lab=t0}
C {lab_pin.sym} 600 440 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {bit 1: 2 LSB plates a side, A samples vcm, B samples vss} 260 550 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 300 610 0 0 {name=C1A0 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 580 0 0 {name=l69 sig_type=std_logic lab=a1}
C {lab_pin.sym} 300 640 0 0 {name=l70 sig_type=std_logic lab=vss}
T {one LSB plate an instance, matched to C0A0} 330 620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 610 0 0 {name=C1B0 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 580 0 0 {name=l71 sig_type=std_logic lab=b1}
C {lab_pin.sym} 580 640 0 0 {name=l72 sig_type=std_logic lab=vss}
T {matched to C0A0} 610 620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 860 610 0 0 {name=C1A1 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 580 0 0 {name=l73 sig_type=std_logic lab=a1}
C {lab_pin.sym} 860 640 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 610 0 0 {name=C1B1 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 580 0 0 {name=l75 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1140 640 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=M1A1 l=0.13u w=0.60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l77 sig_type=std_logic lab=a1}
C {lab_pin.sym} 320 750 0 1 {name=l78 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 720 0 0 {name=l79 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 320 720 0 1 {name=l80 sig_type=std_logic lab=vss}
T {4 fingers of 0.15 um: 2 times the LSB switch} 340 730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 720 0 0 {name=M1B1 l=0.13u w=0.60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 690 0 1 {name=l81 sig_type=std_logic lab=b1}
C {lab_pin.sym} 600 750 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 720 0 0 {name=l83 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 600 720 0 1 {name=l84 sig_type=std_logic lab=vss}
T {matched to M1A1} 620 730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 720 0 0 {name=M1AS l=0.13u w=0.60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 690 0 1 {name=l85 sig_type=std_logic lab=a1}
C {lab_pin.sym} 880 750 0 1 {name=l86 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 720 0 0 {name=l87 sig_type=std_logic lab=s1}
C {lab_pin.sym} 880 720 0 1 {name=l88 sig_type=std_logic lab=vss}
T {straight, matched to M1A1} 900 730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 720 0 0 {name=M1BS l=0.13u w=0.60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 690 0 1 {name=l89 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1160 750 0 1 {name=l90 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 720 0 0 {name=l91 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1160 720 0 1 {name=l92 sig_type=std_logic lab=vss}
T {straight, matched to M1A1} 1180 730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 830 0 0 {name=M1AX l=0.13u w=0.60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 800 0 1 {name=l93 sig_type=std_logic lab=a1}
C {lab_pin.sym} 320 860 0 1 {name=l94 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 830 0 0 {name=l95 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 830 0 1 {name=l96 sig_type=std_logic lab=vss}
T {crossed, matched to M1A1} 340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 830 0 0 {name=M1BX l=0.13u w=0.60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 800 0 1 {name=l97 sig_type=std_logic lab=b1}
C {lab_pin.sym} 600 860 0 1 {name=l98 sig_type=std_logic lab=outp}
C {lab_pin.sym} 560 830 0 0 {name=l99 sig_type=std_logic lab=x1}
C {lab_pin.sym} 600 830 0 1 {name=l100 sig_type=std_logic lab=vss}
T {crossed, matched to M1A1} 620 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 830 0 0 {name=M1IN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 1 {name=l101 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 880 860 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 830 0 0 {name=l103 sig_type=std_logic lab=t1}
C {lab_pin.sym} 880 830 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 830 0 0 {name=M1IP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 800 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 860 0 1 {name=l106 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1120 830 0 0 {name=l107 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1160 830 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 940 0 0 {name=M1SNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 1 {name=l109 sig_type=std_logic lab=s1}
C {lab_pin.sym} 320 970 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 940 0 0 {name=l111 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 940 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 940 0 0 {name=M1SNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 910 0 1 {name=l113 sig_type=std_logic lab=s1}
C {lab_pin.sym} 600 970 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 940 0 0 {name=l115 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 600 940 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 940 0 0 {name=M1SPA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 910 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 970 0 1 {name=l118 sig_type=std_logic lab=M1S_x}
C {lab_pin.sym} 840 940 0 0 {name=l119 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 880 940 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 940 0 0 {name=M1SPB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 910 0 1 {name=l121 sig_type=std_logic lab=M1S_x}
C {lab_pin.sym} 1160 970 0 1 {name=l122 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1120 940 0 0 {name=l123 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1160 940 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=M1XNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=l125 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 1080 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1050 0 0 {name=l127 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 1050 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1050 0 0 {name=M1XNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1020 0 1 {name=l129 sig_type=std_logic lab=x1}
C {lab_pin.sym} 600 1080 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1050 0 0 {name=l131 sig_type=std_logic lab=t1}
C {lab_pin.sym} 600 1050 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1050 0 0 {name=M1XPA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1020 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1080 0 1 {name=l134 sig_type=std_logic lab=M1X_x}
C {lab_pin.sym} 840 1050 0 0 {name=l135 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 880 1050 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1050 0 0 {name=M1XPB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1020 0 1 {name=l137 sig_type=std_logic lab=M1X_x}
C {lab_pin.sym} 1160 1080 0 1 {name=l138 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1120 1050 0 0 {name=l139 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1160 1050 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {bit 2: 4 LSB plates a side, A samples vcm, B samples vss} 260 1160 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 300 1220 0 0 {name=C2A0 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1190 0 0 {name=l141 sig_type=std_logic lab=a2}
C {lab_pin.sym} 300 1250 0 0 {name=l142 sig_type=std_logic lab=vss}
T {one LSB plate an instance, matched to C0A0} 330 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 1220 0 0 {name=C2B0 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 1190 0 0 {name=l143 sig_type=std_logic lab=b2}
C {lab_pin.sym} 580 1250 0 0 {name=l144 sig_type=std_logic lab=vss}
T {matched to C0A0} 610 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 860 1220 0 0 {name=C2A1 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 1190 0 0 {name=l145 sig_type=std_logic lab=a2}
C {lab_pin.sym} 860 1250 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 1220 0 0 {name=C2B1 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1190 0 0 {name=l147 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1140 1250 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1330 0 0 {name=C2A2 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1300 0 0 {name=l149 sig_type=std_logic lab=a2}
C {lab_pin.sym} 300 1360 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 1330 0 0 {name=C2B2 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l151 sig_type=std_logic lab=b2}
C {lab_pin.sym} 580 1360 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 1330 0 0 {name=C2A3 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 1300 0 0 {name=l153 sig_type=std_logic lab=a2}
C {lab_pin.sym} 860 1360 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 1330 0 0 {name=C2B3 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1300 0 0 {name=l155 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1140 1360 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1440 0 0 {name=M2A1 l=0.13u w=1.20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1410 0 1 {name=l157 sig_type=std_logic lab=a2}
C {lab_pin.sym} 320 1470 0 1 {name=l158 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 1440 0 0 {name=l159 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 320 1440 0 1 {name=l160 sig_type=std_logic lab=vss}
T {8 fingers of 0.15 um: 4 times the LSB switch} 340 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1440 0 0 {name=M2B1 l=0.13u w=1.20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1410 0 1 {name=l161 sig_type=std_logic lab=b2}
C {lab_pin.sym} 600 1470 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1440 0 0 {name=l163 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 600 1440 0 1 {name=l164 sig_type=std_logic lab=vss}
T {matched to M2A1} 620 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1440 0 0 {name=M2AS l=0.13u w=1.20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1410 0 1 {name=l165 sig_type=std_logic lab=a2}
C {lab_pin.sym} 880 1470 0 1 {name=l166 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 1440 0 0 {name=l167 sig_type=std_logic lab=s2}
C {lab_pin.sym} 880 1440 0 1 {name=l168 sig_type=std_logic lab=vss}
T {straight, matched to M2A1} 900 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1440 0 0 {name=M2BS l=0.13u w=1.20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1410 0 1 {name=l169 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1160 1470 0 1 {name=l170 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 1440 0 0 {name=l171 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1160 1440 0 1 {name=l172 sig_type=std_logic lab=vss}
T {straight, matched to M2A1} 1180 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1550 0 0 {name=M2AX l=0.13u w=1.20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1520 0 1 {name=l173 sig_type=std_logic lab=a2}
C {lab_pin.sym} 320 1580 0 1 {name=l174 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 1550 0 0 {name=l175 sig_type=std_logic lab=x2}
C {lab_pin.sym} 320 1550 0 1 {name=l176 sig_type=std_logic lab=vss}
T {crossed, matched to M2A1} 340 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1550 0 0 {name=M2BX l=0.13u w=1.20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1520 0 1 {name=l177 sig_type=std_logic lab=b2}
C {lab_pin.sym} 600 1580 0 1 {name=l178 sig_type=std_logic lab=outp}
C {lab_pin.sym} 560 1550 0 0 {name=l179 sig_type=std_logic lab=x2}
C {lab_pin.sym} 600 1550 0 1 {name=l180 sig_type=std_logic lab=vss}
T {crossed, matched to M2A1} 620 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 1550 0 0 {name=M2IN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1520 0 1 {name=l181 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 880 1580 0 1 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1550 0 0 {name=l183 sig_type=std_logic lab=t2}
C {lab_pin.sym} 880 1550 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1550 0 0 {name=M2IP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1520 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 1580 0 1 {name=l186 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1120 1550 0 0 {name=l187 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1160 1550 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1660 0 0 {name=M2SNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1630 0 1 {name=l189 sig_type=std_logic lab=s2}
C {lab_pin.sym} 320 1690 0 1 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1660 0 0 {name=l191 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 1660 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1660 0 0 {name=M2SNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1630 0 1 {name=l193 sig_type=std_logic lab=s2}
C {lab_pin.sym} 600 1690 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1660 0 0 {name=l195 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 600 1660 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1660 0 0 {name=M2SPA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1630 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1690 0 1 {name=l198 sig_type=std_logic lab=M2S_x}
C {lab_pin.sym} 840 1660 0 0 {name=l199 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 880 1660 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1660 0 0 {name=M2SPB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1630 0 1 {name=l201 sig_type=std_logic lab=M2S_x}
C {lab_pin.sym} 1160 1690 0 1 {name=l202 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1120 1660 0 0 {name=l203 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1160 1660 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1770 0 0 {name=M2XNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1740 0 1 {name=l205 sig_type=std_logic lab=x2}
C {lab_pin.sym} 320 1800 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1770 0 0 {name=l207 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 1770 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1770 0 0 {name=M2XNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1740 0 1 {name=l209 sig_type=std_logic lab=x2}
C {lab_pin.sym} 600 1800 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1770 0 0 {name=l211 sig_type=std_logic lab=t2}
C {lab_pin.sym} 600 1770 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1770 0 0 {name=M2XPA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1740 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1800 0 1 {name=l214 sig_type=std_logic lab=M2X_x}
C {lab_pin.sym} 840 1770 0 0 {name=l215 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 880 1770 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1770 0 0 {name=M2XPB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1740 0 1 {name=l217 sig_type=std_logic lab=M2X_x}
C {lab_pin.sym} 1160 1800 0 1 {name=l218 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1120 1770 0 0 {name=l219 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1160 1770 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {bit 3: 8 LSB plates a side, A samples vcm, B samples vss} 260 1880 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 300 1940 0 0 {name=C3A0 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1910 0 0 {name=l221 sig_type=std_logic lab=a3}
C {lab_pin.sym} 300 1970 0 0 {name=l222 sig_type=std_logic lab=vss}
T {one LSB plate an instance, matched to C0A0} 330 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 1940 0 0 {name=C3B0 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 1910 0 0 {name=l223 sig_type=std_logic lab=b3}
C {lab_pin.sym} 580 1970 0 0 {name=l224 sig_type=std_logic lab=vss}
T {matched to C0A0} 610 1950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 860 1940 0 0 {name=C3A1 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 1910 0 0 {name=l225 sig_type=std_logic lab=a3}
C {lab_pin.sym} 860 1970 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 1940 0 0 {name=C3B1 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1910 0 0 {name=l227 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1140 1970 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2050 0 0 {name=C3A2 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2020 0 0 {name=l229 sig_type=std_logic lab=a3}
C {lab_pin.sym} 300 2080 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 2050 0 0 {name=C3B2 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 2020 0 0 {name=l231 sig_type=std_logic lab=b3}
C {lab_pin.sym} 580 2080 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 2050 0 0 {name=C3A3 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 2020 0 0 {name=l233 sig_type=std_logic lab=a3}
C {lab_pin.sym} 860 2080 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 2050 0 0 {name=C3B3 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2020 0 0 {name=l235 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1140 2080 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2160 0 0 {name=C3A4 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2130 0 0 {name=l237 sig_type=std_logic lab=a3}
C {lab_pin.sym} 300 2190 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 2160 0 0 {name=C3B4 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 2130 0 0 {name=l239 sig_type=std_logic lab=b3}
C {lab_pin.sym} 580 2190 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 2160 0 0 {name=C3A5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 2130 0 0 {name=l241 sig_type=std_logic lab=a3}
C {lab_pin.sym} 860 2190 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 2160 0 0 {name=C3B5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2130 0 0 {name=l243 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1140 2190 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2270 0 0 {name=C3A6 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2240 0 0 {name=l245 sig_type=std_logic lab=a3}
C {lab_pin.sym} 300 2300 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 2270 0 0 {name=C3B6 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 2240 0 0 {name=l247 sig_type=std_logic lab=b3}
C {lab_pin.sym} 580 2300 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 2270 0 0 {name=C3A7 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 2240 0 0 {name=l249 sig_type=std_logic lab=a3}
C {lab_pin.sym} 860 2300 0 0 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 2270 0 0 {name=C3B7 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2240 0 0 {name=l251 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1140 2300 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2380 0 0 {name=M3A1 l=0.13u w=2.40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2350 0 1 {name=l253 sig_type=std_logic lab=a3}
C {lab_pin.sym} 320 2410 0 1 {name=l254 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 2380 0 0 {name=l255 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 320 2380 0 1 {name=l256 sig_type=std_logic lab=vss}
T {16 fingers of 0.15 um: 8 times the LSB switch} 340 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2380 0 0 {name=M3B1 l=0.13u w=2.40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2350 0 1 {name=l257 sig_type=std_logic lab=b3}
C {lab_pin.sym} 600 2410 0 1 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2380 0 0 {name=l259 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 600 2380 0 1 {name=l260 sig_type=std_logic lab=vss}
T {matched to M3A1} 620 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2380 0 0 {name=M3AS l=0.13u w=2.40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2350 0 1 {name=l261 sig_type=std_logic lab=a3}
C {lab_pin.sym} 880 2410 0 1 {name=l262 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 2380 0 0 {name=l263 sig_type=std_logic lab=s3}
C {lab_pin.sym} 880 2380 0 1 {name=l264 sig_type=std_logic lab=vss}
T {straight, matched to M3A1} 900 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2380 0 0 {name=M3BS l=0.13u w=2.40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2350 0 1 {name=l265 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1160 2410 0 1 {name=l266 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 2380 0 0 {name=l267 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1160 2380 0 1 {name=l268 sig_type=std_logic lab=vss}
T {straight, matched to M3A1} 1180 2390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2490 0 0 {name=M3AX l=0.13u w=2.40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2460 0 1 {name=l269 sig_type=std_logic lab=a3}
C {lab_pin.sym} 320 2520 0 1 {name=l270 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 2490 0 0 {name=l271 sig_type=std_logic lab=x3}
C {lab_pin.sym} 320 2490 0 1 {name=l272 sig_type=std_logic lab=vss}
T {crossed, matched to M3A1} 340 2500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2490 0 0 {name=M3BX l=0.13u w=2.40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2460 0 1 {name=l273 sig_type=std_logic lab=b3}
C {lab_pin.sym} 600 2520 0 1 {name=l274 sig_type=std_logic lab=outp}
C {lab_pin.sym} 560 2490 0 0 {name=l275 sig_type=std_logic lab=x3}
C {lab_pin.sym} 600 2490 0 1 {name=l276 sig_type=std_logic lab=vss}
T {crossed, matched to M3A1} 620 2500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2490 0 0 {name=M3IN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2460 0 1 {name=l277 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 880 2520 0 1 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 2490 0 0 {name=l279 sig_type=std_logic lab=t3}
C {lab_pin.sym} 880 2490 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2490 0 0 {name=M3IP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2460 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 2520 0 1 {name=l282 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1120 2490 0 0 {name=l283 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1160 2490 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=M3SNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 1 {name=l285 sig_type=std_logic lab=s3}
C {lab_pin.sym} 320 2630 0 1 {name=l286 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2600 0 0 {name=l287 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 2600 0 1 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2600 0 0 {name=M3SNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2570 0 1 {name=l289 sig_type=std_logic lab=s3}
C {lab_pin.sym} 600 2630 0 1 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2600 0 0 {name=l291 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 600 2600 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2600 0 0 {name=M3SPA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2570 0 1 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2630 0 1 {name=l294 sig_type=std_logic lab=M3S_x}
C {lab_pin.sym} 840 2600 0 0 {name=l295 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 880 2600 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2600 0 0 {name=M3SPB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2570 0 1 {name=l297 sig_type=std_logic lab=M3S_x}
C {lab_pin.sym} 1160 2630 0 1 {name=l298 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1120 2600 0 0 {name=l299 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1160 2600 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2710 0 0 {name=M3XNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2680 0 1 {name=l301 sig_type=std_logic lab=x3}
C {lab_pin.sym} 320 2740 0 1 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2710 0 0 {name=l303 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 2710 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 2710 0 0 {name=M3XNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 2680 0 1 {name=l305 sig_type=std_logic lab=x3}
C {lab_pin.sym} 600 2740 0 1 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2710 0 0 {name=l307 sig_type=std_logic lab=t3}
C {lab_pin.sym} 600 2710 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2710 0 0 {name=M3XPA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2680 0 1 {name=l309 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2740 0 1 {name=l310 sig_type=std_logic lab=M3X_x}
C {lab_pin.sym} 840 2710 0 0 {name=l311 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 880 2710 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2710 0 0 {name=M3XPB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2680 0 1 {name=l313 sig_type=std_logic lab=M3X_x}
C {lab_pin.sym} 1160 2740 0 1 {name=l314 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1120 2710 0 0 {name=l315 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1160 2710 0 1 {name=l316 sig_type=std_logic lab=vdd}
T {bit 4: 16 LSB plates a side, A samples vcm, B samples vss} 260 2820 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 300 2880 0 0 {name=C4A0 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2850 0 0 {name=l317 sig_type=std_logic lab=a4}
C {lab_pin.sym} 300 2910 0 0 {name=l318 sig_type=std_logic lab=vss}
T {one LSB plate an instance, matched to C0A0} 330 2890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 2880 0 0 {name=C4B0 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 2850 0 0 {name=l319 sig_type=std_logic lab=b4}
C {lab_pin.sym} 580 2910 0 0 {name=l320 sig_type=std_logic lab=vss}
T {matched to C0A0} 610 2890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 860 2880 0 0 {name=C4A1 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 2850 0 0 {name=l321 sig_type=std_logic lab=a4}
C {lab_pin.sym} 860 2910 0 0 {name=l322 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 2880 0 0 {name=C4B1 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2850 0 0 {name=l323 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1140 2910 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2990 0 0 {name=C4A2 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2960 0 0 {name=l325 sig_type=std_logic lab=a4}
C {lab_pin.sym} 300 3020 0 0 {name=l326 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 2990 0 0 {name=C4B2 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 2960 0 0 {name=l327 sig_type=std_logic lab=b4}
C {lab_pin.sym} 580 3020 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 2990 0 0 {name=C4A3 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 2960 0 0 {name=l329 sig_type=std_logic lab=a4}
C {lab_pin.sym} 860 3020 0 0 {name=l330 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 2990 0 0 {name=C4B3 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2960 0 0 {name=l331 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1140 3020 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 3100 0 0 {name=C4A4 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3070 0 0 {name=l333 sig_type=std_logic lab=a4}
C {lab_pin.sym} 300 3130 0 0 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 3100 0 0 {name=C4B4 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 3070 0 0 {name=l335 sig_type=std_logic lab=b4}
C {lab_pin.sym} 580 3130 0 0 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 3100 0 0 {name=C4A5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 3070 0 0 {name=l337 sig_type=std_logic lab=a4}
C {lab_pin.sym} 860 3130 0 0 {name=l338 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 3100 0 0 {name=C4B5 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 3070 0 0 {name=l339 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1140 3130 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 3210 0 0 {name=C4A6 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3180 0 0 {name=l341 sig_type=std_logic lab=a4}
C {lab_pin.sym} 300 3240 0 0 {name=l342 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 3210 0 0 {name=C4B6 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 3180 0 0 {name=l343 sig_type=std_logic lab=b4}
C {lab_pin.sym} 580 3240 0 0 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 3210 0 0 {name=C4A7 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 3180 0 0 {name=l345 sig_type=std_logic lab=a4}
C {lab_pin.sym} 860 3240 0 0 {name=l346 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 3210 0 0 {name=C4B7 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 3180 0 0 {name=l347 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1140 3240 0 0 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 3320 0 0 {name=C4A8 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3290 0 0 {name=l349 sig_type=std_logic lab=a4}
C {lab_pin.sym} 300 3350 0 0 {name=l350 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 3320 0 0 {name=C4B8 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 3290 0 0 {name=l351 sig_type=std_logic lab=b4}
C {lab_pin.sym} 580 3350 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 3320 0 0 {name=C4A9 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 3290 0 0 {name=l353 sig_type=std_logic lab=a4}
C {lab_pin.sym} 860 3350 0 0 {name=l354 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 3320 0 0 {name=C4B9 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 3290 0 0 {name=l355 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1140 3350 0 0 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 3430 0 0 {name=C4A10 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3400 0 0 {name=l357 sig_type=std_logic lab=a4}
C {lab_pin.sym} 300 3460 0 0 {name=l358 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 3430 0 0 {name=C4B10 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 3400 0 0 {name=l359 sig_type=std_logic lab=b4}
C {lab_pin.sym} 580 3460 0 0 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 3430 0 0 {name=C4A11 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 3400 0 0 {name=l361 sig_type=std_logic lab=a4}
C {lab_pin.sym} 860 3460 0 0 {name=l362 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 3430 0 0 {name=C4B11 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 3400 0 0 {name=l363 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1140 3460 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 3540 0 0 {name=C4A12 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3510 0 0 {name=l365 sig_type=std_logic lab=a4}
C {lab_pin.sym} 300 3570 0 0 {name=l366 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 3540 0 0 {name=C4B12 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 3510 0 0 {name=l367 sig_type=std_logic lab=b4}
C {lab_pin.sym} 580 3570 0 0 {name=l368 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 3540 0 0 {name=C4A13 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 3510 0 0 {name=l369 sig_type=std_logic lab=a4}
C {lab_pin.sym} 860 3570 0 0 {name=l370 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 3540 0 0 {name=C4B13 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 3510 0 0 {name=l371 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1140 3570 0 0 {name=l372 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 3650 0 0 {name=C4A14 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3620 0 0 {name=l373 sig_type=std_logic lab=a4}
C {lab_pin.sym} 300 3680 0 0 {name=l374 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 3650 0 0 {name=C4B14 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 3620 0 0 {name=l375 sig_type=std_logic lab=b4}
C {lab_pin.sym} 580 3680 0 0 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 3650 0 0 {name=C4A15 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 3620 0 0 {name=l377 sig_type=std_logic lab=a4}
C {lab_pin.sym} 860 3680 0 0 {name=l378 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 3650 0 0 {name=C4B15 model=cap_cmim w=1.16e-6 l=1.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 3620 0 0 {name=l379 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1140 3680 0 0 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3760 0 0 {name=M4A1 l=0.13u w=4.80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3730 0 1 {name=l381 sig_type=std_logic lab=a4}
C {lab_pin.sym} 320 3790 0 1 {name=l382 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 3760 0 0 {name=l383 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 320 3760 0 1 {name=l384 sig_type=std_logic lab=vss}
T {32 fingers of 0.15 um: 16 times the LSB switch} 340 3770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 3760 0 0 {name=M4B1 l=0.13u w=4.80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 3730 0 1 {name=l385 sig_type=std_logic lab=b4}
C {lab_pin.sym} 600 3790 0 1 {name=l386 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 3760 0 0 {name=l387 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 600 3760 0 1 {name=l388 sig_type=std_logic lab=vss}
T {matched to M4A1} 620 3770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 3760 0 0 {name=M4AS l=0.13u w=4.80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3730 0 1 {name=l389 sig_type=std_logic lab=a4}
C {lab_pin.sym} 880 3790 0 1 {name=l390 sig_type=std_logic lab=outp}
C {lab_pin.sym} 840 3760 0 0 {name=l391 sig_type=std_logic lab=s4}
C {lab_pin.sym} 880 3760 0 1 {name=l392 sig_type=std_logic lab=vss}
T {straight, matched to M4A1} 900 3770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 3760 0 0 {name=M4BS l=0.13u w=4.80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 3730 0 1 {name=l393 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1160 3790 0 1 {name=l394 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 3760 0 0 {name=l395 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1160 3760 0 1 {name=l396 sig_type=std_logic lab=vss}
T {straight, matched to M4A1} 1180 3770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3870 0 0 {name=M4AX l=0.13u w=4.80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3840 0 1 {name=l397 sig_type=std_logic lab=a4}
C {lab_pin.sym} 320 3900 0 1 {name=l398 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 3870 0 0 {name=l399 sig_type=std_logic lab=x4}
C {lab_pin.sym} 320 3870 0 1 {name=l400 sig_type=std_logic lab=vss}
T {crossed, matched to M4A1} 340 3880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 3870 0 0 {name=M4BX l=0.13u w=4.80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 3840 0 1 {name=l401 sig_type=std_logic lab=b4}
C {lab_pin.sym} 600 3900 0 1 {name=l402 sig_type=std_logic lab=outp}
C {lab_pin.sym} 560 3870 0 0 {name=l403 sig_type=std_logic lab=x4}
C {lab_pin.sym} 600 3870 0 1 {name=l404 sig_type=std_logic lab=vss}
T {crossed, matched to M4A1} 620 3880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 3870 0 0 {name=M4IN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3840 0 1 {name=l405 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 880 3900 0 1 {name=l406 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 3870 0 0 {name=l407 sig_type=std_logic lab=t4}
C {lab_pin.sym} 880 3870 0 1 {name=l408 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 3870 0 0 {name=M4IP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 3840 0 1 {name=l409 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 3900 0 1 {name=l410 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1120 3870 0 0 {name=l411 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1160 3870 0 1 {name=l412 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3980 0 0 {name=M4SNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3950 0 1 {name=l413 sig_type=std_logic lab=s4}
C {lab_pin.sym} 320 4010 0 1 {name=l414 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 3980 0 0 {name=l415 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 3980 0 1 {name=l416 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 3980 0 0 {name=M4SNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 3950 0 1 {name=l417 sig_type=std_logic lab=s4}
C {lab_pin.sym} 600 4010 0 1 {name=l418 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 3980 0 0 {name=l419 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 600 3980 0 1 {name=l420 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 3980 0 0 {name=M4SPA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 3950 0 1 {name=l421 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 4010 0 1 {name=l422 sig_type=std_logic lab=M4S_x}
C {lab_pin.sym} 840 3980 0 0 {name=l423 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 880 3980 0 1 {name=l424 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 3980 0 0 {name=M4SPB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 3950 0 1 {name=l425 sig_type=std_logic lab=M4S_x}
C {lab_pin.sym} 1160 4010 0 1 {name=l426 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1120 3980 0 0 {name=l427 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1160 3980 0 1 {name=l428 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4090 0 0 {name=M4XNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4060 0 1 {name=l429 sig_type=std_logic lab=x4}
C {lab_pin.sym} 320 4120 0 1 {name=l430 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 4090 0 0 {name=l431 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 4090 0 1 {name=l432 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 4090 0 0 {name=M4XNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 4060 0 1 {name=l433 sig_type=std_logic lab=x4}
C {lab_pin.sym} 600 4120 0 1 {name=l434 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 4090 0 0 {name=l435 sig_type=std_logic lab=t4}
C {lab_pin.sym} 600 4090 0 1 {name=l436 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 4090 0 0 {name=M4XPA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 4060 0 1 {name=l437 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 4120 0 1 {name=l438 sig_type=std_logic lab=M4X_x}
C {lab_pin.sym} 840 4090 0 0 {name=l439 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 880 4090 0 1 {name=l440 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 4090 0 0 {name=M4XPB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 4060 0 1 {name=l441 sig_type=std_logic lab=M4X_x}
C {lab_pin.sym} 1160 4120 0 1 {name=l442 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1120 4090 0 0 {name=l443 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1160 4090 0 1 {name=l444 sig_type=std_logic lab=vdd}
