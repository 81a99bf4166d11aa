v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=ip}
C {lab_pin.sym} -200 -600 0 0 {name=l1 sig_type=std_logic lab=ip}
C {iopin.sym} -200 -560 0 0 {name=p2 lab=in}
C {lab_pin.sym} -200 -560 0 0 {name=l2 sig_type=std_logic lab=in}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=chop}
C {lab_pin.sym} -200 -520 0 1 {name=l3 sig_type=std_logic lab=chop}
C {iopin.sym} -200 -480 0 0 {name=p4 lab=op}
C {lab_pin.sym} -200 -480 0 0 {name=l4 sig_type=std_logic lab=op}
C {iopin.sym} -200 -440 0 0 {name=p5 lab=on}
C {lab_pin.sym} -200 -440 0 0 {name=l5 sig_type=std_logic lab=on}
C {iopin.sym} -200 -400 0 0 {name=p6 lab=vdd}
C {lab_pin.sym} -200 -400 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {iopin.sym} -200 -360 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -200 -360 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=chopb}
T {wide: unequal Ron under the strobe kick stays below 0.1 mV} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l12 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 200 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=chop}
T {small: nearly off at 0.34 V, adds little load} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.13u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l16 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l17 sig_type=std_logic lab=on}
C {lab_pin.sym} 320 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=chopb}
T {matches M1} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l20 sig_type=std_logic lab=on}
C {lab_pin.sym} 320 230 0 1 {name=l21 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 200 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l23 sig_type=std_logic lab=chop}
T {matches M2} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M5 l=0.13u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l24 sig_type=std_logic lab=ip}
C {lab_pin.sym} 620 30 0 1 {name=l25 sig_type=std_logic lab=on}
C {lab_pin.sym} 620 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l27 sig_type=std_logic lab=chop}
T {matches M1} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l28 sig_type=std_logic lab=on}
C {lab_pin.sym} 620 230 0 1 {name=l29 sig_type=std_logic lab=ip}
C {lab_pin.sym} 620 200 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l31 sig_type=std_logic lab=chopb}
T {matches M2} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M7 l=0.13u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l32 sig_type=std_logic lab=in}
C {lab_pin.sym} 920 30 0 1 {name=l33 sig_type=std_logic lab=op}
C {lab_pin.sym} 920 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l35 sig_type=std_logic lab=chop}
T {matches M1} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l36 sig_type=std_logic lab=op}
C {lab_pin.sym} 920 230 0 1 {name=l37 sig_type=std_logic lab=in}
C {lab_pin.sym} 920 200 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l39 sig_type=std_logic lab=chopb}
T {matches M2} 940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l41 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 1320 0 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l43 sig_type=std_logic lab=chop}
T {static control, minimum inverter} 1340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l44 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 1320 230 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l47 sig_type=std_logic lab=chop}
T {estimated wire loads, Metal1 at 0.15 fF/um} -40 350 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 0 450 0 0 {name=C1 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 0 420 0 0 {name=l100 sig_type=std_logic lab=ip}
C {lab_pin.sym} 0 480 0 0 {name=l101 sig_type=std_logic lab=vss}
T {output pair over four switches, 30 um} 30 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 280 450 0 0 {name=C2 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 280 420 0 0 {name=l102 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 480 0 0 {name=l103 sig_type=std_logic lab=vss}
T {matches C1} 310 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 560 450 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 420 0 0 {name=l104 sig_type=std_logic lab=op}
C {lab_pin.sym} 560 480 0 0 {name=l105 sig_type=std_logic lab=vss}
T {to the comparator inputs, 20 um} 590 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 840 450 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 420 0 0 {name=l106 sig_type=std_logic lab=on}
C {lab_pin.sym} 840 480 0 0 {name=l107 sig_type=std_logic lab=vss}
T {matches C3} 870 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 560 0 0 {name=C5 model=cparasitic C=4.5f spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l108 sig_type=std_logic lab=chop}
C {lab_pin.sym} 0 590 0 0 {name=l109 sig_type=std_logic lab=vss}
T {chop from the logic over the gates, 30 um} 30 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 280 560 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l110 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 280 590 0 0 {name=l111 sig_type=std_logic lab=vss}
T {inverter to four gates, 20 um} 310 570 0 0 0.15 0.15 {}
