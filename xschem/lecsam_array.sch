v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lecsam_array} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=sp}
C {ipin.sym} 0 -180 0 0 {name=p2 lab=sn}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=phi1}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=phi1b}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=phi2b}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=pb1}
C {ipin.sym} 0 -80 0 0 {name=p7 lab=pb2}
C {ipin.sym} 0 -60 0 0 {name=p8 lab=pb3}
C {ipin.sym} 0 -40 0 0 {name=p9 lab=pb4}
C {ipin.sym} 0 -20 0 0 {name=p10 lab=pb5}
C {ipin.sym} 0 0 0 0 {name=p11 lab=pb6}
C {ipin.sym} 0 20 0 0 {name=p12 lab=pb7}
C {ipin.sym} 0 40 0 0 {name=p13 lab=pb8}
C {ipin.sym} 0 60 0 0 {name=p14 lab=pb9}
C {ipin.sym} 0 80 0 0 {name=p15 lab=pb10}
C {ipin.sym} 0 100 0 0 {name=p16 lab=pb11}
C {ipin.sym} 0 120 0 0 {name=p17 lab=pb12}
C {ipin.sym} 0 140 0 0 {name=p18 lab=pb13}
C {ipin.sym} 0 160 0 0 {name=p19 lab=pb14}
C {ipin.sym} 0 180 0 0 {name=p20 lab=pb15}
C {iopin.sym} 0 200 0 0 {name=p21 lab=outp}
C {iopin.sym} 0 220 0 0 {name=p22 lab=outn}
C {iopin.sym} 0 240 0 0 {name=p23 lab=vdd}
C {iopin.sym} 0 260 0 0 {name=p24 lab=vss}
T {fifteen equal units, unit i straight when p_i is set} 260 -60 0 0 0.35 0.35 {}
C {lecsam_array_unit.sym} 300 0 0 0 {name=xu1}
C {lab_pin.sym} 220 -100 0 0 {name=l1 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 -80 0 0 {name=l2 sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 -60 0 0 {name=l3 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 220 -40 0 0 {name=l4 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 220 -20 0 0 {name=l5 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 380 -100 0 1 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 -80 0 1 {name=l8 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 -60 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -40 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 580 110 0 0 {name=xu2}
C {lab_pin.sym} 500 10 0 0 {name=l11 sig_type=std_logic lab=sp}
C {lab_pin.sym} 500 30 0 0 {name=l12 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 50 0 0 {name=l13 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 500 70 0 0 {name=l14 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 500 90 0 0 {name=l15 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 500 110 0 0 {name=l16 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 660 10 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 660 30 0 1 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 50 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 70 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 860 220 0 0 {name=xu3}
C {lab_pin.sym} 780 120 0 0 {name=l21 sig_type=std_logic lab=sp}
C {lab_pin.sym} 780 140 0 0 {name=l22 sig_type=std_logic lab=sn}
C {lab_pin.sym} 780 160 0 0 {name=l23 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 780 180 0 0 {name=l24 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 780 200 0 0 {name=l25 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 780 220 0 0 {name=l26 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 940 120 0 1 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 140 0 1 {name=l28 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 160 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 180 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 1140 330 0 0 {name=xu4}
C {lab_pin.sym} 1060 230 0 0 {name=l31 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1060 250 0 0 {name=l32 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1060 270 0 0 {name=l33 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1060 290 0 0 {name=l34 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1060 310 0 0 {name=l35 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1060 330 0 0 {name=l36 sig_type=std_logic lab=pb4}
C {lab_pin.sym} 1220 230 0 1 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 250 0 1 {name=l38 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 290 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 300 550 0 0 {name=xu5}
C {lab_pin.sym} 220 450 0 0 {name=l41 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 470 0 0 {name=l42 sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 490 0 0 {name=l43 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 220 510 0 0 {name=l44 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 220 530 0 0 {name=l45 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 220 550 0 0 {name=l46 sig_type=std_logic lab=pb5}
C {lab_pin.sym} 380 450 0 1 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 470 0 1 {name=l48 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 490 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 510 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 580 660 0 0 {name=xu6}
C {lab_pin.sym} 500 560 0 0 {name=l51 sig_type=std_logic lab=sp}
C {lab_pin.sym} 500 580 0 0 {name=l52 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 600 0 0 {name=l53 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 500 620 0 0 {name=l54 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 500 640 0 0 {name=l55 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 500 660 0 0 {name=l56 sig_type=std_logic lab=pb6}
C {lab_pin.sym} 660 560 0 1 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 660 580 0 1 {name=l58 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 600 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 620 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 860 770 0 0 {name=xu7}
C {lab_pin.sym} 780 670 0 0 {name=l61 sig_type=std_logic lab=sp}
C {lab_pin.sym} 780 690 0 0 {name=l62 sig_type=std_logic lab=sn}
C {lab_pin.sym} 780 710 0 0 {name=l63 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 780 730 0 0 {name=l64 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 780 750 0 0 {name=l65 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 780 770 0 0 {name=l66 sig_type=std_logic lab=pb7}
C {lab_pin.sym} 940 670 0 1 {name=l67 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 690 0 1 {name=l68 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 710 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 730 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 1140 880 0 0 {name=xu8}
C {lab_pin.sym} 1060 780 0 0 {name=l71 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1060 800 0 0 {name=l72 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1060 820 0 0 {name=l73 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1060 840 0 0 {name=l74 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1060 860 0 0 {name=l75 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1060 880 0 0 {name=l76 sig_type=std_logic lab=pb8}
C {lab_pin.sym} 1220 780 0 1 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 800 0 1 {name=l78 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 820 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 840 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 300 1100 0 0 {name=xu9}
C {lab_pin.sym} 220 1000 0 0 {name=l81 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 1020 0 0 {name=l82 sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 1040 0 0 {name=l83 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 220 1060 0 0 {name=l84 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 220 1080 0 0 {name=l85 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 220 1100 0 0 {name=l86 sig_type=std_logic lab=pb9}
C {lab_pin.sym} 380 1000 0 1 {name=l87 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 1020 0 1 {name=l88 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 1040 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1060 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 580 1210 0 0 {name=xu10}
C {lab_pin.sym} 500 1110 0 0 {name=l91 sig_type=std_logic lab=sp}
C {lab_pin.sym} 500 1130 0 0 {name=l92 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 1150 0 0 {name=l93 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 500 1170 0 0 {name=l94 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 500 1190 0 0 {name=l95 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 500 1210 0 0 {name=l96 sig_type=std_logic lab=pb10}
C {lab_pin.sym} 660 1110 0 1 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 660 1130 0 1 {name=l98 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 1150 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1170 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 860 1320 0 0 {name=xu11}
C {lab_pin.sym} 780 1220 0 0 {name=l101 sig_type=std_logic lab=sp}
C {lab_pin.sym} 780 1240 0 0 {name=l102 sig_type=std_logic lab=sn}
C {lab_pin.sym} 780 1260 0 0 {name=l103 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 780 1280 0 0 {name=l104 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 780 1300 0 0 {name=l105 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 780 1320 0 0 {name=l106 sig_type=std_logic lab=pb11}
C {lab_pin.sym} 940 1220 0 1 {name=l107 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 1240 0 1 {name=l108 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 1260 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1280 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 1140 1430 0 0 {name=xu12}
C {lab_pin.sym} 1060 1330 0 0 {name=l111 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1060 1350 0 0 {name=l112 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1060 1370 0 0 {name=l113 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1060 1390 0 0 {name=l114 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1060 1410 0 0 {name=l115 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1060 1430 0 0 {name=l116 sig_type=std_logic lab=pb12}
C {lab_pin.sym} 1220 1330 0 1 {name=l117 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 1350 0 1 {name=l118 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 1370 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1390 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 300 1650 0 0 {name=xu13}
C {lab_pin.sym} 220 1550 0 0 {name=l121 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 1570 0 0 {name=l122 sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 1590 0 0 {name=l123 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 220 1610 0 0 {name=l124 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 220 1630 0 0 {name=l125 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 220 1650 0 0 {name=l126 sig_type=std_logic lab=pb13}
C {lab_pin.sym} 380 1550 0 1 {name=l127 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 1570 0 1 {name=l128 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 1590 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1610 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 580 1760 0 0 {name=xu14}
C {lab_pin.sym} 500 1660 0 0 {name=l131 sig_type=std_logic lab=sp}
C {lab_pin.sym} 500 1680 0 0 {name=l132 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 1700 0 0 {name=l133 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 500 1720 0 0 {name=l134 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 500 1740 0 0 {name=l135 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 500 1760 0 0 {name=l136 sig_type=std_logic lab=pb14}
C {lab_pin.sym} 660 1660 0 1 {name=l137 sig_type=std_logic lab=outp}
C {lab_pin.sym} 660 1680 0 1 {name=l138 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 1700 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1720 0 1 {name=l140 sig_type=std_logic lab=vss}
C {lecsam_array_unit.sym} 860 1870 0 0 {name=xu15}
C {lab_pin.sym} 780 1770 0 0 {name=l141 sig_type=std_logic lab=sp}
C {lab_pin.sym} 780 1790 0 0 {name=l142 sig_type=std_logic lab=sn}
C {lab_pin.sym} 780 1810 0 0 {name=l143 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 780 1830 0 0 {name=l144 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 780 1850 0 0 {name=l145 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 780 1870 0 0 {name=l146 sig_type=std_logic lab=pb15}
C {lab_pin.sym} 940 1770 0 1 {name=l147 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 1790 0 1 {name=l148 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 1810 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1830 0 1 {name=l150 sig_type=std_logic lab=vss}
T {retained output pair, 45 unit values per side as five plates of 9} 260 2090 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 300 2150 0 0 {name=Cp0 model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2120 0 0 {name=l151 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 2180 0 0 {name=l152 sig_type=std_logic lab=vss}
T {28.9 um, 1.25 pF: 9 unit values of 139 fF, each the 100 fF plate and the switch junction and overlap on it, so a = 0.75} 330 2160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 580 2150 0 0 {name=Cp1 model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 2120 0 0 {name=l153 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 2180 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 2150 0 0 {name=Cp2 model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 2120 0 0 {name=l155 sig_type=std_logic lab=outp}
C {lab_pin.sym} 860 2180 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 2150 0 0 {name=Cp3 model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2120 0 0 {name=l157 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1140 2180 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2260 0 0 {name=Cp4 model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2230 0 0 {name=l159 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 2290 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 2260 0 0 {name=Cn0 model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 2230 0 0 {name=l161 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 2290 0 0 {name=l162 sig_type=std_logic lab=vss}
T {matched to Cp0} 610 2270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 860 2260 0 0 {name=Cn1 model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 2230 0 0 {name=l163 sig_type=std_logic lab=outn}
C {lab_pin.sym} 860 2290 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 2260 0 0 {name=Cn2 model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 2230 0 0 {name=l165 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 2290 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2370 0 0 {name=Cn3 model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2340 0 0 {name=l167 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 2400 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 580 2370 0 0 {name=Cn4 model=cap_cmim w=28.9e-6 l=28.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 2340 0 0 {name=l169 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 2400 0 0 {name=l170 sig_type=std_logic lab=vss}
