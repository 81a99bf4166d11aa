v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lecsam_clkgen} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 -180 0 0 {name=p2 lab=comp_en}
C {opin.sym} 0 -160 0 0 {name=p3 lab=phi1}
C {opin.sym} 0 -140 0 0 {name=p4 lab=phi1b}
C {opin.sym} 0 -120 0 0 {name=p5 lab=phi2}
C {opin.sym} 0 -100 0 0 {name=p6 lab=phi2b}
C {opin.sym} 0 -80 0 0 {name=p7 lab=strobeb}
C {iopin.sym} 0 -60 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 -40 0 0 {name=p9 lab=vss}
T {clock complement} 260 -60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {small: drives one NAND input} 340 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=M1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=l6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 560 0 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 600 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {non-overlap pair, phi1 = clk and phi2b, phi2 = clkb and phi1b} 260 110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 170 0 0 {name=M2NA l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 140 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 200 0 1 {name=l10 sig_type=std_logic lab=M2_x}
C {lab_pin.sym} 280 170 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 170 0 1 {name=l12 sig_type=std_logic lab=vss}
T {drives the 20/40 um phi1 driver} 340 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 170 0 0 {name=M2NB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 140 0 1 {name=l13 sig_type=std_logic lab=M2_x}
C {lab_pin.sym} 600 200 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 170 0 0 {name=l15 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 600 170 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 170 0 0 {name=M2PA l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 140 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 200 0 1 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 840 170 0 0 {name=l19 sig_type=std_logic lab=clk}
C {lab_pin.sym} 880 170 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 170 0 0 {name=M2PB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 140 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 200 0 1 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 170 0 0 {name=l23 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1160 170 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=M3NA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 310 0 1 {name=l26 sig_type=std_logic lab=M3_x}
C {lab_pin.sym} 280 280 0 0 {name=l27 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 280 0 1 {name=l28 sig_type=std_logic lab=vss}
T {phi2 NAND: drives the small phi2 driver only} 340 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 280 0 0 {name=M3NB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 250 0 1 {name=l29 sig_type=std_logic lab=M3_x}
C {lab_pin.sym} 600 310 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 280 0 0 {name=l31 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 600 280 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 280 0 0 {name=M3PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 250 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 310 0 1 {name=l34 sig_type=std_logic lab=n2}
C {lab_pin.sym} 840 280 0 0 {name=l35 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 880 280 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 280 0 0 {name=M3PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 250 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 310 0 1 {name=l38 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 280 0 0 {name=l39 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1160 280 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {phi1 and phi1b drivers: gates of 30 sampling switches and their dummies, and 0.26 to 0.36 pF of extracted array wiring} 260 390 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=M4N l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l41 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 320 480 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 450 0 0 {name=l43 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 450 0 1 {name=l44 sig_type=std_logic lab=vss}
T {20/40 um: 236 ps rise and 218 ps fall (10 to 90 %) at slow on the drawn array, where 10/20 um took 311 ps with the 2 um switches} 340 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 450 0 0 {name=M4P l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 420 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 480 0 1 {name=l46 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 560 450 0 0 {name=l47 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 450 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 450 0 0 {name=M5N l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 420 0 1 {name=l49 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 880 480 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 450 0 0 {name=l51 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 880 450 0 1 {name=l52 sig_type=std_logic lab=vss}
T {16/32 um: 212 and 201 ps at slow; this edge also sets the non-overlap} 900 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 450 0 0 {name=M5P l=0.13u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 420 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 480 0 1 {name=l54 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 1120 450 0 0 {name=l55 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1160 450 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {phi2 and phi2b drivers: phi2b drives 40 NOR inputs, phi2 only the latches} 260 560 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 620 0 0 {name=M6N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 590 0 1 {name=l57 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 320 650 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 620 0 0 {name=l59 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 620 0 1 {name=l60 sig_type=std_logic lab=vss}
T {phi2 feeds the word latches and the phi2b driver only} 340 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 620 0 0 {name=M6P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 590 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 650 0 1 {name=l62 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 560 620 0 0 {name=l63 sig_type=std_logic lab=n2}
C {lab_pin.sym} 600 620 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 620 0 0 {name=M7N l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 590 0 1 {name=l65 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 880 650 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 620 0 0 {name=l67 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 880 620 0 1 {name=l68 sig_type=std_logic lab=vss}
T {40 NOR inputs and 0.32 pF of extracted array wiring: 380 ps rise and 350 ps fall at slow} 900 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 620 0 0 {name=M7P l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 590 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 650 0 1 {name=l70 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1120 620 0 0 {name=l71 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1160 620 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {comparator strobe: low during phi1 while comp_en is high} 260 730 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 790 0 0 {name=M8NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 760 0 1 {name=l73 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 320 820 0 1 {name=l74 sig_type=std_logic lab=M8_x}
C {lab_pin.sym} 280 790 0 0 {name=l75 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 320 790 0 1 {name=l76 sig_type=std_logic lab=vss}
T {one tail and four reset gates of the comparator} 340 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 790 0 0 {name=M8NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 760 0 1 {name=l77 sig_type=std_logic lab=M8_x}
C {lab_pin.sym} 600 820 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 790 0 0 {name=l79 sig_type=std_logic lab=comp_en}
C {lab_pin.sym} 600 790 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 790 0 0 {name=M8PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 760 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 820 0 1 {name=l82 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 840 790 0 0 {name=l83 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 880 790 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 790 0 0 {name=M8PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 760 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 820 0 1 {name=l86 sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 1120 790 0 0 {name=l87 sig_type=std_logic lab=comp_en}
C {lab_pin.sym} 1160 790 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {estimated routes to the blocks} 260 900 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 300 960 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 930 0 0 {name=l89 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 300 990 0 0 {name=l90 sig_type=std_logic lab=vss}
T {phi1 from here to the array's port, trim and decoder, about 100 um (the array's own wiring is in its extraction)} 330 970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 580 960 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 580 930 0 0 {name=l91 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 580 990 0 0 {name=l92 sig_type=std_logic lab=vss}
T {phi1b to the array's port and decoder, same length} 610 970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 860 960 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 860 930 0 0 {name=l93 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 860 990 0 0 {name=l94 sig_type=std_logic lab=vss}
T {phi2b to the array's port, trim and decoder, same length} 890 970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1140 960 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1140 930 0 0 {name=l95 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1140 990 0 0 {name=l96 sig_type=std_logic lab=vss}
T {phi2, decoder only} 1170 970 0 0 0.15 0.15 {}
