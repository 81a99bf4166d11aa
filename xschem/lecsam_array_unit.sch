v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lecsam_array_unit} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=sp}
C {ipin.sym} 0 -180 0 0 {name=p2 lab=sn}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=phi1}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=phi1b}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=phi2b}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=pb}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=outp}
C {iopin.sym} 0 -60 0 0 {name=p8 lab=outn}
C {iopin.sym} 0 -40 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 -20 0 0 {name=p10 lab=vss}
T {unit capacitors, top plate on the switch side} 260 -60 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l1 sig_type=std_logic lab=cp}
C {lab_pin.sym} 300 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {Ci = 100 fF: 8.16 um square at 1.5 fF/um2} 330 10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 0 0 0 {name=C2 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l3 sig_type=std_logic lab=cn}
C {lab_pin.sym} 580 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {matched to C1} 610 10 0 0 0.15 0.15 {}
T {sampling gates in phase 1} 260 110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 170 0 0 {name=M1 l=0.13u w=8.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 140 0 1 {name=l5 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 200 0 1 {name=l6 sig_type=std_logic lab=cp}
C {lab_pin.sym} 280 170 0 0 {name=l7 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 320 170 0 1 {name=l8 sig_type=std_logic lab=vss}
T {8.5 um, one finger: 1.0 kohm at 0.45 V and 2.4 kohm at 0.50 V (ss, -40 C, 1.08 V). More width loads the 200 ohm driver with more junction and channel than it saves, and a taller finger comes within 1 um of the PMOS row's buried layer (NBL.e)} 340 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 170 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 140 0 1 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 600 200 0 1 {name=l10 sig_type=std_logic lab=cp}
C {lab_pin.sym} 560 170 0 0 {name=l11 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 600 170 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {left at 2 um: above 1 Mohm up to 0.50 V at slow, so it helps only at tt and fast} 620 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 170 0 0 {name=M3 l=0.13u w=8.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 140 0 1 {name=l13 sig_type=std_logic lab=sn}
C {lab_pin.sym} 880 200 0 1 {name=l14 sig_type=std_logic lab=cn}
C {lab_pin.sym} 840 170 0 0 {name=l15 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 880 170 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matched to M1} 900 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 170 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 140 0 1 {name=l17 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1160 200 0 1 {name=l18 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1120 170 0 0 {name=l19 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1160 170 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matched to M2} 1180 180 0 0 0.15 0.15 {}
T {half-size dummies on the capacitor side} 260 280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=M5 l=0.13u w=4.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l21 sig_type=std_logic lab=cp}
C {lab_pin.sym} 320 370 0 1 {name=l22 sig_type=std_logic lab=cp}
C {lab_pin.sym} 280 340 0 0 {name=l23 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 320 340 0 1 {name=l24 sig_type=std_logic lab=vss}
T {half of M1: takes back the channel charge of M1} 340 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 340 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 310 0 1 {name=l25 sig_type=std_logic lab=cp}
C {lab_pin.sym} 600 370 0 1 {name=l26 sig_type=std_logic lab=cp}
C {lab_pin.sym} 560 340 0 0 {name=l27 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 600 340 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {half width: takes back the channel charge of M2} 620 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 340 0 0 {name=M7 l=0.13u w=4.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 310 0 1 {name=l29 sig_type=std_logic lab=cn}
C {lab_pin.sym} 880 370 0 1 {name=l30 sig_type=std_logic lab=cn}
C {lab_pin.sym} 840 340 0 0 {name=l31 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 880 340 0 1 {name=l32 sig_type=std_logic lab=vss}
T {matched to M5} 900 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 340 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 310 0 1 {name=l33 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1160 370 0 1 {name=l34 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1120 340 0 0 {name=l35 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1160 340 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matched to M6} 1180 350 0 0 0.15 0.15 {}
T {polarity gating: straight = phi2 and p, crossed = phi2 and not p} 260 450 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 510 0 0 {name=M9N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 480 0 1 {name=l37 sig_type=std_logic lab=p}
C {lab_pin.sym} 320 540 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 510 0 0 {name=l39 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 510 0 1 {name=l40 sig_type=std_logic lab=vss}
T {drives one NOR input} 340 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 510 0 0 {name=M9P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 480 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 540 0 1 {name=l42 sig_type=std_logic lab=p}
C {lab_pin.sym} 560 510 0 0 {name=l43 sig_type=std_logic lab=pb}
C {lab_pin.sym} 600 510 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 510 0 0 {name=M10NA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 480 0 1 {name=l45 sig_type=std_logic lab=gs}
C {lab_pin.sym} 880 540 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 510 0 0 {name=l47 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 880 510 0 1 {name=l48 sig_type=std_logic lab=vss}
T {2 um: pulls two 6 um share gates and the gs track below threshold before phi1 rises at fast (0.5 um left no gap at ff, 1.32 V, 85 C)} 900 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 510 0 0 {name=M10NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 480 0 1 {name=l49 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1160 540 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 510 0 0 {name=l51 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1160 510 0 1 {name=l52 sig_type=std_logic lab=vss}
T {0.5 um: only holds gs low, since pb changes in phase 1 while phi2b already pulls gs down} 1180 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 620 0 0 {name=M10PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 590 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 650 0 1 {name=l54 sig_type=std_logic lab=M10_x}
C {lab_pin.sym} 280 620 0 0 {name=l55 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 620 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 620 0 0 {name=M10PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 590 0 1 {name=l57 sig_type=std_logic lab=M10_x}
C {lab_pin.sym} 600 650 0 1 {name=l58 sig_type=std_logic lab=gs}
C {lab_pin.sym} 560 620 0 0 {name=l59 sig_type=std_logic lab=pb}
C {lab_pin.sym} 600 620 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 620 0 0 {name=M11NA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 590 0 1 {name=l61 sig_type=std_logic lab=gx}
C {lab_pin.sym} 880 650 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 620 0 0 {name=l63 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 880 620 0 1 {name=l64 sig_type=std_logic lab=vss}
T {matched to M10NA: same load on gx} 900 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 620 0 0 {name=M11NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 590 0 1 {name=l65 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1160 650 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 620 0 0 {name=l67 sig_type=std_logic lab=p}
C {lab_pin.sym} 1160 620 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 730 0 0 {name=M11PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 700 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 760 0 1 {name=l70 sig_type=std_logic lab=M11_x}
C {lab_pin.sym} 280 730 0 0 {name=l71 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 320 730 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 730 0 0 {name=M11PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 700 0 1 {name=l73 sig_type=std_logic lab=M11_x}
C {lab_pin.sym} 600 760 0 1 {name=l74 sig_type=std_logic lab=gx}
C {lab_pin.sym} 560 730 0 0 {name=l75 sig_type=std_logic lab=p}
C {lab_pin.sym} 600 730 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {share switches in phase 2} 260 840 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M12 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l77 sig_type=std_logic lab=cp}
C {lab_pin.sym} 320 930 0 1 {name=l78 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 900 0 0 {name=l79 sig_type=std_logic lab=gs}
C {lab_pin.sym} 320 900 0 1 {name=l80 sig_type=std_logic lab=vss}
T {6 um: 1.6 kohm at 0.45 V and 4.2 kohm at 0.50 V (ss, -40 C, 1.08 V)} 340 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 900 0 0 {name=M13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l81 sig_type=std_logic lab=cn}
C {lab_pin.sym} 600 930 0 1 {name=l82 sig_type=std_logic lab=outn}
C {lab_pin.sym} 560 900 0 0 {name=l83 sig_type=std_logic lab=gs}
C {lab_pin.sym} 600 900 0 1 {name=l84 sig_type=std_logic lab=vss}
T {matched to M12} 620 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 900 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 870 0 1 {name=l85 sig_type=std_logic lab=cp}
C {lab_pin.sym} 880 930 0 1 {name=l86 sig_type=std_logic lab=outn}
C {lab_pin.sym} 840 900 0 0 {name=l87 sig_type=std_logic lab=gx}
C {lab_pin.sym} 880 900 0 1 {name=l88 sig_type=std_logic lab=vss}
T {crossed copy of M12} 900 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 900 0 0 {name=M15 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 870 0 1 {name=l89 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1160 930 0 1 {name=l90 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 900 0 0 {name=l91 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1160 900 0 1 {name=l92 sig_type=std_logic lab=vss}
T {crossed copy of M13} 1180 910 0 0 0.15 0.15 {}
