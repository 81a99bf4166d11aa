v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lecsam_inmux} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -180 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=vcm}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=cal}
C {opin.sym} 0 -120 0 0 {name=p5 lab=sp}
C {opin.sym} 0 -100 0 0 {name=p6 lab=sn}
C {iopin.sym} 0 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} 0 -60 0 0 {name=p8 lab=vss}
T {select complement} 260 -60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 sig_type=std_logic lab=calb}
C {lab_pin.sym} 320 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l3 sig_type=std_logic lab=cal}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {drives two 200 um gates; static while mixing} 340 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=M1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=l6 sig_type=std_logic lab=calb}
C {lab_pin.sym} 560 0 0 0 {name=l7 sig_type=std_logic lab=cal}
C {lab_pin.sym} 600 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {signal path, on while cal is low} 260 110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 170 0 0 {name=M2 l=0.13u w=200u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 140 0 1 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 200 0 1 {name=l10 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 170 0 0 {name=l11 sig_type=std_logic lab=calb}
C {lab_pin.sym} 320 170 0 1 {name=l12 sig_type=std_logic lab=vss}
T {200 um in 40 um fingers: 26 ohm at 0.45 V and 50 ohm at 0.50 V (ss, -40 C, 1.08 V). Wider loads the driver with more junction than it saves} 340 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 170 0 0 {name=M3 l=0.13u w=200u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 140 0 1 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 200 0 1 {name=l14 sig_type=std_logic lab=sn}
C {lab_pin.sym} 560 170 0 0 {name=l15 sig_type=std_logic lab=calb}
C {lab_pin.sym} 600 170 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matched to M2} 620 180 0 0 0.15 0.15 {}
T {common-mode path, on while cal is high} 260 280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=M4 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 1 {name=l17 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 370 0 1 {name=l18 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 340 0 0 {name=l19 sig_type=std_logic lab=cal}
C {lab_pin.sym} 320 340 0 1 {name=l20 sig_type=std_logic lab=vss}
T {20 um: vcm sits at 0.35 V and a bit of Ron only slows the settle} 340 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 340 0 0 {name=M5 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 310 0 1 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 600 370 0 1 {name=l22 sig_type=std_logic lab=sn}
C {lab_pin.sym} 560 340 0 0 {name=l23 sig_type=std_logic lab=cal}
C {lab_pin.sym} 600 340 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matched to M4} 620 350 0 0 0.15 0.15 {}
T {estimated wire loads} 260 450 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 300 510 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 480 0 0 {name=l25 sig_type=std_logic lab=sp}
C {lab_pin.sym} 300 540 0 0 {name=l26 sig_type=std_logic lab=vss}
T {sp from here to the array's port, about 100 um (the bus along the units is in the array's extraction)} 330 520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 580 510 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 580 480 0 0 {name=l27 sig_type=std_logic lab=sn}
C {lab_pin.sym} 580 540 0 0 {name=l28 sig_type=std_logic lab=vss}
T {sn, same length} 610 520 0 0 0.15 0.15 {}
